.subckt dly_line clk code7 code6 code5 code4 code3 code2 code1 code0 ck ckb vdd vss

* COARSE CHAIN
* The input stage is a copy of the others, so tap0 has the same edge as every later tap.
Xstage_in clk tap0 vdd vss dly_line_stage
Xstage0 tap0 tap1 vdd vss dly_line_stage
Xstage1 tap1 tap2 vdd vss dly_line_stage
Xstage2 tap2 tap3 vdd vss dly_line_stage
Xstage3 tap3 tap4 vdd vss dly_line_stage
Xstage4 tap4 tap5 vdd vss dly_line_stage
Xstage5 tap5 tap6 vdd vss dly_line_stage
Xstage6 tap6 tap7 vdd vss dly_line_stage
Xstage7 tap7 tap8 vdd vss dly_line_stage
Xstage8 tap8 tap9 vdd vss dly_line_stage
Xstage9 tap9 tap10 vdd vss dly_line_stage
Xstage10 tap10 tap11 vdd vss dly_line_stage
Xstage11 tap11 tap12 vdd vss dly_line_stage
Xstage12 tap12 tap13 vdd vss dly_line_stage
Xstage13 tap13 tap14 vdd vss dly_line_stage
Xstage14 tap14 tap15 vdd vss dly_line_stage
Xstage15 tap15 tap16 vdd vss dly_line_stage
Xstage16 tap16 tap17 vdd vss dly_line_stage
Xstage17 tap17 tap18 vdd vss dly_line_stage
Xstage18 tap18 tap19 vdd vss dly_line_stage
Xstage19 tap19 tap20 vdd vss dly_line_stage
Xstage20 tap20 tap21 vdd vss dly_line_stage
Xstage21 tap21 tap22 vdd vss dly_line_stage
Xstage22 tap22 tap23 vdd vss dly_line_stage
Xstage23 tap23 tap24 vdd vss dly_line_stage
Xstage24 tap24 tap25 vdd vss dly_line_stage
Xstage25 tap25 tap26 vdd vss dly_line_stage
Xstage26 tap26 tap27 vdd vss dly_line_stage
Xstage27 tap27 tap28 vdd vss dly_line_stage
Xstage28 tap28 tap29 vdd vss dly_line_stage
Xstage29 tap29 tap30 vdd vss dly_line_stage
Xstage30 tap30 tap31 vdd vss dly_line_stage
Xstage31 tap31 tap32 vdd vss dly_line_stage
* Dummy gates give tap32 the load of a next stage, like every other tap.
Nd1 vss tap32 vss vss nmos_rvt nfin=1 l=20n $ stands in for a next stage
Nd2 vdd tap32 vdd vdd pmos_rvt nfin=1 l=20n $ stands in for a next stage

