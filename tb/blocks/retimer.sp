blk_retimer: dfe_mux and retimer on two gated strobe bursts

* SUPPLIES
* The mux and the retimer under test have a supply of their own for the energy figure.
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}
Vcal_sel1 cal_sel1 0 0
Vcal_sel0 cal_sel0 0 0

* GATED STROBE
* Ten cycles a burst, the last two being the postamble.
Vck_src ck_src 0 pwl(
+ 0p 0 500p 0 518p 1 656.25p 1 674.25p 0 812.5p 0 830.5p 1 968.75p 1 986.75p 0 1125p 0 1143p 1 1281.25p 1
+ 1299.25p 0 1437.5p 0 1455.5p 1 1593.75p 1 1611.75p 0 1750p 0 1768p 1 1906.25p 1 1924.25p 0 2062.5p 0
+ 2080.5p 1 2218.75p 1 2236.75p 0 2375p 0 2393p 1 2531.25p 1 2549.25p 0 2687.5p 0 2705.5p 1 2843.75p 1
+ 2861.75p 0 3000p 0 3018p 1 3156.25p 1 3174.25p 0 3312.5p 0 3330.5p 1 3468.75p 1 3486.75p 0 6906.25p 0
+ 6924.25p 1 7062.5p 1 7080.5p 0 7218.75p 0 7236.75p 1 7375p 1 7393p 0 7531.25p 0 7549.25p 1 7687.5p 1 7705.5p 0
+ 7843.75p 0 7861.75p 1 8000p 1 8018p 0 8156.25p 0 8174.25p 1 8312.5p 1 8330.5p 0 8468.75p 0 8486.75p 1
+ 8625p 1 8643p 0 8781.25p 0 8799.25p 1 8937.5p 1 8955.5p 0 9093.75p 0 9111.75p 1 9250p 1 9268p 0
+ 9406.25p 0 9424.25p 1 9562.5p 1 9580.5p 0 9718.75p 0 9736.75p 1 9875p 1 9893p 0)
Vckb_src ckb_src 0 pwl(
+ 0p 1 500p 1 518p 0 656.25p 0 674.25p 1 812.5p 1 830.5p 0 968.75p 0 986.75p 1 1125p 1 1143p 0 1281.25p 0
+ 1299.25p 1 1437.5p 1 1455.5p 0 1593.75p 0 1611.75p 1 1750p 1 1768p 0 1906.25p 0 1924.25p 1 2062.5p 1
+ 2080.5p 0 2218.75p 0 2236.75p 1 2375p 1 2393p 0 2531.25p 0 2549.25p 1 2687.5p 1 2705.5p 0 2843.75p 0
+ 2861.75p 1 3000p 1 3018p 0 3156.25p 0 3174.25p 1 3312.5p 1 3330.5p 0 3468.75p 0 3486.75p 1 6906.25p 1
+ 6924.25p 0 7062.5p 0 7080.5p 1 7218.75p 1 7236.75p 0 7375p 0 7393p 1 7531.25p 1 7549.25p 0 7687.5p 0 7705.5p 1
+ 7843.75p 1 7861.75p 0 8000p 0 8018p 1 8156.25p 1 8174.25p 0 8312.5p 0 8330.5p 1 8468.75p 1 8486.75p 0
+ 8625p 0 8643p 1 8781.25p 1 8799.25p 0 8937.5p 0 8955.5p 1 9093.75p 1 9111.75p 0 9250p 0 9268p 1
+ 9406.25p 1 9424.25p 0 9562.5p 0 9580.5p 1 9718.75p 1 9736.75p 0 9875p 0 9893p 1)
Eck ck_drive 0 ck_src 0 {vdd}
Eckb ckb_drive 0 ckb_src 0 {vdd}
Rck ck_drive ck 300
Rckb ckb_drive ckb 300

* READ GATE
* gate falls 0.8 ns before the last strobe edge reaches the retimer, as with the longest delay line setting.
Vgate_src gate_src 0 pwl(
+ 0p 0 300p 0 318p 1 2668.75p 1 2686.75p 0 6706.25p 0 6724.25p 1 9075p 1 9093p 0)
Egate gate_drive 0 gate_src 0 {vdd}
Rgate gate_drive gate 1k

