.subckt txleg din_pu din_pd pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss

* CODE ENABLES
Xpu5_enable en pu5 pu5_enable vdd vss txleg_and2 nand=1 drive=1
Xpu4_enable en pu4 pu4_enable vdd vss txleg_and2 nand=1 drive=1
Xpu3_enable en pu3 pu3_enable vdd vss txleg_and2 nand=1 drive=1
Xpu2_enable en pu2 pu2_enable vdd vss txleg_and2 nand=1 drive=1
Xpu1_enable en pu1 pu1_enable vdd vss txleg_and2 nand=1 drive=1
Xpu0_enable en pu0 pu0_enable vdd vss txleg_and2 nand=1 drive=1
Xpd5_enable en pd5 pd5_enable vdd vss txleg_and2 nand=1 drive=1
Xpd4_enable en pd4 pd4_enable vdd vss txleg_and2 nand=1 drive=1
Xpd3_enable en pd3 pd3_enable vdd vss txleg_and2 nand=1 drive=1
Xpd2_enable en pd2 pd2_enable vdd vss txleg_and2 nand=1 drive=1
Xpd1_enable en pd1 pd1_enable vdd vss txleg_and2 nand=1 drive=1
Xpd0_enable en pd0 pd0_enable vdd vss txleg_and2 nand=1 drive=1

* PULL-UP GATE DRIVERS
* Gates swing to vdd, so the pull-up keeps vdd - vddq/2 of drive at the pad.
Xpu_base din_pu en pu_base_gate vdd vss txleg_and2 nand=2 drive=4
Xpu5 din_pu pu5_enable pu5_gate vdd vss txleg_and2 nand=2 drive=4
Xpu4 din_pu pu4_enable pu4_gate vdd vss txleg_and2 nand=1 drive=2
Xpu3 din_pu pu3_enable pu3_gate vdd vss txleg_and2 nand=1 drive=1
Xpu2 din_pu pu2_enable pu2_gate vdd vss txleg_and2 nand=1 drive=1
Xpu1 din_pu pu1_enable pu1_gate vdd vss txleg_and2 nand=1 drive=1
Xpu0 din_pu pu0_enable pu0_gate vdd vss txleg_and2 nand=1 drive=1

* PULL-UP
* slvt because it spreads 1.9 times from ss to ff at 0.43 V of gate drive, where lvt spreads 2.04 and
* rvt 2.27 times, which a 6-bit trim with 2 % steps cannot span.
Npu_base1 vddq pu_base_gate pad vss nmos_slvt nfin=8 l=20n $ base of 4 x 8 fins puts the tt code near the middle
Npu_base2 vddq pu_base_gate pad vss nmos_slvt nfin=8 l=20n $ base of 4 x 8 fins puts the tt code near the middle
Npu_base3 vddq pu_base_gate pad vss nmos_slvt nfin=8 l=20n $ base of 4 x 8 fins puts the tt code near the middle
Npu_base4 vddq pu_base_gate pad vss nmos_slvt nfin=8 l=20n $ base of 4 x 8 fins puts the tt code near the middle

* Each finger is a device behind a series resistor. One bare fin is already a 2.6 % step at ff, and
* stacked fins left floating nodes on which the operating point would not converge.
Rpu5 vddq pu5_drain {312.5*rspread}
Rpu4 vddq pu4_drain {625*rspread}
Rpu3 vddq pu3_drain {1.25k*rspread}
Rpu2 vddq pu2_drain {2.5k*rspread}
Rpu1 vddq pu1_drain {5k*rspread}
Rpu0 vddq pu0_drain {10k*rspread}
Npu5 pu5_drain pu5_gate pad vss nmos_slvt nfin=32 l=20n $ 32 LSB units
Npu4 pu4_drain pu4_gate pad vss nmos_slvt nfin=16 l=20n $ 16 LSB units
Npu3 pu3_drain pu3_gate pad vss nmos_slvt nfin=8 l=20n $ 8 LSB units
Npu2 pu2_drain pu2_gate pad vss nmos_slvt nfin=4 l=20n $ 4 LSB units
Npu1 pu1_drain pu1_gate pad vss nmos_slvt nfin=2 l=20n $ 2 LSB units
Npu0 pu0_drain pu0_gate pad vss nmos_slvt nfin=1 l=20n $ LSB of 1.7 % of 240 ohm at ff with 10k

