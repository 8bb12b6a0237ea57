.subckt odt pad en pd5 pd4 pd3 pd2 pd1 pd0 vdd vss

* GATE DRIVERS
Nbase_in_p base_gate_n en vdd vdd pmos_rvt nfin=1 l=20n $ static, minimum
Nbase_in_n base_gate_n en vss vss nmos_rvt nfin=1 l=20n $ static, minimum
Nbase_out_p base_gate base_gate_n vdd vdd pmos_rvt nfin=4 l=20n $ 120 fins of base gate, static
Nbase_out_n base_gate base_gate_n vss vss nmos_rvt nfin=4 l=20n $ 120 fins of base gate, static
Xpd5 en pd5 pd5_gate vdd vss odt_and2 nand=1 drive=4 $ 192 fins of finger gate
Xpd4 en pd4 pd4_gate vdd vss odt_and2 nand=1 drive=2 $ 96 fins of finger gate
Xpd3 en pd3 pd3_gate vdd vss odt_and2 nand=1 drive=1
Xpd2 en pd2 pd2_gate vdd vss odt_and2 nand=1 drive=1
Xpd1 en pd1 pd1_gate vdd vss odt_and2 nand=1 drive=1
Xpd0 en pd0 pd0_gate vdd vss odt_and2 nand=1 drive=1

* LEGS
Xleg1 pad base_gate pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate vss odt_leg
Xleg2 pad base_gate pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate vss odt_leg
Xleg3 pad base_gate pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate vss odt_leg
Xleg4 pad base_gate pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate vss odt_leg
Xleg5 pad base_gate pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate vss odt_leg
Xleg6 pad base_gate pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate vss odt_leg

* WIRE LOADS
Cw_base_gate_n base_gate_n vss {0.15f*wire*cspread}
Cw_base_gate base_gate vss {0.15f*wire*cspread}
Cw_pd5_gate pd5_gate vss {0.15f*wire*cspread}
Cw_pd4_gate pd4_gate vss {0.15f*wire*cspread}
Cw_pd3_gate pd3_gate vss {0.15f*wire*cspread}
Cw_pd2_gate pd2_gate vss {0.15f*wire*cspread}
Cw_pd1_gate pd1_gate vss {0.15f*wire*cspread}
Cw_pd0_gate pd0_gate vss {0.15f*wire*cspread}
.ends

.subckt odt_leg pad base_gate pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate vss

* BASE
Nbase1 pad base_gate vss vss nmos_lvt nfin=5 l=20n $ same as the txleg pull-down base
Nbase2 pad base_gate vss vss nmos_lvt nfin=5 l=20n $ same as the txleg pull-down base
Nbase3 pad base_gate vss vss nmos_lvt nfin=5 l=20n $ same as the txleg pull-down base
Nbase4 pad base_gate vss vss nmos_lvt nfin=5 l=20n $ same as the txleg pull-down base

* FINGERS
Rpd5 pad pd5_drain {375*rspread}
Rpd4 pad pd4_drain {750*rspread}
Rpd3 pad pd3_drain {1.5k*rspread}
Rpd2 pad pd2_drain {3k*rspread}
Rpd1 pad pd1_drain {6k*rspread}
Rpd0 pad pd0_drain {12k*rspread}
Npd5 pd5_drain pd5_gate vss vss nmos_lvt nfin=32 l=20n $ same as txleg finger 5
Npd4 pd4_drain pd4_gate vss vss nmos_lvt nfin=16 l=20n $ same as txleg finger 4
Npd3 pd3_drain pd3_gate vss vss nmos_lvt nfin=8 l=20n $ same as txleg finger 3
Npd2 pd2_drain pd2_gate vss vss nmos_lvt nfin=4 l=20n $ same as txleg finger 2
Npd1 pd1_drain pd1_gate vss vss nmos_lvt nfin=2 l=20n $ same as txleg finger 1
Npd0 pd0_drain pd0_gate vss vss nmos_lvt nfin=1 l=20n $ same as txleg finger 0

* WIRE LOADS
Cw_pd5_drain pd5_drain vss {0.15f*wire*cspread}
Cw_pd4_drain pd4_drain vss {0.15f*wire*cspread}
Cw_pd3_drain pd3_drain vss {0.15f*wire*cspread}
Cw_pd2_drain pd2_drain vss {0.15f*wire*cspread}
Cw_pd1_drain pd1_drain vss {0.15f*wire*cspread}
Cw_pd0_drain pd0_drain vss {0.15f*wire*cspread}
.ends

.subckt odt_and2 a b out vdd vss nand=1 drive=1
Nnand_pa out_n a vdd vdd pmos_rvt nfin={nand} l=20n $ static, sized on the instance line
Nnand_pb out_n b vdd vdd pmos_rvt nfin={nand} l=20n $ static, sized on the instance line
Nnand_na out_n a stack vss nmos_rvt nfin={nand} l=20n $ static, sized on the instance line
Nnand_nb stack b vss vss nmos_rvt nfin={nand} l=20n $ static, sized on the instance line
Ndrive_p out out_n vdd vdd pmos_rvt nfin={drive} l=20n $ drives six legs, sized on the instance line
Ndrive_n out out_n vss vss nmos_rvt nfin={drive} l=20n $ drives six legs, sized on the instance line

* WIRE LOADS
Cw_out_n out_n vss {0.15f*wire*cspread}
Cw_stack stack vss {0.15f*wire*cspread}
.ends
