blk_odt impedance over the code and leakage when off

* A 1 Gohm shunt on every node lets the operating point converge, because the kit devices add no gmin of
* their own.
.option rshunt=1e9

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* CODE COUNTER
* Same counter as blk_txleg, 200 ps a code, so the code nearest 40 ohm is the txleg pull-down code.
Vbit5 bit5_source 0 pulse(0 {vdd} 6400p 10p 10p 6390p 12800p)
Vbit4 bit4_source 0 pulse(0 {vdd} 3200p 10p 10p 3190p 6400p)
Vbit3 bit3_source 0 pulse(0 {vdd} 1600p 10p 10p 1590p 3200p)
Vbit2 bit2_source 0 pulse(0 {vdd} 800p 10p 10p 790p 1600p)
Vbit1 bit1_source 0 pulse(0 {vdd} 400p 10p 10p 390p 800p)
Vbit0 bit0_source 0 pulse(0 {vdd} 200p 10p 10p 190p 400p)
Rbit5 bit5_source bit5 1k
Rbit4 bit4_source bit4 1k
Rbit3 bit3_source bit3 1k
Rbit2 bit2_source bit2 1k
Rbit1 bit1_source bit1 1k
Rbit0 bit0_source bit0 1k

* ENABLE AND PAD
* The ODT is on for the sweep, then off with the pad at vddq for the leakage.
Ven en_source 0 pwl(0 {vdd} 12800p {vdd} 12820p 0)
Ren en_source en 1k
Vpad pad 0 pwl(0 {vddq/2} 12800p {vddq/2} 12850p {vddq})

* ODT ON ITS PAD
Xodt pad en bit5 bit4 bit3 bit2 bit1 bit0 vdd 0 odt
Xpad pad vddq 0 pad

.control
set num_threads=1
option klu

* SWEEP
* Currents are averaged over the last 80 ps of each code to cancel trapezoidal ringing.
tran 2p 13200p 0 10p
linearize v(vddq) i(Vpad)
let half = v(vddq)[0]/2
let current = abs(i(Vpad))
let odt_r = vector(64)
let index = 0
while index < 64
  let first = index*100 + 60
  let last = index*100 + 99
  let odt_r[index] = half/mean(current[$&first,$&last])
  let index = index + 1
end

* NEAREST CODE
let odt_code = 0
let index = 0
while index < 64
  if abs(odt_r[index] - 40) < abs(odt_r[odt_code] - 40)
    let odt_code = index
  end
  let index = index + 1
end
let odt_ohm = odt_r[odt_code]

* LEAKAGE
let leak_ua = mean(current[6550,6600])*1e6

print odt_code odt_ohm leak_ua

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
