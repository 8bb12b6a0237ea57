.subckt wckdrv ck ckb pad_t pad_c vdd vddq vss

* PREDRIVER
N_ck1p ck_n ck vdd vdd pmos_rvt nfin=6 l=20n $ first stage, 1/4 of the second
N_ck1n ck_n ck vss vss nmos_rvt nfin=4 l=20n $ first stage, 1/4 of the second
N_ck2p ck_gate ck_n vdd vdd pmos_rvt nfin=24 l=20n $ drives about 40 fF of output gates in 10 ps
N_ck2n ck_gate ck_n vss vss nmos_rvt nfin=16 l=20n $ drives about 40 fF of output gates in 10 ps
N_ckb1p ckb_n ckb vdd vdd pmos_rvt nfin=6 l=20n $ mirror of the ck side
N_ckb1n ckb_n ckb vss vss nmos_rvt nfin=4 l=20n $ mirror of the ck side
N_ckb2p ckb_gate ckb_n vdd vdd pmos_rvt nfin=24 l=20n $ mirror of the ck side
N_ckb2n ckb_gate ckb_n vss vss nmos_rvt nfin=16 l=20n $ mirror of the ck side

* OUTPUT STAGES
* The pull-up NMOS sees only vdd - VOH of gate drive, so it needs several times the fins of the pull-down.
N_up_t vddq ck_gate pad_t vss nmos_rvt nfin=780 l=20n $ 40 ohm at VOH = vddq/2, tt
N_down_t pad_t ckb_gate vss vss nmos_rvt nfin=170 l=20n $ 40 ohm at vddq/4, tt
N_up_c vddq ckb_gate pad_c vss nmos_rvt nfin=780 l=20n $ 40 ohm at VOH = vddq/2, tt
N_down_c pad_c ck_gate vss vss nmos_rvt nfin=170 l=20n $ 40 ohm at vddq/4, tt

* WIRE LOADS
Cw_ck_n ck_n vss {0.15f*wire*cspread}
Cw_ckb_n ckb_n vss {0.15f*wire*cspread}
Cw_ck_gate ck_gate vss {0.15f*wire*cspread}
Cw_ckb_gate ckb_gate vss {0.15f*wire*cspread}
.ends wckdrv
