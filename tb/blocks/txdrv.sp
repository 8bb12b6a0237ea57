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
* The driver starts at the reset codes, and .control moves it to the codes that the leg search finds.
.param pu_code = 32
.param pd_code = 32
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
Rlow low 0 1k

* DATA
* din is 1 while the pad is held for the pull-up, 0 for the pull-down, then 1010 at 6.4 Gb/s from 550 ps.
* A 3-fin inverter stands in for the ser4 output.
Vdata data_n 0 pwl(0 0 250p 0 265p {vdd} 550p {vdd} 565p 0 706.25p 0 721.25p {vdd} 862.5p {vdd} 877.5p 0
+ 1018.75p 0 1033.75p {vdd} 1175p {vdd} 1190p 0 1331.25p 0 1346.25p {vdd} 1487.5p {vdd} 1502.5p 0
+ 1643.75p 0 1658.75p {vdd})
Ndata_p din data_n vdd vdd pmos_rvt nfin=3 l=20n
Ndata_n din data_n 0 0 nmos_rvt nfin=3 l=20n

* DRIVER
Xdrive din din pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 high high high high high high high pad vdd_drive
+ vddq_drive vss_drive txdrv

* CODE SEARCH
* A pull-up and a pull-down leg with their pads at vddq/2 are swept over every code in DC. The code source is
* read rounded, so that a sweep step that lands just under an integer still sets the right bits.
Vcode code 0 63 $ rests at 63 through the transient, since the operating point at code 0 needs source stepping
Bsearch5 search5_source 0 v=v(vdd)*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
Bsearch4 search4_source 0 v=v(vdd)*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
Bsearch3 search3_source 0 v=v(vdd)*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Bsearch2 search2_source 0 v=v(vdd)*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Bsearch1 search1_source 0 v=v(vdd)*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Bsearch0 search0_source 0 v=v(vdd)*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
Rsearch5 search5_source search5 1k
Rsearch4 search4_source search4 1k
Rsearch3 search3_source search3 1k
Rsearch2 search2_source search2 1k
Rsearch1 search1_source search1 1k
Rsearch0 search0_source search0 1k
Xsearch_up high low search5 search4 search3 search2 search1 search0 search5 search4 search3 search2 search1
+ search0 high search_up_pad vdd vddq 0 txleg
Xsearch_down low high search5 search4 search3 search2 search1 search0 search5 search4 search3 search2 search1
+ search0 high search_down_pad vdd vddq 0 txleg
Vsearch_up search_up_pad 0 {vddq/2}
Vsearch_down search_down_pad 0 {vddq/2}

* SINGLE LEG
* One leg at the driver's codes, its pad held at vddq/2, for comparison with the driver's impedance.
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

* CODE SEARCH
* The sweep runs down from code 63, because a first operating point at code 0 converges only by source
* stepping.
dc Vcode 63 0 -1
let half = v(vddq)[0]/2
let pu_r = half/abs(i(Vsearch_up))
let pd_r = half/abs(i(Vsearch_down))
let pu_best = 0
let pd_best = 0
let index = 0
while index < 64
  if abs(pu_r[index] - 240) < abs(pu_r[pu_best] - 240)
    let pu_best = index
  end
  if abs(pd_r[index] - 240) < abs(pd_r[pd_best] - 240)
    let pd_best = index
  end
  let index = index + 1
end
let pu_code = floor(v(code)[pu_best] + 0.5)
let pd_code = floor(v(code)[pd_best] + 0.5)
set pu_found = $&pu_code
set pd_found = $&pd_code

* DRIVER CODES
* reset rebuilds the circuit with the new codes, and it drops the solver choice, which is set again.
alterparam pu_code = $pu_found
alterparam pd_code = $pd_found
reset
option klu

* DRIVE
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

let pu_code = $pu_found
let pd_code = $pd_found
print pu_code pd_code leg_pu_ohm leg_pd_ohm drv_pu_ohm drv_pd_ohm edge_rise_ps edge_fall_ps energy_pj energy_vddq_pj energy_vdd_pj

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
