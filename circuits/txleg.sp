.subckt txleg din_pu din_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss

* PULL-UP SWITCH
* slvt because the gate sees only vdd - vddq/2 (0.43 V at ss).
Xpu_and din_pu en pu_gate vdd vss txleg_and2 nand=2 drive=12
Npu_switch1 pu_common pu_gate pad vss nmos_slvt nfin=36 l=20n $ 4 x 36 fins, 48 ohm at tt, keeps the finger sources near the pad
Npu_switch2 pu_common pu_gate pad vss nmos_slvt nfin=36 l=20n $ 4 x 36 fins, 48 ohm at tt, keeps the finger sources near the pad
Npu_switch3 pu_common pu_gate pad vss nmos_slvt nfin=36 l=20n $ 4 x 36 fins, 48 ohm at tt, keeps the finger sources near the pad
Npu_switch4 pu_common pu_gate pad vss nmos_slvt nfin=36 l=20n $ 4 x 36 fins, 48 ohm at tt, keeps the finger sources near the pad

* PULL-UP TRIM
* The code bits drive the finger gates directly, since only the switch above carries data and en. The base
* resistor holds pu_common while the switch is off, which keeps the operating point from stalling.
Rpu_base vddq pu_common {270*rspread}
Rpu5 vddq pu5_drain {406.25*rspread}
Rpu4 vddq pu4_drain {812.5*rspread}
Rpu3 vddq pu3_drain {1.625k*rspread}
Rpu2 vddq pu2_drain {3.25k*rspread}
Rpu1 vddq pu1_drain {6.5k*rspread}
Rpu0 vddq pu0_drain {13k*rspread}
Npu5 pu5_drain pu5 pu_common vss nmos_slvt nfin=96 l=20n $ 32 LSB units
Npu4 pu4_drain pu4 pu_common vss nmos_slvt nfin=48 l=20n $ 16 LSB units
Npu3 pu3_drain pu3 pu_common vss nmos_slvt nfin=24 l=20n $ 8 LSB units
Npu2 pu2_drain pu2 pu_common vss nmos_slvt nfin=12 l=20n $ 4 LSB units
Npu1 pu1_drain pu1 pu_common vss nmos_slvt nfin=6 l=20n $ 2 LSB units
Npu0 pu0_drain pu0 pu_common vss nmos_slvt nfin=3 l=20n $ 3 fins keep the LSB mostly resistor, 1.4 % step at ff

* PULL-DOWN SWITCH
* The switch sits on the pad side, so the off switch hides the fingers, which the code keeps on, from the pad.
Xpd_and din_pd en pd_gate vdd vss txleg_and2 nand=2 drive=12
Npd_switch1 pad pd_gate pd_common vss nmos_lvt nfin=36 l=20n $ 4 x 36 fins, 52 ohm at tt, puts the codes beside the pull-up codes
Npd_switch2 pad pd_gate pd_common vss nmos_lvt nfin=36 l=20n $ 4 x 36 fins, 52 ohm at tt, puts the codes beside the pull-up codes
Npd_switch3 pad pd_gate pd_common vss nmos_lvt nfin=36 l=20n $ 4 x 36 fins, 52 ohm at tt, puts the codes beside the pull-up codes
Npd_switch4 pad pd_gate pd_common vss nmos_lvt nfin=36 l=20n $ 4 x 36 fins, 52 ohm at tt, puts the codes beside the pull-up codes

* PULL-DOWN TRIM
Rpd_base pd_common vss {270*rspread}
Rpd5 pd_common pd5_drain {406.25*rspread}
Rpd4 pd_common pd4_drain {812.5*rspread}
Rpd3 pd_common pd3_drain {1.625k*rspread}
Rpd2 pd_common pd2_drain {3.25k*rspread}
Rpd1 pd_common pd1_drain {6.5k*rspread}
Rpd0 pd_common pd0_drain {13k*rspread}
Npd5 pd5_drain pd5 vss vss nmos_lvt nfin=64 l=20n $ 32 LSB units
Npd4 pd4_drain pd4 vss vss nmos_lvt nfin=32 l=20n $ 16 LSB units
Npd3 pd3_drain pd3 vss vss nmos_lvt nfin=16 l=20n $ 8 LSB units
Npd2 pd2_drain pd2 vss vss nmos_lvt nfin=8 l=20n $ 4 LSB units
Npd1 pd1_drain pd1 vss vss nmos_lvt nfin=4 l=20n $ 2 LSB units
Npd0 pd0_drain pd0 vss vss nmos_lvt nfin=2 l=20n $ 2 fins keep the LSB mostly resistor, 1.3 % step at ff

* WIRE LOADS
Cw_pu_gate pu_gate vss {0.15f*wire*cspread}
Cw_pd_gate pd_gate vss {0.15f*wire*cspread}
Cw_pu_common pu_common vss {0.15f*wire*cspread}
Cw_pd_common pd_common vss {0.15f*wire*cspread}
Cw_pu5_drain pu5_drain vss {0.15f*wire*cspread}
Cw_pu4_drain pu4_drain vss {0.15f*wire*cspread}
Cw_pu3_drain pu3_drain vss {0.15f*wire*cspread}
Cw_pu2_drain pu2_drain vss {0.15f*wire*cspread}
Cw_pu1_drain pu1_drain vss {0.15f*wire*cspread}
Cw_pu0_drain pu0_drain vss {0.15f*wire*cspread}
Cw_pd5_drain pd5_drain vss {0.15f*wire*cspread}
Cw_pd4_drain pd4_drain vss {0.15f*wire*cspread}
Cw_pd3_drain pd3_drain vss {0.15f*wire*cspread}
Cw_pd2_drain pd2_drain vss {0.15f*wire*cspread}
Cw_pd1_drain pd1_drain vss {0.15f*wire*cspread}
Cw_pd0_drain pd0_drain vss {0.15f*wire*cspread}
.ends

.subckt txleg_and2 a b out vdd vss nand=1 drive=1
Nnand_pa out_n a vdd vdd pmos_rvt nfin={nand} l=20n $ nand sized by the instance for its driver
Nnand_pb out_n b vdd vdd pmos_rvt nfin={nand} l=20n $ nand sized by the instance for its driver
Nnand_na out_n a stack vss nmos_rvt nfin={nand} l=20n $ nand sized by the instance for its driver
Nnand_nb stack b vss vss nmos_rvt nfin={nand} l=20n $ nand sized by the instance for its driver
Ndrive_p out out_n vdd vdd pmos_rvt nfin={drive} l=20n $ driver sized by the instance for its gate load
Ndrive_n out out_n vss vss nmos_rvt nfin={drive} l=20n $ driver sized by the instance for its gate load

* WIRE LOADS
Cw_out_n out_n vss {0.15f*wire*cspread}
Cw_stack stack vss {0.15f*wire*cspread}
.ends
