blk_slicer: clock to q, trip points against trim code, cal switch

* SUPPLIES
Vdd vdd 0 {vdd}

* CONTROLS
.param code=32 cal_on=0
Vtrim5 trim5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
Vcal cal_src 0 {vdd*cal_on}
Rtrim5 trim5_src trim5 1k
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k
Rcal cal_src cal 1k

* CLOCK
* 3.2 GHz with 17 ps edges; rising edges at 100, 412.5 and 725 ps.
Vck ck_src 0 pulse(0 {vdd} 100p 17p 17p 139p 312.5p)
Rck ck_src ck_pin 100
Vck_sense ck_pin ck 0

* REFERENCE
* Tap of vref_dac: tens of kilohms behind its 300 fF decoupling capacitor.
Vref ref_src 0 0.125
Rref ref_src inn 20k
Cref inn 0 300f

* PAD
* 40 ohm driver against 40 ohm ODT and the 150 fF pad. The level changes in the reset phase before
* each of the three edges: inn + dv*sign1, sign2, sign3.
.param dv=0.01 sign1=-1 sign2=1 sign3=-1
Vpad pad_src 0 pwl(0 {0.125+dv*sign1} 300p {0.125+dv*sign1} 320p {0.125+dv*sign2} 612.5p {0.125+dv*sign2} 632.5p {0.125+dv*sign3})
Rpad pad_src pad 20
Cpad pad 0 150f
Vpad_sense pad inp 0

* DEVICE UNDER TEST
Xslicer inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 cal q qb vdd 0 slicer

* OUTPUT LOADS
* Each output sees the 4 fins of a dfe_mux input and its wire.
Nload_qn load_q q 0 0 nmos_rvt nfin=2 l=20n
Nload_qp load_q q vdd vdd pmos_rvt nfin=2 l=20n
Nload_qbn load_qb qb 0 0 nmos_rvt nfin=2 l=20n
Nload_qbp load_qb qb vdd vdd pmos_rvt nfin=2 l=20n
Cw_q q 0 {0.15f*wire*cspread}
Cw_qb qb 0 {0.15f*wire*cspread}

.control
set num_threads=1

* CLOCK TO Q
* Edge 2 decides +10 mV (q rises), edge 3 decides -10 mV (q falls).
tran 0.5p 1050p
let half = v(vdd)[0]/2
meas tran tcq_rise trig v(ck) val=$&half rise=2 targ v(q) val=$&half rise=1 td=400p
meas tran tcq_fall trig v(ck) val=$&half rise=3 targ v(q) val=$&half fall=1 td=700p
let tcq_ps = 1e12*(tcq_rise + tcq_fall + abs(tcq_rise - tcq_fall))/2
let tcq_rise_ps = 1e12*tcq_rise
let tcq_fall_ps = 1e12*tcq_fall
print tcq_ps tcq_rise_ps tcq_fall_ps

* ENERGY, PIN CHARGE, KICKBACK
* Two decisions from vdd, cycles 2 and 3. The pin capacitances are the charge of one clock edge over vdd
* and of the 20 mV pad step at 300 ps (reset phase) over 20 mV.
meas tran charge_vdd integ i(Vdd) from=387.5p to=1012.5p
meas tran charge_ck integ i(Vck_sense) from=400p to=470p
meas tran charge_inp integ i(Vpad_sense) from=290p to=400p
meas tran inn_start find v(inn) at=399p
meas tran inn_low min v(inn) from=400p to=712p
meas tran inn_high max v(inn) from=400p to=712p
meas tran inn_end find v(inn) at=711p
let energy_fj = -1e15*charge_vdd*v(vdd)[0]/2
let ck_cap_ff = 1e15*charge_ck/v(vdd)[0]
let inp_cap_ff = 1e15*charge_inp/(2*0.01)
let kick_mv = 1000*max(abs(inn_high-inn_start), abs(inn_low-inn_start))
let kick_end_mv = 1000*(inn_end-inn_start)
print energy_fj ck_cap_ff inp_cap_ff kick_mv kick_end_mv
destroy all

* TRIP POINTS
* Bisection on a constant pad level over inn +-160 mV, 13 steps, so the resolution is 0.04 mV.
* Each run takes one decision on the edge at 100 ps and reads the latch at 240 ps.
alterparam sign1=1
alterparam sign2=1
alterparam sign3=1
foreach c 32 0 63 31 33
  alterparam code = $c
  set lo = -0.16
  set hi = 0.16
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13
    let mid = ($lo + $hi)/2
    alterparam dv = $&mid
    reset
    tran 1p 240p
    let decision = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
    if decision gt 0
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  let trip = 1000*($lo + $hi)/2
  if $c = 32
    set trip32 = "$&trip"
  end
  if $c = 0
    set trip0 = "$&trip"
  end
  if $c = 63
    set trip63 = "$&trip"
  end
  if $c = 31
    set trip31 = "$&trip"
  end
  if $c = 33
    set trip33 = "$&trip"
  end
end
let trip_mv = $trip32
let trip_lo_mv = $trip0
let trip_hi_mv = $trip63
let lsb_mv = ($trip33 - $trip31)/2
print trip_mv trip_lo_mv trip_hi_mv lsb_mv

* CAL SWITCH
* With cal on, code 40 (trip above zero) must give q = 0 while the pad is 100 mV high, and code 24 must
* give q = 1 while the pad is 100 mV low.
alterparam cal_on = 1
alterparam code = 40
alterparam dv = 0.1
reset
tran 1p 240p
let high_pad = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
set cal_high = "$&high_pad"
destroy all
alterparam code = 24
alterparam dv = -0.1
reset
tran 1p 240p
let low_pad = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
let cal_ok = ($cal_high lt 0)*(low_pad gt 0)
print cal_ok

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
