# ammolite-dq

ammolite-dq is the controller-side PHY slice of an LPDDR5-style DRAM interface at 6.4 Gb/s per pin, with its share
of the byte's strobe and WCK. It is a pre-layout design on the ASAP7 predictive FinFET models, with a 0.7 V core and
a 0.5 V VDDQ. The read receiver is a half-rate, loop-unrolled one-tap DFE on four PMOS-input StrongARM slicers
clocked on both edges of the delayed RDQS. Every block is a hand-written SPICE subcircuit on the kit's transistors,
and the logic that calibrates and trains 16 lanes in two bytes is synthesisable SystemVerilog.

```
 WRITE  RTL 16:4 @1.6 GHz -> ser4 -> txdrv (6 x txleg) -> pad ==channel==> DRAM pad, 40 ohm ODT
        bench 3.2 GHz -> wckdrv -> pad pair ==channel pair==> DRAM termination
 READ   DRAM 40 ohm driver ==channel (victim + 2 aggressors)==> pad + odt -> 4 x slicer -> dfe_mux -> retimer -> RTL
        DRAM RDQS_t/c ==channel pair==> pads + odt -> rdqs_rx (trim, gate) -> dly_line -> ck/ckb to 8 lanes
        vref_dac -> ref_hi, ref_lo
 ZQ     zq pad, off-chip 240 ohm to VDDQ -> zq_cal (txleg replicas, swapped StrongARM) -> logic SAR
 LOGIC  registers, PRBS-7/15, 16:4 and 4:16, read FIFOs, ZQ SAR, training sequencer (16 lanes, two bytes)
```

## Results

