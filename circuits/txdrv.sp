.subckt txdrv din din_post pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en5 seg_en4 seg_en3 seg_en2 seg_en1 seg_en0 oe pad vdd vddq vss

* OUTPUT ENABLE
Noe_p oe_n oe vdd vdd pmos_rvt nfin=1 l=20n $ static, minimum
Noe_n oe_n oe vss vss nmos_rvt nfin=1 l=20n $ static, minimum

* PREDRIVER
* The pull-down path passes din through an always-on transmission gate so that both paths have one stage
* before the NORs and switch together. This predriver drives legs 0 to 4. The NORs keep their six-leg size,
* because cut to 14 and 7 fins for five legs they left the read decks' operating point at ff unsolved.
Ninvert_p din_n din vdd vdd pmos_rvt nfin=3 l=20n $ keeps din to a few fins for ser4
Ninvert_n din_n din vss vss nmos_rvt nfin=3 l=20n $ keeps din to a few fins for ser4
Npass_n din vdd din_pass vss nmos_rvt nfin=2 l=20n $ matches the delay of the inverter beside it
Npass_p din vss din_pass vdd pmos_rvt nfin=2 l=20n $ matches the delay of the inverter beside it

Npu_nor_pa pu_nor_stack din_n vdd vdd pmos_rvt nfin=16 l=20n $ series pair doubled, for 10 ps pad edges at tt
Npu_nor_pb din_pu oe_n pu_nor_stack vdd pmos_rvt nfin=16 l=20n $ series pair doubled, for 10 ps pad edges at tt
Npu_nor_na din_pu din_n vss vss nmos_rvt nfin=8 l=20n $ for 10 ps pad edges at tt
Npu_nor_nb din_pu oe_n vss vss nmos_rvt nfin=8 l=20n $ for 10 ps pad edges at tt

Npd_nor_pa pd_nor_stack din_pass vdd vdd pmos_rvt nfin=16 l=20n $ series pair doubled, for 10 ps pad edges at tt
Npd_nor_pb din_pd oe_n pd_nor_stack vdd pmos_rvt nfin=16 l=20n $ series pair doubled, for 10 ps pad edges at tt
Npd_nor_na din_pd din_pass vss vss nmos_rvt nfin=8 l=20n $ for 10 ps pad edges at tt
Npd_nor_nb din_pd oe_n vss vss nmos_rvt nfin=8 l=20n $ for 10 ps pad edges at tt

* TAP PREDRIVER
* The same two paths for leg 5 alone, at about a sixth of the main predriver, so that leg 5 switches with the
* other five.
Ninvert_post_p din_post_n din_post vdd vdd pmos_rvt nfin=1 l=20n $ minimum, where a sixth of the main inverter rounds
Ninvert_post_n din_post_n din_post vss vss nmos_rvt nfin=1 l=20n $ minimum, where a sixth of the main inverter rounds
Npass_post_n din_post vdd din_post_pass vss nmos_rvt nfin=1 l=20n $ matches the delay of the inverter beside it
Npass_post_p din_post vss din_post_pass vdd pmos_rvt nfin=1 l=20n $ matches the delay of the inverter beside it

Npu_post_pa pu_post_stack din_post_n vdd vdd pmos_rvt nfin=4 l=20n $ one leg's gate, series pair doubled
Npu_post_pb din_post_pu oe_n pu_post_stack vdd pmos_rvt nfin=4 l=20n $ one leg's gate, series pair doubled
Npu_post_na din_post_pu din_post_n vss vss nmos_rvt nfin=2 l=20n $ one leg's gate
Npu_post_nb din_post_pu oe_n vss vss nmos_rvt nfin=2 l=20n $ one leg's gate

Npd_post_pa pd_post_stack din_post_pass vdd vdd pmos_rvt nfin=4 l=20n $ one leg's gate, series pair doubled
Npd_post_pb din_post_pd oe_n pd_post_stack vdd pmos_rvt nfin=4 l=20n $ one leg's gate, series pair doubled
Npd_post_na din_post_pd din_post_pass vss vss nmos_rvt nfin=2 l=20n $ one leg's gate
Npd_post_nb din_post_pd oe_n vss vss nmos_rvt nfin=2 l=20n $ one leg's gate

* LEGS
* Leg 5 is the post-cursor tap. Its own predriver carries main data while the tap is off.
Xleg5 din_post_pu din_post_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en5 pad vdd vddq vss txleg
Xleg4 din_pu din_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en4 pad vdd vddq vss txleg
Xleg3 din_pu din_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en3 pad vdd vddq vss txleg
Xleg2 din_pu din_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en2 pad vdd vddq vss txleg
Xleg1 din_pu din_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en1 pad vdd vddq vss txleg
Xleg0 din_pu din_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en0 pad vdd vddq vss txleg

* WIRE LOADS
Cw_oe_n oe_n vss {0.15f*wire*cspread}
Cw_din_n din_n vss {0.15f*wire*cspread}
Cw_din_pass din_pass vss {0.15f*wire*cspread}
Cw_pu_nor_stack pu_nor_stack vss {0.15f*wire*cspread}
Cw_pd_nor_stack pd_nor_stack vss {0.15f*wire*cspread}
Cw_din_pu din_pu vss {0.15f*wire*cspread}
Cw_din_pd din_pd vss {0.15f*wire*cspread}
Cw_din_post_n din_post_n vss {0.15f*wire*cspread}
Cw_din_post_pass din_post_pass vss {0.15f*wire*cspread}
Cw_pu_post_stack pu_post_stack vss {0.15f*wire*cspread}
Cw_pd_post_stack pd_post_stack vss {0.15f*wire*cspread}
Cw_din_post_pu din_post_pu vss {0.15f*wire*cspread}
Cw_din_post_pd din_post_pd vss {0.15f*wire*cspread}
.ends
