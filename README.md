# ammolite-dq

ammolite-dq is the controller-side PHY slice of an LPDDR5-style DRAM interface at 6.4 Gb/s per pin, with its share
of the byte's strobe and WCK. It is a pre-layout design on the ASAP7 predictive FinFET models, with a 0.7 V core and
a 0.5 V VDDQ. The read receiver is a half-rate, loop-unrolled one-tap DFE on four PMOS-input StrongARM slicers
clocked on both edges of the delayed RDQS. Every block is a hand-written SPICE subcircuit on the kit's transistors.

```
 WRITE  RTL 16:4 @1.6 GHz -> ser4 -> txdrv (6 x txleg) -> pad ==channel==> DRAM pad, 40 ohm ODT
        bench 3.2 GHz -> wckdrv -> pad pair ==channel pair==> DRAM termination
 READ   DRAM 40 ohm driver ==channel (victim + 2 aggressors)==> pad + odt -> 4 x slicer -> dfe_mux -> retimer -> RTL
        DRAM RDQS_t/c ==channel pair==> pads + odt -> rdqs_rx (trim, gate) -> dly_line -> ck/ckb to 8 lanes
        vref_dac -> ref_hi, ref_lo
```

## Results

Every figure below is *schematic*: transistor runs of the blocks named, pre-layout. Lane figures at tt come from
`signoff sim signoff/dq.toml lane --corner tt` on 2026-12-20. At ss they come from the lane of the `signoff run`
started by `.ci/run` on a fresh clone the same day: its write decks finished and are evaluated here with the
lane's own result code, but its read decks were stopped by the script's one-hour time-out (since removed), so the
ss read figures were not measured. The ff lane was not completed in this session (see Status). Limits are the
specification's.

| Figure | tt | ss | Limit | Row |
|---|---|---|---|---|
| read errors / bits compared | 0 / 256 | not run / not run | 0 errors, at least 254 bits | read_prbs_tt, read_prbs_bits_tt, read_prbs, read_prbs_bits |
| eye height at the slicer input, mV | 62.9 | not run | at least 40 at ss | eye_height |
| eye width at the slicer input, UI | 0.625 | not run | at least 0.40 at ss | eye_width |
| model eye height (pulse-response superposition), mV | 63.1 | not run | | |
| model against lane, % | 0.2 | not run | at most 20 | model_agreement |
| read energy with the strobe share, pJ/bit | 0.022 | not run | at most 1.5 at tt | read_energy |
| DRAM driver energy in our ODT (not counted), pJ/bit | 0.242 | not run | | |
| write errors / bits compared | 0 / 256 | 0 / 256 | 0 errors, at least 254 bits | write_prbs, write_prbs_bits |
| write eye at the DRAM pad, mV | 35.0 | 31.8 | | |
| write energy with the WCK share, pJ/bit | 0.287 | 0.250 | at most 1.5 at tt | write_energy |
| tap scale k / passing taps / tap kept | 4 / 2 to 6 / 4 | not run | range strictly inside 0 to 7 | |
| VREF code / delay code / bit slip | 22 / 59 / 4 | not run | | |
| lane CPU, s | 9244 | not run | | |

Block figures are in doc/datasheet.rst, and the project's own rows on the block benches (slicer clock to q and
cal, leg trim steps, burst nibbles, R2 capture margins) passed at tt, ss and ff in
`signoff run signoff/dq.toml --only spec --items ROWS` on 2026-12-20.

### Run time

| Run | Wall time |
|---|---|
| lane at tt (`signoff sim`, alone with the ss lane on 8 cores) | 75 minutes (paused lane process; see the closing note) |
| lane at ss (inside `signoff run`) | over 70 minutes; stopped by the time-out |
| blk_retimer at tt, ss and ff side by side | 356 s |
| blk_slicer at tt, ss and ff side by side | 38 s |
| blk_txleg at tt, ss and ff side by side | 4 s |

