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
* Dummy gates give tap0 and tap32 the load of the inner taps.
Nd1 vss tap0 vss vss nmos_rvt nfin=1 l=20n $ stands in for the missing mux B input
Nd2 vdd tap0 vdd vdd pmos_rvt nfin=1 l=20n $ stands in for the missing mux B input
Nd3 vss tap32 vss vss nmos_rvt nfin=2 l=20n $ stands in for the mux A input and a next stage
Nd4 vdd tap32 vdd vdd pmos_rvt nfin=2 l=20n $ stands in for the mux A input and a next stage

* CODE DECODE
Xcode_inv0 code0 code_b0 vdd vss dly_line_inv
Xcode_inv1 code1 code_b1 vdd vss dly_line_inv
Xcode_inv2 code2 code_b2 vdd vss dly_line_inv
Xcode_inv3 code3 code_b3 vdd vss dly_line_inv
Xcode_inv4 code4 code_b4 vdd vss dly_line_inv
Xcode_inv5 code5 code_b5 vdd vss dly_line_inv
Xcode_inv6 code6 code_b6 vdd vss dly_line_inv
Xcode_inv7 code7 code_b7 vdd vss dly_line_inv
* One of eight within a group (code5 to code3)
Xoct_nand0 code_b5 code_b4 code_b3 octb0 vdd vss dly_line_nand3
Xoct_inv0 octb0 oct0 vdd vss dly_line_inv
Xoct_nand1 code_b5 code_b4 code3 octb1 vdd vss dly_line_nand3
Xoct_inv1 octb1 oct1 vdd vss dly_line_inv
Xoct_nand2 code_b5 code4 code_b3 octb2 vdd vss dly_line_nand3
Xoct_inv2 octb2 oct2 vdd vss dly_line_inv
Xoct_nand3 code_b5 code4 code3 octb3 vdd vss dly_line_nand3
Xoct_inv3 octb3 oct3 vdd vss dly_line_inv
Xoct_nand4 code5 code_b4 code_b3 octb4 vdd vss dly_line_nand3
Xoct_inv4 octb4 oct4 vdd vss dly_line_inv
Xoct_nand5 code5 code_b4 code3 octb5 vdd vss dly_line_nand3
Xoct_inv5 octb5 oct5 vdd vss dly_line_inv
Xoct_nand6 code5 code4 code_b3 octb6 vdd vss dly_line_nand3
Xoct_inv6 octb6 oct6 vdd vss dly_line_inv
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
* Thermometer of the fine weight (code2 to code0), therm_u high when the weight exceeds u
Xtherm_gate0 code2 code1 code0 thermb0 vdd vss dly_line_nor3
Xtherm_gate1 code2 code1 thermb1 vdd vss dly_line_nor2
Xtherm_gate2 code1 code0 code2 thermb2 vdd vss dly_line_aoi21
Xtherm_gate3 code2 thermb3 vdd vss dly_line_inv
Xtherm_gate4 code1 code0 code2 thermb4 vdd vss dly_line_oai21
Xtherm_gate5 code2 code1 thermb5 vdd vss dly_line_nand2
Xtherm_gate6 code2 code1 code0 thermb6 vdd vss dly_line_nand3
Xtherm_inv0 thermb0 therm0 vdd vss dly_line_inv
Xtherm_inv1 thermb1 therm1 vdd vss dly_line_inv
Xtherm_inv2 thermb2 therm2 vdd vss dly_line_inv
Xtherm_inv3 thermb3 therm3 vdd vss dly_line_inv
Xtherm_inv4 thermb4 therm4 vdd vss dly_line_inv
Xtherm_inv5 thermb5 therm5 vdd vss dly_line_inv
Xtherm_inv6 thermb6 therm6 vdd vss dly_line_inv

