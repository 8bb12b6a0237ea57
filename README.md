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

RESULTS_TABLE

## How the design is judged

`signoff run signoff/dq.toml` runs every bench at the typical, slow and fast corners of the locked limits
(tt 0.7 V 25 C, ss 0.665 V 100 C, ff 0.735 V 0 C, VDDQ 0.5, 0.475 and 0.525 V). One script, tb/lane.py, serves
the `model` and `lane` benches at the corner that signoff gives it:

1. Tables for the model from short decks on the corner's transistors: a leg sweep of txleg (both sides, all 64
   codes, pad at VDDQ/2), the victim and aggressor pulse responses over the 10 dB and 13 dB channels, a strobe
   delay table of 40 codes through the RDQS channel pair, pads, ODT, rdqs_rx and dly_line, the slicer's and the
   receiver's thresholds against trim, the 64 VREF levels, the retimer's late reset, the gate serialiser's
   latency and the ZQ comparator's offset and resolution (`tables.json` in the run folder).
2. The RTL's whole training in Icarus through cocotb, with the model (`model/phy.py`) answering every ZQ compare,
   receiver and slicer decision and read from those tables, only through the ports that the hardware has. The
   training is run again with the ZQ comparator's largest allowed offset of either sign, and once more over the
   13 dB channel.
3. The driver and ODT on transistors at the codes that the RTL's ZQ found, and the model's timing margin at
   1e-12 over all 16 bits with its terms (per-bit skew of +-8 ps, crosstalk, 1 ps rms jitter, 1 mV rms noise,
   the slicer aperture, the residual offsets of 64 slicers and the strobe path's duty-cycle error).
4. The lane only: two read decks and two write decks side by side on transistors. The victim (DQ0) takes the
   codes that the RTL trained for DQ0 (its thresholds and slicer trims, its byte's delay and receiver trim, and
   the index of the first data decision), with DQ0's model skew on its DRAM source. Each read deck sends two gated
   64-bit PRBS-7 bursts with two PRBS-15 aggressors and compares every bit of both bursts in order from the
   retimer's nibbles. Each write deck sends 128 bits through ser4, txdrv and the channel to the DRAM's 40 ohm ODT,
   with WCK running.

The eye at the slicer input is taken at the strobe edges that reach the slicers, each bit against the threshold
of the slicer that its previous bit selects, and the model's eye is computed for the same pattern and instants.
Energy is counted from our own supplies over the bursts, with one eighth of the strobe path (read) or of the WCK
driver (write). Every deck's clocks and data enter through a source resistance with real edges, and no ideal
source, switch, delay or amplifier stands between the blocks. A short transient proves no low error rate: the bit
count is printed with every error figure, and the 1e-12 figures are estimates of the model with the noise and
jitter stated above.

The `logic` bench runs the cocotb cases around the model on its analytic tables of tt, ss and ff (a whole
training, a missing 240 ohm, a dead strobe, a channel on which no tap passes, an eye a whole UI off the word
boundary, the largest ZQ comparator offset at each corner, the gap between gated reads) and the Icarus reset
test, which fails on any unknown output. Block benches judge the project's own rows on the blocks.

## Set-up and use

The project needs these tools on PATH: ngspice 45 (with the ASAP7 BSIM-CMG model through OSDI), Icarus Verilog,
Yosys with read_slang, GNU make, Python 3.11, and `signoff`, the sign-off command of this machine. `signoff` judges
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
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest tests of the measurement code, the model, the channel and the generators (tests/cases holds own inputs) |
| doc/ | datasheet, design review, design notes and plots |