* CODE DECODE
Xcode_inv0 code0 code_b0 vdd vss dly_line_inv
Xcode_inv1 code1 code_b1 vdd vss dly_line_inv
Xcode_inv2 code2 code_b2 vdd vss dly_line_inv
Xcode_inv3 code3 code_b3 vdd vss dly_line_inv
Xcode_inv4 code4 code_b4 vdd vss dly_line_inv
Xcode_inv5 code5 code_b5 vdd vss dly_line_inv
Xcode_inv6 code6 code_b6 vdd vss dly_line_inv
Xcode_inv7 code7 code_b7 vdd vss dly_line_inv
* One of eight within a group of eight taps (code5 to code3), active low
Xoct_nand0 code_b5 code_b4 code_b3 octb0 vdd vss dly_line_nand3
Xoct_nand1 code_b5 code_b4 code3 octb1 vdd vss dly_line_nand3
Xoct_nand2 code_b5 code4 code_b3 octb2 vdd vss dly_line_nand3
Xoct_nand3 code_b5 code4 code3 octb3 vdd vss dly_line_nand3
Xoct_nand4 code5 code_b4 code_b3 octb4 vdd vss dly_line_nand3
Xoct_nand5 code5 code_b4 code3 octb5 vdd vss dly_line_nand3
Xoct_nand6 code5 code4 code_b3 octb6 vdd vss dly_line_nand3
Xoct_nand7 code5 code4 code3 octb7 vdd vss dly_line_nand3
Xoct_inv7 octb7 oct7 vdd vss dly_line_inv
* One of four groups (code7 and code6)
Xquad_nand0 code_b7 code_b6 quadb0 vdd vss dly_line_nand2
Xquad_inv0 quadb0 quad0 vdd vss dly_line_inv
Xquad_nand1 code_b7 code6 quadb1 vdd vss dly_line_nand2
Xquad_inv1 quadb1 quad1 vdd vss dly_line_inv
Xquad_nand2 code7 code_b6 quadb2 vdd vss dly_line_nand2
Xquad_inv2 quadb2 quad2 vdd vss dly_line_inv
Xquad_nand3 code7 code6 quadb3 vdd vss dly_line_nand2
Xquad_inv3 quadb3 quad3 vdd vss dly_line_inv
* Odd mux: coarse step c takes tap 2*floor(c/2) + 1, input i of group code7..6 for code5..4 = i. Decoded from
* code5 and code4 alone, so that the step from an even to an odd coarse step, where the odd mux keeps its tap,
* cannot glitch its enables.
Xodd_pick_nand0 code_b5 code_b4 odd_pickb0 vdd vss dly_line_nand2
Xodd_pick_inv0 odd_pickb0 odd_pick0 vdd vss dly_line_inv
Xodd_pick_nand1 code_b5 code4 odd_pickb1 vdd vss dly_line_nand2
Xodd_pick_inv1 odd_pickb1 odd_pick1 vdd vss dly_line_inv
Xodd_pick_nand2 code5 code_b4 odd_pickb2 vdd vss dly_line_nand2
Xodd_pick_inv2 odd_pickb2 odd_pick2 vdd vss dly_line_inv
Xodd_pick_nand3 code5 code4 odd_pickb3 vdd vss dly_line_nand2
Xodd_pick_inv3 odd_pickb3 odd_pick3 vdd vss dly_line_inv
* Even mux: coarse step c takes tap 2*ceil(c/2). Input i of a group is picked for code5..3 of 2i - 1 or 2i,
* and code5..3 = 7 moves the pick to input 0 of the next group. From an odd to an even coarse step the even mux
* keeps its tap while its pick and group pass from one term to the other, and the old term lets go before the
* new one takes hold. Each pick therefore pulls down through three NMOS in series into a gate load, and each
* group's AOI through an extra PMOS, so that the dip is too short to switch the mux off.
Xeven_pick_nand0 octb7 octb0 vdd even_pick0 vdd vss dly_line_nand3
Nfilter_pick0 vss even_pick0 vss vss nmos_rvt nfin=64 l=20n $ holds the pick through the dip
Xeven_pick_inv0 even_pick0 even_pickb0 vdd vss dly_line_inv
Xeven_pick_nand1 octb1 octb2 vdd even_pick1 vdd vss dly_line_nand3
Nfilter_pick1 vss even_pick1 vss vss nmos_rvt nfin=64 l=20n $ holds the pick through the dip
Xeven_pick_inv1 even_pick1 even_pickb1 vdd vss dly_line_inv
Xeven_pick_nand2 octb3 octb4 vdd even_pick2 vdd vss dly_line_nand3
Nfilter_pick2 vss even_pick2 vss vss nmos_rvt nfin=64 l=20n $ holds the pick through the dip
Xeven_pick_inv2 even_pick2 even_pickb2 vdd vss dly_line_inv
Xeven_pick_nand3 octb5 octb6 vdd even_pick3 vdd vss dly_line_nand3
Nfilter_pick3 vss even_pick3 vss vss nmos_rvt nfin=64 l=20n $ holds the pick through the dip
Xeven_pick_inv3 even_pick3 even_pickb3 vdd vss dly_line_inv
Xeven_grp_nor0 quadb0 oct7 even_grp0 vdd vss dly_line_nor2
Xeven_grp_inv0 even_grp0 even_grpb0 vdd vss dly_line_inv
Xeven_grp_aoi1 quad1 octb7 quad0 oct7 even_grpb1 vdd vss dly_line_aoi22
Nfilter_grp1 vdd even_grpb1 vdd vdd pmos_rvt nfin=64 l=20n $ holds the group through the dip
Xeven_grp_inv1 even_grpb1 even_grp1 vdd vss dly_line_inv
Xeven_grp_aoi2 quad2 octb7 quad1 oct7 even_grpb2 vdd vss dly_line_aoi22
Nfilter_grp2 vdd even_grpb2 vdd vdd pmos_rvt nfin=64 l=20n $ holds the group through the dip
Xeven_grp_inv2 even_grpb2 even_grp2 vdd vss dly_line_inv
Xeven_grp_aoi3 quad3 octb7 quad2 oct7 even_grpb3 vdd vss dly_line_aoi22
Nfilter_grp3 vdd even_grpb3 vdd vdd pmos_rvt nfin=64 l=20n $ holds the group through the dip
Xeven_grp_inv3 even_grpb3 even_grp3 vdd vss dly_line_inv
Xeven_grp_nor4 quadb3 octb7 even_grp4 vdd vss dly_line_nor2
Xeven_grp_inv4 even_grp4 even_grpb4 vdd vss dly_line_inv
* Fine weight, inverted on odd coarse steps (code3 high), so that the weight runs the other way there
Xfold0 code0 code_b0 code3 code_b3 fine0 vdd vss dly_line_xor
Xfold1 code1 code_b1 code3 code_b3 fine1 vdd vss dly_line_xor
Xfold2 code2 code_b2 code3 code_b3 fine2 vdd vss dly_line_xor
* Thermometer of the folded weight, therm_u high when it exceeds u
Xtherm_gate0 fine2 fine1 fine0 thermb0 vdd vss dly_line_nor3
Xtherm_gate1 fine2 fine1 thermb1 vdd vss dly_line_nor2
Xtherm_gate2 fine1 fine0 fine2 thermb2 vdd vss dly_line_aoi21
Xtherm_gate3 fine2 thermb3 vdd vss dly_line_inv
Xtherm_gate4 fine1 fine0 fine2 thermb4 vdd vss dly_line_oai21
Xtherm_gate5 fine2 fine1 thermb5 vdd vss dly_line_nand2
Xtherm_gate6 fine2 fine1 fine0 thermb6 vdd vss dly_line_nand3
Xtherm_inv0 thermb0 therm0 vdd vss dly_line_inv
Xtherm_inv1 thermb1 therm1 vdd vss dly_line_inv
Xtherm_inv2 thermb2 therm2 vdd vss dly_line_inv
Xtherm_inv3 thermb3 therm3 vdd vss dly_line_inv
Xtherm_inv4 thermb4 therm4 vdd vss dly_line_inv
Xtherm_inv5 thermb5 therm5 vdd vss dly_line_inv
Xtherm_inv6 thermb6 therm6 vdd vss dly_line_inv

