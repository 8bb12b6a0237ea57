blk_rdqs_rx: RDQS receiver with the channel-shaped strobe, trim and read gate

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* STROBE
* A 3.2 GHz square of 0 to vddq/2 with 25 ps edges, shaped by two 2.17 GHz poles to about +-50 mV per leg
* around 0.12 V. It toggles from 1 ns to 5.375 ns and idles with rdqs_t low and rdqs_c high.
Vsquare square 0 PULSE(0 1 1n 25p 25p 131.25p 312.5p)
Vwindow window 0 PWL(0 0 0.99n 0 1n 1 5.37n 1 5.38n 0)
Bsource_t src_t 0 V = {vddq/2}*v(square)*v(window)
Bsource_c src_c 0 V = {vddq/2}*(1 - v(square)*v(window))
Rpole1_t src_t pole1_t 1k
Cpole1_t pole1_t 0 73.3f
Epole1_t buf1_t 0 pole1_t 0 1
Rpole2_t buf1_t pole2_t 1k
Cpole2_t pole2_t 0 73.3f
Epole2_t buf2_t 0 pole2_t 0 1
Rpole1_c src_c pole1_c 1k
Cpole1_c pole1_c 0 73.3f
Epole1_c buf1_c 0 pole1_c 0 1
Rpole2_c buf1_c pole2_c 1k
Cpole2_c pole2_c 0 73.3f
Epole2_c buf2_c 0 pole2_c 0 1
Rsource_t buf2_t rdqs_t 20
Rsource_c buf2_c rdqs_c 20
Bdiff diff 0 V = v(rdqs_t) - v(rdqs_c)

* CONTROLS
* Every control pin is driven through 1 kohm. A gate held at exactly 0 V by an ideal source stalled the
* transient at a breakpoint.

* The gate rises at 1.98 ns and falls at 4.3 ns, both inside a high phase of the strobe, where an ungated AND
* would cut a pulse.
Vgate gate_src 0 PWL(0 0 1.98n 0 2.0n {vdd} 4.3n {vdd} 4.32n 0)
Rgate gate_src gate 1k
Vcal cal_src 0 0
Rcal cal_src cal 1k
Vtrim4 trim4_src 0 {vdd}
Vtrim3 trim3_src 0 0
Vtrim2 trim2_src 0 0
Vtrim1 trim1_src 0 0
Vtrim0 trim0_src 0 0
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k

* RECEIVER
Xrx rdqs_t rdqs_c cal trim4 trim3 trim2 trim1 trim0 gate clk raw vdd vss rdqs_rx

* OFFSET STEP
* Two more receivers at codes 16 and 17 see rdqs_t ramp slowly through 0.12 V on rdqs_c. The trim step is the
* move of the first-stage balance point between them.
Vramp_t ramp_t 0 PWL(0 0.10 5.6n 0.14)
Vhold_c hold_c 0 0.12
Rramp_t ramp_t step_t 20
Rhold_c hold_c step_c 20
Vcode_one code_one_src 0 {vdd}
Vcode_zero code_zero_src 0 0
Rcode_one code_one_src code_one 1k
Rcode_zero code_zero_src code_zero 1k
Xcode16 step_t step_c code_zero code_one code_zero code_zero code_zero code_zero code_zero step16 raw16 vdd vss rdqs_rx
Xcode17 step_t step_c code_zero code_one code_zero code_zero code_zero code_one code_zero step17 raw17 vdd vss rdqs_rx
Cstep16 step16 0 {0.6f*cspread}
Cstep17 step17 0 {0.6f*cspread}
Craw16 raw16 0 {1f*cspread}
Craw17 raw17 0 {1f*cspread}

* LOAD
* Delay line input inverter plus its wire.
Cload clk 0 {0.6f*cspread}
* One synchroniser flop's pin in the logic plus its wire.
Craw raw 0 {1f*cspread}
Bclk_norm clk_norm 0 V = v(clk)/{vdd}

.control
set num_threads=1

* STROBE RUN
* Starting from zero avoids an operating point that does not always converge with three receivers. A 1 ps step
* gave every figure within 0.05 ps of a 0.5 ps run.
tran 1p 5.6n uic
meas tran cross_rise when v(diff)=0 rise=1 td=3n
meas tran clk_rise when v(clk_norm)=0.5 rise=1 td=$&cross_rise
meas tran cross_fall when v(diff)=0 fall=1 td=$&cross_rise
meas tran clk_fall when v(clk_norm)=0.5 fall=1 td=$&clk_rise
meas tran next_rise when v(clk_norm)=0.5 rise=1 td=$&clk_fall
let delay_ps = 1e12*(clk_rise - cross_rise)
let delay_fall_ps = 1e12*(clk_fall - cross_fall)
let dcd_ps = 1e12*abs((clk_fall - clk_rise) - (next_rise - clk_fall))/2
print delay_ps delay_fall_ps dcd_ps

meas tran balance16 when v(xcode16.op1)=v(xcode16.on1) td=0.8n
meas tran balance17 when v(xcode17.op1)=v(xcode17.on1) td=0.8n
let trim_lsb_mv = 1000*0.04*(balance17 - balance16)/5.6n
print trim_lsb_mv

* RUNT CHECK
* The run starts from zero with uic, so the power-up edges before 0.8 ns are ignored. Every later pulse that
* crosses 10 % must cross 90 %, and the first and last pulses must last 100 ps at 50 %.
let settled = time gt 0.8n
let above10 = (v(clk_norm) gt 0.1)*settled
let above90 = (v(clk_norm) gt 0.9)*settled
let last = length(above10) - 1
let before = last - 1
let up10 = (above10[1,$&last] - above10[0,$&before]) gt 0
let up90 = (above90[1,$&last] - above90[0,$&before]) gt 0
let rises10 = mean(up10)*length(up10)
let pulses = mean(up90)*length(up90)
meas tran first_width trig v(clk_norm) val=0.5 rise=1 td=0.8n targ v(clk_norm) val=0.5 fall=1 td=0.8n
meas tran last_width trig v(clk_norm) val=0.5 rise=last targ v(clk_norm) val=0.5 fall=last
let shortest = clk_fall - clk_rise
if first_width lt shortest
  let shortest = first_width
end
if last_width lt shortest
  let shortest = last_width
end
let shortest_ps = 1e12*shortest
let runt = (rises10 gt pulses) | (shortest_ps lt 100)
print pulses shortest_ps runt

* CPU
* ngspice prints no CPU time in batch mode, so a script reads it from /proc.
shell python3 $ROOT/tb/blocks/cpu_seconds.py
.endc

.end
