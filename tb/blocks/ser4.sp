blk_ser4: 4:1 serialiser on four 1.6 GHz phases

* SUPPLIES
* The serialiser has its own vdd so that its energy is counted alone.
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}
Vss vss 0 0

* PHASES
* 1.6 GHz, 20 ps edges, each through a kit inverter, ck0 rising at about 210 ps
.param period=625p
Vs0 ck0_src 0 pulse({vdd} 0 200p 20p 20p {period/2-20p} {period})
Vs90 ck90_src 0 pulse({vdd} 0 356.25p 20p 20p {period/2-20p} {period})
Vs180 ck180_src 0 pulse({vdd} 0 512.5p 20p 20p {period/2-20p} {period})
Vs270 ck270_src 0 pulse({vdd} 0 668.75p 20p 20p {period/2-20p} {period})
Np0 ck0 ck0_src vdd_bench vdd_bench pmos_rvt nfin=8 l=20n
Nn0 ck0 ck0_src 0 0 nmos_rvt nfin=6 l=20n
Np90 ck90 ck90_src vdd_bench vdd_bench pmos_rvt nfin=8 l=20n
Nn90 ck90 ck90_src 0 0 nmos_rvt nfin=6 l=20n
Np180 ck180 ck180_src vdd_bench vdd_bench pmos_rvt nfin=8 l=20n
Nn180 ck180 ck180_src 0 0 nmos_rvt nfin=6 l=20n
Np270 ck270 ck270_src vdd_bench vdd_bench pmos_rvt nfin=8 l=20n
Nn270 ck270 ck270_src 0 0 nmos_rvt nfin=6 l=20n

* DATA
* Each nibble leaves the routed logic at the launch time that the flow reports after the ck0 edge at its port,
* which reaches ser4 with matched delay: the latest at the slow corner and the earliest at the fast corner. tt
* takes the slow corner's figure. The corner is told by its supply, so the crossed corners take the figure
* of their supply.
.param launch_slow = 333.2p
.param launch_fast = 123.5p
.param launch = {vdd > 0.72 ? launch_fast : launch_slow}
* Over cycles 1 to 16 every bit position sees both values with every pair of neighbours.
Vd0 d0_src 0 pwl(0 {vdd} 825p {vdd} 845p 0 2075p 0 2095p {vdd} 2700p {vdd} 2720p 0 3325p 0 3345p {vdd} 3950p {vdd} 3970p 0 4575p 0 4595p {vdd} 6450p {vdd} 6470p 0 7075p 0 7095p {vdd} 7700p {vdd} 7720p 0 8950p 0 8970p {vdd}) td={launch}
Vd1 d1_src 0 pwl(0 {vdd} 825p {vdd} 845p 0 3950p 0 3970p {vdd} 5825p {vdd} 5845p 0 6450p 0 6470p {vdd} 9575p {vdd} 9595p 0 10200p 0 10220p {vdd}) td={launch}
Vd2 d2_src 0 pwl(0 0 1450p 0 1470p {vdd} 2075p {vdd} 2095p 0 2700p 0 2720p {vdd} 4575p {vdd} 4595p 0 5825p 0 5845p {vdd} 7700p {vdd} 7720p 0 8950p 0 8970p {vdd} 9575p {vdd} 9595p 0 10200p 0 10220p {vdd}) td={launch}
Vd3 d3_src 0 pwl(0 0 2075p 0 2095p {vdd} 5825p {vdd} 5845p 0 6450p 0 6470p {vdd} 7700p {vdd} 7720p 0) td={launch}
Rd0 d0_src d0 500
Rd1 d1_src d1 500
Rd2 d2_src d2 500
Rd3 d3_src d3 500

* DEVICE UNDER TEST
Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss ser4

* LOAD
* txdrv's predriver gate
Cload out 0 3f

* Output on an even 1 ps grid, so that the checks below can index v(out) by time
.option interp
.tran 1p 12.25n
.control
set num_threads=1
run
compose pattern values 1 1 0 0 0 0 0 0 0 0 1 0 1 0 0 1 0 0 1 1 1 0 1 1 0 1 1 1 1 1 0 1 1 1 0 1 1 0 1 0 0 1 1 1 1 1 1 1 0 1 0 0 0 1 0 0 1 1 1 0 1 0 0 0 1 1 1 0 1 1 1 0
let step = 1e-12
let ui = 156.25e-12
let vth = v(vdd)[0]/2