* TAP MUXES
* Even taps reach the interpolator through the even mux and odd taps through the odd mux, so a coarse step
* moves only the mux whose path carries no weight. Both are two levels of tristate inverters with equal loads.
* Each tap drives two single-fin units, which with the next stage give every tap the load of its stage's mid
* node, and average the offsets of the tap's own path. A group's select is one unit, because its offset is
* shared by every tap of the group and enters a step divided by eight.
Xmux_even0_1 tap0 even_bus0 even_pick0 even_pickb0 vdd vss dly_line_tinv
Xmux_even0_2 tap0 even_bus0 even_pick0 even_pickb0 vdd vss dly_line_tinv
Xmux_even2_1 tap2 even_bus0 even_pick1 even_pickb1 vdd vss dly_line_tinv
Xmux_even2_2 tap2 even_bus0 even_pick1 even_pickb1 vdd vss dly_line_tinv
Xmux_even4_1 tap4 even_bus0 even_pick2 even_pickb2 vdd vss dly_line_tinv
Xmux_even4_2 tap4 even_bus0 even_pick2 even_pickb2 vdd vss dly_line_tinv
Xmux_even6_1 tap6 even_bus0 even_pick3 even_pickb3 vdd vss dly_line_tinv
Xmux_even6_2 tap6 even_bus0 even_pick3 even_pickb3 vdd vss dly_line_tinv
Xmux_even8_1 tap8 even_bus1 even_pick0 even_pickb0 vdd vss dly_line_tinv
Xmux_even8_2 tap8 even_bus1 even_pick0 even_pickb0 vdd vss dly_line_tinv
Xmux_even10_1 tap10 even_bus1 even_pick1 even_pickb1 vdd vss dly_line_tinv
Xmux_even10_2 tap10 even_bus1 even_pick1 even_pickb1 vdd vss dly_line_tinv
Xmux_even12_1 tap12 even_bus1 even_pick2 even_pickb2 vdd vss dly_line_tinv
Xmux_even12_2 tap12 even_bus1 even_pick2 even_pickb2 vdd vss dly_line_tinv
Xmux_even14_1 tap14 even_bus1 even_pick3 even_pickb3 vdd vss dly_line_tinv
Xmux_even14_2 tap14 even_bus1 even_pick3 even_pickb3 vdd vss dly_line_tinv
Xmux_even16_1 tap16 even_bus2 even_pick0 even_pickb0 vdd vss dly_line_tinv
Xmux_even16_2 tap16 even_bus2 even_pick0 even_pickb0 vdd vss dly_line_tinv
Xmux_even18_1 tap18 even_bus2 even_pick1 even_pickb1 vdd vss dly_line_tinv
Xmux_even18_2 tap18 even_bus2 even_pick1 even_pickb1 vdd vss dly_line_tinv
Xmux_even20_1 tap20 even_bus2 even_pick2 even_pickb2 vdd vss dly_line_tinv
Xmux_even20_2 tap20 even_bus2 even_pick2 even_pickb2 vdd vss dly_line_tinv
Xmux_even22_1 tap22 even_bus2 even_pick3 even_pickb3 vdd vss dly_line_tinv
Xmux_even22_2 tap22 even_bus2 even_pick3 even_pickb3 vdd vss dly_line_tinv
Xmux_even24_1 tap24 even_bus3 even_pick0 even_pickb0 vdd vss dly_line_tinv
Xmux_even24_2 tap24 even_bus3 even_pick0 even_pickb0 vdd vss dly_line_tinv
Xmux_even26_1 tap26 even_bus3 even_pick1 even_pickb1 vdd vss dly_line_tinv
Xmux_even26_2 tap26 even_bus3 even_pick1 even_pickb1 vdd vss dly_line_tinv
Xmux_even28_1 tap28 even_bus3 even_pick2 even_pickb2 vdd vss dly_line_tinv
Xmux_even28_2 tap28 even_bus3 even_pick2 even_pickb2 vdd vss dly_line_tinv
Xmux_even30_1 tap30 even_bus3 even_pick3 even_pickb3 vdd vss dly_line_tinv
Xmux_even30_2 tap30 even_bus3 even_pick3 even_pickb3 vdd vss dly_line_tinv
Xmux_even32_1 tap32 even_bus4 even_pick0 even_pickb0 vdd vss dly_line_tinv
Xmux_even32_2 tap32 even_bus4 even_pick0 even_pickb0 vdd vss dly_line_tinv
* Held off, these give even_bus4 the load of the other buses.
Xmux_even_spare1 vss even_bus4 vss vdd vdd vss dly_line_tinv
Xmux_even_spare2 vss even_bus4 vss vdd vdd vss dly_line_tinv
Xmux_even_spare3 vss even_bus4 vss vdd vdd vss dly_line_tinv
Xmux_even_spare4 vss even_bus4 vss vdd vdd vss dly_line_tinv
Xmux_even_spare5 vss even_bus4 vss vdd vdd vss dly_line_tinv
Xmux_even_spare6 vss even_bus4 vss vdd vdd vss dly_line_tinv
Xsel_even0 even_bus0 mux_even even_grp0 even_grpb0 vdd vss dly_line_tinv
Xsel_even1 even_bus1 mux_even even_grp1 even_grpb1 vdd vss dly_line_tinv
Xsel_even2 even_bus2 mux_even even_grp2 even_grpb2 vdd vss dly_line_tinv
Xsel_even3 even_bus3 mux_even even_grp3 even_grpb3 vdd vss dly_line_tinv
Xsel_even4 even_bus4 mux_even even_grp4 even_grpb4 vdd vss dly_line_tinv
Xmux_odd1_1 tap1 odd_bus0 odd_pick0 odd_pickb0 vdd vss dly_line_tinv
Xmux_odd1_2 tap1 odd_bus0 odd_pick0 odd_pickb0 vdd vss dly_line_tinv
Xmux_odd3_1 tap3 odd_bus0 odd_pick1 odd_pickb1 vdd vss dly_line_tinv
Xmux_odd3_2 tap3 odd_bus0 odd_pick1 odd_pickb1 vdd vss dly_line_tinv
Xmux_odd5_1 tap5 odd_bus0 odd_pick2 odd_pickb2 vdd vss dly_line_tinv
Xmux_odd5_2 tap5 odd_bus0 odd_pick2 odd_pickb2 vdd vss dly_line_tinv
Xmux_odd7_1 tap7 odd_bus0 odd_pick3 odd_pickb3 vdd vss dly_line_tinv
Xmux_odd7_2 tap7 odd_bus0 odd_pick3 odd_pickb3 vdd vss dly_line_tinv
Xmux_odd9_1 tap9 odd_bus1 odd_pick0 odd_pickb0 vdd vss dly_line_tinv
Xmux_odd9_2 tap9 odd_bus1 odd_pick0 odd_pickb0 vdd vss dly_line_tinv
Xmux_odd11_1 tap11 odd_bus1 odd_pick1 odd_pickb1 vdd vss dly_line_tinv
Xmux_odd11_2 tap11 odd_bus1 odd_pick1 odd_pickb1 vdd vss dly_line_tinv
Xmux_odd13_1 tap13 odd_bus1 odd_pick2 odd_pickb2 vdd vss dly_line_tinv
Xmux_odd13_2 tap13 odd_bus1 odd_pick2 odd_pickb2 vdd vss dly_line_tinv
Xmux_odd15_1 tap15 odd_bus1 odd_pick3 odd_pickb3 vdd vss dly_line_tinv
Xmux_odd15_2 tap15 odd_bus1 odd_pick3 odd_pickb3 vdd vss dly_line_tinv
Xmux_odd17_1 tap17 odd_bus2 odd_pick0 odd_pickb0 vdd vss dly_line_tinv
Xmux_odd17_2 tap17 odd_bus2 odd_pick0 odd_pickb0 vdd vss dly_line_tinv
Xmux_odd19_1 tap19 odd_bus2 odd_pick1 odd_pickb1 vdd vss dly_line_tinv
Xmux_odd19_2 tap19 odd_bus2 odd_pick1 odd_pickb1 vdd vss dly_line_tinv
Xmux_odd21_1 tap21 odd_bus2 odd_pick2 odd_pickb2 vdd vss dly_line_tinv
Xmux_odd21_2 tap21 odd_bus2 odd_pick2 odd_pickb2 vdd vss dly_line_tinv
Xmux_odd23_1 tap23 odd_bus2 odd_pick3 odd_pickb3 vdd vss dly_line_tinv
Xmux_odd23_2 tap23 odd_bus2 odd_pick3 odd_pickb3 vdd vss dly_line_tinv
Xmux_odd25_1 tap25 odd_bus3 odd_pick0 odd_pickb0 vdd vss dly_line_tinv
Xmux_odd25_2 tap25 odd_bus3 odd_pick0 odd_pickb0 vdd vss dly_line_tinv
Xmux_odd27_1 tap27 odd_bus3 odd_pick1 odd_pickb1 vdd vss dly_line_tinv
Xmux_odd27_2 tap27 odd_bus3 odd_pick1 odd_pickb1 vdd vss dly_line_tinv
Xmux_odd29_1 tap29 odd_bus3 odd_pick2 odd_pickb2 vdd vss dly_line_tinv
Xmux_odd29_2 tap29 odd_bus3 odd_pick2 odd_pickb2 vdd vss dly_line_tinv
Xmux_odd31_1 tap31 odd_bus3 odd_pick3 odd_pickb3 vdd vss dly_line_tinv
Xmux_odd31_2 tap31 odd_bus3 odd_pick3 odd_pickb3 vdd vss dly_line_tinv
Xsel_odd0 odd_bus0 mux_odd quad0 quadb0 vdd vss dly_line_tinv
Xsel_odd1 odd_bus1 mux_odd quad1 quadb1 vdd vss dly_line_tinv
Xsel_odd2 odd_bus2 mux_odd quad2 quadb2 vdd vss dly_line_tinv
Xsel_odd3 odd_bus3 mux_odd quad3 quadb3 vdd vss dly_line_tinv
* Held off, this gives mux_odd the load of the even mux's fifth input.
Xsel_odd_spare vss mux_odd vss vdd vdd vss dly_line_tinv