* PULL-DOWN GATE DRIVERS
Xpd_base din_pd en pd_base_gate vdd vss txleg_and2 nand=2 drive=4
Xpd5 din_pd pd5_enable pd5_gate vdd vss txleg_and2 nand=2 drive=4
Xpd4 din_pd pd4_enable pd4_gate vdd vss txleg_and2 nand=1 drive=2
Xpd3 din_pd pd3_enable pd3_gate vdd vss txleg_and2 nand=1 drive=1
Xpd2 din_pd pd2_enable pd2_gate vdd vss txleg_and2 nand=1 drive=1
Xpd1 din_pd pd1_enable pd1_gate vdd vss txleg_and2 nand=1 drive=1
Xpd0 din_pd pd0_enable pd0_gate vdd vss txleg_and2 nand=1 drive=1

* PULL-DOWN
* lvt because it spreads 1.79 times from ss to ff against 1.91 for rvt.
Npd_base1 pad pd_base_gate vss vss nmos_lvt nfin=5 l=20n $ base of 4 x 5 fins puts the tt code near the middle
Npd_base2 pad pd_base_gate vss vss nmos_lvt nfin=5 l=20n $ base of 4 x 5 fins puts the tt code near the middle
Npd_base3 pad pd_base_gate vss vss nmos_lvt nfin=5 l=20n $ base of 4 x 5 fins puts the tt code near the middle
Npd_base4 pad pd_base_gate vss vss nmos_lvt nfin=5 l=20n $ base of 4 x 5 fins puts the tt code near the middle

Rpd5 pad pd5_drain {375*rspread}
Rpd4 pad pd4_drain {750*rspread}
Rpd3 pad pd3_drain {1.5k*rspread}
Rpd2 pad pd2_drain {3k*rspread}
Rpd1 pad pd1_drain {6k*rspread}
Rpd0 pad pd0_drain {12k*rspread}
Npd5 pd5_drain pd5_gate vss vss nmos_lvt nfin=32 l=20n $ 32 LSB units
Npd4 pd4_drain pd4_gate vss vss nmos_lvt nfin=16 l=20n $ 16 LSB units
Npd3 pd3_drain pd3_gate vss vss nmos_lvt nfin=8 l=20n $ 8 LSB units
Npd2 pd2_drain pd2_gate vss vss nmos_lvt nfin=4 l=20n $ 4 LSB units
Npd1 pd1_drain pd1_gate vss vss nmos_lvt nfin=2 l=20n $ 2 LSB units
Npd0 pd0_drain pd0_gate vss vss nmos_lvt nfin=1 l=20n $ LSB of 1.6 % of 240 ohm at ff with 12k, a bare fin is 4 %

* WIRE LOADS
Cw_pu5_enable pu5_enable vss {0.15f*wire*cspread}
Cw_pu4_enable pu4_enable vss {0.15f*wire*cspread}
Cw_pu3_enable pu3_enable vss {0.15f*wire*cspread}
Cw_pu2_enable pu2_enable vss {0.15f*wire*cspread}
Cw_pu1_enable pu1_enable vss {0.15f*wire*cspread}
Cw_pu0_enable pu0_enable vss {0.15f*wire*cspread}
Cw_pd5_enable pd5_enable vss {0.15f*wire*cspread}
Cw_pd4_enable pd4_enable vss {0.15f*wire*cspread}
Cw_pd3_enable pd3_enable vss {0.15f*wire*cspread}
Cw_pd2_enable pd2_enable vss {0.15f*wire*cspread}
Cw_pd1_enable pd1_enable vss {0.15f*wire*cspread}
Cw_pd0_enable pd0_enable vss {0.15f*wire*cspread}
Cw_pu_base_gate pu_base_gate vss {0.15f*wire*cspread}
Cw_pu5_gate pu5_gate vss {0.15f*wire*cspread}
Cw_pu4_gate pu4_gate vss {0.15f*wire*cspread}
Cw_pu3_gate pu3_gate vss {0.15f*wire*cspread}
Cw_pu2_gate pu2_gate vss {0.15f*wire*cspread}
Cw_pu1_gate pu1_gate vss {0.15f*wire*cspread}
Cw_pu0_gate pu0_gate vss {0.15f*wire*cspread}
Cw_pd_base_gate pd_base_gate vss {0.15f*wire*cspread}
Cw_pd5_gate pd5_gate vss {0.15f*wire*cspread}
Cw_pd4_gate pd4_gate vss {0.15f*wire*cspread}
Cw_pd3_gate pd3_gate vss {0.15f*wire*cspread}
Cw_pd2_gate pd2_gate vss {0.15f*wire*cspread}
Cw_pd1_gate pd1_gate vss {0.15f*wire*cspread}
Cw_pd0_gate pd0_gate vss {0.15f*wire*cspread}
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