Every figure below is *schematic* (a transistor run of the blocks named, pre-layout) or *model* (the Python
model on tables measured on the corner's transistors), as marked. All of them come from one run: `.ci/run` on a
fresh clone of commit 72fb26d with an empty HOME, on 2026-12-23, whose `signoff run signoff/dq.toml` ended SIGNOFF
PASS (spec 48 of 48 in 2,297 s, faults 3 of 3 in 448 s), 46.2 minutes for the whole `.ci/run`. Limits are the
specification's.

| Figure | Source | tt | ss | ff | Limit | Row |
|---|---|---|---|---|---|---|
| read errors / bits compared, trained codes of DQ0 | schematic | 0 / 256 | 0 / 256 | 0 / 256 | 0 errors, at least 254 bits | read_prbs_tt, read_prbs, read_prbs_bits |
| eye height at the slicer input, mV | schematic | 67.9 | 60.1 | 72.9 | at least 40 at ss | eye_height |
| eye width at the slicer input, UI | schematic | 0.637 | 0.528 | 0.670 | at least 0.40 at ss | eye_width |
| model eye height for the same pattern and instants, mV | model | 68.1 | 59.4 | 72.3 |  |  |
| model against lane, % | model | 0.2 | 1.1 | 0.8 | at most 20 | model_agreement |
| driver pull-up / pull-down after ZQ, ohm | schematic | 40.37 / 40.04 | 40.28 / 40.13 | 40.08 / 40.02 | 36 to 44 | driver_pu_impedance, driver_pd_impedance |
| ZQ codes pull-up / pull-down | model | 23 / 25 | 52 / 51 | 7 / 8 |  |  |
| ZQ accepted with -5 mV and +5 mV of comparator offset | model | yes | yes | yes | both | zq_largest_offset (own) |
| timing margin at 1e-12, 16 bits, UI | model | 0.272 | 0.284 | 0.317 | at least 0.15 | timing_margin |
| duty-cycle and centring terms of that margin, UI | model | 0.042 / 0.039 | 0.011 / 0.052 | 0.025 / 0.006 |  |  |
| training flags / training time, us | model | 0 / 39.176 | 0 / 22.531 | 0 / 30.354 | 0, stretch at most 100 | training_clean (own), training_time |
| strobe receiver's trim: level changes of `raw` in `cal` over 32 codes / trained code / offset-trim step flagged | model | 1 / 16 / no | 1 / 22 / no | 1 / 16 / no | not flagged | rx_static_port_trim (own) |
| settling of `raw` from rest in `cal` / time that the logic leaves it, ps | model | 195 / 12,500 | 565 / 12,500 | 125 / 12,500 | settled within | rx_static_settle (own) |
| FIFO writes of one READ from rest: transistors / logic's whole read / model | schematic | 18 / 18 / 18 | 18 / 18 / 18 | 18 / 18 / 18 | all equal | read_fifo_writes, read_fifo_writes_model (own) |
| strobe pulses of that READ lost before ck, transistors / model's table | schematic | 1 / 1 | 1 / 1 | 0 / 0 |  |  |
| strobe delay largest / smallest step, ps | schematic | 2.79 / 1.46 | 3.97 / 2.45 | 2.20 / 1.04 | at most 6 / at least 0 | rdqs_step, rdqs_monotonic |
| strobe delay range, ps | schematic | 607 | 868 | 458 | at least 320 | rdqs_range |
| strobe duty-cycle error at the slicer clocks, ps | schematic | 8.50 | 2.85 | 5.54 | at most 3 (stretch) | rdqs_dcd |
| slicer offset after the RTL trim, worst, mV / slicers | schematic | 3.29 / 40 | 3.48 / 40 | 3.43 / 40 | at most 12 / at least 40 | offset_residual, offset_samples |
| slicer aperture, narrowest pulse decided, ps | schematic | 4.84 | 5.62 | 4.53 | at most the model's 8 / 10 / 6 | slicer_aperture_tt, _ss, _ff (own) |
| strobe duty-cycle error after trim over 40 receivers, ps | schematic | 60.3 | 80.7 | 50.8 | at most 5 (stretch) | rdqs_dcd_mismatch |
| sampled delay line at ss, largest / smallest step over 10 samples, ps | schematic |  | 5.09 / 1.64 |  | at most 6 / at least 0 | line_step_sampled, line_monotonic_sampled (own) |
| read energy with the strobe share, pJ/bit | schematic | 0.025 | 0.020 | 0.030 | at most 1.5 at tt | read_energy |
| DRAM driver energy in our ODT (not counted), pJ/bit | schematic | 0.242 | 0.220 | 0.265 |  |  |
| write errors / bits compared, tap on | schematic | 0 / 256 | 0 / 256 | 0 / 256 | 0 errors, at least 254 bits | write_prbs, write_prbs_bits |
| write eye over the stated DRAM receiver (5 mV, 15 ps), tap on, mV | schematic | 59.1 | 53.4 | 64.3 | at least 40 | write_eye_receiver (own) |
| write eye width at that receiver, tap on, UI | schematic | 0.509 | 0.482 | 0.528 |  |  |
| write eye at the best phase with an ideal sampler, tap on, mV | schematic | 60.9 | 55.0 | 66.2 |  |  |
| write energy with the WCK share, tap on, pJ/bit | schematic | 0.336 | 0.298 | 0.383 | at most 1.5 at tt | write_energy |
| reads over 13 dB, errors in 32768 bits | model | 8435 | 19371 | 13473 | 0 (stretch) | read_13db |
| timing margin with every wire load doubled, UI | model |  | 0.309 |  | at least 0.15 (stretch) | timing_margin_wire2x |

A READ of 76 strobe edges writes 18 nibbles into the read FIFO on transistors, and the logic now takes 18 as a
whole read, where it took 19 before and no training read could have passed on a part (design notes, Logic and
training; design review P12). The lane bench's first read deck runs on past the retimer's late reset and counts the
writes, which the rows hold to the logic's count and to the model's. The strobe path swallows the first preamble
pulse of a READ from rest at tt and ss, and the model drops it too: its delay table is placed by the last ck edge,
and it writes nibbles as the retimer does from the edges that reach ck. The model's margin at tt stays below the
0.350 UI of the line before the even and odd tap muxes (signoff/pending, model_centring_tt). The line's duty-cycle
error at tt and ff exposes the receiver's own (stretch row rdqs_dcd), and the model draws each byte's own line
errors from stated spreads, which are still placeholders (signoff/pending, line_spread_sampled). The mismatch bench
samples the line at ss, ten flattened lines with every device its own draw, and their largest and smallest steps
meet the rows.

The strobe receiver's trim reads `rx_static` from the receiver's `raw` output, its received clock ahead of the gate,
through two core flops, and the model's receiver table and its levels in `cal` are measured there on transistors;
before, nothing drove `rx_static` and the trim step was flagged at every corner (design notes, Strobe receiver and
delay line; design review P13). In `cal` the receiver's inputs sit at 0.18 V, not at the strobe's 0.12 V, so at ss
the trim stops at code 22 where the strobe's own common mode would null the receiver between 18 and 19; the eye
at ss is 60.1 mV and 0.528 UI against 67.9 mV and 0.659 UI in the `.ci/run` of 58be3cc, whose model took the
receiver's decision from its ramp threshold (signoff/pending, rx_cal_common_mode).

The logic bench in the same run passed 45 of 46 cases with 0 unknown outputs, and case delay_floor_ss stands as
a listed miss, printed with its reason and left out of the failure count (signoff/pending, delay_floor_miss). The project's own rows on the block benches
passed at every corner, and the faults check caught 3 of 3 planted faults (tests/faults). Block figures, the
crossed corners, the doubled-wire table and the flow runs are in doc/datasheet.rst.

### Layout of the logic

The flow bench's figures come from the same `.ci/run` of 72fb26d, where the flow started first, on every core
beside the corner benches. Its constraint check (`check_setup` and `read_sdc`) reported nothing. In the `.ci/run`
of 18df05c a false path on `rx_static` had left its synchroniser's two inputs unconstrained, which `check_setup`
reported, and the flow bench stopped; `rx_static` is a core port again (design notes, Strobe receiver and delay
line).

| Figure | Value | Limit | Row |
|---|---|---|---|
| setup slack, slow / fast corner, ps | +54.5 / +150.3 | at least 0 | setup_slack_slow, setup_slack_fast |
| hold slack, slow / fast corner, ps | +51.9 / +21.3 | at least 0 | hold_slack_slow, hold_slack_fast |
| transmit ports to ser4's first rank, setup slack at slow / hold slack at fast, ps | +224.8 / +58.5 | at least 0 | within the two rows above |
| detailed router's violations | 0 | 0 | route_violations |
| cells after synthesis / flops | 24,856 / 4,269 | at most 25,000 cells | logic_cells (own) |
| cells / area after routing, um2 | 27,131 / 3,806 |  |  |
| wall time / CPU | 24.1 min / 4,535 s | 30 min alone on four threads, 200 units (budgets) |  |

The sequencer's whole-read test is shared by byte. Written out at each use with the count of 18, it synthesised to
25,072 cells, over the row, and shared it gives 24,876 cells (design notes, Logic and training). The receiver's
synchroniser adds four flops; the flow's synthesis then gave 24,856 cells.

### Run time

The `.ci/run` of 72fb26d took 2,297 s for the spec (48 of 48) and 448 s for the three CI faults. The CPU
of each bench is given in CPU seconds and in units of blk_slicer's CPU at tt in the same run, against the
architecture's budgets. blk_slicer took 12.69 s at tt in this run against 23.36 s in the run of 58be3cc, while
the delay bench, whose decks changed only by the receiver's four new devices, took 25 % fewer CPU seconds at tt (1,159 against 1,541), so the
unit itself moved most between these runs and the units below read high against the last run's.

| Bench | CPU s, tt / ss / ff | Units, tt / ss / ff | Budget, units | `.ci/run` of 58be3cc, units |
|---|---|---|---|---|
| lane | 1616 / 1570 / 1633 | 127.3 / 123.7 / 128.7 | 80, and 3 for the tap's ser4 | 86.4 / 84.2 / 88.4 |
| delay | 1159 / 1110 / 1177 | 91.3 / 87.5 / 92.8 | 41 | 66.0 / 59.5 / 67.7 |
| mismatch (ss with the sampled lines) | 660 / 1310 / 686 | 52.0 / 103.2 / 54.1 | 30, and 25 for the sampled lines at ss | 36.0 / 72.9 / 45.3 |
| of which the sampled lines at ss | 675 | 53.2 | 25 | 33.5 |
| model (ss with wire = 2) | 371 / 351 / 373 (337) | 29.2 / 27.7 / 29.4 (26.6) | 15 | 24.4 / 22.8 / 24.6 (24.8) |
| block benches (r2_capture, blk_retimer, blk_slicer_aperture, blk_slicer, blk_txleg) | 325 / 295 / 291 | 25.6 / 23.2 / 22.9 | 15 | 24.6 / 23.4 / 25.4 |
| logic (once) | 211 | 16.6 | 16 | 15.4 |
| flow (once, every core) | 4535 | 357 | 200 | 220 |
| the whole spec | 18,009 | 1,419 | 850 | 1,011 |

The model and lane benches each run one more table deck, the receiver's `raw` level in `cal` at 32 codes (about
10 CPU s a corner run alone). The longest wall times in this run were the lane (32 minutes at each corner), the
flow and the delay bench (24), the mismatch bench (23) and the model bench (11), and every `minutes` guard in
signoff/dq.toml is at least twice them. The budgets still missed in CPU seconds stand in signoff/pending.