* INTERPOLATOR INPUTS
* Each mux is buffered and its output loaded with gate capacitance, so the interpolator inputs are slow
* ramps of at least 1.5 tap spacings at ss with doubled wires. The buffer also keeps the blend node from kicking
* back into the mux. Each side of a buffer is two single-fin units, so that their offsets average, on identical
* lines that merge into one device of two units where there is no mismatch.
Nramp_even_n1 ramp_even mux_even vss vss nmos_rvt nfin=1 l=20n
Nramp_even_n2 ramp_even mux_even vss vss nmos_rvt nfin=1 l=20n
Nramp_even_p1 ramp_even mux_even vdd vdd pmos_rvt nfin=1 l=20n
Nramp_even_p2 ramp_even mux_even vdd vdd pmos_rvt nfin=1 l=20n
Nload_even_n vss ramp_even vss vss nmos_rvt nfin=52 l=20n $ ramp load, sets the edge
Nload_even_p vdd ramp_even vdd vdd pmos_rvt nfin=52 l=20n $ ramp load, sets the edge
Nramp_odd_n1 ramp_odd mux_odd vss vss nmos_rvt nfin=1 l=20n
Nramp_odd_n2 ramp_odd mux_odd vss vss nmos_rvt nfin=1 l=20n
Nramp_odd_p1 ramp_odd mux_odd vdd vdd pmos_rvt nfin=1 l=20n
Nramp_odd_p2 ramp_odd mux_odd vdd vdd pmos_rvt nfin=1 l=20n
Nload_odd_n vss ramp_odd vss vss nmos_rvt nfin=52 l=20n $ ramp load, sets the edge
Nload_odd_p vdd ramp_odd vdd vdd pmos_rvt nfin=52 l=20n $ ramp load, sets the edge

