blk_vref_dac: reference levels, settling after a 32-code step and kickback

* SUPPLIES
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vss vss 0 0

* CODE SEQUENCE
* Codes change every 30 ns: hi walks 0 21 42 63 16 48 while lo walks 63 42 21 0 48 16.
* The 48 to 16 step at 150 ns is the 32-code settling case for both outputs.
.param tr=50p
Vh5 h5s 0 pwl(0 0 60n 0 {60n+tr} {vdd} 120n {vdd} {120n+tr} 0 150n 0 {150n+tr} {vdd})
Vh4 h4s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 60n {vdd} {60n+tr} 0 90n 0 {90n+tr} {vdd} 150n {vdd} {150n+tr} {vdd})
Vh3 h3s 0 pwl(0 0 60n 0 {60n+tr} {vdd} 120n {vdd} {120n+tr} 0)
Vh2 h2s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 60n {vdd} {60n+tr} 0 90n 0 {90n+tr} {vdd} 120n {vdd} {120n+tr} 0)
Vh1 h1s 0 pwl(0 0 60n 0 {60n+tr} {vdd} 120n {vdd} {120n+tr} 0)
Vh0 h0s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 60n {vdd} {60n+tr} 0 90n 0 {90n+tr} {vdd} 120n {vdd} {120n+tr} 0)
Vl5 l5s 0 pwl(0 {vdd} 60n {vdd} {60n+tr} 0 120n 0 {120n+tr} {vdd} 150n {vdd} {150n+tr} 0)
Vl4 l4s 0 pwl(0 {vdd} 30n {vdd} {30n+tr} 0 60n 0 {60n+tr} {vdd} 90n {vdd} {90n+tr} 0 120n 0 {120n+tr} {vdd})
Vl3 l3s 0 pwl(0 {vdd} 60n {vdd} {60n+tr} 0 90n 0)
Vl2 l2s 0 pwl(0 {vdd} 30n {vdd} {30n+tr} 0 60n 0 {60n+tr} {vdd} 90n {vdd} {90n+tr} 0)
Vl1 l1s 0 pwl(0 {vdd} 60n {vdd} {60n+tr} 0 90n 0)
Vl0 l0s 0 pwl(0 {vdd} 30n {vdd} {30n+tr} 0 60n 0 {60n+tr} {vdd} 90n {vdd} {90n+tr} 0)
Rh5 h5s h5 1k
Rh4 h4s h4 1k
Rh3 h3s h3 1k
Rh2 h2s h2 1k
Rh1 h1s h1 1k
Rh0 h0s h0 1k
Rl5 l5s l5 1k
Rl4 l4s l4 1k
Rl3 l3s l3 1k
Rl2 l2s l2 1k
Rl1 l1s l1 1k
Rl0 l0s l0 1k

* DEVICE UNDER TEST
Xdac h5 h4 h3 h2 h1 h0 l5 l4 l3 l2 l1 l0 ref_hi ref_lo vdd vddq vss vref_dac

* SLICER LOADS
* Two PMOS StrongARM inputs hang on each output, about 1 fF each.
Chi ref_hi 0 2f
Clo ref_lo 0 2f

* KICKBACK
* From 190 ns a 3.2 GHz core-level clock couples 0.5 fC into each output on every edge, in and out.
* A kick of one sign only would stand for a DC current that a slicer input cannot draw.
Vkick kick 0 pulse(0 {vdd} 190n 20p 20p 136p 312.5p)
Ckh kick ref_hi {0.5f/vdd}
Ckl kick ref_lo {0.5f/vdd}

* The default charge tolerance stops the ff run at a code change with a time step too small.
.option chgtol=1e-17 method=gear
.tran 20p 196n 0 200p
.control
set num_threads=1
run
meas tran r0 find v(ref_hi) at=29.5n
meas tran r21 find v(ref_hi) at=59.5n
meas tran r42 find v(ref_hi) at=89.5n
meas tran r63 find v(ref_hi) at=119.5n
meas tran lo63 find v(ref_lo) at=29.5n
meas tran lo0 find v(ref_lo) at=119.5n
let vq = v(vddq)[0]
let lsb = (r63 - r0)/63
let e0 = abs(r0 - vq*0.1)
let e21 = abs(r21 - vq*(0.1 + 0.4*21/63))
let e42 = abs(r42 - vq*(0.1 + 0.4*42/63))
let e63 = abs(r63 - vq*0.5)
* larger of two as (a + b + |a - b|)/2, because max() reduces a single vector
let e_a = (e0 + e21 + abs(e0 - e21))/2
let e_b = (e42 + e63 + abs(e42 - e63))/2
let errmax = (e_a + e_b + abs(e_a - e_b))/2
let m0 = abs(lo0 - r0)
let m63 = abs(lo63 - r63)
let lo_match = (m0 + m63 + abs(m0 - m63))/2

* settling of the 48 to 16 step at 150 ns, to half an LSB of the value at 190 ns
meas tran fin_hi find v(ref_hi) at=189.9n
meas tran fin_lo find v(ref_lo) at=189.9n
let err_hi = abs(v(ref_hi) - fin_hi)/lsb
let err_lo = abs(v(ref_lo) - fin_lo)/lsb
meas tran t_hi when err_hi=0.5 cross=last from=150n to=189n
meas tran t_lo when err_lo=0.5 cross=last from=150n to=189n
let settle = ((t_hi + t_lo + abs(t_hi - t_lo))/2 - 150n)*1e9

* kickback
let dev_hi = abs(v(ref_hi) - fin_hi)
let dev_lo = abs(v(ref_lo) - fin_lo)
meas tran kick_hi max dev_hi from=190n to=196n
meas tran kick_lo max dev_lo from=190n to=196n
let kick = (kick_hi + kick_lo + abs(kick_hi - kick_lo))/2*1e3

* string current, from the vddq supply
meas tran iq avg i(Vddq) from=100n to=119n
let string_ua = -iq*1e6

let ref0_mv = r0*1e3
let ref21_mv = r21*1e3
let ref42_mv = r42*1e3
let ref63_mv = r63*1e3
let lsb_mv = lsb*1e3
let ref_err_mv = errmax*1e3
let hi_lo_mv = lo_match*1e3
let settle_ns = settle
let kick_mv = kick
print ref0_mv
print ref21_mv
print ref42_mv
print ref63_mv
print lsb_mv
print ref_err_mv
print hi_lo_mv
print settle_ns
print kick_mv
print string_ua

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