* SLICER OUTPUTS
* Each output switches 60 ps after its strobe edge and is driven by an inverter, as by the slicer's latch.
* Some bits lie between the thresholds (e_hi low, e_lo high), so that their decision follows the previous bit.
Ve_hi_src e_hi_src 0 pwl(
+ 0p 1 560p 1 578p 0 872.5p 0 890.5p 1 1810p 1 1828p 0 2122.5p 0 2140.5p 1 2747.5p 1 2765.5p 0 3060p 0 3078p 1
+ 7591.25p 1 7609.25p 0 7903.75p 0 7921.75p 1 9153.75p 1 9171.75p 0 9466.25p 0 9484.25p 1)
Ve_lo_src e_lo_src 0 pwl(
+ 0p 1 560p 1 578p 0 872.5p 0 890.5p 1 1185p 1 1203p 0 2435p 0 2453p 1 2747.5p 1 2765.5p 0 3060p 0 3078p 1
+ 6966.25p 1 6984.25p 0 7278.75p 0 7296.75p 1 7591.25p 1 7609.25p 0 7903.75p 0 7921.75p 1 8216.25p 1
+ 8234.25p 0 8841.25p 0 8859.25p 1 9153.75p 1 9171.75p 0 9466.25p 0 9484.25p 1)
Vo_hi_src o_hi_src 0 pwl(
+ 0p 1 716.25p 1 734.25p 0 1028.75p 0 1046.75p 1 1653.75p 1 1671.75p 0 1966.25p 0 1984.25p 1 2903.75p 1
+ 2921.75p 0 3216.25p 0 3234.25p 1 8060p 1 8078p 0 8685p 0 8703p 1 8997.5p 1 9015.5p 0 9310p 0
+ 9328p 1)
Vo_lo_src o_lo_src 0 pwl(
+ 0p 1 716.25p 1 734.25p 0 1028.75p 0 1046.75p 1 1653.75p 1 1671.75p 0 1966.25p 0 1984.25p 1 2278.75p 1
+ 2296.75p 0 3216.25p 0 3234.25p 1 7122.5p 1 7140.5p 0 8685p 0 8703p 1 8997.5p 1 9015.5p 0 9310p 0 9328p 1)
Ee_hi e_hi_in 0 e_hi_src 0 {vdd}
Ee_lo e_lo_in 0 e_lo_src 0 {vdd}
Eo_hi o_hi_in 0 o_hi_src 0 {vdd}
Eo_lo o_lo_in 0 o_lo_src 0 {vdd}
N1 e_hi e_hi_in vdd vdd pmos_rvt nfin=2 l=20n
N2 e_hi e_hi_in 0 0 nmos_rvt nfin=2 l=20n
N3 e_lo e_lo_in vdd vdd pmos_rvt nfin=2 l=20n
N4 e_lo e_lo_in 0 0 nmos_rvt nfin=2 l=20n
N5 o_hi o_hi_in vdd vdd pmos_rvt nfin=2 l=20n
N6 o_hi o_hi_in 0 0 nmos_rvt nfin=2 l=20n
N7 o_lo o_lo_in vdd vdd pmos_rvt nfin=2 l=20n
N8 o_lo o_lo_in 0 0 nmos_rvt nfin=2 l=20n

* MUX AND RETIMER
Xmux e_hi e_lo o_hi o_lo cal_sel1 cal_sel0 de do vdd_dut 0 dfe_mux
Xret de do ck ckb gate q3 q2 q1 q0 rck vdd_dut 0 retimer
Crck rck 0 5f
Cq3 q3 0 2f
Cq2 q2 0 2f
Cq1 q1 0 2f
Cq0 q0 0 2f
Bnibble nibble 0 v = (v(q3) > v(vdd)/2 ? 8 : 0) + (v(q2) > v(vdd)/2 ? 4 : 0)
+ + (v(q1) > v(vdd)/2 ? 2 : 0) + (v(q0) > v(vdd)/2 ? 1 : 0)