* INTERPOLATOR
* Unit u drives from the odd mux when the folded weight exceeds u. Unit 7 drives from the odd mux on odd coarse
* steps, so the odd mux has 8 - weight units there and the weight of the later tap rises with the code. Each
* half of a unit is one single-fin tristate inverter, so a code step moves one unit and its own offset.
Xblend_even0 ramp_even blend thermb0 therm0 vdd vss dly_line_tinv
Xblend_odd0 ramp_odd blend therm0 thermb0 vdd vss dly_line_tinv
Xblend_even1 ramp_even blend thermb1 therm1 vdd vss dly_line_tinv
Xblend_odd1 ramp_odd blend therm1 thermb1 vdd vss dly_line_tinv
Xblend_even2 ramp_even blend thermb2 therm2 vdd vss dly_line_tinv
Xblend_odd2 ramp_odd blend therm2 thermb2 vdd vss dly_line_tinv
Xblend_even3 ramp_even blend thermb3 therm3 vdd vss dly_line_tinv
Xblend_odd3 ramp_odd blend therm3 thermb3 vdd vss dly_line_tinv
Xblend_even4 ramp_even blend thermb4 therm4 vdd vss dly_line_tinv
Xblend_odd4 ramp_odd blend therm4 thermb4 vdd vss dly_line_tinv
Xblend_even5 ramp_even blend thermb5 therm5 vdd vss dly_line_tinv
Xblend_odd5 ramp_odd blend therm5 thermb5 vdd vss dly_line_tinv
Xblend_even6 ramp_even blend thermb6 therm6 vdd vss dly_line_tinv
Xblend_odd6 ramp_odd blend therm6 thermb6 vdd vss dly_line_tinv
Xblend_even7 ramp_even blend code_b3 code3 vdd vss dly_line_tinv
Xblend_odd7 ramp_odd blend code3 code_b3 vdd vss dly_line_tinv

