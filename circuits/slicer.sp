.subckt slicer inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 cal q qb vdd vss

* CLOCK AND CAL INVERTERS
Nck_n ckb ck vss vss nmos_rvt nfin=4 l=20n $ falling ckb starts the decision, drives tail and four resets
Nck_p ckb ck vdd vdd pmos_rvt nfin=3 l=20n $ rising ckb only resets, under half a period
Ncal_n calb cal vss vss nmos_rvt nfin=1 l=20n $ static
Ncal_p calb cal vdd vdd pmos_rvt nfin=1 l=20n $ static

* INPUT SELECT
Npad gate_p calb inp vss nmos_rvt nfin=4 l=20n $ a few kohm into the input gate, fast against the 17 ps clock edge
Ncal gate_p cal inn vss nmos_rvt nfin=4 l=20n $ same as the pad switch, so cal sees the same source
Nref gate_n vdd inn vss nmos_rvt nfin=4 l=20n $ matches the on pad switch
Nref_off gate_n vss inn vss nmos_rvt nfin=4 l=20n $ matches the off cal switch

* STRONGARM
Ntail tail ckb vdd vdd pmos_rvt nfin=10 l=20n $ integration current for clock to q under 60 ps at ss
Ninput_p sense_p gate_p tail vdd pmos_rvt nfin=8 l=20n $ gain ahead of regeneration against the sense node load
Ninput_n sense_n gate_n tail vdd pmos_rvt nfin=8 l=20n $ matches Ninput_p
Ncross_pp out_p out_n sense_p vdd pmos_rvt nfin=4 l=20n $ regeneration, half the input pair
Ncross_pn out_n out_p sense_n vdd pmos_rvt nfin=4 l=20n $ regeneration, half the input pair
Ncross_np out_p out_n vss vss nmos_rvt nfin=2 l=20n $ regeneration, light on out nodes
Ncross_nn out_n out_p vss vss nmos_rvt nfin=2 l=20n $ regeneration, light on out nodes
Nreset_sp sense_p ckb vss vss nmos_rvt nfin=1 l=20n $ clears in the low half period
Nreset_sn sense_n ckb vss vss nmos_rvt nfin=1 l=20n $ clears in the low half period
Nreset_op out_p ckb vss vss nmos_rvt nfin=1 l=20n $ clears in the low half period
Nreset_on out_n ckb vss vss nmos_rvt nfin=1 l=20n $ clears in the low half period

* OUTPUT LATCH
* Each out node drives one inverter and one pull-down, which keeps the two loads equal.
Nbuf_pn outb_p out_p vss vss nmos_rvt nfin=2 l=20n $ fanout about 3 into the pull-up
Nbuf_pp outb_p out_p vdd vdd pmos_rvt nfin=2 l=20n $ fanout about 3 into the pull-up
Nbuf_nn outb_n out_n vss vss nmos_rvt nfin=2 l=20n $ fanout about 3 into the pull-up
Nbuf_np outb_n out_n vdd vdd pmos_rvt nfin=2 l=20n $ fanout about 3 into the pull-up
Nset_q q outb_n vdd vdd pmos_rvt nfin=4 l=20n $ drives 4 fins of dfe_mux plus wire
Nclear_q q out_p vss vss nmos_rvt nfin=3 l=20n $ drives 4 fins of dfe_mux plus wire
Nset_qb qb outb_p vdd vdd pmos_rvt nfin=4 l=20n $ drives 4 fins of dfe_mux plus wire
Nclear_qb qb out_n vss vss nmos_rvt nfin=3 l=20n $ drives 4 fins of dfe_mux plus wire
Nkeep_qn q qb vss vss nmos_rvt nfin=1 l=20n $ keeper, weak against the set and clear devices
Nkeep_qp q qb vdd vdd pmos_rvt nfin=1 l=20n $ keeper, weak against the set and clear devices
Nkeep_qbn qb q vss vss nmos_rvt nfin=1 l=20n $ keeper, weak against the set and clear devices
Nkeep_qbp qb q vdd vdd pmos_rvt nfin=1 l=20n $ keeper, weak against the set and clear devices

