* RETIMING FLOP
* Captures on the rising edge of clk.
.subckt ser4_flop d clk clkb q vdd vss
N_mtg_n d clkb master vss nmos_rvt nfin=2 l=20n $ minimum pass gate, over 90 ps of setup and hold to spare
N_mtg_p d clk master vdd pmos_rvt nfin=2 l=20n $ minimum pass gate, over 90 ps of setup and hold to spare
N_m_p master_b master vdd vdd pmos_rvt nfin=2 l=20n $ minimum
N_m_n master_b master vss vss nmos_rvt nfin=2 l=20n $ minimum
N_mf_p master_f master_b vdd vdd pmos_rvt nfin=1 l=20n $ weak keeper
N_mf_n master_f master_b vss vss nmos_rvt nfin=1 l=20n $ weak keeper
N_mfg_n master_f clk master vss nmos_rvt nfin=1 l=20n $ keeper gate
N_mfg_p master_f clkb master vdd pmos_rvt nfin=1 l=20n $ keeper gate
N_stg_n master_b clk slave vss nmos_rvt nfin=2 l=20n $ minimum pass gate
N_stg_p master_b clkb slave vdd pmos_rvt nfin=2 l=20n $ minimum pass gate
N_s_p q slave vdd vdd pmos_rvt nfin=3 l=20n $ drives the next stage and a wire
N_s_n q slave vss vss nmos_rvt nfin=2 l=20n $ drives the next stage and a wire
N_sf_p slave_f q vdd vdd pmos_rvt nfin=1 l=20n $ weak keeper
N_sf_n slave_f q vss vss nmos_rvt nfin=1 l=20n $ weak keeper
N_sfg_n slave_f clkb slave vss nmos_rvt nfin=1 l=20n $ keeper gate
N_sfg_p slave_f clk slave vdd pmos_rvt nfin=1 l=20n $ keeper gate
Cw_master master vss {0.15f*wire*cspread}
Cw_master_b master_b vss {0.15f*wire*cspread}
Cw_master_f master_f vss {0.15f*wire*cspread}
Cw_slave slave vss {0.15f*wire*cspread}
Cw_slave_f slave_f vss {0.15f*wire*cspread}
.ends ser4_flop

* HOLD LATCH
* Transparent while clk is high, gives the inverted bit.
.subckt ser4_latch d clk clkb qb vdd vss
N_tg_n d clk hold vss nmos_rvt nfin=2 l=20n $ minimum pass gate
N_tg_p d clkb hold vdd pmos_rvt nfin=2 l=20n $ minimum pass gate
N_out_p qb hold vdd vdd pmos_rvt nfin=6 l=20n $ same as the mux drivers of d0 and d1
N_out_n qb hold vss vss nmos_rvt nfin=3 l=20n $ same as the mux drivers of d0 and d1
N_f_p hold_f qb vdd vdd pmos_rvt nfin=1 l=20n $ weak keeper
N_f_n hold_f qb vss vss nmos_rvt nfin=1 l=20n $ weak keeper
N_fg_n hold_f clkb hold vss nmos_rvt nfin=1 l=20n $ keeper gate
N_fg_p hold_f clk hold vdd pmos_rvt nfin=1 l=20n $ keeper gate
Cw_hold hold vss {0.15f*wire*cspread}
Cw_hold_f hold_f vss {0.15f*wire*cspread}
.ends ser4_latch

.subckt ser4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss

* MUX CLOCKS
* One inverter a phase, so mux_clk180 is the inverse of ck0 and follows ck180.
N_mc180_p mux_clk180 ck0 vdd vdd pmos_rvt nfin=6 l=20n $ sharp edges into two N and two P mux gates
N_mc180_n mux_clk180 ck0 vss vss nmos_rvt nfin=4 l=20n $ sharp edges into two N and two P mux gates
N_mc270_p mux_clk270 ck90 vdd vdd pmos_rvt nfin=6 l=20n $ sharp edges into two N and two P mux gates
N_mc270_n mux_clk270 ck90 vss vss nmos_rvt nfin=4 l=20n $ sharp edges into two N and two P mux gates
N_mc0_p mux_clk0 ck180 vdd vdd pmos_rvt nfin=6 l=20n $ sharp edges into two N and two P mux gates
N_mc0_n mux_clk0 ck180 vss vss nmos_rvt nfin=4 l=20n $ sharp edges into two N and two P mux gates
N_mc90_p mux_clk90 ck270 vdd vdd pmos_rvt nfin=6 l=20n $ sharp edges into two N and two P mux gates
N_mc90_n mux_clk90 ck270 vss vss nmos_rvt nfin=4 l=20n $ sharp edges into two N and two P mux gates