* OUTPUT DRIVERS
* A taper of about three a stage from the blend node to the 60 fF of lane clock pins. Every node keeps an
* edge near 30 ps at ss or faster, so the rise and fall thresholds of the stages cost little duty cycle.
N9 mid blend vss vss nmos_rvt nfin=3 l=20n $ first stage, light load on the blend node
N10 mid blend vdd vdd pmos_rvt nfin=5 l=20n $ two fins over the NMOS keep the falling delay level behind the slow ramps
N11 mid2 mid vss vss nmos_rvt nfin=11 l=20n $ drives the splitter, fan-out of about four
N12 mid2 mid vdd vdd pmos_rvt nfin=14 l=20n $ a lower PMOS share than the first stage's, which evens rise and fall
N13 ck_pre mid2 vss vss nmos_rvt nfin=16 l=20n $ ck branch, drives the ck driver gates
N14 ck_pre mid2 vdd vdd pmos_rvt nfin=20 l=20n $ ck branch, PMOS a quarter stronger
* The ckb branch passes mid2 through an always-on transmission gate in place of the ck branch's inverter.
N15 mid2 vdd ckb_pre vss nmos_rvt nfin=20 l=20n $ sized to match the ck branch inverter's delay
N16 mid2 vss ckb_pre vdd pmos_rvt nfin=20 l=20n $ sized to match the ck branch inverter's delay
N17 ck_pre ckb_pre vss vss nmos_rvt nfin=2 l=20n $ cross-coupling pulls the two branches into step
N18 ck_pre ckb_pre vdd vdd pmos_rvt nfin=2 l=20n $ cross-coupling
N19 ckb_pre ck_pre vss vss nmos_rvt nfin=2 l=20n $ cross-coupling
N20 ckb_pre ck_pre vdd vdd pmos_rvt nfin=2 l=20n $ cross-coupling
N21 ck ck_pre vss vss nmos_rvt nfin=48 l=20n $ 56 fF of lane clock pins plus wire, 30 ps edges at ss
N22 ck ck_pre vdd vdd pmos_rvt nfin=60 l=20n $ PMOS a quarter stronger for equal edges
N23 ckb ckb_pre vss vss nmos_rvt nfin=48 l=20n $ matches N21
N24 ckb ckb_pre vdd vdd pmos_rvt nfin=60 l=20n $ matches N22

