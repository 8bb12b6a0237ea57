blk_txdrv impedance, edges and energy of the six-leg driver

* A 1 Gohm shunt on every node lets the operating point converge, because the kit devices add no gmin of
* their own.
.option rshunt=1e9

* SUPPLIES
* The driver has its own vdd and vddq sources, and its own vss return, so that its currents can be read
* alone.
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vvdd_drive vdd_drive 0 {vdd}
Vvddq_drive vddq_drive 0 {vddq}
Vvss_drive vss_drive 0 0

* CODES
* Pull-up and pull-down codes that blk_txleg finds at tt, ss and ff, picked here by vddq. They must be
* updated whenever the leg changes, because a full sweep of six legs would take minutes a corner.
.param pu_code = {vddq < 0.49 ? 53 : (vddq > 0.51 ? 7 : 24)}
.param pd_code = {vddq < 0.49 ? 52 : (vddq > 0.51 ? 8 : 25)}
Vpu_code pu_code_level 0 {pu_code} $ carries the codes into .control
Vpd_code pd_code_level 0 {pd_code}
Vpu5 pu5 0 {vdd*(floor(pu_code/32) - 2*floor(pu_code/64))}
Vpu4 pu4 0 {vdd*(floor(pu_code/16) - 2*floor(pu_code/32))}
Vpu3 pu3 0 {vdd*(floor(pu_code/8) - 2*floor(pu_code/16))}
Vpu2 pu2 0 {vdd*(floor(pu_code/4) - 2*floor(pu_code/8))}
Vpu1 pu1 0 {vdd*(floor(pu_code/2) - 2*floor(pu_code/4))}
Vpu0 pu0 0 {vdd*(pu_code - 2*floor(pu_code/2))}
Vpd5 pd5 0 {vdd*(floor(pd_code/32) - 2*floor(pd_code/64))}
Vpd4 pd4 0 {vdd*(floor(pd_code/16) - 2*floor(pd_code/32))}
Vpd3 pd3 0 {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
Vpd2 pd2 0 {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
Vpd1 pd1 0 {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
Vpd0 pd0 0 {vdd*(pd_code - 2*floor(pd_code/2))}

* STATIC CONTROLS
Rhigh vdd high 1k

* DATA
* din is 1 while the pad is held for the pull-up, 0 for the pull-down, then 1010 at 6.4 Gb/s from 550 ps.
* A 3-fin inverter stands in for the ser4 output.
Vdata data_n 0 pwl(0 0 250p 0 265p {vdd} 550p {vdd} 565p 0 706.25p 0 721.25p {vdd} 862.5p {vdd} 877.5p 0
+ 1018.75p 0 1033.75p {vdd} 1175p {vdd} 1190p 0 1331.25p 0 1346.25p {vdd} 1487.5p {vdd} 1502.5p 0
+ 1643.75p 0 1658.75p {vdd})
Ndata_p din data_n vdd vdd pmos_rvt nfin=3 l=20n
Ndata_n din data_n 0 0 nmos_rvt nfin=3 l=20n

* DRIVER
Xdrive din pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 high high high high high high high pad vdd_drive
+ vddq_drive vss_drive txdrv

* SINGLE LEG
* One leg at the same codes, its pad held at vddq/2, shows whether the code table above is still right.
Nleg_data_p leg_din data_n vdd vdd pmos_rvt nfin=3 l=20n
Nleg_data_n leg_din data_n 0 0 nmos_rvt nfin=3 l=20n
Xleg leg_din data_n pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 high leg_pad vdd vddq 0 txleg
Vleg_pad leg_pad 0 {vddq/2}

* PAD HOLD
* The pad is held at vddq/2 for the impedance and released at 500 ps.
Vhold hold 0 {vddq/2}
Vhold_control hold_control 0 pwl(0 1 500p 1 510p 0)
Shold pad hold hold_control 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

* CHANNEL STAND-IN
* Pad block, 1 ohm line and 150 fF at the far end, terminated in 40 ohm to vss.
Xpad pad vddq 0 pad
Rline pad far {1*rspread}
Cfar far 0 {150f*cspread}
Rterm far 0 40

.control
set num_threads=1
option klu
tran 1p 1800p 0 2p

* IMPEDANCE
let half = v(vddq)[0]/2
meas tran current_up avg i(Vvddq_drive) from=150p to=245p > /dev/null
meas tran current_down avg i(Vvss_drive) from=400p to=495p > /dev/null
let drv_pu_ohm = half/abs(current_up)
let drv_pd_ohm = half/abs(current_down)
meas tran leg_up avg i(Vleg_pad) from=150p to=245p > /dev/null
meas tran leg_down avg i(Vleg_pad) from=400p to=495p > /dev/null
let leg_pu_ohm = half/abs(leg_up)
let leg_pd_ohm = half/abs(leg_down)

* EDGES
meas tran pad_high avg v(pad) from=1310p to=1330p > /dev/null
meas tran pad_low avg v(pad) from=1466p to=1486p > /dev/null
let level20 = pad_low + 0.2*(pad_high - pad_low)
let level80 = pad_low + 0.8*(pad_high - pad_low)
meas tran rise trig v(pad) val=$&level20 rise=3 targ v(pad) val=$&level80 rise=3 > /dev/null
meas tran fall trig v(pad) val=$&level80 fall=3 targ v(pad) val=$&level20 fall=3 > /dev/null
let edge_rise_ps = rise*1e12
let edge_fall_ps = fall*1e12

* ENERGY
* Six bits (three periods) of 1010 from the driver's own supplies.
meas tran charge_vddq integ i(Vvddq_drive) from=862.5p to=1800p > /dev/null
meas tran charge_vdd integ i(Vvdd_drive) from=862.5p to=1800p > /dev/null
let energy_vddq_pj = -charge_vddq*v(vddq)[0]/6*1e12
let energy_vdd_pj = -charge_vdd*v(vdd)[0]/6*1e12
let energy_pj = energy_vddq_pj + energy_vdd_pj

let pu_code = v(pu_code_level)[0]
let pd_code = v(pd_code_level)[0]
print pu_code pd_code leg_pu_ohm leg_pd_ohm drv_pu_ohm drv_pd_ohm edge_rise_ps edge_fall_ps energy_pj energy_vddq_pj energy_vdd_pj
.endc
.end
