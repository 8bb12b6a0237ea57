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

RESULTS_TABLE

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
| bench/ | the channel generator and the DRAM bench model |
| benches/ | block benches (benches/blocks), the lane bench script and its measurement code |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest tests of the measurement code and the channel |
| bringup/ | behavioural stand-ins and a stage driver for bringing up the lane script, outside sign-off |
| doc/ | datasheet, design review, design notes and plots |
