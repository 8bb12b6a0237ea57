blk_zq_cal comparator offset, resolution and delay, replica target codes in both swap states

* The comparator's parallel units sit at zero drain-source voltage after a decision, and with the default 1 pA
* current tolerance Newton then takes tens of iterations a step. 100 pA is far below any current that sets a
* decision or a replica level.
.option rshunt=1e9 abstol=1e-10

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* CODES
* The bit drivers stand in for the logic's registers and reach the block through 1 kohm. Each code is a level on
* its own source, so that a DC sweep can step it.
.param phase_on=0 swap_on=0 pu_trial=32 pd_trial=32
Vpu_code pu_level 0 {pu_trial}
Vpd_code pd_level 0 {pd_trial}
Bpu5 pu5_source 0 v = {vdd}*(floor(v(pu_level)/32+1e-6) - 2*floor(v(pu_level)/64+1e-6))
Bpu4 pu4_source 0 v = {vdd}*(floor(v(pu_level)/16+1e-6) - 2*floor(v(pu_level)/32+1e-6))
Bpu3 pu3_source 0 v = {vdd}*(floor(v(pu_level)/8+1e-6) - 2*floor(v(pu_level)/16+1e-6))
Bpu2 pu2_source 0 v = {vdd}*(floor(v(pu_level)/4+1e-6) - 2*floor(v(pu_level)/8+1e-6))
Bpu1 pu1_source 0 v = {vdd}*(floor(v(pu_level)/2+1e-6) - 2*floor(v(pu_level)/4+1e-6))
Bpu0 pu0_source 0 v = {vdd}*(floor(v(pu_level)+1e-6) - 2*floor(v(pu_level)/2+1e-6))
Bpd5 pd5_source 0 v = {vdd}*(floor(v(pd_level)/32+1e-6) - 2*floor(v(pd_level)/64+1e-6))
Bpd4 pd4_source 0 v = {vdd}*(floor(v(pd_level)/16+1e-6) - 2*floor(v(pd_level)/32+1e-6))
Bpd3 pd3_source 0 v = {vdd}*(floor(v(pd_level)/8+1e-6) - 2*floor(v(pd_level)/16+1e-6))
Bpd2 pd2_source 0 v = {vdd}*(floor(v(pd_level)/4+1e-6) - 2*floor(v(pd_level)/8+1e-6))
Bpd1 pd1_source 0 v = {vdd}*(floor(v(pd_level)/2+1e-6) - 2*floor(v(pd_level)/4+1e-6))
Bpd0 pd0_source 0 v = {vdd}*(floor(v(pd_level)+1e-6) - 2*floor(v(pd_level)/2+1e-6))
Rpu5 pu5_source pu5 1k
Rpu4 pu4_source pu4 1k
Rpu3 pu3_source pu3 1k
Rpu2 pu2_source pu2 1k
Rpu1 pu1_source pu1 1k
Rpu0 pu0_source pu0 1k
Rpd5 pd5_source pd5 1k
Rpd4 pd4_source pd4 1k
Rpd3 pd3_source pd3 1k
Rpd2 pd2_source pd2 1k
Rpd1 pd1_source pd1 1k
Rpd0 pd0_source pd0 1k
Vphase phase_source 0 {vdd*phase_on}
Vswap swap_source 0 {vdd*swap_on}
Rphase phase_source phase 1k
Rswap swap_source swap 1k
Cw_pu5 pu5 0 {0.15f*wire*cspread}
Cw_pu4 pu4 0 {0.15f*wire*cspread}
Cw_pu3 pu3 0 {0.15f*wire*cspread}
Cw_pu2 pu2 0 {0.15f*wire*cspread}
Cw_pu1 pu1 0 {0.15f*wire*cspread}
Cw_pu0 pu0 0 {0.15f*wire*cspread}
Cw_pd5 pd5 0 {0.15f*wire*cspread}
Cw_pd4 pd4 0 {0.15f*wire*cspread}
Cw_pd3 pd3 0 {0.15f*wire*cspread}
Cw_pd2 pd2 0 {0.15f*wire*cspread}
Cw_pd1 pd1 0 {0.15f*wire*cspread}
Cw_pd0 pd0 0 {0.15f*wire*cspread}
Cw_phase phase 0 {0.15f*wire*cspread}
Cw_swap swap 0 {0.15f*wire*cspread}

* CLOCK
* One core-cycle pulse (2.5 ns high) from a register every 10 core cycles (25 ns), as the SAR sends it. Rising
* edges at 100 ps, 25.1 ns and 50.1 ns.
Vck ck_source 0 pulse(0 {vdd} 100p 20p 20p 2480p 25n)
Rck ck_source ck 200

* ZQ RESISTOR AND PAD
* The off-chip 240 ohm does not spread. It returns to its own copy of VDDQ, so that the offset search can move
* its far end (shift) and the resolution runs can step it (step). A step lands 7.5 ns after each clock edge,
* where the SAR loads its next trial code, and leaves the 17.5 ns that the code has to settle.
.param shift=0 step1=0 step2=0 step3=0
Vzq_top zq_top 0 pwl(0 {vddq+shift+step1} 7.6n {vddq+shift+step1} 7.7n {vddq+shift+step2} 32.6n {vddq+shift+step2} 32.7n {vddq+shift+step3})
Rzq zq_top zq 240
Xpad zq vddq 0 pad