* TAP MUXES
* Mux A takes tap n and mux B tap n+1. Both are two levels of tristate inverters with identical loads.
Xmux_a0 tap0 a_grp0 oct0 octb0 vdd vss dly_line_tinv
Xmux_a1 tap1 a_grp0 oct1 octb1 vdd vss dly_line_tinv
Xmux_a2 tap2 a_grp0 oct2 octb2 vdd vss dly_line_tinv
Xmux_a3 tap3 a_grp0 oct3 octb3 vdd vss dly_line_tinv
Xmux_a4 tap4 a_grp0 oct4 octb4 vdd vss dly_line_tinv
Xmux_a5 tap5 a_grp0 oct5 octb5 vdd vss dly_line_tinv
Xmux_a6 tap6 a_grp0 oct6 octb6 vdd vss dly_line_tinv
Xmux_a7 tap7 a_grp0 oct7 octb7 vdd vss dly_line_tinv
Xmux_a8 tap8 a_grp1 oct0 octb0 vdd vss dly_line_tinv
Xmux_a9 tap9 a_grp1 oct1 octb1 vdd vss dly_line_tinv
Xmux_a10 tap10 a_grp1 oct2 octb2 vdd vss dly_line_tinv
Xmux_a11 tap11 a_grp1 oct3 octb3 vdd vss dly_line_tinv
Xmux_a12 tap12 a_grp1 oct4 octb4 vdd vss dly_line_tinv
Xmux_a13 tap13 a_grp1 oct5 octb5 vdd vss dly_line_tinv
Xmux_a14 tap14 a_grp1 oct6 octb6 vdd vss dly_line_tinv
Xmux_a15 tap15 a_grp1 oct7 octb7 vdd vss dly_line_tinv
Xmux_a16 tap16 a_grp2 oct0 octb0 vdd vss dly_line_tinv
Xmux_a17 tap17 a_grp2 oct1 octb1 vdd vss dly_line_tinv
Xmux_a18 tap18 a_grp2 oct2 octb2 vdd vss dly_line_tinv
Xmux_a19 tap19 a_grp2 oct3 octb3 vdd vss dly_line_tinv
Xmux_a20 tap20 a_grp2 oct4 octb4 vdd vss dly_line_tinv
Xmux_a21 tap21 a_grp2 oct5 octb5 vdd vss dly_line_tinv
Xmux_a22 tap22 a_grp2 oct6 octb6 vdd vss dly_line_tinv
Xmux_a23 tap23 a_grp2 oct7 octb7 vdd vss dly_line_tinv
Xmux_a24 tap24 a_grp3 oct0 octb0 vdd vss dly_line_tinv
Xmux_a25 tap25 a_grp3 oct1 octb1 vdd vss dly_line_tinv
Xmux_a26 tap26 a_grp3 oct2 octb2 vdd vss dly_line_tinv
Xmux_a27 tap27 a_grp3 oct3 octb3 vdd vss dly_line_tinv
Xmux_a28 tap28 a_grp3 oct4 octb4 vdd vss dly_line_tinv
Xmux_a29 tap29 a_grp3 oct5 octb5 vdd vss dly_line_tinv
Xmux_a30 tap30 a_grp3 oct6 octb6 vdd vss dly_line_tinv
Xmux_a31 tap31 a_grp3 oct7 octb7 vdd vss dly_line_tinv
Xsel_a0 a_grp0 mux_a quad0 quadb0 vdd vss dly_line_tinv
Xsel_a1 a_grp1 mux_a quad1 quadb1 vdd vss dly_line_tinv
Xsel_a2 a_grp2 mux_a quad2 quadb2 vdd vss dly_line_tinv
Xsel_a3 a_grp3 mux_a quad3 quadb3 vdd vss dly_line_tinv
Xmux_b0 tap1 b_grp0 oct0 octb0 vdd vss dly_line_tinv
Xmux_b1 tap2 b_grp0 oct1 octb1 vdd vss dly_line_tinv
Xmux_b2 tap3 b_grp0 oct2 octb2 vdd vss dly_line_tinv
Xmux_b3 tap4 b_grp0 oct3 octb3 vdd vss dly_line_tinv
Xmux_b4 tap5 b_grp0 oct4 octb4 vdd vss dly_line_tinv
Xmux_b5 tap6 b_grp0 oct5 octb5 vdd vss dly_line_tinv
Xmux_b6 tap7 b_grp0 oct6 octb6 vdd vss dly_line_tinv
Xmux_b7 tap8 b_grp0 oct7 octb7 vdd vss dly_line_tinv
Xmux_b8 tap9 b_grp1 oct0 octb0 vdd vss dly_line_tinv
Xmux_b9 tap10 b_grp1 oct1 octb1 vdd vss dly_line_tinv
Xmux_b10 tap11 b_grp1 oct2 octb2 vdd vss dly_line_tinv
Xmux_b11 tap12 b_grp1 oct3 octb3 vdd vss dly_line_tinv
Xmux_b12 tap13 b_grp1 oct4 octb4 vdd vss dly_line_tinv
Xmux_b13 tap14 b_grp1 oct5 octb5 vdd vss dly_line_tinv
Xmux_b14 tap15 b_grp1 oct6 octb6 vdd vss dly_line_tinv
Xmux_b15 tap16 b_grp1 oct7 octb7 vdd vss dly_line_tinv
Xmux_b16 tap17 b_grp2 oct0 octb0 vdd vss dly_line_tinv
Xmux_b17 tap18 b_grp2 oct1 octb1 vdd vss dly_line_tinv
Xmux_b18 tap19 b_grp2 oct2 octb2 vdd vss dly_line_tinv
Xmux_b19 tap20 b_grp2 oct3 octb3 vdd vss dly_line_tinv
Xmux_b20 tap21 b_grp2 oct4 octb4 vdd vss dly_line_tinv
Xmux_b21 tap22 b_grp2 oct5 octb5 vdd vss dly_line_tinv
Xmux_b22 tap23 b_grp2 oct6 octb6 vdd vss dly_line_tinv
Xmux_b23 tap24 b_grp2 oct7 octb7 vdd vss dly_line_tinv
Xmux_b24 tap25 b_grp3 oct0 octb0 vdd vss dly_line_tinv
Xmux_b25 tap26 b_grp3 oct1 octb1 vdd vss dly_line_tinv
Xmux_b26 tap27 b_grp3 oct2 octb2 vdd vss dly_line_tinv
Xmux_b27 tap28 b_grp3 oct3 octb3 vdd vss dly_line_tinv
Xmux_b28 tap29 b_grp3 oct4 octb4 vdd vss dly_line_tinv
Xmux_b29 tap30 b_grp3 oct5 octb5 vdd vss dly_line_tinv
Xmux_b30 tap31 b_grp3 oct6 octb6 vdd vss dly_line_tinv
Xmux_b31 tap32 b_grp3 oct7 octb7 vdd vss dly_line_tinv
Xsel_b0 b_grp0 mux_b quad0 quadb0 vdd vss dly_line_tinv
Xsel_b1 b_grp1 mux_b quad1 quadb1 vdd vss dly_line_tinv
Xsel_b2 b_grp2 mux_b quad2 quadb2 vdd vss dly_line_tinv
Xsel_b3 b_grp3 mux_b quad3 quadb3 vdd vss dly_line_tinv