* OFFSET TRIM
* A small pair beside the input pair is steered by two resistor ladders. The pad side gate sits at
* vdd*(64-code)/128 and the reference side gate at vdd*code/128, so code 32 leaves the pair balanced
* and a higher code gives sense_p more current, which raises the trip point.
Ntrim_p sense_p trim_gate_p tail vdd pmos_rvt nfin=2 l=20n $ about 2 mV a code against the 8-fin pair
Ntrim_n sense_n trim_gate_n tail vdd pmos_rvt nfin=2 l=20n $ matches Ntrim_p

* BIT INVERTERS
Nbitb5_n bitb5 trim5 vss vss nmos_rvt nfin=2 l=20n $ low resistance against the 2R leg keeps the MSB step even
Nbitb5_p bitb5 trim5 vdd vdd pmos_rvt nfin=2 l=20n $ low resistance against the 2R leg keeps the MSB step even
Nbitb4_n bitb4 trim4 vss vss nmos_rvt nfin=2 l=20n $ low resistance against the 2R leg
Nbitb4_p bitb4 trim4 vdd vdd pmos_rvt nfin=2 l=20n $ low resistance against the 2R leg
Nbitb3_n bitb3 trim3 vss vss nmos_rvt nfin=1 l=20n $ static
Nbitb3_p bitb3 trim3 vdd vdd pmos_rvt nfin=1 l=20n $ static
Nbitb2_n bitb2 trim2 vss vss nmos_rvt nfin=1 l=20n $ static
Nbitb2_p bitb2 trim2 vdd vdd pmos_rvt nfin=1 l=20n $ static
Nbitb1_n bitb1 trim1 vss vss nmos_rvt nfin=1 l=20n $ static
Nbitb1_p bitb1 trim1 vdd vdd pmos_rvt nfin=1 l=20n $ static
Nbitb0_n bitb0 trim0 vss vss nmos_rvt nfin=1 l=20n $ static
Nbitb0_p bitb0 trim0 vdd vdd pmos_rvt nfin=1 l=20n $ static

Nbit5_n bit5 bitb5 vss vss nmos_rvt nfin=2 l=20n $ low resistance against the 2R leg
Nbit5_p bit5 bitb5 vdd vdd pmos_rvt nfin=2 l=20n $ low resistance against the 2R leg
Nbit4_n bit4 bitb4 vss vss nmos_rvt nfin=2 l=20n $ low resistance against the 2R leg
Nbit4_p bit4 bitb4 vdd vdd pmos_rvt nfin=2 l=20n $ low resistance against the 2R leg
Nbit3_n bit3 bitb3 vss vss nmos_rvt nfin=1 l=20n $ static
Nbit3_p bit3 bitb3 vdd vdd pmos_rvt nfin=1 l=20n $ static
Nbit2_n bit2 bitb2 vss vss nmos_rvt nfin=1 l=20n $ static
Nbit2_p bit2 bitb2 vdd vdd pmos_rvt nfin=1 l=20n $ static
Nbit1_n bit1 bitb1 vss vss nmos_rvt nfin=1 l=20n $ static
Nbit1_p bit1 bitb1 vdd vdd pmos_rvt nfin=1 l=20n $ static
Nbit0_n bit0 bitb0 vss vss nmos_rvt nfin=1 l=20n $ static
Nbit0_p bit0 bitb0 vdd vdd pmos_rvt nfin=1 l=20n $ static

* LADDERS
* The inverted ladder ends on vdd rather than vss to add the one step that centres code 32.
Rladder_p_term ladder_p0 vdd {200k*rspread}
Rladder_p_leg0 ladder_p0 bitb0 {200k*rspread}
Rladder_p_rung1 ladder_p0 ladder_p1 {100k*rspread}
Rladder_p_leg1 ladder_p1 bitb1 {200k*rspread}
Rladder_p_rung2 ladder_p1 ladder_p2 {100k*rspread}
Rladder_p_leg2 ladder_p2 bitb2 {200k*rspread}
Rladder_p_rung3 ladder_p2 ladder_p3 {100k*rspread}
Rladder_p_leg3 ladder_p3 bitb3 {200k*rspread}
Rladder_p_rung4 ladder_p3 ladder_p4 {100k*rspread}
Rladder_p_leg4 ladder_p4 bitb4 {200k*rspread}
Rladder_p_rung5 ladder_p4 ladder_p5 {100k*rspread}
Rladder_p_leg5 ladder_p5 bitb5 {200k*rspread}