* DEVICE UNDER TEST
Xzq zq pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 phase swap ck cmp vdd vddq 0 zq_cal

* LOGIC INPUT
* cmp drives one flop input of the logic and its wire.
Nload_n cmp_load cmp 0 0 nmos_rvt nfin=2 l=20n
Nload_p cmp_load cmp vdd vdd pmos_rvt nfin=2 l=20n
Cw_cmp cmp 0 {0.15f*wire*cspread}
Cw_cmp_load cmp_load 0 {0.15f*wire*cspread}

.control
set num_threads=1
option klu

* LARGEST OFFSET
* The comparator's raw offset sigma from its sizing is 1.25 mV at the worst corner, and the design allows 4 sigma
* of either sign.
let largest_mv = 5
set largest = 0.005

* PULL-DOWN SWEEP
* v(zq) - ref against the pull-down code in phase 0, comparator at rest.
dc Vpd_code 0 63 1
let difference = v(zq) - v(xzq.ref)
set sweep = $curplot
setplot const
let pd_sweep = {$sweep}.difference
destroy all

* NOMINAL PULL-DOWN CODE
* The highest code that leaves zq above ref.
let pd_nominal = -1
let index = 0
while index lt 64
  if pd_sweep[index] gt 0
    let pd_nominal = index
  end
  let index = index + 1
end
set pd_nominal = "$&pd_nominal"
let start_level = pd_sweep[pd_nominal]
set start_level = "$&start_level"

* OFFSET IN EACH SWAP STATE
* Bisection on the far end of the 240 ohm over a window of about +-6 mV at zq in 8 steps, one decision a run.
* Each run starts from rest, decides on the edge at 100 ps and reads cmp at 450 ps.
alterparam pd_trial = $pd_nominal
foreach state 0 1
  alterparam swap_on = $state
  let low_shift = -2*$start_level - 0.012
  let high_shift = -2*$start_level + 0.012
  set low = "$&low_shift"
  set high = "$&high_shift"
  foreach step 1 2 3 4 5 6 7 8
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam shift = $middle
    reset
    tran 2p 450p
    let last = length(v(cmp)) - 1
    let cmp_high = v(cmp)[last] gt v(vdd)[0]/2
    set cmp_high = "$&cmp_high"
    if $cmp_high = $state
      set low = "$middle"
    else
      set high = "$middle"
    end
    destroy all
  end
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam shift = $middle
  reset
  op
  let trip = v(zq) - v(xzq.ref)
  set trip = "$&trip"
  let probe = $middle + 0.01
  alterparam shift = $&probe
  reset
  op
  let gain = (v(zq) - v(xzq.ref) - $trip)/0.01
  set gain = "$&gain"
  destroy all
  if $state = 0
    set trip0 = "$trip"
    set shift0 = "$middle"
  else
    set trip1 = "$trip"
  end
end
let offset_mv = 1000*$trip0
let offset_swapped_mv = 1000*$trip1
let residual_offset_mv = 1000*($trip0 + $trip1)/2
print offset_mv offset_swapped_mv residual_offset_mv

* PULL-DOWN CODES
* In each swap state the SAR stops at the highest code whose zq lies above ref plus that state's trip.
let pd_code_swap0 = -1
let pd_code_swap1 = -1
let pd_code_offset_low = -1
let pd_code_offset_high = -1
let index = 0
while index lt 64
  if pd_sweep[index] gt $trip0
    let pd_code_swap0 = index
  end
  if pd_sweep[index] gt $trip1
    let pd_code_swap1 = index
  end
  if pd_sweep[index] gt -$largest
    let pd_code_offset_low = index
  end
  if pd_sweep[index] gt $largest
    let pd_code_offset_high = index
  end
  let index = index + 1
end
let pd_code = floor((pd_code_swap0 + pd_code_swap1 + 1)/2)
let pd_margin_swap0 = (63 - abs(63 - 2*pd_code_swap0))/2
let pd_margin_swap1 = (63 - abs(63 - 2*pd_code_swap1))/2
print pd_code pd_code_swap0 pd_code_swap1 pd_margin_swap0 pd_margin_swap1
print largest_mv pd_code_offset_low pd_code_offset_high
set pd_code = "$&pd_code"
set found00 = "$&pd_code_swap0"
set found01 = "$&pd_code_swap1"
let inside = (pd_code_offset_low ge 0)*(pd_code_offset_low lt 63)*(pd_code_offset_high ge 0)*(pd_code_offset_high lt 63)
set inside = "$&inside"

* PULL-UP SWEEP
* v(mid) - ref against the pull-up code in phase 1, pull-down held at pd_code.
alterparam phase_on = 1
alterparam pd_trial = $pd_code
reset
dc Vpu_code 0 63 1
let difference = v(xzq.mid) - v(xzq.ref)
set sweep = $curplot
setplot const
let pu_sweep = {$sweep}.difference
destroy all

