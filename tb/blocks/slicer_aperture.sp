blk_slicer_aperture: narrowest pulse that the slicer decides against opposite neighbours

* SUPPLIES
Vdd vdd 0 {vdd}

* CONTROLS
* Trim at its reset code; cal off.
Vtrim5 trim5_src 0 {vdd}
Rtrim5 trim5_src trim5 1k
Rtrim4 trim4 0 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rcal cal 0 1k

* CLOCK
* One rising edge at 100 ps with 17 ps edges, as in blk_slicer.
Vck ck_src 0 pulse(0 {vdd} 100p 17p 17p 139p 312.5p)
Rck ck_src ck 100

* REFERENCE
Vref ref_src 0 0.125
Rref ref_src inn 20k
Cref inn 0 300f

* PAD
* The pad sits dv below the reference and carries one pulse dv above it, from start to start + width, with
* 5 ps edges through the 40 ohm driver and ODT into the 150 fF pad.
.param dv=0.01 start=90p width=20p
Vpad pad_src 0 pwl(0 {0.125-dv} {start} {0.125-dv} {start+5p} {0.125+dv} {start+width} {0.125+dv}
+ {start+width+5p} {0.125-dv})
Rpad pad_src inp 20
Cpad inp 0 150f

* DEVICE UNDER TEST
Xslicer inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 cal q qb vdd 0 slicer

* OUTPUT LOADS
Nload_qn load_q q 0 0 nmos_rvt nfin=2 l=20n
Nload_qp load_q q vdd vdd pmos_rvt nfin=2 l=20n
Nload_qbn load_qb qb 0 0 nmos_rvt nfin=2 l=20n
Nload_qbp load_qb qb vdd vdd pmos_rvt nfin=2 l=20n
Cw_q q 0 {0.15f*wire*cspread}
Cw_qb qb 0 {0.15f*wire*cspread}

.control
set num_threads=1

* CLOCK CROSSING
* A 1 ps step gave every width of a 0.5 ps run at ss.
tran 1p 240p
let half = v(vdd)[0]/2
meas tran clock_s when v(ck)=$&half rise=1
let clock_ps = clock_s*1e12
set clock = "$&clock_ps"
destroy all

* PULSE WIDTH
* For each pulse position (its first edge's midpoint, 1 ps apart from the clock crossing to 12 ps after it),
* bisection on the width between 0 and 80 ps, 9 steps, so the resolution is 0.16 ps. The narrowest width decided
* high over all positions is the aperture. Each run reads the latch at 240 ps. From 36 ps before
* the clock crossing on, the pulse must reach 8 to 11 ps past it wherever it starts, and one starting 10 ps after
* it never wins at any corner, so earlier positions cannot give a narrower pulse. At tt 30 mV gave the same
* 4.84 ps as 10 mV.
set best = 80
foreach offset 0 1 2 3 4 5 6 7 8 9 10 11 12
  let first = ($clock + $offset - 2.5)*1e-12
  alterparam start = $&first
  set lo = 0
  set hi = 80
  foreach step 1 2 3 4 5 6 7 8 9
    let mid = ($lo + $hi)/2
    let seconds = mid*1e-12
    alterparam width = $&seconds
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
  echo position $offset ps width $hi ps
  if $hi lt $best
    set best = "$hi"
    set best_offset = "$offset"
  end
end
let aperture_ps = $best
let aperture_offset_ps = $best_offset
print aperture_ps aperture_offset_ps

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