* RETIMING CLOCKS
* The same inverter on every phase keeps the four pin loads equal.
N_rc180_p ret_clk180 ck0 vdd vdd pmos_rvt nfin=6 l=20n $ same as the mux clock inverter
N_rc180_n ret_clk180 ck0 vss vss nmos_rvt nfin=4 l=20n $ same as the mux clock inverter
N_rc270_p ret_clk270 ck90 vdd vdd pmos_rvt nfin=6 l=20n $ same as the mux clock inverter
N_rc270_n ret_clk270 ck90 vss vss nmos_rvt nfin=4 l=20n $ same as the mux clock inverter
N_rc0_p ret_clk0 ck180 vdd vdd pmos_rvt nfin=6 l=20n $ same as the mux clock inverter
N_rc0_n ret_clk0 ck180 vss vss nmos_rvt nfin=4 l=20n $ same as the mux clock inverter
N_rc90_p ret_clk90 ck270 vdd vdd pmos_rvt nfin=6 l=20n $ same as the mux clock inverter
N_rc90_n ret_clk90 ck270 vss vss nmos_rvt nfin=4 l=20n $ same as the mux clock inverter

* FIRST RANK
* The logic launches each nibble on ck0 and the rank takes all four bits on the next ck0, a whole cycle later,
* so the logic's clock tree and clock to output stay inside that cycle at either corner.
X_rank0 d0 ret_clk0 ret_clk180 rank0 vdd vss ser4_flop
X_rank1 d1 ret_clk0 ret_clk180 rank1 vdd vss ser4_flop
X_rank2 d2 ret_clk0 ret_clk180 rank2 vdd vss ser4_flop
X_rank3 d3 ret_clk0 ret_clk180 rank3 vdd vss ser4_flop

* RETIMING
* The rank changes just after ck0, as the logic once did, so the retiming keeps its windows.
* bit0 and bit1 are taken on ck180 and bit2 and bit3 on ck270, halfway through the rank's 625 ps.
* bit2 and bit3 then pass a latch that is open while ck0 is high, so that they hold through their late windows.
X_flop0 rank0 ret_clk180 ret_clk0 bit0 vdd vss ser4_flop
X_flop1 rank1 ret_clk180 ret_clk0 bit1 vdd vss ser4_flop
X_flop2 rank2 ret_clk270 ret_clk90 bit2 vdd vss ser4_flop
X_flop3 rank3 ret_clk270 ret_clk90 bit3 vdd vss ser4_flop
N_drive0_p drive0 bit0 vdd vdd pmos_rvt nfin=6 l=20n $ through two pass gates, 6 P against 3 N matches rise and fall at the mux node
N_drive0_n drive0 bit0 vss vss nmos_rvt nfin=3 l=20n $ through two pass gates, 6 P against 3 N matches rise and fall at the mux node
N_drive1_p drive1 bit1 vdd vdd pmos_rvt nfin=6 l=20n $ through two pass gates, 6 P against 3 N matches rise and fall at the mux node
N_drive1_n drive1 bit1 vss vss nmos_rvt nfin=3 l=20n $ through two pass gates, 6 P against 3 N matches rise and fall at the mux node
X_latch2 bit2 ret_clk0 ret_clk180 drive2 vdd vss ser4_latch
X_latch3 bit3 ret_clk0 ret_clk180 drive3 vdd vss ser4_latch