* ideal grid, from the pin crossing of ck0 in cycle 1: d0 of cycle c starts a cycle and 468.75 ps after its
* ck0 edge
meas tran tck0 when v(ck0)=$&vth rise=2
let t0 = tck0 + 468.75e-12

* CAPTURE
* The first rank takes cycle 1's nibble on the ck0 edge of cycle 2 at its own clock (ret_clk0), d0 falling, and
* cycle 3's on that of cycle 4, d0 rising. Setup is from the data at the pin to that edge, hold from the edge
* before to the data.
meas tran tfall when v(d0)=$&vth fall=1
meas tran trise when v(d0)=$&vth rise=1
meas tran tcap1 when v(xser.ret_clk0)=$&vth rise=1
meas tran tcap2 when v(xser.ret_clk0)=$&vth rise=2
meas tran tcap3 when v(xser.ret_clk0)=$&vth rise=3
meas tran tcap4 when v(xser.ret_clk0)=$&vth rise=4
let setup_fall = tcap2 - tfall
let setup_rise = tcap4 - trise
let hold_fall = tfall - tcap1
let hold_rise = trise - tcap3

* out crossings at every change of bit from cycle 1 to the start of cycle 17
let first = 4
let last = 68
let ncross = 0
let nbad = 0
let dsum = 0
let dmax = -1
let dmin = 1
let rsum = 0
let nrise = 0
let j = first
while j le last
  if pattern[j] ne pattern[j-1]
    let tn = t0 + j*ui
    let lo = floor(tn/step)
    let hi = lo + floor(ui/step)
    let want = pattern[j]
    if ((v(out)[lo] gt vth) eq want) or ((v(out)[hi] gt vth) ne want)
      let nbad = nbad + 1
    else
      while hi - lo gt 1
        let mid = floor((lo + hi)/2)
        if (v(out)[mid] gt vth) eq want
          let hi = mid
        else
          let lo = mid
        end
      end
      let tc = (lo + (vth - v(out)[lo])/(v(out)[hi] - v(out)[lo]))*step
      let delay = tc - tn
      let ncross = ncross + 1
      let dsum = dsum + delay
      * larger and smaller of two as (a + b +- |a - b|)/2, because max() reduces a single vector
      let dmax = (dmax + delay + abs(dmax - delay))/2
      let dmin = (dmin + delay - abs(dmin - delay))/2
      if want
        let rsum = rsum + delay
        let nrise = nrise + 1
      end
    end
  end
  let j = j + 1
end
let dmean = dsum/ncross
let rise_mean = rsum/nrise
let fall_mean = (dsum - rsum)/(ncross - nrise)

* mid-UI samples of bits 4 to 67
let nerr = 0
let j = first
while j lt last
  let idx = floor((t0 + (j + 0.5)*ui + dmean)/step + 0.5)
  if (v(out)[idx] gt vth) ne pattern[j]
    let nerr = nerr + 1
  end
  let j = j + 1
end

* energy over cycles 1 to 16
let ta = tck0
let tb = tck0 + 16*625e-12
meas tran q_vdd integ i(Vdd) from=$&ta to=$&tb
let e_bit = -q_vdd*v(vdd)[0]/64

let bits_ok = (nerr eq 0) and (nbad eq 0)
let bit_errors = nerr + nbad
let latency_ps = (625e-12 + 468.75e-12 + dmean)*1e12
let launch_ps = (tfall - tck0)*1e12
let setup_ps = (setup_fall + setup_rise - abs(setup_fall - setup_rise))/2*1e12
let hold_ps = (hold_fall + hold_rise - abs(hold_fall - hold_rise))/2*1e12
let window_err_ps = (dmax - dmin + abs(dmax + dmin - 2*dmean))/2*1e12
let rise_fall_ps = (rise_mean - fall_mean)*1e12
let crossings = ncross
let energy_pj = e_bit*1e12
print bits_ok
print bit_errors
print crossings
print latency_ps
print launch_ps
print setup_ps
print hold_ps
print window_err_ps
print rise_fall_ps
print energy_pj

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
