.subckt odt pad en pd5 pd4 pd3 pd2 pd1 pd0 vdd vss

* SWITCH DRIVER
Nswitch_in_p switch_gate_n en vdd vdd pmos_rvt nfin=2 l=20n $ static, sized for the driver behind it
Nswitch_in_n switch_gate_n en vss vss nmos_rvt nfin=2 l=20n $ static, sized for the driver behind it
Nswitch_out_p switch_gate switch_gate_n vdd vdd pmos_rvt nfin=12 l=20n $ 864 fins of switch gate, static
Nswitch_out_n switch_gate switch_gate_n vss vss nmos_rvt nfin=12 l=20n $ 864 fins of switch gate, static

* LEGS
* The code bits drive the finger gates of all six legs directly.
Xleg1 pad switch_gate pd5 pd4 pd3 pd2 pd1 pd0 vss odt_leg
Xleg2 pad switch_gate pd5 pd4 pd3 pd2 pd1 pd0 vss odt_leg
Xleg3 pad switch_gate pd5 pd4 pd3 pd2 pd1 pd0 vss odt_leg
Xleg4 pad switch_gate pd5 pd4 pd3 pd2 pd1 pd0 vss odt_leg
Xleg5 pad switch_gate pd5 pd4 pd3 pd2 pd1 pd0 vss odt_leg
Xleg6 pad switch_gate pd5 pd4 pd3 pd2 pd1 pd0 vss odt_leg

* WIRE LOADS
Cw_switch_gate_n switch_gate_n vss {0.15f*wire*cspread}
Cw_switch_gate switch_gate vss {0.15f*wire*cspread}
.ends

.subckt odt_leg pad switch_gate pd5 pd4 pd3 pd2 pd1 pd0 vss

* SWITCH
Nswitch1 pad switch_gate common vss nmos_lvt nfin=36 l=20n $ same as the txleg pull-down switch
Nswitch2 pad switch_gate common vss nmos_lvt nfin=36 l=20n $ same as the txleg pull-down switch
Nswitch3 pad switch_gate common vss nmos_lvt nfin=36 l=20n $ same as the txleg pull-down switch
Nswitch4 pad switch_gate common vss nmos_lvt nfin=36 l=20n $ same as the txleg pull-down switch

* TRIM
Rbase common vss {270*rspread}
Rpd5 common pd5_drain {406.25*rspread}
Rpd4 common pd4_drain {812.5*rspread}
Rpd3 common pd3_drain {1.625k*rspread}
Rpd2 common pd2_drain {3.25k*rspread}
Rpd1 common pd1_drain {6.5k*rspread}
Rpd0 common pd0_drain {13k*rspread}
Npd5 pd5_drain pd5 vss vss nmos_lvt nfin=64 l=20n $ same as txleg finger 5
Npd4 pd4_drain pd4 vss vss nmos_lvt nfin=32 l=20n $ same as txleg finger 4
Npd3 pd3_drain pd3 vss vss nmos_lvt nfin=16 l=20n $ same as txleg finger 3
Npd2 pd2_drain pd2 vss vss nmos_lvt nfin=8 l=20n $ same as txleg finger 2
Npd1 pd1_drain pd1 vss vss nmos_lvt nfin=4 l=20n $ same as txleg finger 1
Npd0 pd0_drain pd0 vss vss nmos_lvt nfin=2 l=20n $ same as txleg finger 0

* WIRE LOADS
Cw_common common vss {0.15f*wire*cspread}
Cw_pd5_drain pd5_drain vss {0.15f*wire*cspread}
Cw_pd4_drain pd4_drain vss {0.15f*wire*cspread}
Cw_pd3_drain pd3_drain vss {0.15f*wire*cspread}
Cw_pd2_drain pd2_drain vss {0.15f*wire*cspread}
Cw_pd1_drain pd1_drain vss {0.15f*wire*cspread}
Cw_pd0_drain pd0_drain vss {0.15f*wire*cspread}
.ends