* 4:1 MUX
* Each inverted bit reaches the shared node through two pass gates in series, the first on the phase that ends
* its window and the second on the phase that opens it. The node between them is driven for a UI before the
* window opens, so no stored charge from older bits reaches the shared node.
N_w0_a_n drive0 mux_clk180 mid0 vss nmos_rvt nfin=4 l=20n $ window d0, ck180 and ck270
N_w0_a_p drive0 mux_clk0 mid0 vdd pmos_rvt nfin=4 l=20n $ window d0
N_w0_b_n mid0 mux_clk270 mux vss nmos_rvt nfin=4 l=20n $ window d0
N_w0_b_p mid0 mux_clk90 mux vdd pmos_rvt nfin=4 l=20n $ window d0
N_w1_a_n drive1 mux_clk270 mid1 vss nmos_rvt nfin=4 l=20n $ window d1, ck270 and ck0
N_w1_a_p drive1 mux_clk90 mid1 vdd pmos_rvt nfin=4 l=20n $ window d1
N_w1_b_n mid1 mux_clk0 mux vss nmos_rvt nfin=4 l=20n $ window d1
N_w1_b_p mid1 mux_clk180 mux vdd pmos_rvt nfin=4 l=20n $ window d1
N_w2_a_n drive2 mux_clk0 mid2 vss nmos_rvt nfin=4 l=20n $ window d2, ck0 and ck90
N_w2_a_p drive2 mux_clk180 mid2 vdd pmos_rvt nfin=4 l=20n $ window d2
N_w2_b_n mid2 mux_clk90 mux vss nmos_rvt nfin=4 l=20n $ window d2
N_w2_b_p mid2 mux_clk270 mux vdd pmos_rvt nfin=4 l=20n $ window d2
N_w3_a_n drive3 mux_clk90 mid3 vss nmos_rvt nfin=4 l=20n $ window d3, ck90 and ck180
N_w3_a_p drive3 mux_clk270 mid3 vdd pmos_rvt nfin=4 l=20n $ window d3
N_w3_b_n mid3 mux_clk180 mux vss nmos_rvt nfin=4 l=20n $ window d3
N_w3_b_p mid3 mux_clk0 mux vdd pmos_rvt nfin=4 l=20n $ window d3

* OUTPUT
N_out_p out mux vdd vdd pmos_rvt nfin=4 l=20n $ 3 fF predriver gate in about 10 ps
N_out_n out mux vss vss nmos_rvt nfin=4 l=20n $ as strong as the PMOS, so out rises and falls alike

* WIRE LOADS
Cw_mux_clk0 mux_clk0 vss {0.15f*wire*cspread}
Cw_mux_clk90 mux_clk90 vss {0.15f*wire*cspread}
Cw_mux_clk180 mux_clk180 vss {0.15f*wire*cspread}
Cw_mux_clk270 mux_clk270 vss {0.15f*wire*cspread}
Cw_ret_clk0 ret_clk0 vss {0.15f*wire*cspread}
Cw_ret_clk90 ret_clk90 vss {0.15f*wire*cspread}
Cw_ret_clk180 ret_clk180 vss {0.15f*wire*cspread}
Cw_ret_clk270 ret_clk270 vss {0.15f*wire*cspread}
Cw_rank0 rank0 vss {0.15f*wire*cspread}
Cw_rank1 rank1 vss {0.15f*wire*cspread}
Cw_rank2 rank2 vss {0.15f*wire*cspread}
Cw_rank3 rank3 vss {0.15f*wire*cspread}
Cw_bit0 bit0 vss {0.15f*wire*cspread}
Cw_bit1 bit1 vss {0.15f*wire*cspread}
Cw_bit2 bit2 vss {0.15f*wire*cspread}
Cw_bit3 bit3 vss {0.15f*wire*cspread}
Cw_drive0 drive0 vss {0.15f*wire*cspread}
Cw_drive1 drive1 vss {0.15f*wire*cspread}
Cw_drive2 drive2 vss {0.15f*wire*cspread}
Cw_drive3 drive3 vss {0.15f*wire*cspread}
Cw_mid0 mid0 vss {0.15f*wire*cspread}
Cw_mid1 mid1 vss {0.15f*wire*cspread}
Cw_mid2 mid2 vss {0.15f*wire*cspread}
Cw_mid3 mid3 vss {0.15f*wire*cspread}
Cw_mux mux vss {0.15f*wire*cspread}
.ends ser4