The lane's read decks dominate: about 2000 kit devices each, evaluated at a 1 ps step for 35 ns, at roughly 0.6 ns
of simulated time a minute on one core. A whole `signoff run` (three lanes side by side, with the block benches that
the project's rows need) is expected to take about an hour and a half on 8 cores, against the 30-minute aim.

### Status

- Built: the twelve data-path blocks on transistors, the channel and DRAM bench models, the lane bench and its
  measurement code, block benches, the review table and the datasheet.
- Not built yet: zq_cal, the SystemVerilog logic and its cocotb and Icarus benches, the statistical-eye model and
  the model bench, the delay and mismatch benches, the ORFS flow script, the four planted faults and the
  doubled-wire run. Each stands in signoff/pending with its reason, as do the block budgets still missed (the delay
  line at ss, the strobe duty-cycle error).
- The lane's codes come from its own search on the corner's transistor runs, not from the RTL training on the
  model, because neither is built yet.
- In this session the lane ran whole at tt, with every row met. At ss only its write decks finished, and the ff lane and a whole
  green `.ci/run` on the final commit were not completed, because each lane takes over an hour.


## How the lane is judged

`signoff run signoff/dq.toml` runs every bench at the typical, slow and fast corners of the locked limits
(tt 0.7 V 25 C, ss 0.665 V 100 C, ff 0.735 V 0 C, VDDQ 0.5, 0.475 and 0.525 V). The `lane` bench is one script,
tb/lane.py, that works at the corner which signoff gives it:

1. Block decks on the corner's transistors: a leg sweep of txleg (both sides, all 64 codes, pad at VDDQ/2), the
   victim and aggressor pulse responses through DRAM driver, channel, pad, ODT, idle driver and slicer inputs, a
   strobe delay table through the RDQS channel pair, pads, ODT, rdqs_rx and dly_line, and the latency of the gate
   serialiser.
2. Codes from those runs: the leg codes nearest 240 ohm, VREF at the middle of the settled swing, the sampling
   phase and tap scale k from the pulse responses, the tap sweep's passing range (a setting passes only if it is
   also clean at VREF moved two codes either way) and its centre, and the delay code that puts the strobe at the
   sampling phase plus a whole number of UI. These codes come from the script's own search, because the RTL
   sequencer and the model are not built yet.
3. Two read decks and two write decks side by side, each a plain ngspice deck on the corner's header and netlist.
   Each read deck sends two gated 64-bit PRBS-7 bursts (with two PRBS-15 aggressors) and compares every bit of both
   bursts in order from the retimer's nibbles. Each write deck sends 128 bits through ser4, txdrv and the channel
   to the DRAM's 40 ohm ODT, with WCK running.

The eye at the slicer input is taken at the strobe edges that reach the slicers, each bit against the threshold
of the slicer that its previous bit selects. Energy is counted from our own supplies over the bursts, with one
eighth of the strobe path (read) or of the WCK driver (write). Every deck's clocks and data enter through a source
resistance with real edges, and no ideal source, switch, delay or amplifier stands between the blocks. The
aggressor lanes end in the bench's 40 ohm and 150 fF at our side, and the seven other lanes of the byte hang on
ck and ckb as capacitance. A short transient proves no low error rate: the bit count is printed with every error
figure.

## Set-up and use

The project needs these tools on PATH: ngspice 45 (with the ASAP7 BSIM-CMG model through OSDI), GNU make,
Python 3.11, and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list (signoff/pending), and it is not a sign-off.

The two commands below do all the set-up. The first installs the Python packages, builds the channel and passes
the tests. The second runs the lane at the typical corner.

```
python3 -m pip install numpy scipy scikit-rf cocotb matplotlib pytest && make test
make lane
```

`make signoff` runs the whole sign-off over every corner, as CI does (`.ci/run`).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE on ASAP7 |
| tb/ | the channel generator and DRAM bench model, block benches (tb/blocks), the lane bench script and its measurement code, and bring-up stand-ins (tb/bringup) |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest tests of the measurement code and the channel |
| doc/ | datasheet, design review, design notes and plots |