* INTERPOLATOR INPUTS
* Each mux is buffered and its output loaded with gate capacitance, so the interpolator inputs are slow
* ramps of at least 1.5 tap spacings. The buffer also keeps the blend node from kicking back into the mux.
* Equal NMOS and PMOS fins leave the ramp's rise a little slower than its fall, which offsets the blend
* stage's low threshold on the slow ramp (duty-cycle study in the design notes).
N1 ramp_a mux_a vss vss nmos_rvt nfin=2 l=20n $ with the load below, a 40 to 45 ps ramp at ss (1.6 taps)
N2 ramp_a mux_a vdd vdd pmos_rvt nfin=2 l=20n $ equal to the NMOS, see above
N3 vss ramp_a vss vss nmos_rvt nfin=32 l=20n $ ramp load, scales with the buffer
N4 vdd ramp_a vdd vdd pmos_rvt nfin=32 l=20n $ ramp load, scales with the buffer
N5 ramp_b mux_b vss vss nmos_rvt nfin=2 l=20n $ matches N1
N6 ramp_b mux_b vdd vdd pmos_rvt nfin=2 l=20n $ matches N2
N7 vss ramp_b vss vss nmos_rvt nfin=32 l=20n $ matches N3
N8 vdd ramp_b vdd vdd pmos_rvt nfin=32 l=20n $ matches N4