* PULL-UP CODES
* A higher pull-up code raises mid, so the SAR stops at the highest code whose mid lies below ref plus the trip.
let pu_code_swap0 = -1
let pu_code_swap1 = -1
let pu_code_offset_low = -1
let pu_code_offset_high = -1
let index = 0
while index lt 64
  if pu_sweep[index] lt $trip0
    let pu_code_swap0 = index
  end
  if pu_sweep[index] lt $trip1
    let pu_code_swap1 = index
  end
  if pu_sweep[index] lt -$largest
    let pu_code_offset_low = index
  end
  if pu_sweep[index] lt $largest
    let pu_code_offset_high = index
  end
  let index = index + 1
end
let pu_code = floor((pu_code_swap0 + pu_code_swap1 + 1)/2)
let pu_margin_swap0 = (63 - abs(63 - 2*pu_code_swap0))/2
let pu_margin_swap1 = (63 - abs(63 - 2*pu_code_swap1))/2
print pu_code pu_code_swap0 pu_code_swap1 pu_margin_swap0 pu_margin_swap1
print pu_code_offset_low pu_code_offset_high
let offset_codes_inside = $inside*(pu_code_offset_low ge 0)*(pu_code_offset_low lt 63)*(pu_code_offset_high ge 0)*(pu_code_offset_high lt 63)
print offset_codes_inside
set found10 = "$&pu_code_swap0"
set found11 = "$&pu_code_swap1"

* BRACKET CHECK
* The comparator itself must disagree between each state's code and the next, as the logic requires.
set misses = 0
foreach phase 0 1
  alterparam phase_on = $phase
  foreach state 0 1
    alterparam swap_on = $state
    alterparam shift = 0
    if $phase = 0
      if $state = 0
        set found = $found00
      else
        set found = $found01
      end
    else
      if $state = 0
        set found = $found10
      else
        set found = $found11
      end
    end
    let next = $found + 1
    set next = "$&next"
    if ($found lt 0) | ($found gt 62)
      let misses = $misses + 1
      set misses = "$&misses"
    else
      foreach trial $found $next
        if $phase = 0
          alterparam pd_trial = $trial
        else
          alterparam pd_trial = $pd_code
          alterparam pu_trial = $trial
        end
        reset
        tran 2p 450p
        let last = length(v(cmp)) - 1
        let above = v(cmp)[last] gt v(vdd)[0]/2
        set above = "$&above"
        destroy all
        if $trial = $found
          set first = "$above"
        else
          if $above = $first
            let misses = $misses + 1
            set misses = "$&misses"
          end
        end
      end
    end
  end
end
let bracket_ok = $misses eq 0
print bracket_ok

* RESOLUTION AND DELAY
* Three decisions in swap 0 at the nominal pull-down code, 25 ns apart: trip + dv, trip - dv, trip + dv, so that
* cmp must rise from rest, fall and rise again. The run at 1 mV gives the delay from the 50 % point of ck to that
* of cmp at the second and third decisions, because cmp starts from an arbitrary state.
* The finer steps then run upwards from 0.1 mV, and the first dv decided right every time is the resolution.
* The offset search places the trip only to about 0.024 mV, so no finer step is tried.
* A decision's memory acts as an offset that the next opposite decision must overcome, so every larger step is
* decided right as well. A maximum step of 5 ps or more stalled these runs at one corner or another, so it is
* held at 4 ps.
alterparam phase_on = 0
alterparam swap_on = 0
alterparam shift = 0
alterparam pd_trial = $pd_nominal
set resolution = 0
set going = 1
foreach dv 0.001 0.0001 0.0002 0.0005
  if $going = 1
    let shift_dv = $dv/$gain
    let rise_level = $shift0 + shift_dv
    let fall_level = $shift0 - shift_dv
    set rise_level = "$&rise_level"
    set fall_level = "$&fall_level"
    alterparam step1 = $rise_level
    alterparam step2 = $fall_level
    alterparam step3 = $rise_level
    reset
    tran 2p 52.6n 0 4p
    let half = v(vdd)[0]/2
    meas tran first find v(cmp) at=2.5n
    meas tran second find v(cmp) at=27.5n
    meas tran third find v(cmp) at=52.55n
    let right = (first gt half)*(second lt half)*(third gt half)
    set right = "$&right"
    if $dv = 0.001
      meas tran fall_delay trig v(ck) val=$&half rise=2 targ v(cmp) val=$&half fall=1 td=25n
      meas tran rise_delay trig v(ck) val=$&half rise=3 targ v(cmp) val=$&half rise=1 td=50n
      let delay_ps = 1e12*(fall_delay + rise_delay + abs(fall_delay - rise_delay))/2
      set delay_ps = "$&delay_ps"
      if $right = 1
        set resolution = $dv
      else
        set going = 0
      end
    else
      if $right = 1
        set resolution = $dv
        set going = 0
      end
    end
    destroy all
  end
end
let resolution_mv = 1000*$resolution
let resolution_ok = $resolution gt 0
let delay_ps = $delay_ps
print resolution_mv resolution_ok delay_ps
.endc
.end