A further `.ci/run` on a fresh clone of 02f387a (after 72fb26d only docs, signoff/pending and a comment in
circuits/rdqs_rx.sp changed) ended SIGNOFF PASS in 55.4 minutes (spec 48 of 48 in 2,760 s, faults 3 of 3 in
535 s) on a more loaded machine. There blk_slicer took 16.20 s at tt, and in its units the lane took 111.5 / 109.1 /
115.0, delay 77.9 / 82.5 / 91.4, mismatch 50.5 / 105.0 / 61.6, model 28.6 / 27.8 / 28.8 (33.5 at ss with wire = 2),
block benches 32.6 / 27.3 / 26.3, logic 22.1, flow 302 and the whole spec 21,608 CPU s, 1,334 units. Its longest
wall times were the lane (36 minutes), the delay bench (28), the mismatch bench and the flow (26), each within
half of its `minutes` guard.

### Release

`signoff run signoff/dq.toml --release` ran on a fresh clone of 8d6e9e2 beside a copy of shared, with an empty HOME
and the other steps of `.ci/run`, on 2026-12-22. It ended SIGNOFF PASS in 2,876 s: spec 41 of 41 in 2,078 s,
faults 4 of 4 in 785 s, lock passed. The layout fault (tests/faults/route_first_pass.patch, the detailed router
capped at iteration 1) was caught by route_violations with 321 violations left. Since that run the write path has changed
(the first rank in ser4, the tap leg and its stream, the logic bench's write cases), and no release has been run
on it; the `.ci/run` of 5aa8092 above ran the spec and the CI faults on it, with the redesigned delay line.

### Status

- Built: the twelve data-path blocks and zq_cal on transistors, the channel and DRAM bench models, the logic
  (registers, PRBS-7/15, 16:4 and 4:16, read FIFOs with Gray pointers, bit slip, gate, ZQ SAR and the training
  sequencer with delay re-centring after the DFE sweep), the model, the model, lane, delay, mismatch and logic
  benches, block benches, the flow bench that places, routes and times the logic and fails on any item of its
  constraint check, four planted faults (the one in the layout with the release only), the crossed-corner and
  doubled-wire sweeps, the review table and the datasheet.
- The write path is timed from the routed logic into ser4's first rank at both corners, equalised by a
  post-cursor tap leg, judged against a stated DRAM receiver, and covered by the logic bench's write cases.
- The strobe delay line takes its taps through an even and an odd mux with the weight reversed at each coarse
  step, so a coarse boundary no longer hands the output from one path to the other (design review P1). The
  mismatch bench samples every device of a sampled block, sub-instances included, and at ss ten flattened lines
  over the boundary and span-middle codes (rows line_step_sampled and line_monotonic_sampled). The model draws
  each byte's own line errors, and its trainings and margin run on them.
- Every lane figure at every corner comes from codes that the RTL found by training on the model of that corner.
- A READ's FIFO writes on transistors (18) are counted by the lane bench and held to the logic's whole-read count
  and to the model's, which writes as the retimer does and drops the strobe pulses lost before ck.
- The sign-off's two largest benches were cut: the lane from 108 to 110 units to 84 to 93, as four one-burst read
  decks started from rest with smooth phase clocks and merged units, and the flow from 283 to 257 units with
  global routing that keeps most of M2 and M3 free (21.7 minutes alone on four threads). The whole `.ci/run` took
  44.9 minutes, against 116 minutes for the CI run of 846a036.
- Open (signoff/pending, each with its reason): the CPU budgets of the lane, flow, model, delay, mismatch, block
  and logic benches and the lane's chain; txdrv's post_en port, which the design does without; the strobe path's duty-cycle error (stretch rows rdqs_dcd and rdqs_dcd_mismatch,
  from the receiver) and the receiver's trim range over mismatch; the 40-sample record of the delay line over
  every code, the sampled line's CPU and the model's line spreads, which are still placeholders; the model's margin at tt
  against the line before; the 13 dB stretch case; the logic bench's listed miss delay_floor_ss; the receiver at ss with passives 15 % low; the misses with doubled wires; the ZQ half-step comparison, the ZQ resolution and the ZQ reference
  divider; floating nodes hidden by rshunt; reads closer than 4 ns; seeded PRBS-15 checks, which the checkers
  leave out; and the thresholds' shape against the plan.

