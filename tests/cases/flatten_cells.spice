* two-level cells for the flattening tests
.subckt inverter in out vdd vss size=1
Npull_down out in vss vss nmos_rvt nfin={size} l=20n
Npull_up out in vdd vdd pmos_rvt nfin={size+1} l=20n
Cw_out out vss {0.15f*wire*cspread}
.ends inverter

.subckt buffer in out vdd vss drive=2
Xfirst in mid vdd vss inverter
Xsecond mid out vdd vss inverter size={2*drive}
Rseries mid 0 {10k*rspread}
.ends buffer

.subckt chain in out vdd vss
Nkeep in out vss vss nmos_rvt nfin=1 l=20n
Xone in link vdd vss buffer
Xtwo link out vdd vss buffer drive=3
.ends chain