* FIRST RANK WITH IDEAL EDGES
* Two more retimers on the same strobe, with 8 ps data edges placed about the second and third cycles of the
* first burst. setup_skew puts the data ahead of the capturing edge and hold_skew after it. The burst run
* carries the first step of their search, the middle of each range.
.param setup_skew=20p hold_skew=0
Vdo_setup_src do_setup_src 0 pwl(0 0 {812.5p+5p-setup_skew} 0 {812.5p+13p-setup_skew} 1
+ {1125p+5p-setup_skew} 1 {1125p+13p-setup_skew} 0)
Vde_setup_src de_setup_src 0 pwl(0 0 {968.75p+5p-setup_skew} 0 {968.75p+13p-setup_skew} 1
+ {1281.25p+5p-setup_skew} 1 {1281.25p+13p-setup_skew} 0)
Vdo_hold_src do_hold_src 0 pwl(0 0 {812.5p+5p+hold_skew} 0 {812.5p+13p+hold_skew} 1
+ {1125p+5p+hold_skew} 1 {1125p+13p+hold_skew} 0)
Vde_hold_src de_hold_src 0 pwl(0 0 {968.75p+5p+hold_skew} 0 {968.75p+13p+hold_skew} 1
+ {1281.25p+5p+hold_skew} 1 {1281.25p+13p+hold_skew} 0)
Edo_setup do_setup 0 do_setup_src 0 {vdd}
Ede_setup de_setup 0 de_setup_src 0 {vdd}
Edo_hold do_hold 0 do_hold_src 0 {vdd}
Ede_hold de_hold 0 de_hold_src 0 {vdd}
Xsetup de_setup do_setup ck ckb vdd setup_q3 setup_q2 setup_q1 setup_q0 setup_rck vdd 0 retimer
Xhold de_hold do_hold ck ckb vdd hold_q3 hold_q2 hold_q1 hold_q0 hold_rck vdd 0 retimer

* START
* The run starts from uic with the reset already asserted, because the operating point of the latches with
* the BSIM-CMG gate current does not always converge.
.ic v(xret.hold)={vdd}

.control
set num_threads=1

* BURSTS
* The burst run takes a 3 ps step, which kept every figure within 0.18 ps of a 1 ps run. The setup and hold
* runs take 4 ps, which finds the same bisection steps as 3 ps, and 3 ps kept them within 0.01 ps of 1 ps.
tran 3p 10.1375n 0 3p uic
let half = v(vdd)[0]/2
* A run that stops with a time step too small leaves the values of the run before it in the measures, so
* only a run that reached its end can pass.
let whole = time[length(time) - 1] gt 10.1n
meas tran gate_fall when v(gate)=$&half fall=1 td=1n
meas tran rst_rise when v(xret.rst)=$&half rise=1 td=1n
meas tran release1 trig v(gate) val=$&half rise=1 td=100p targ v(xret.rst) val=$&half fall=1 td=100p
meas tran release2 trig v(gate) val=$&half rise=2 td=100p targ v(xret.rst) val=$&half fall=2 td=100p
meas tran latency trig v(ck) val=$&half rise=1 td=100p targ v(rck) val=$&half rise=1 td=100p
meas tran mux1 trig v(e_lo) val=$&half rise=1 td=100p targ v(de) val=$&half rise=1 td=100p
meas tran mux2 trig v(e_lo) val=$&half fall=1 td=100p targ v(de) val=$&half fall=1 td=100p
meas tran mux3 trig v(o_lo) val=$&half rise=1 td=100p targ v(do) val=$&half rise=1 td=100p
meas tran mux4 trig v(o_lo) val=$&half fall=1 td=100p targ v(do) val=$&half fall=1 td=100p
meas tran mux5 trig v(e_lo) val=$&half rise=1 td=6.8n targ v(de) val=$&half rise=1 td=6.8n
meas tran mux6 trig v(e_lo) val=$&half fall=1 td=6.8n targ v(de) val=$&half fall=1 td=6.8n
let reset_assert_ns = (rst_rise - gate_fall)*1e9
let reset_release_ps = max(release1, release2)*1e12
let latency_ps = latency*1e12
let mux_delay_ps = max(max(max(mux1, mux2), max(mux3, mux4)), max(mux5, mux6))*1e12