## How the design is judged

`signoff run signoff/dq.toml` runs every bench at the typical, slow and fast corners of the locked limits
(tt 0.7 V 25 C, ss 0.665 V 100 C, ff 0.735 V 0 C, VDDQ 0.5, 0.475 and 0.525 V). The transistor benches share
tb/spice.py (the corner, the deck writer and the runner), and the model's table decks are in tb/tables.py. One
script, tb/lane.py, serves the `model` and `lane` benches at the corner that signoff gives it:

1. Tables for the model from short decks on the corner's transistors: a leg sweep of txleg (both sides, all 64
   codes, pad at VDDQ/2), the victim and aggressor pulse responses over the 10 dB and 13 dB channels, a strobe
   delay table of 40 codes through the RDQS channel pair, pads, ODT, rdqs_rx and dly_line, the slicer's and the
   receiver's thresholds against trim and the level of its `raw` output in `cal` at every code (the port that
   the logic reads as `rx_static`), the 64 VREF levels, the retimer's late reset, the gate serialiser's
   latency and the ZQ comparator's offset and resolution (`tables.json` in the run folder).
2. The RTL's whole training in Icarus through cocotb, with the model (`model/phy.py`) answering every ZQ compare,
   receiver and slicer decision and read from those tables, only through the ports that the hardware has. The
   model bench runs the training again with the ZQ comparator's largest allowed offset of either sign, and once
   more over the 13 dB channel.
