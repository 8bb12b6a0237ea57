r2_capture: four slicers, dfe_mux and retimer on the patterns 1,0*,0 and 0,1*,1

.param ref_hi=0.141 ref_lo=0.109 one={vddq/2}
.param early=0 late=0

* SUPPLIES
Vdd vdd 0 {vdd}

* STROBE
* Ten data cycles and two postamble cycles from 600 ps, 18 ps ramps.
Vck_src ck_src 0 pulse(0 1 600p 18p 18p 138.25p 312.5p 12)
Vckb_src ckb_src 0 pulse(1 0 600p 18p 18p 138.25p 312.5p 12)
Eck ck_drive 0 ck_src 0 {vdd}
Eckb ckb_drive 0 ckb_src 0 {vdd}
Rck ck_drive ck 300
Rckb ckb_drive ckb 300

* RETIMER STROBES
* Copies of the strobe, one moved earlier by early and one later by late, each for its own retimer.
Vck_early_src ck_early_src 0 pulse(0 1 {600p-early} 18p 18p 138.25p 312.5p 12)
Vckb_early_src ckb_early_src 0 pulse(1 0 {600p-early} 18p 18p 138.25p 312.5p 12)
Vck_late_src ck_late_src 0 pulse(0 1 {600p+late} 18p 18p 138.25p 312.5p 12)
Vckb_late_src ckb_late_src 0 pulse(1 0 {600p+late} 18p 18p 138.25p 312.5p 12)
Eck_early ck_early_drive 0 ck_early_src 0 {vdd}
Eckb_early ckb_early_drive 0 ckb_early_src 0 {vdd}
Eck_late ck_late_drive 0 ck_late_src 0 {vdd}
Eckb_late ckb_late_drive 0 ckb_late_src 0 {vdd}
Rck_early ck_early_drive ck_early 300
Rckb_early ckb_early_drive ckb_early 300
Rck_late ck_late_drive ck_late 300
Rckb_late ckb_late_drive ckb_late 300

* READ GATE
Vgate_src gate_src 0 pwl(0 0 200p 0 218p 1)
Egate gate_drive 0 gate_src 0 {vdd}
Rgate gate_drive gate 1k

* REFERENCES
Vref_hi ref_hi_src 0 {ref_hi}
Vref_lo ref_lo_src 0 {ref_lo}
Rref_hi ref_hi_src ref_hi 5k
Rref_lo ref_lo_src ref_lo 5k
Cref_hi ref_hi 0 100f
Cref_lo ref_lo 0 100f

* PAD
* Bits are centred on the strobe edges. Bits 4 and 9 sit 10 mV under ref_hi after a 1, bits 12 and 17
* 10 mV over ref_lo after a 0, so each pattern is run on both pairs.
Vpad pad_src 0 pwl(
+ 0 0 518.38p 0 543.38p {one} 1143.38p {one} 1168.38p {ref_hi-0.01} 1299.62p {ref_hi-0.01} 1324.62p 0
+ 1455.88p 0 1480.88p {one} 1924.62p {one} 1949.62p {ref_hi-0.01} 2080.88p {ref_hi-0.01} 2105.88p 0 2393.38p 0
+ 2418.38p {ref_lo+0.01} 2549.62p {ref_lo+0.01} 2574.62p {one} 2862.12p {one} 2887.12p 0 3174.62p 0
+ 3199.62p {ref_lo+0.01} 3330.88p {ref_lo+0.01} 3355.88p {one} 3487.12p {one} 3512.12p 0)
Rpad pad_src pad 40

* SLICERS
* Trim code 32, no calibration.
Xe_hi pad ref_hi ck vdd 0 0 0 0 0 0 e_hi e_hi_b vdd 0 slicer
Xe_lo pad ref_lo ck vdd 0 0 0 0 0 0 e_lo e_lo_b vdd 0 slicer
Xo_hi pad ref_hi ckb vdd 0 0 0 0 0 0 o_hi o_hi_b vdd 0 slicer
Xo_lo pad ref_lo ckb vdd 0 0 0 0 0 0 o_lo o_lo_b vdd 0 slicer
Ce_hi_b e_hi_b 0 0.25f
Ce_lo_b e_lo_b 0 0.25f
Co_hi_b o_hi_b 0 0.25f
Co_lo_b o_lo_b 0 0.25f