* ENERGY
* Over the 20 bits of the first burst, postamble included.
meas tran charge integ i(vdd_dut) from=500p to=3625p
let energy_fj_bit = -charge*v(vdd)[0]/20*1e15

* NIBBLES
* Each nibble is read at the falling rck edge after the rising edge that writes it. rck must be high one UI
* after each writing ck edge, low one UI after the next, and low before the first write of a burst.
compose write_at values 1281.25p 1906.25p 2531.25p 3156.25p 7687.5p 8312.5p 8937.5p 9562.5p
compose expected values 3 13 5 14 9 9 2 6
compose idle_at values 812.5p 1125p 3700p 7218.75p 7531.25p 10.0375n
let nibbles_ok = whole
let k = 0
while k < length(write_at)
  let t = write_at[k] + 352.5p
  meas tran value find v(nibble) at=$&t
  if abs(value - expected[k]) > 0.5
    let nibbles_ok = 0
  end
  let t = write_at[k] + 156.25p
  meas tran rck_high find v(rck) at=$&t
  let t = write_at[k] + 468.75p
  meas tran rck_low find v(rck) at=$&t
  if rck_high < half or rck_low > half
    let nibbles_ok = 0
  end
  let k = k + 1
end
let k = 0
while k < length(idle_at)
  let t = idle_at[k]
  meas tran rck_idle find v(rck) at=$&t
  if rck_idle > half
    let nibbles_ok = 0
  end
  let k = k + 1
end

print nibbles_ok reset_assert_ns reset_release_ps mux_delay_ps latency_ps energy_fj_bit

* FIRST-RANK SETUP AND HOLD
* Bisection on the skews, to 0.5 ps. Both flip-flops and both data edges must be captured right. The
* bounds are kept as control variables because every run opens a new plot. The first step reads the burst
* run, whose skews are the middle of both ranges, and the other seven run 1.75 ns each.
set setup_fail = -40e-12
set setup_pass = 80e-12
set hold_fail = -60e-12
set hold_pass = 60e-12
set setup_found = 0
set hold_found = 0
set from_burst = 1
repeat 8
  let setup_try = ($setup_fail + $setup_pass)/2
  let hold_try = ($hold_fail + $hold_pass)/2
  set setup_now = $&setup_try
  set hold_now = $&hold_try
  if $from_burst = 0
    alterparam setup_skew = $setup_now
    alterparam hold_skew = $hold_now
    reset
    tran 4p 1.75n 0 4p uic
  end
  set from_burst = 0
  let whole = time[length(time) - 1] gt 1.74n
  let half = v(vdd)[0]/2
  meas tran s1 find v(xsetup.odd_first) at=932.5p
  meas tran s2 find v(xsetup.odd_first) at=1245p
  meas tran s3 find v(xsetup.even_first) at=1088.75p
  meas tran s4 find v(xsetup.even_first) at=1401.25p
  meas tran s_edge trig v(do_setup) val=$&half rise=1 targ v(ck) val=$&half rise=2
  if whole and s1 > half and s2 < half and s3 > half and s4 < half
    set setup_pass = $setup_now
    let found = s_edge*1e12
    set setup_found = $&found
  else
    set setup_fail = $setup_now
  end
  meas tran h1 find v(xhold.odd_first) at=932.5p
  meas tran h2 find v(xhold.odd_first) at=1245p
  meas tran h3 find v(xhold.odd_first) at=1557.5p
  meas tran h4 find v(xhold.even_first) at=1088.75p
  meas tran h5 find v(xhold.even_first) at=1401.25p
  meas tran h6 find v(xhold.even_first) at=1713.75p
  meas tran h_edge trig v(ck) val=$&half rise=2 targ v(do_hold) val=$&half rise=1
  if whole and h1 < half and h2 > half and h3 < half and h4 < half and h5 > half and h6 < half
    set hold_pass = $hold_now
    let found = h_edge*1e12
    set hold_found = $&found
  else
    set hold_fail = $hold_now
  end
end
let setup_ps = $setup_found
let hold_ps = $hold_found
print setup_ps hold_ps

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
