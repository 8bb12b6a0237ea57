blk_txleg code sweep of one leg at vddq/2

* A 1 Gohm shunt on every node lets the operating point converge, because the kit devices add no gmin of
* their own. It takes 0.3 nA from a node at vddq/2.
.option rshunt=1e9

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* CODE COUNTER
* The code counts up every 200 ps, so one transient visits all 64 codes.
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

* STATIC CONTROLS
Rhigh vdd high 1k
Rlow low 0 1k

* LEGS
Xup high low bit5 bit4 bit3 bit2 bit1 bit0 bit5 bit4 bit3 bit2 bit1 bit0 high pad_up vdd vddq 0 txleg
Xdown low high bit5 bit4 bit3 bit2 bit1 bit0 bit5 bit4 bit3 bit2 bit1 bit0 high pad_down vdd vddq 0 txleg
Vup pad_up 0 {vddq/2}
Vdown pad_down 0 {vddq/2}

.control
set num_threads=1
option klu

* SWEEP
* Currents are averaged over the last 80 ps of each code, which cancels the ringing that trapezoidal
* integration leaves on a node held by a source. Gear integration stalled on the all-bits carry.
tran 2p 12800p 0 10p
linearize v(vddq) i(Vup) i(Vdown)
let half = v(vddq)[0]/2
let current_up = abs(i(Vup))
let current_down = abs(i(Vdown))
let pu_r = vector(64)
let pd_r = vector(64)
let index = 0
while index < 64
  let first = index*100 + 60
  let last = index*100 + 99
  let pu_r[index] = half/mean(current_up[$&first,$&last])
  let pd_r[index] = half/mean(current_down[$&first,$&last])
  let index = index + 1
end

* NEAREST CODE
let pu_code = 0
let pd_code = 0
let index = 0
while index < 64
  if abs(pu_r[index] - 240) < abs(pu_r[pu_code] - 240)
    let pu_code = index
  end
  if abs(pd_r[index] - 240) < abs(pd_r[pd_code] - 240)
    let pd_code = index
  end
  let index = index + 1
end
let pu_ohm = pu_r[pu_code]
let pd_ohm = pd_r[pd_code]

* LARGEST STEP WITHIN TWO CODES
let pu_step_pct = 0
let index = pu_code - 2
while index < pu_code + 2
  if index >= 0 & index < 63
    let step = abs(pu_r[index] - pu_r[index + 1])/240*100
    if step > pu_step_pct
      let pu_step_pct = step
    end
  end
  let index = index + 1
end
let pd_step_pct = 0
let index = pd_code - 2
while index < pd_code + 2
  if index >= 0 & index < 63
    let step = abs(pd_r[index] - pd_r[index + 1])/240*100
    if step > pd_step_pct
      let pd_step_pct = step
    end
  end
  let index = index + 1
end

* RANGE ENDS
let pu_ohm_code0 = pu_r[0]
let pu_ohm_code63 = pu_r[63]
let pd_ohm_code0 = pd_r[0]
let pd_ohm_code63 = pd_r[63]

print pu_code pd_code pu_ohm pd_ohm pu_step_pct pd_step_pct
print pu_ohm_code0 pu_ohm_code63 pd_ohm_code0 pd_ohm_code63

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