* INTERPOLATOR
* Unit u drives from mux B when the weight exceeds u. Unit 7 always drives from mux A, and its mux B half is
* kept off so that both muxes see eight inputs.
Xblend_a0 ramp_a blend thermb0 therm0 vdd vss dly_line_tinv
Xblend_b0 ramp_b blend therm0 thermb0 vdd vss dly_line_tinv
Xblend_a1 ramp_a blend thermb1 therm1 vdd vss dly_line_tinv
Xblend_b1 ramp_b blend therm1 thermb1 vdd vss dly_line_tinv
Xblend_a2 ramp_a blend thermb2 therm2 vdd vss dly_line_tinv
Xblend_b2 ramp_b blend therm2 thermb2 vdd vss dly_line_tinv
Xblend_a3 ramp_a blend thermb3 therm3 vdd vss dly_line_tinv
Xblend_b3 ramp_b blend therm3 thermb3 vdd vss dly_line_tinv
Xblend_a4 ramp_a blend thermb4 therm4 vdd vss dly_line_tinv
Xblend_b4 ramp_b blend therm4 thermb4 vdd vss dly_line_tinv
Xblend_a5 ramp_a blend thermb5 therm5 vdd vss dly_line_tinv
Xblend_b5 ramp_b blend therm5 thermb5 vdd vss dly_line_tinv
Xblend_a6 ramp_a blend thermb6 therm6 vdd vss dly_line_tinv
Xblend_b6 ramp_b blend therm6 thermb6 vdd vss dly_line_tinv
Xblend_a7 ramp_a blend vdd vss vdd vss dly_line_tinv
Xblend_b7 ramp_b blend vss vdd vdd vss dly_line_tinv

* OUTPUT DRIVERS
* A taper of about three a stage from the blend node to the 60 fF of lane clock pins. Every node keeps an
* edge near 30 ps at ss or faster, so the rise and fall thresholds of the stages cost little duty cycle.
N9 mid blend vss vss nmos_rvt nfin=3 l=20n $ first stage, light load on the blend node
N10 mid blend vdd vdd pmos_rvt nfin=4 l=20n $ one fin more than the NMOS for a mid-rail threshold
N11 mid2 mid vss vss nmos_rvt nfin=10 l=20n $ drives the splitter, fan-out of about four
N12 mid2 mid vdd vdd pmos_rvt nfin=14 l=20n $ PMOS to NMOS as in the first stage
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
Cw_oct0 oct0 vss {0.15f*wire*cspread}
Cw_octb1 octb1 vss {0.15f*wire*cspread}
Cw_oct1 oct1 vss {0.15f*wire*cspread}
Cw_octb2 octb2 vss {0.15f*wire*cspread}
Cw_oct2 oct2 vss {0.15f*wire*cspread}
Cw_octb3 octb3 vss {0.15f*wire*cspread}
Cw_oct3 oct3 vss {0.15f*wire*cspread}
Cw_octb4 octb4 vss {0.15f*wire*cspread}
Cw_oct4 oct4 vss {0.15f*wire*cspread}
Cw_octb5 octb5 vss {0.15f*wire*cspread}
Cw_oct5 oct5 vss {0.15f*wire*cspread}
Cw_octb6 octb6 vss {0.15f*wire*cspread}
Cw_oct6 oct6 vss {0.15f*wire*cspread}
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
Cw_a_grp0 a_grp0 vss {0.15f*wire*cspread}
Cw_a_grp1 a_grp1 vss {0.15f*wire*cspread}
Cw_a_grp2 a_grp2 vss {0.15f*wire*cspread}
Cw_a_grp3 a_grp3 vss {0.15f*wire*cspread}
Cw_mux_a mux_a vss {0.15f*wire*cspread}
Cw_b_grp0 b_grp0 vss {0.15f*wire*cspread}
Cw_b_grp1 b_grp1 vss {0.15f*wire*cspread}
Cw_b_grp2 b_grp2 vss {0.15f*wire*cspread}
Cw_b_grp3 b_grp3 vss {0.15f*wire*cspread}
Cw_mux_b mux_b vss {0.15f*wire*cspread}
Cw_ramp_a ramp_a vss {0.15f*wire*cspread}
Cw_ramp_b ramp_b vss {0.15f*wire*cspread}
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
N5 vss mid vss vss nmos_rvt nfin=2 l=20n $ gate load equal to the two mux inputs on out
N6 vdd mid vdd vdd pmos_rvt nfin=2 l=20n $ gate load equal to the two mux inputs on out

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
