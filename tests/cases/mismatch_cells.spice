* cells for the mismatch sampling tests
.subckt inverter in out vdd vss
Npull_down out in vss vss nmos_rvt nfin=2 l=20n
Npull_up out in vdd vdd pmos_rvt nfin=3 l=20n
Cw_out out vss {0.15f*wire*cspread}
.ends inverter

.subckt buffer in out vdd vss
Xfirst in mid vdd vss inverter
Nsecond_n out mid vss vss nmos_rvt nfin=4 l=20n
Nsecond_p out mid vdd vdd pmos_rvt nfin=6 l=20n
Rseries mid vss {10k*rspread}
.ends buffer