* WIRE LOADS
Cw_tap0 tap0 vss {0.15f*wire*cspread}
Cw_tap1 tap1 vss {0.15f*wire*cspread}
Cw_tap2 tap2 vss {0.15f*wire*cspread}
Cw_tap3 tap3 vss {0.15f*wire*cspread}
Cw_tap4 tap4 vss {0.15f*wire*cspread}
Cw_tap5 tap5 vss {0.15f*wire*cspread}
Cw_tap6 tap6 vss {0.15f*wire*cspread}
Cw_tap7 tap7 vss {0.15f*wire*cspread}
Cw_tap8 tap8 vss {0.15f*wire*cspread}
Cw_tap9 tap9 vss {0.15f*wire*cspread}
Cw_tap10 tap10 vss {0.15f*wire*cspread}
Cw_tap11 tap11 vss {0.15f*wire*cspread}
Cw_tap12 tap12 vss {0.15f*wire*cspread}
Cw_tap13 tap13 vss {0.15f*wire*cspread}
Cw_tap14 tap14 vss {0.15f*wire*cspread}
Cw_tap15 tap15 vss {0.15f*wire*cspread}
Cw_tap16 tap16 vss {0.15f*wire*cspread}
Cw_tap17 tap17 vss {0.15f*wire*cspread}
Cw_tap18 tap18 vss {0.15f*wire*cspread}
Cw_tap19 tap19 vss {0.15f*wire*cspread}
Cw_tap20 tap20 vss {0.15f*wire*cspread}
Cw_tap21 tap21 vss {0.15f*wire*cspread}
Cw_tap22 tap22 vss {0.15f*wire*cspread}
Cw_tap23 tap23 vss {0.15f*wire*cspread}
Cw_tap24 tap24 vss {0.15f*wire*cspread}
Cw_tap25 tap25 vss {0.15f*wire*cspread}
Cw_tap26 tap26 vss {0.15f*wire*cspread}
Cw_tap27 tap27 vss {0.15f*wire*cspread}
Cw_tap28 tap28 vss {0.15f*wire*cspread}
Cw_tap29 tap29 vss {0.15f*wire*cspread}
Cw_tap30 tap30 vss {0.15f*wire*cspread}
Cw_tap31 tap31 vss {0.15f*wire*cspread}
Cw_tap32 tap32 vss {0.15f*wire*cspread}
Cw_code_b0 code_b0 vss {0.15f*wire*cspread}
Cw_code_b1 code_b1 vss {0.15f*wire*cspread}
Cw_code_b2 code_b2 vss {0.15f*wire*cspread}
Cw_code_b3 code_b3 vss {0.15f*wire*cspread}
Cw_code_b4 code_b4 vss {0.15f*wire*cspread}
Cw_code_b5 code_b5 vss {0.15f*wire*cspread}
Cw_code_b6 code_b6 vss {0.15f*wire*cspread}
Cw_code_b7 code_b7 vss {0.15f*wire*cspread}
Cw_octb0 octb0 vss {0.15f*wire*cspread}
Cw_octb1 octb1 vss {0.15f*wire*cspread}
Cw_octb2 octb2 vss {0.15f*wire*cspread}
Cw_octb3 octb3 vss {0.15f*wire*cspread}
Cw_octb4 octb4 vss {0.15f*wire*cspread}
Cw_octb5 octb5 vss {0.15f*wire*cspread}
Cw_octb6 octb6 vss {0.15f*wire*cspread}
Cw_octb7 octb7 vss {0.15f*wire*cspread}
Cw_oct7 oct7 vss {0.15f*wire*cspread}
Cw_quadb0 quadb0 vss {0.15f*wire*cspread}
Cw_quad0 quad0 vss {0.15f*wire*cspread}
Cw_quadb1 quadb1 vss {0.15f*wire*cspread}
Cw_quad1 quad1 vss {0.15f*wire*cspread}
Cw_quadb2 quadb2 vss {0.15f*wire*cspread}
Cw_quad2 quad2 vss {0.15f*wire*cspread}
Cw_quadb3 quadb3 vss {0.15f*wire*cspread}
Cw_quad3 quad3 vss {0.15f*wire*cspread}
Cw_odd_pick0 odd_pick0 vss {0.15f*wire*cspread}
Cw_odd_pickb0 odd_pickb0 vss {0.15f*wire*cspread}
Cw_even_pick0 even_pick0 vss {0.15f*wire*cspread}
Cw_even_pickb0 even_pickb0 vss {0.15f*wire*cspread}
Cw_odd_pick1 odd_pick1 vss {0.15f*wire*cspread}
Cw_odd_pickb1 odd_pickb1 vss {0.15f*wire*cspread}
Cw_even_pick1 even_pick1 vss {0.15f*wire*cspread}
Cw_even_pickb1 even_pickb1 vss {0.15f*wire*cspread}
Cw_odd_pick2 odd_pick2 vss {0.15f*wire*cspread}
Cw_odd_pickb2 odd_pickb2 vss {0.15f*wire*cspread}
Cw_even_pick2 even_pick2 vss {0.15f*wire*cspread}
Cw_even_pickb2 even_pickb2 vss {0.15f*wire*cspread}
Cw_odd_pick3 odd_pick3 vss {0.15f*wire*cspread}
Cw_odd_pickb3 odd_pickb3 vss {0.15f*wire*cspread}
Cw_even_pick3 even_pick3 vss {0.15f*wire*cspread}
Cw_even_pickb3 even_pickb3 vss {0.15f*wire*cspread}
Cw_even_grp0 even_grp0 vss {0.15f*wire*cspread}
Cw_even_grpb0 even_grpb0 vss {0.15f*wire*cspread}
Cw_even_grp1 even_grp1 vss {0.15f*wire*cspread}
Cw_even_grpb1 even_grpb1 vss {0.15f*wire*cspread}
Cw_even_grp2 even_grp2 vss {0.15f*wire*cspread}
Cw_even_grpb2 even_grpb2 vss {0.15f*wire*cspread}
Cw_even_grp3 even_grp3 vss {0.15f*wire*cspread}
Cw_even_grpb3 even_grpb3 vss {0.15f*wire*cspread}
Cw_even_grp4 even_grp4 vss {0.15f*wire*cspread}
Cw_even_grpb4 even_grpb4 vss {0.15f*wire*cspread}
Cw_fine0 fine0 vss {0.15f*wire*cspread}
Cw_fine1 fine1 vss {0.15f*wire*cspread}
Cw_fine2 fine2 vss {0.15f*wire*cspread}
Cw_thermb0 thermb0 vss {0.15f*wire*cspread}
Cw_therm0 therm0 vss {0.15f*wire*cspread}
Cw_thermb1 thermb1 vss {0.15f*wire*cspread}
Cw_therm1 therm1 vss {0.15f*wire*cspread}
Cw_thermb2 thermb2 vss {0.15f*wire*cspread}
Cw_therm2 therm2 vss {0.15f*wire*cspread}
Cw_thermb3 thermb3 vss {0.15f*wire*cspread}
Cw_therm3 therm3 vss {0.15f*wire*cspread}
Cw_thermb4 thermb4 vss {0.15f*wire*cspread}
Cw_therm4 therm4 vss {0.15f*wire*cspread}
Cw_thermb5 thermb5 vss {0.15f*wire*cspread}
Cw_therm5 therm5 vss {0.15f*wire*cspread}
Cw_thermb6 thermb6 vss {0.15f*wire*cspread}
Cw_therm6 therm6 vss {0.15f*wire*cspread}
Cw_even_bus0 even_bus0 vss {0.15f*wire*cspread}
Cw_even_bus1 even_bus1 vss {0.15f*wire*cspread}
Cw_even_bus2 even_bus2 vss {0.15f*wire*cspread}
Cw_even_bus3 even_bus3 vss {0.15f*wire*cspread}
Cw_even_bus4 even_bus4 vss {0.15f*wire*cspread}
Cw_odd_bus0 odd_bus0 vss {0.15f*wire*cspread}
Cw_odd_bus1 odd_bus1 vss {0.15f*wire*cspread}
Cw_odd_bus2 odd_bus2 vss {0.15f*wire*cspread}
Cw_odd_bus3 odd_bus3 vss {0.15f*wire*cspread}
Cw_mux_even mux_even vss {0.15f*wire*cspread}
Cw_mux_odd mux_odd vss {0.15f*wire*cspread}
Cw_ramp_even ramp_even vss {0.15f*wire*cspread}
Cw_ramp_odd ramp_odd vss {0.15f*wire*cspread}
Cw_blend blend vss {0.15f*wire*cspread}
Cw_mid mid vss {0.15f*wire*cspread}
Cw_mid2 mid2 vss {0.15f*wire*cspread}
Cw_ckb_pre ckb_pre vss {0.15f*wire*cspread}
Cw_ck_pre ck_pre vss {0.15f*wire*cspread}