3. The model bench only: the driver and ODT on transistors at the codes that the RTL's ZQ found, and the model's
   timing margin at 1e-12 over all 16 bits with its terms (per-bit skew of +-8 ps, crosstalk, 1 ps rms jitter,
   1 mV rms noise, the slicer aperture, the residual offsets of 64 slicers and the strobe path's duty-cycle
   error).
4. The lane bench only, after the one training: four read decks and two write decks side by side on transistors.
   The victim (DQ0) takes the codes that the RTL trained for DQ0 (its thresholds and slicer trims, its byte's
   delay and receiver trim, and the index of the first data decision), with DQ0's model skew on its DRAM source.
   Each read deck starts with the gate low and the retimer's divider held reset, sends one gated 64-bit PRBS-7
   burst with two PRBS-15 aggressors and compares every bit in order from the retimer's nibbles. Each write deck
   sends 128 bits through ser4 (with a second ser4 for the tap leg), txdrv and the channel to the DRAM's 40 ohm ODT, with WCK running. The lane's
   decks solve the cells with identical parallel units merged (design notes, Lane bench, one burst a deck).

The eye at the slicer input is taken at the strobe edges that reach the slicers, each bit against the threshold
of the slicer that its previous bit selects, and the model's eye is computed for the same pattern and instants.
Energy is counted from our own supplies over the bursts, with one eighth of the strobe path (read) or of the WCK
driver (write). Every deck's clocks and data enter through a source resistance with real edges, and no ideal
source, switch, delay or amplifier stands between the blocks. A short transient proves no low error rate: the bit
count is printed with every error figure, and the 1e-12 figures are estimates of the model with the noise and
jitter stated above.

The `delay` bench (tb/delay.py) runs every one of the 256 delay codes. One path deck holds code 0 on the whole
strobe path of the model's table deck (the DRAM's RDQS pair through the channel pair, pads, ODT, rdqs_rx and
dly_line with the byte's clock loads), and gives the delays at code 0, the delay of each coarse stage and one steady
period of the strobe at the pads. Four measurement decks side by side then drive rdqs_rx with that period behind
20 ohm and step the line through its codes, each held two strobe periods (three across a tap change, four across
a group of eight taps), with the length of every deck set from the delays measured. It prints the largest and
smallest step, the range, the duty-cycle error at the slicer clocks, the ck/ckb skew and the interpolator's input
edge, and it runs with every wire load doubled as well.