* MUX AND RETIMERS
* de and do each drive two retimers here, one more first-rank input than in the lane.
Xmux e_hi e_lo o_hi o_lo 0 0 de do vdd 0 dfe_mux
Xearly de do ck_early ckb_early gate early_q3 early_q2 early_q1 early_q0 early_rck vdd 0 retimer
Xlate de do ck_late ckb_late gate late_q3 late_q2 late_q1 late_q0 late_rck vdd 0 retimer
Cearly_rck early_rck 0 5f
Clate_rck late_rck 0 5f
Cearly_q3 early_q3 0 2f
Cearly_q2 early_q2 0 2f
Cearly_q1 early_q1 0 2f
Cearly_q0 early_q0 0 2f
Clate_q3 late_q3 0 2f
Clate_q2 late_q2 0 2f
Clate_q1 late_q1 0 2f
Clate_q0 late_q0 0 2f
Bearly early_nibble 0 v = (v(early_q3) > v(vdd)/2 ? 8 : 0) + (v(early_q2) > v(vdd)/2 ? 4 : 0)
+ + (v(early_q1) > v(vdd)/2 ? 2 : 0) + (v(early_q0) > v(vdd)/2 ? 1 : 0)
Blate late_nibble 0 v = (v(late_q3) > v(vdd)/2 ? 8 : 0) + (v(late_q2) > v(vdd)/2 ? 4 : 0)
+ + (v(late_q1) > v(vdd)/2 ? 2 : 0) + (v(late_q0) > v(vdd)/2 ? 1 : 0)

* START
* The run starts from uic with the late reset asserted, because the operating point of the latches does not
* always converge. The references start settled.
.ic v(xearly.hold)={vdd} v(xlate.hold)={vdd} v(ref_hi)={ref_hi} v(ref_lo)={ref_lo}

* The nominal run takes a 3 ps step, which gave the same bits and margins as 1 ps and 2 ps and decide_ps
* within 0.12 ps. The margin runs read only nibbles and take 3.5 ps, which finds the same margins as 3 ps at
* every corner, where 4 ps stopped with a time step too small at ff.
.option klu

.control
set num_threads=1
compose write_at values 1381.25p 2006.25p 2631.25p 3256.25p 3881.25p
compose expected values 15 12 1 7 6

* NOMINAL
tran 3p 4.3n 0 3p uic
let half = v(vdd)[0]/2
* A run that stops with a time step too small leaves the nibbles of the run before it in the measures, so
* only a run that reached its end can pass.
let whole = time[length(time) - 1] gt 4.29n
meas tran star_a trig v(ck) val=$&half rise=3 td=100p targ v(de) val=$&half fall=1 td=1.2n
meas tran star_b trig v(ck) val=$&half fall=5 td=100p targ v(do) val=$&half fall=1 td=2n
meas tran star_c trig v(ck) val=$&half rise=7 td=100p targ v(de) val=$&half rise=1 td=2.5n
meas tran star_d trig v(ck) val=$&half fall=9 td=100p targ v(do) val=$&half rise=1 td=3.2n
let decide_ps = max(max(star_a, star_b), max(star_c, star_d))*1e12
let bits_ok = whole
let k = 0
while k < length(write_at)
  let t = write_at[k] + 352.5p
  meas tran early_value find v(early_nibble) at=$&t
  meas tran late_value find v(late_nibble) at=$&t
  if abs(early_value - expected[k]) > 0.5 or abs(late_value - expected[k]) > 0.5
    let bits_ok = 0
  end
  let k = k + 1
end
print bits_ok decide_ps

* FIRST-RANK MARGINS
* Bisection on how far the retimer strobe can move earlier (setup) and later (hold) before a nibble
* goes wrong, to 2.5 ps. The bounds are kept as control variables because every run opens a new plot.
set early_pass = 0
set early_fail = 180e-12
set late_pass = 0
set late_fail = 180e-12
repeat 6
  let early_try = ($early_pass + $early_fail)/2
  let late_try = ($late_pass + $late_fail)/2
  set early_now = $&early_try
  set late_now = $&late_try
  alterparam early = $early_now
  alterparam late = $late_now
  reset
  tran 3.5p 4.3n 0 3.5p uic
  let whole = time[length(time) - 1] gt 4.29n
  let early_ok = whole
  let late_ok = whole
  let k = 0
  while k < length(write_at)
    let t = write_at[k] + 352.5p
    meas tran early_value find v(early_nibble) at=$&t
    meas tran late_value find v(late_nibble) at=$&t
    if abs(early_value - expected[k]) > 0.5
      let early_ok = 0
    end
    if abs(late_value - expected[k]) > 0.5
      let late_ok = 0
    end
    let k = k + 1
  end
  if early_ok > 0.5
    set early_pass = $early_now
  else
    set early_fail = $early_now
  end
  if late_ok > 0.5
    set late_pass = $late_now
  else
    set late_fail = $late_now
  end
end
let setup_ps = $early_pass*1e12
let hold_ps = $late_pass*1e12
print setup_ps hold_ps

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