Rladder_n_term ladder_n0 vss {200k*rspread}
Rladder_n_leg0 ladder_n0 bit0 {200k*rspread}
Rladder_n_rung1 ladder_n0 ladder_n1 {100k*rspread}
Rladder_n_leg1 ladder_n1 bit1 {200k*rspread}
Rladder_n_rung2 ladder_n1 ladder_n2 {100k*rspread}
Rladder_n_leg2 ladder_n2 bit2 {200k*rspread}
Rladder_n_rung3 ladder_n2 ladder_n3 {100k*rspread}
Rladder_n_leg3 ladder_n3 bit3 {200k*rspread}
Rladder_n_rung4 ladder_n3 ladder_n4 {100k*rspread}
Rladder_n_leg4 ladder_n4 bit4 {200k*rspread}
Rladder_n_rung5 ladder_n4 ladder_n5 {100k*rspread}
Rladder_n_leg5 ladder_n5 bit5 {200k*rspread}

Rhalf_series_p ladder_p5 trim_gate_p {100k*rspread}
Rhalf_shunt_p trim_gate_p vss {200k*rspread}
Rhalf_series_n ladder_n5 trim_gate_n {100k*rspread}
Rhalf_shunt_n trim_gate_n vss {200k*rspread}
* The decoupling holds the trim gates against kickback. With the ladder's 100 kohm a code change
* needs about 15 ns to settle.
Ctrim_p trim_gate_p vss {20f*cspread}
Ctrim_n trim_gate_n vss {20f*cspread}

* WIRE LOADS
Cw_ckb ckb vss {0.15f*wire*cspread}
Cw_calb calb vss {0.15f*wire*cspread}
Cw_gate_p gate_p vss {0.15f*wire*cspread}
Cw_gate_n gate_n vss {0.15f*wire*cspread}
Cw_tail tail vss {0.15f*wire*cspread}
Cw_sense_p sense_p vss {0.15f*wire*cspread}
Cw_sense_n sense_n vss {0.15f*wire*cspread}
Cw_out_p out_p vss {0.15f*wire*cspread}
Cw_out_n out_n vss {0.15f*wire*cspread}
Cw_outb_p outb_p vss {0.15f*wire*cspread}
Cw_outb_n outb_n vss {0.15f*wire*cspread}
Cw_bitb5 bitb5 vss {0.15f*wire*cspread}
Cw_bitb4 bitb4 vss {0.15f*wire*cspread}
Cw_bitb3 bitb3 vss {0.15f*wire*cspread}
Cw_bitb2 bitb2 vss {0.15f*wire*cspread}
Cw_bitb1 bitb1 vss {0.15f*wire*cspread}
Cw_bitb0 bitb0 vss {0.15f*wire*cspread}
Cw_bit5 bit5 vss {0.15f*wire*cspread}
Cw_bit4 bit4 vss {0.15f*wire*cspread}
Cw_bit3 bit3 vss {0.15f*wire*cspread}
Cw_bit2 bit2 vss {0.15f*wire*cspread}
Cw_bit1 bit1 vss {0.15f*wire*cspread}
Cw_bit0 bit0 vss {0.15f*wire*cspread}
Cw_ladder_p0 ladder_p0 vss {0.15f*wire*cspread}
Cw_ladder_p1 ladder_p1 vss {0.15f*wire*cspread}
Cw_ladder_p2 ladder_p2 vss {0.15f*wire*cspread}
Cw_ladder_p3 ladder_p3 vss {0.15f*wire*cspread}
Cw_ladder_p4 ladder_p4 vss {0.15f*wire*cspread}
Cw_ladder_p5 ladder_p5 vss {0.15f*wire*cspread}
Cw_ladder_n0 ladder_n0 vss {0.15f*wire*cspread}
Cw_ladder_n1 ladder_n1 vss {0.15f*wire*cspread}
Cw_ladder_n2 ladder_n2 vss {0.15f*wire*cspread}
Cw_ladder_n3 ladder_n3 vss {0.15f*wire*cspread}
Cw_ladder_n4 ladder_n4 vss {0.15f*wire*cspread}
Cw_ladder_n5 ladder_n5 vss {0.15f*wire*cspread}
Cw_trim_gate_p trim_gate_p vss {0.15f*wire*cspread}
Cw_trim_gate_n trim_gate_n vss {0.15f*wire*cspread}

.ends