.ends dly_line

.subckt dly_line_stage in out vdd vss
N1 mid in vss vss nmos_rvt nfin=1 l=20n $ minimum, so the chain sets about 14 ps a stage at ff
N2 mid in vdd vdd pmos_rvt nfin=1 l=20n $ minimum, matches N1
N3 out mid vss vss nmos_rvt nfin=1 l=20n $ same as the first inverter so rise and fall delays match
N4 out mid vdd vdd pmos_rvt nfin=1 l=20n $ same as the first inverter
N5 vss mid vss vss nmos_rvt nfin=2 l=20n $ gate load equal to the two mux units on out
N6 vdd mid vdd vdd pmos_rvt nfin=2 l=20n $ gate load equal to the two mux units on out

Cw_mid mid vss {0.15f*wire*cspread}
.ends dly_line_stage

.subckt dly_line_tinv in out en enb vdd vss
* The enable devices sit next to the shared output so that the inputs of the off branches, which toggle at
* other taps, do not couple into it.
N1 out en n_mid vss nmos_rvt nfin=1 l=20n $ minimum, enable next to the output
N2 n_mid in vss vss nmos_rvt nfin=1 l=20n $ minimum, input next to the rail
N3 out enb p_mid vdd pmos_rvt nfin=1 l=20n $ minimum, matches N1
N4 p_mid in vdd vdd pmos_rvt nfin=1 l=20n $ minimum, matches N2

Cw_n_mid n_mid vss {0.15f*wire*cspread}
Cw_p_mid p_mid vss {0.15f*wire*cspread}
.ends dly_line_tinv

.subckt dly_line_inv in out vdd vss
N1 out in vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N2 out in vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
.ends dly_line_inv

.subckt dly_line_nand2 a b out vdd vss
N1 out a stack vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N2 stack b vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N3 out a vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N4 out b vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum

Cw_stack stack vss {0.15f*wire*cspread}
.ends dly_line_nand2

.subckt dly_line_nand3 a b c out vdd vss
N1 out a stack1 vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N2 stack1 b stack2 vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N3 stack2 c vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N4 out a vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N5 out b vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N6 out c vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum

Cw_stack1 stack1 vss {0.15f*wire*cspread}
Cw_stack2 stack2 vss {0.15f*wire*cspread}
.ends dly_line_nand3

.subckt dly_line_nor2 a b out vdd vss
N1 out a vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N2 out b vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N3 stack a vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N4 out b stack vdd pmos_rvt nfin=1 l=20n $ static decode, minimum

Cw_stack stack vss {0.15f*wire*cspread}
.ends dly_line_nor2

.subckt dly_line_nor3 a b c out vdd vss
N1 out a vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N2 out b vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N3 out c vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N4 stack1 a vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N5 stack2 b stack1 vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N6 out c stack2 vdd pmos_rvt nfin=1 l=20n $ static decode, minimum

Cw_stack1 stack1 vss {0.15f*wire*cspread}
Cw_stack2 stack2 vss {0.15f*wire*cspread}
.ends dly_line_nor3

.subckt dly_line_aoi21 a1 a2 b out vdd vss
N1 out a1 stack vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N2 stack a2 vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N3 out b vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N4 pull a1 vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N5 pull a2 vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N6 out b pull vdd pmos_rvt nfin=1 l=20n $ static decode, minimum

Cw_stack stack vss {0.15f*wire*cspread}
Cw_pull pull vss {0.15f*wire*cspread}
.ends dly_line_aoi21

.subckt dly_line_oai21 a1 a2 b out vdd vss
N1 out b stack vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N2 stack a1 vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N3 stack a2 vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N4 out b vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N5 pull a1 vdd vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N6 out a2 pull vdd pmos_rvt nfin=1 l=20n $ static decode, minimum

Cw_stack stack vss {0.15f*wire*cspread}
Cw_pull pull vss {0.15f*wire*cspread}
.ends dly_line_oai21

.subckt dly_line_aoi22 a1 a2 b1 b2 out vdd vss
N1 out a1 stack_a vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N2 stack_a a2 vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N3 out b1 stack_b vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N4 stack_b b2 vss vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N5 pull a1 top vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N6 pull a2 top vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N7 out b1 pull vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N8 out b2 pull vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N9 top vss vdd vdd pmos_rvt nfin=1 l=20n $ always on, slows the rise that lets a group go

Cw_stack_a stack_a vss {0.15f*wire*cspread}
Cw_stack_b stack_b vss {0.15f*wire*cspread}
Cw_pull pull vss {0.15f*wire*cspread}
Cw_top top vss {0.15f*wire*cspread}
.ends dly_line_aoi22

.subckt dly_line_xor a ab s sb out vdd vss
* Two transmission gates pass a with s low and its complement ab with s high. The code is static while the
* line runs, so the pass gates need no restoring stage.
N1 out sb a vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N2 out s a vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
N3 out s ab vss nmos_rvt nfin=1 l=20n $ static decode, minimum
N4 out sb ab vdd pmos_rvt nfin=1 l=20n $ static decode, minimum
.ends dly_line_xor

