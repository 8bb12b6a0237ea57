.subckt txdrv din pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en5 seg_en4 seg_en3 seg_en2 seg_en1 seg_en0 oe pad vdd vddq vss

* OUTPUT ENABLE
Noe_p oe_n oe vdd vdd pmos_rvt nfin=1 l=20n $ static, minimum
Noe_n oe_n oe vss vss nmos_rvt nfin=1 l=20n $ static, minimum

* PREDRIVER
* The pull-down path passes din through an always-on transmission gate so that both paths have one stage
* before the NORs and switch together.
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

* LEGS
Xleg5 din_pu din_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 seg_en5 pad vdd vddq vss txleg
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
.ends