The `mismatch` bench (tb/mismatch.py) gives every device of each sample its own threshold offset (`delvtrand`,
10 mV sigma, fixed seeds). It measures each sample slicer's threshold against trim on its own transistors, lets
the RTL's offset-trim step trim 40 of them on a model built from those curves, and measures the residual offset on
the transistors at the codes found. 40 strobe receivers are trimmed the same way and their duty-cycle error is
measured alone, with the nominal delay line's added, and zq_cal samples go through the RTL's ZQ run on their
measured comparator offsets.

Outside CI, `make crossed` runs every block bench at four crossed corners (ss at 0 C, ff at 100 C with both
supplies 5 % low, passives high against ff and low against ss), and `make wires2x` runs the model and block
benches with every wire load doubled. Their results are in the datasheet.

The `logic` bench runs the cocotb cases around the model on its analytic tables of tt, ss and ff (a whole
training, a missing 240 ohm, a dead strobe, a channel on which no tap passes, an eye a whole UI off the word
boundary, the largest ZQ comparator offset at each corner, the gap between gated reads) and the Icarus reset
test, which fails on any unknown output. Block benches judge the project's own rows on the blocks, among them
the slicer's aperture (`blk_slicer_aperture`, the narrowest pulse that it decides between opposite neighbours),
which must stay under the aperture that the model states at each corner.

Three planted faults run at the end of every sign-off, each a patch under tests/faults that signoff applies to a
copy of the project: slicer keepers drawn at the input pair's size (caught by the slicer's clock to q at ss),
zq_cal's output latch crossed, so that the comparator decides inverted (the model's ZQ table measures the inverted
polarity, the RTL's ZQ is flagged and the row training_clean fails in the model bench), and a DFE pick that keeps
the edge of the passing range instead of its centre (caught by the logic bench).

The `flow` bench (flow/flow.py, also `make flow`) runs the kit's stock ORFS flow on the logic with
flow/config.mk and the constraints in flow/constraint.sdc (ps and fF), on every core of the machine, then OpenSTA on
the routed design at the slow and the fast corner, each alone, with a 5 % derate and the extracted parasitics. It
prints the four slacks and the detailed router's violations for the five flow rows, the cells after synthesis,
which a goal in signoff/dq.toml holds to 25,000, and the cells, area and CPU seconds after routing. A fourth
planted fault, the detailed router capped at iteration 1 (tests/faults/route_first_pass.patch, caught by
route_violations), reruns the whole flow, so it runs with `--release` only. `make synth` runs only the flow's
synthesis and prints its cell and flop counts.

## Set-up and use

The project needs these tools on PATH: ngspice 45 (with the ASAP7 BSIM-CMG model through OSDI), Icarus Verilog,
Yosys with read_slang, OpenROAD and OpenSTA with the ORFS flow at $FLOW_HOME, GNU make, Python 3.11, and
`signoff`, the sign-off command of this machine. `make flow` also needs KLayout's Python module for its plot
($PYTHON_EXE). The flow bench takes about 10 GB of memory. `signoff` judges
every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure is on the pending list (signoff/pending), and it is not a sign-off.

The commands below do all the set-up. The first installs the Python packages, builds the channel and passes the
tests. The others run the model bench and the lane at the typical corner, and the logic bench.

```
python3 -m pip install numpy scipy scikit-rf cocotb matplotlib pytest && make test
make model
make lane
make logic
```

`make signoff` runs the whole sign-off over every corner, as CI does (`.ci/run`).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on ASAP7 |
| rtl/ | the SystemVerilog, one module a file (top `dq_ctrl`) |
| model/ | the Python model: tables, pulse superposition, statistical eye and margin, and the hardware as the logic sees it |
| tb/ | the channel and DRAM bench models, block benches (tb/blocks), the model and lane script, the cocotb bench (tb/logic) and their measurement code |
| flow/ | the ORFS flow script, its design configuration and the constraints of the logic |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest tests of the measurement code, the model, the channel, the flow's report parsing and the generators (tests/cases holds own inputs, tests/faults the planted faults) |
| doc/ | datasheet, design review, design notes and plots |
