blk_wckdrv: WCK duty cycle and swing at the DRAM termination

* SUPPLIES
* The driver has its own supplies so that its energy is counted alone.
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vdd_bench vdd_bench 0 {vdd}
Vss vss 0 0

* CLOCKS
* 3.2 GHz, 20 ps edges, each through a kit inverter
.param period=312.5p
Vck ck_src 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
Vckb ckb_src 0 pulse({vdd} 0 0 20p 20p {period/2-20p} {period})
Nsrc1p ck ck_src vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Nsrc1n ck ck_src 0 0 nmos_rvt nfin=4 l=20n
Nsrc2p ckb ckb_src vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Nsrc2n ckb ckb_src 0 0 nmos_rvt nfin=4 l=20n

* DEVICE UNDER TEST
* The predriver starts at its DC state for ck high. From all nodes at zero, Newton's first try at the operating
* point hit a singular matrix in the driver before gmin stepping found the same solution.
Xdrv ck ckb pad_t pad_c vdd vddq vss wckdrv
.nodeset v(xdrv.ck_n)=0 v(xdrv.ck_gate)={vdd} v(xdrv.ckb_n)={vdd} v(xdrv.ckb_gate)=0

* LOAD
* Each pad block, then 1 ohm and 150 fF for the line, and the DRAM's 40 ohm to vss
Xpad_t pad_t vddq vss pad
Xpad_c pad_c vddq vss pad
Rline_t pad_t far_t 1
Rline_c pad_c far_c 1
Cfar_t far_t 0 150f
Cfar_c far_c 0 150f
Rterm_t far_t 0 40
Rterm_c far_c 0 40

.tran 0.5p 3.2n
.control
set num_threads=1
run
let diff = v(far_t) - v(far_c)

* differential duty cycle over a settled cycle
meas tran rise1 when diff=0 rise=1 from=1.95n
meas tran fall1 when diff=0 fall=1 from=rise1
meas tran rise2 when diff=0 rise=1 from=fall1
meas tran rise4 when diff=0 rise=4 from=1.95n
let duty_pct = (fall1 - rise1)/(rise2 - rise1)*100

* swing and single-ended duty cycle of pad_t at the far end
meas tran vhigh max v(far_t) from=2.0n to=3.2n
meas tran vlow min v(far_t) from=2.0n to=3.2n
let swing_mv = (vhigh - vlow)*1e3
let mid = (vhigh + vlow)/2
meas tran t_up when v(far_t)=$&mid rise=1 from=1.95n
meas tran t_down when v(far_t)=$&mid fall=1 from=t_up
meas tran t_up2 when v(far_t)=$&mid rise=1 from=t_down
let duty_t_pct = (t_down - t_up)/(t_up2 - t_up)*100

* energy from the driver's own supplies over two cycles
meas tran q_vdd integ i(Vdd) from=rise2 to=rise4
meas tran q_vddq integ i(Vddq) from=rise2 to=rise4
let energy_pj = -(q_vdd*v(vdd)[0] + q_vddq*v(vddq)[0])/2*1e12
let vdd_pj = -q_vdd*v(vdd)[0]/2*1e12
let period_ps = (rise2 - rise1)*1e12

print duty_pct
print duty_t_pct
print swing_mv
print energy_pj
print vdd_pj
print period_ps

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc
.end
