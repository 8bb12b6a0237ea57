ammolite-dq datasheet
=====================

ammolite-dq is one DQ slice of the controller side of an LPDDR5-style interface at 6.4 Gb/s per pin, with its
share of the byte's RDQS and WCK. It is a pre-layout design on the ASAP7 predictive FinFET models with a 0.7 V core
and a 0.5 V VDDQ, both +-5 %, from 0 to 100 C. Figures are marked by their source: *schematic* (a transistor run of
the blocks named) or *model* (the Python model). No figure here comes from an extracted layout, because nothing is
drawn yet.

Read path
---------

The DRAM drives 0 to VDDQ through 40 ohm into our 40 ohm ODT to VSS, so the pad swings from 0 to about VDDQ/2.
Four PMOS-input StrongARM slicers compare the pad with two references from a 64-tap string. The even pair fires on
the rising edge of the delayed strobe and the odd pair on the falling edge. The even decision selects between the
odd pair's outputs and the odd decision between the even pair's, which is the loop-unrolled one-tap DFE. The
thresholds are ``vref + k*(tap - 2)`` and ``vref - k*(tap - 2)`` steps of the string (about 3.1 mV a step).

The retimer captures ``de`` on the falling and ``do`` on the rising strobe edge, then demultiplexes onto a
1.6 GHz ``rck`` as four-bit nibbles. Counting the strobe edges of a gate window from 0, ``rck`` rises with
nibble n (decisions 4n to 4n + 3) on edge 4n + 5 and falls on edge 4n + 7, where the FIFO takes the nibble. The
divide-by-two is held reset while the read gate is closed, and the reset is asserted only about 2 ns after the gate
falls, so that the strobe edges still in the delay line reach the retimer. A reset that finds ``rck`` high lowers
it and so writes that nibble. A READ of 76 strobe edges therefore writes 18 nibbles (decisions 0 to 71), and its
last four decisions, which fall in the postamble, are never written. The strobe path swallows the first preamble
pulse of a burst from rest at tt and ss (the channel leaves it about 56 ps wide at tt). The READ then reaches ck
with 74 edges and still writes 18 nibbles, the last one by the late reset. The read gate reaches the receiver and
the retimer through one ``ser4`` a byte, so it moves in steps of one UI (a quarter of a 1.6 GHz cycle).

The strobe receiver is a PMOS-input differential amplifier with a 5-bit offset trim and a glitch-free gate. Its
``raw`` output, the received clock ahead of the gate, carries its static decision in ``cal`` to the logic. The
delay line has 32 coarse stages, an even and an odd tap mux and an 8-step interpolator, and drives complementary
clocks to the byte's eight lanes (Strobe delay line below).

Write path
----------

``ser4`` serialises four bits from the RTL on the four 1.6 GHz phases. ``txdrv`` has six 240 ohm N-over-N legs,
each with 6-bit pull-up and pull-down trims. The pull-up NMOS gate is driven to the core rail. The WCK driver is a
fixed differential N-over-N pair.

Leg 5 of the driver has a predriver of its own, fed from ``din_post`` by a second ``ser4`` on the same phases.
The 16:4 stage gives that ``ser4`` the ``tx_post`` stream beside each lane's ``tx_nib``. With the tap on, each bit
of ``tx_post`` is the bit before it in time, inverted, so leg 5 is a post-cursor tap of one sixth (about 3.5 dB of
de-emphasis). With the tap off, ``tx_post`` equals ``tx_nib`` and all six legs carry the data. The ZQ codes set
every leg, so the driver is 40 ohm either way. The tap is switched per byte by register 0x0F, whose reset value
turns it on for both bytes. That is the setting for the 10 dB channel at every corner (see Write eye below), and
the training does not change it.

Write interface
---------------

Each byte has one four-phase generator, and its ck0 is the logic's ``clk_tx``. ck0 is routed to the logic's clock
port and to the phase pins of the byte's ``ser4`` cells (two a lane for the write data and its tap, one for the read gate)
with matched delay, so the clock edge at the logic's port and at ``ser4``'s pins is the same edge. The logic
launches each nibble (``tx_nib``, ``gate``) through its own clock tree, and ``ser4``'s first rank of four flops
takes all four bits on the next rising ck0, 625 ps after the launch edge. The retiming behind the rank sees its
data change just after ck0 and holds every bit through its output window with at least 156 ps less a clock to
output on either side. The rank adds one cycle of latency.

.. list-table:: Stages of ser4, from the ck0 edge that launches a nibble at the logic's port, ps
   :header-rows: 1

   * - Stage
     - Takes on
     - Output held
     - Serves
   * - first rank, four flops
     - ck0 at 625
     - 625 to 1250
     - the retiming flops
   * - bit 0 and bit 1 flops
     - ck180 at 937.5
     - 937.5 to 1562.5
     - windows 1093.75 to 1250 and 1250 to 1406.25
   * - bit 2 and bit 3 flops
     - ck270 at 1093.75
     - 1093.75 to 1718.75
     - the latches
   * - bit 2 and bit 3 latches
     - open while ck0 is high, from 1250
     - 1250 to 1875
     - windows 1406.25 to 1562.5 and 1562.5 to 1718.75

Each output is held from its stage's edge plus a clock to output. The flow times ``tx_nib`` and ``gate`` against
``clk_tx`` at the port with the tree's insertion delay in the path (``flow/constraint.sdc``), to the next rising
edge. The output delays are 55 ps for setup and -45 ps for hold, built from the rank's own needs and 20 ps of
wire and 10 ps of mismatch between the two clock routes. The rank needs its data 5 ps before ck0 at its pins at ss
and holds to 1 ps after ck0 at ff. These two figures come from sweeps of blk_ser4's launch time (the deck of
signoff sim blk_ser4 at ss and ff on 2026-12-22, run alone in ngspice with the launch moved by bisection to 2 ps).

The block bench drives ``ser4``'s data at the flow's launch times: the latest transmit port at the slow corner
at ss and tt (the flow has no typical library), and the earliest at the fast corner at ff. The deck tells the
corner by its supply. The lane's write and gate sources (``word_sources`` in ``tb/tables.py``) use the same
figures. At ``ser4``'s pins the data cross 6 to 7 ps before the flow's figure after ck0, because the bench's ck0
passes an inverter that its data sources do not. The flow figures below are from the flow bench of the ``.ci/run``
of 9b8a6a0 on 2026-12-22, on the logic with the tap stream ``tx_post`` (cells 24,901), whose launch times the
benches now take (333.2 ps at slow and 123.5 ps at fast). The ``ser4`` figures are from signoff sim blk_ser4 at
each corner on 2026-12-22 with those launch times. The margins in the last row are the swept limits of the rank
(data 5 ps before ck0 at ss, held to 1 ps after ck0 at ff, found by moving the launch by bisection to 2 ps in
blk_ser4 run alone in ngspice) against the launch that the bench now drives.

.. list-table:: Write interface timing
   :header-rows: 1

   * - Figure
     - slow / ss
     - tt
     - fast / ff
   * - latest / earliest transmit port arrival after the edge at the port, flow, ps
     - 333.2 / 238.2
     -
     - 166.0 / 123.5
   * - transmit ports' setup / hold slack, flow, ps
     - +216.8 / +183.2
     -
     - +384.0 / +68.5
   * - launch at ser4's pins in blk_ser4, ps
     - 326.3
     - 327.1
     - 118.0
   * - data to the rank's clock, setup / hold, blk_ser4, ps
     - 306.1 / 318.3
     - 303.4 / 321.1
     - 511.3 / 113.2
   * - setup margin at ss, hold margin at ff, against the swept limits, ps
     - 293.7
     -
     - 117.0

The lane bench drives its write and gate serialisers at the same launch times. In the ``.ci/run`` of 9b8a6a0, at
the launch times of the flow run before the tap stream (305.4 ps at slow and 111.3 ps at fast), it read and wrote
256 bits each with 0 errors at every corner, with training flags 0, and every lane row held. The gate latency of
its tables was 1142.9, 1160.3 and 1132.3 ps at tt, ss and ff. On the launch times above the lane at tt and ss
(signoff sim lane on 9cbf18e's benches, 2026-12-22) read and wrote 256 bits each with 0 errors and training flags
0, with every lane row met: read eye 72.0 and 67.5 mV, write eye over the DRAM receiver 59.1 and 53.4 mV, gate
latency 1142.8 and 1160.3 ps, read figures equal to the ``.ci/run`` to the digits above. ff was not rerun. The added cycle of latency put more of the write marker's
settled zeros into the window that sets the write threshold, so the window now starts a cycle later (design
notes).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - ser4
     - d0..d3, ck0 ck90 ck180 ck270, out
     - 4:1 serialiser on four 1.6 GHz phases
   * - txleg
     - din_pu din_pd, pu[5:0] pd[5:0], en, pad
     - 240 ohm N-over-N leg with 6-bit trims
   * - txdrv
     - din, din_post, pu[5:0] pd[5:0], seg_en[5:0], oe, pad
     - six legs, leg 5 on its own predriver from din_post, 40 ohm
   * - wckdrv
     - ck ckb, pad_t pad_c
     - differential WCK driver
   * - pad
     - pad
     - 150 fF pad with ESD clamps
   * - odt
     - pad, en, pd[5:0]
     - six 240 ohm pull-down legs
   * - vref_dac
     - hi_sel[5:0] lo_sel[5:0], ref_hi ref_lo
     - 64 taps from 0.1 to 0.5 VDDQ, two selectors
   * - slicer
     - inp inn, ck, trim[5:0], cal, q qb
     - PMOS-input StrongARM with SR latch and offset trim
   * - dfe_mux
     - e_hi e_lo o_hi o_lo, cal_sel[1:0], de do
     - loop-unrolled one-tap DFE selection
   * - retimer
     - de do, ck ckb, gate, q[3:0], rck
     - first rank, gated divide-by-two, nibbles
   * - rdqs_rx
     - rdqs_t rdqs_c, cal, trim[4:0], gate, clk, raw
     - strobe receiver with trim and gate; ``raw`` is the received clock ahead of the gate, buffered, which the
       logic reads as ``rx_static``
   * - dly_line
     - clk, code[7:0], ck ckb
     - 32 coarse stages, even and odd tap muxes, 8-step interpolator

Supplies are ``vdd`` (core), ``vddq`` (I/O) and ``vss``. Buses are MSB first.

Strobe delay line
-----------------

``dly_line`` is a chain of 33 identical stages of two minimum inverters (tap0 to tap32) followed by an
interpolator between two adjacent taps. Code bits 7 to 3 choose the coarse step c, which takes taps c and c + 1,
and bits 2 to 0 the weight of tap c + 1 in eighths, so the delay rises with the code by an eighth of a tap
spacing a code. The even taps reach the interpolator through the even mux and the odd taps through the odd mux,
each two levels of tristate inverters. Coarse step c takes tap 2*ceil(c/2) through the even mux and tap
2*floor(c/2) + 1 through the odd mux, and the weight moves from the even mux to the odd one on even coarse steps
and back on odd ones. At a coarse boundary the mux at full weight keeps its tap and only the idle mux moves, so
the offsets of the two paths enter every step divided by eight, as they do within a coarse step.

Each mux output drives a ramp buffer of two single-fin units a side into 52 fins of gate load, so the
interpolator's inputs are slow ramps of at least 1.5 tap spacings. Eight blend units, each a pair of single-fin
tristate inverters, sum the two ramps on the blend node. Unit u takes the odd ramp when the fine weight, inverted
on odd coarse steps, exceeds u, and unit 7 takes it on odd coarse steps. Every tap drives two single-fin mux
units. A taper of four stages drives ck and ckb.

The line has 878 devices, each on its own line of circuits/dly_line.sp, so that a flattened line gives each its
own mismatch draw. The decks without mismatch (delay bench, lane, model tables) merge identical parallel units
into one device of m units (merged_units in tb/spice.py), which leaves 722 devices.

.. list-table:: dly_line (blk_dly_line, schematic, signoff sim on 2026-12-22, commit a69eb97)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wire = 2
     - Budget
   * - range, codes 0 to 255, ps
     - 607
     - 869
     - 458
     - 1195
     - at least 380 at ff
   * - largest / smallest step, ps
     - 2.69 / 1.81
     - 3.78 / 2.64
     - 2.03 / 1.44
     - **22.4** / 3.65
     - at most 4 at ss, at least 0
   * - rising minus falling delay, largest, ps
     - 2.78
     - 1.70
     - 2.70
     - **27.2**
     - at most 3
   * - interpolator input edge, ps (tap spacings)
     - 40.4 (2.12)
     - 53.6 (1.97)
     - 34.7 (2.41)
     - 57.9 (1.54)
     - at least 1.5 tap spacings
   * - first edge after a code change, distance from the next, ps
     - 0.74
     - 3.20
     - 0.44
     - 25.4
     -
   * - ck / ckb skew, ps
     - 2.03
     - 1.94
     - 1.88
     - 6.45
     -

The bench holds each of its codes (0, 7, 8, 15, 16, 123 to 131, 247, 255) for three strobe periods and takes the
delays from the second edge after the change. With doubled wires the line is 1.5 ns long at code 255, and the
second edge is still 19 ps out after 15 to 16 (falling) and 27 ps out after the jump from 131 to 247 (rising),
which set the ss, wire = 2 column's largest step and rise minus fall. The delay bench, which holds every code until it has settled, gives 5.57 / 3.38 ps and a
duty-cycle error of 4.65 ps there (Doubled wire loads). From an odd to an even coarse step the even mux keeps its
tap while its pick and group pass from one decode term to the other, and slow pull-downs hold them through the
dip between the terms (design notes). The table is from commit a69eb97, before those hold devices.
With them (commit 72ed115) the figures from the second edge moved by at most 0.3 ps at tt and ss, and the first
edge after the jump from 247 to 255, where the even mux takes weight on a new tap, comes 62 ps late at ss. At the
crossings the line keeps its rise minus fall within 2.7 ps (Crossed corners).

Block results
-------------

All figures in this section are *schematic*: signoff sim of the named block bench at tt, ss and ff on
2026-12-19 and 2026-12-20, on the block files as committed. Rows marked with a limit are also judged by
``signoff run`` as the project's own rows.

.. list-table:: Slicer (blk_slicer)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - clock to q with 10 mV, ps
     - 37.2
     - 50.9
     - 28.1
     - at most 60
   * - aperture, narrowest +10 mV pulse between -10 mV neighbours decided high, ps (blk_slicer_aperture)
     - 4.84
     - 5.62
     - 4.53
     - at most the model's 8 / 10 / 6
   * - trip point at trim code 32, mV
     - 0.21
     - 0.02
     - 0.37
     -
   * - trim range (codes 0 and 63), mV
     - -66.0 / +93.4
     - -65.1 / +89.3
     - -69.7 / +97.6
     - +-60
   * - trim step near code 32, mV
     - 2.19
     - 2.03
     - 2.42
     - about 2
   * - energy per decision, fJ
     - 3.25
     - 2.82
     - 3.97
     -

.. list-table:: Driver leg, driver and ODT (blk_txleg, blk_txdrv, blk_odt)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - pull-up code / ohm a leg
     - 24 / 239.9
     - 53 / 240.4
     - 7 / 240.5
     - 240, two codes inside the range
   * - pull-down code / ohm a leg
     - 25 / 240.2
     - 52 / 239.3
     - 8 / 240.1
     - 240, two codes inside the range
   * - largest step near the code, pull-up / pull-down, %
     - 0.98 / 0.99
     - 0.57 / 0.64
     - 1.39 / 1.35
     - at most 2
   * - driver pull-up / pull-down, ohm
     - 39.99 / 40.04
     - 40.05 / 39.88
     - 40.08 / 40.02
     - 40
   * - 20-80 % edge rise / fall, ps
     - 9.9 / 11.6
     - 13.1 / 12.9
     - 8.2 / 11.0
     - at most 35
   * - ODT at the pull-down code, ohm
     - 40.04
     - 39.88
     - 40.02
     - 40 +-10 %

The driver's rows come from blk_txdrv at tt, ss and ff on 2026-12-22, with the tap leg's input tied to ``din``. Its
codes and its leg and driver impedances equal those of the same bench on the driver before the tap leg, its
energy is 0.1 to 0.5 % lower and its edges moved by 0.2 ps or less (before: 10.0 / 11.8, 13.1 / 13.0 and 8.3 /
11.1 ps).

.. list-table:: Serialiser, WCK driver and references (blk_ser4, blk_wckdrv, blk_vref_dac)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - ser4 window error, ps
     - 0.89
     - 0.67
     - 0.86
     - at most 5
   * - ser4 latency from the launching ck0, ps
     - 1125.8
     - 1138.8
     - 1117.9
     -
   * - WCK duty cycle at the DRAM (differential), %
     - 50.0
     - 50.0
     - 50.0
     - 50 +-2
   * - VREF step, mV
     - 3.18
     - 3.02
     - 3.33
     - about 3.1
   * - VREF settling after 32 codes, ns
     - 7.6
     - 11.2
     - 5.2
     - at most 20

The ser4 rows are from signoff sim blk_ser4 at tt, ss and ff on 2026-12-22, with the first rank and the data at
the flow's launch times (Write interface).

.. list-table:: Strobe path and retimer (blk_rdqs_rx, delay, blk_retimer, r2_capture)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - receiver delay rise / fall, ps
     - 77.1 / 74.8
     - 112.4 / 115.0
     - 55.1 / 54.3
     -
   * - receiver duty-cycle error, ps
     - 2.22
     - 2.63
     - 0.84
     - 3 with the delay line
   * - strobe path range, codes 0 to 255, ps
     - 607
     - 868
     - 458
     - at least 320 (rdqs_range)
   * - strobe path largest / smallest step, ps
     - 2.80 / 1.65
     - 3.95 / 2.50
     - 2.17 / 1.05
     - at most 6 (rdqs_step), at least 0 (rdqs_monotonic)
   * - strobe path duty-cycle error at the slicer clocks, ps
     - **8.63**
     - 2.31
     - **6.24**
     - 3 (stretch rdqs_dcd)
   * - ck / ckb skew, ps
     - 2.08
     - 2.13
     - 1.93
     -
   * - interpolator input edge, ps (tap spacings)
     - 39.6 (2.08)
     - 52.6 (1.93)
     - 33.9 (2.36)
     - at least 1.5 tap spacings
   * - late reset asserted after the gate falls, ns
     - 2.00
     - 2.70
     - 1.43
     - 1.2 to 3
   * - R2 first-rank setup / hold margin, ps
     - 84.4 / 87.2
     - 56.3 / 123.8
     - 101.3 / 64.7
     - at least 20

The strobe path rows come from the delay bench (``signoff sim signoff/dq.toml delay`` at each corner on
2026-12-22, commit a69eb97), which steps all 256 codes with the channel-shaped strobe. The range row is unchanged
from the line before, within 0.5 ps. The receiver rows come from blk_rdqs_rx at its reset trim, with its ``raw`` output loaded
(``signoff sim signoff/dq.toml blk_rdqs_rx`` on 2026-12-23, at tt on 8dc2431 and at ss and ff on 18df05c). The steps meet the
specification and the architecture's 4 ps at every corner, and the interpolator's edge is above 1.5 tap
spacings. The duty-cycle error misses 3 ps at tt and ff. The receiver at its reset trim makes it: on its own
the line keeps rising minus falling delay within 2.8 ps, and it moved by about 3 ps at every corner from the line
before (+1.2 ps at tt to about -2 ps), which had hidden part of the receiver's error at tt and ff (design notes).
This stands in signoff/pending. On commit 72ed115, which holds the even mux's enables through the change from one
decode term to the other, the delay bench at ss gives 3.97 / 2.45 ps of step, 867.9 ps of range and 2.63 ps of
duty-cycle error (tt and ff were not run again).

.. image:: plots/strobe_delay.png

ZQ calibration
--------------

``zq_cal`` holds two ``txleg`` replicas, a 5 kohm divider for VDDQ/2 and a clocked PMOS-input StrongARM whose
inputs can be swapped. In phase 0 the pull-down replica at code ``pd`` pulls the ZQ pad against the off-chip
240 ohm to VDDQ. In phase 1 the second replica drives an internal node from its pull-up at code ``pu`` against
its own pull-down at the pull-down code found in phase 0. The logic runs a 6-bit SAR in each phase and each swap
state, checks in each state at its own code that the code below and the code two above the found one fall on
either side of VDDQ/2, and averages the two states' codes. A failed check, or a code at either end of the range,
flags ZQ as failed and keeps the reset codes (32). The ODT takes the pull-down code.

The comparator's input pair has 384 single-fin devices a side, because every device carries its own 10 mV
threshold sigma whatever its fin count. The stated raw offset sigma is 1.25 mV at ss (0.72 mV from the pair, the
rest from the latch), so the largest offset the design allows is 5 mV (four sigma).

.. list-table:: zq_cal (blk_zq_cal, schematic, signoff sim at tt, ss and ff on 2026-12-20; delay and resolution from the runs after the tail reset)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - offset swap 0 / swap 1, mV
     - 0.015 / 0.015
     - 0.080 / -0.076
     - -0.028 / -0.028
     - about 5 at four sigma
   * - pull-down code, distance to the nearer end
     - 25, 25
     - 51, 12
     - 8, 8
     - at least 2
   * - pull-up code, distance to the nearer end
     - 23, 23
     - 52, 11
     - 7, 7
     - at least 2
   * - pull-down codes at +5 / -5 mV
     - 21 / 29
     - 45 / 57
     - 5 / 10
     - inside 0 to 63
   * - pull-up codes at +5 / -5 mV
     - 28 / 19
     - 60 / 45
     - 10 / 4
     - inside 0 to 63
   * - clock to cmp at 1 mV, ps
     - 91.2
     - 120.6
     - 68.3
     -
   * - resolution at the logic's 25 ns spacing, mV
     - 0.05
     - 0.1
     - not measured (its 0.05 mV run stopped with a time step too small)
     - a fraction of a code step

Mismatch
--------

The mismatch bench gives every device of each sample its own threshold offset, drawn with a 10 mV sigma from fixed
seeds (1000 for the slicers, 2000 for the strobe receivers, 3000 for zq_cal and 4000 for the delay line, plus the
sample's number). A sampled block is flattened first. Each subcircuit instance inside it, at any depth, is
expanded into device lines with its parameters put in, so every device of the block draws its own offset. The
block's own devices keep the draws they had before sub-instances were sampled, and the expanded devices follow
in instance order. The bench prints the count for each block.

.. list-table:: Sampled blocks
   :header-rows: 1

   * - Block
     - Devices a sample
     - Sub-instances flattened in
     - Samples
   * - slicer
     - 57
     - none
     - 40 at every corner
   * - rdqs_rx
     - 69
     - none
     - 40 at every corner
   * - zq_cal
     - 915
     - 6 (two txleg replicas and their four enable gates)
     - 6 at every corner
   * - dly_line
     - 730
     - 167
     - 10 at ss

The two txleg replicas of zq_cal were not sampled before. In the ZQ offset decks alone at ss on 2026-12-22, their
64 devices moved two of the six comparator offsets from -0.19 to -0.44 and -0.42 mV and the others by 0.03 mV at
most, and the largest offset went from 2.584 to 2.587 mV. In the bench's run at ss named below, all six samples
were accepted with their drivers in the 40 ohm window, and the slicers' worst residual offset was 3.48 mV.

At tt (signoff sim mismatch on 2026-12-22, at 233d95b and with the flattening) three offsets moved (-0.413 to
-0.176, -0.144 to -0.223 and 0.124 to 0.361 mV) and the largest stayed at 2.00 mV. Sample 0's pull-up code went
from 24 to 23. The bench builds the tables for the slicer trim with sample 0's comparator offset, so seven slicer
trim codes moved by one and the worst residual offset went from 3.07 to 3.29 mV, still within its 12 mV row. The
strobe receivers' figures did not move.

Sampled delay line
~~~~~~~~~~~~~~~~~~

At ss the bench also samples the delay line, ten samples in CI. Each sample is the flattened line driven by an
ideal 3.2 GHz clock with 20 ps edges, with 56 fF of lane clock pins and 10 fF of wire on ck and ckb as in
blk_dly_line, stepped through its codes in one transient. The codes are those where mismatch can move a step:

- both codes of every coarse boundary, 8k - 1 and 8k for k = 1 to 31, where the idle path moves to the next tap,
- the middle step of every coarse span, 8k + 3 and 8k + 4 for k = 0 to 31, where the interpolator's weight
  passes one half.

These 63 pairs are split in code order into ten runs of six or seven pairs, one run a sample, so that each pair is
stepped through on one sample and the ten samples cover the range once (sample 0 takes codes 3 to 24, sample 9
codes 227 to 252). A sample walks up its own run in moves of at most three codes, because after a jump across many
taps the line passes unsettled edges for up to a chain's length: with the pairs dealt out over the whole range
instead, sample 0 lost a falling edge in its window at code 163 after a jump from 88. A code is held two clock
periods, three when it moves to the next tap (a multiple of 8) and four when it moves to the next group of eight
taps (a multiple of 64), and the first code five periods from the operating point. Its rising and falling delays
are those of the last rising and falling ck edges before the next code change, each from the clock edge that it
answers. A step is the difference between the delays of two adjacent codes, rising and falling apart. Rising
against falling delay is recorded with no row, because the strobe receiver's duty-cycle trim is to take it out at
the trained code.

On one sample of the line before its redesign, at ss over the first 34 of these codes, the steps moved by 0.02 ps
at most with every code held two periods longer, and by 0.07 ps at most at a 1.5 ps cap against the bench's 3 ps.
The flattened line with no offsets gave the same delays as the line as written within 0.001 ps over 16 codes.
On the redesigned line we repeated both checks on sample 4000 over all 126 codes in one deck (the bench's line
decks alone at ss on 2026-12-22). A 1.5 ps cap moved the steps by 0.068 ps at most. Every code held two periods
longer moved the rising delay at the tap changes (the multiples of 8) by up to 0.49 ps (code 216) and the steps
into them by up to 0.51 ps (215 to 216), so a code that moves to the next tap is not yet settled within 0.1 ps
after three periods on this line, whose picks change over slowly. The largest and smallest steps of that sample
moved by less than 0.03 ps (4.38 and 1.97 ps). Holding those codes longer is open (signoff/pending,
``dly_line_mismatch``).

.. list-table:: Sampled delay line at ss (the bench's line decks alone, tb/sweep.py line-samples --corners ss --samples 10 --codes mismatch on 2026-12-22, three decks at once; samples 4000 to 4009)
   :header-rows: 1

   * - Figure
     - Line before (3bf7706, every pair in every sample)
     - Even and odd tap muxes (72ed115)
     - Row
   * - largest step over the samples, ps
     - 12.28 (seed 4002, 151 to 152)
     - 5.09 (median of the samples 4.13)
     - at most 6 (line_step_sampled)
   * - smallest step over the samples, ps
     - -6.41 (seed 4000, 63 to 64)
     - 1.64 (median 2.35)
     - at least 0 (line_monotonic_sampled)
   * - boundary steps, mean and spread, ps
     - -6.41 to 12.28
     - 2.99, 0.54 rms (1.64 to 4.12, 62 steps)
     -
   * - mid-span steps, mean and spread, ps
     - 2.02 to 5.30
     - 3.69, 0.47 rms (2.49 to 5.09, 64 steps)
     -
   * - rising against falling delay, ps
     - largest 22.21
     - mean -3.56, 3.83 rms, largest 18.79
     - recorded
   * - samples that miss a row
     - 10 of 10
     - 0 of 10
     -
   * - CPU of the line decks, s
     - 4,367
     - 627
     - 25 units of blk_slicer, about 415 s

On the line before, every sample missed a row, and only at coarse boundaries (design review finding P1): at a
coarse boundary the interpolator's weight moved from one mux to the other while that mux moved a tap, so the offset
between the two paths appeared as a step. With even and odd tap muxes the path at full weight keeps its tap across
a boundary, and the boundary steps now spread no more than the mid-span ones. The line decks still cost about 38
units against their 25 (signoff/pending, ``sampled_line_cpu``).

Outside CI, ``make line-samples`` runs 40 sampled lines at tt, ss and ff over all 256 codes through the same decks
and writes a table of the largest and smallest steps, rise against fall and the failing seeds to
``build/sweep/line_samples.txt``. It has not been run in full. With one sample at tt (``tb/sweep.py line-samples
--corners tt --samples 1`` on 2026-12-22) its deck took 821 CPU s, and seed 4000 gave a largest step of 3.70 ps, a
smallest of -2.43 ps and 9.13 ps between rising and falling delay, so that sample misses monotonicity at tt as
well. At that cost the whole target takes about 100,000 CPU s.

Crossed corners
---------------

The locked corners pair slow transistors with the high temperature, the low supplies and high passives, and fast
ones with the opposite. We also ran every block bench once at four crossings that the specification's ranges
allow, with ``make crossed`` (tb/sweep.py, which adds them as corners of a generated configuration and checks each
run's header against its corner). These runs are *schematic*, made on 2026-12-20 on the blocks of commit e52b165,
and are not part of CI. The txdrv row comes from a later run of blk_txdrv and blk_txleg alone
(``python3 tb/sweep.py crossed --benches blk_txdrv blk_txleg --no-zq --out build/signoff/dq.crossed.txdrv``),
made on 2026-12-20 on the blocks of commit f1d88ff. blk_txleg gave the same figures there as in the full sweep.
The ser4 row predates ser4's first rank and has not been run again.

.. list-table:: Block benches at the crossings (schematic, make crossed)
   :header-rows: 1

   * - Block, figures
     - ss at 0 C
     - ff at 100 C, 0.665 / 0.475 V
     - ff, passives +15 %
     - ss, passives -15 %
   * - ser4 bits / window error, ps
     - right / 0.83
     - right / 0.85
     - right / 0.85
     - right / 0.68
   * - txleg pull-up / pull-down step, % (codes)
     - 0.66 / 0.72 (46 / 46)
     - 1.18 / 1.17 (11 / 12)
     - 1.06 / 1.02 (28 / 30)
     - 0.72 / 0.83 (25 / 24)
   * - txdrv pull-up / pull-down, ohm (codes)
     - 40.08 / 39.91 (46 / 46)
     - 39.91 / 39.97 (11 / 12)
     - 40.16 / 39.93 (28 / 30)
     - 40.08 / 40.02 (25 / 24)
   * - odt, ohm
     - 39.9
     - 40.0
     - 39.9
     - 40.0
   * - wckdrv duty cycle, %
     - 50
     - 50
     - 50
     - 50
   * - vref_dac settling, ns
     - 10.4
     - 5.9
     - 8.3
     - 7.4
   * - slicer clock to q, ps / cal / trim range, mV
     - 49.7 / right / -60.9 to 89.6
     - 35.0 / right / -68.3 to 100
     - 29.4 / right / -68.3 to 95.7
     - 48.0 / right / -65.8 to 91.2
   * - retimer nibbles of two bursts
     - all
     - all
     - all
     - all
   * - R2 setup / hold, ps
     - 59.1 / 115.3
     - 90.0 / 81.6
     - 98.4 / 73.1
     - 64.7 / 109.7
   * - rdqs_rx duty-cycle error at trim code 16, ps
     - 12.6
     - 3.2
     - 1.5
     - **88.7**
   * - dly_line largest step / range / rise minus fall, ps
     - 3.46 / 802 / 2.42
     - 2.43 / 564 / 2.00
     - 2.13 / 499 / 2.70
     - 3.35 / 782 / 1.48
   * - zq_cal comparator offset / resolution, mV
     - 0.004 / 0.1
     - 0.031 / 0.1
     - 0.017 / 0.1
     - 0.070 / 0.1

Every project row (slicer clock to q and cal, leg steps, R2 setup and hold, burst nibbles) holds at every
crossing. The dly_line row comes from blk_dly_line alone at the four crossings of the sweep's configuration
(``signoff sim build/sweep/dq.sweep.toml blk_dly_line``), on 2026-12-22 on commit a69eb97, with each code held
three periods. One figure misses a block budget and stays in signoff/pending:

- rdqs_rx with passives 15 % low at ss has 88.7 ps of duty-cycle error at its reset trim (rise 69 ps, fall
  158 ps). The 5.6 kohm loads at 0.85 lower the first stage's common mode, so the second stage's NMOS pair loses
  its overdrive. Trim code 31 brings it to -14.1 ps, and code 0 stops the output. The receiver works there only
  near the top of its trim range.

The txdrv bench sweeps a pull-up and a pull-down leg over every code at the corner's own supplies and
temperature, and sets the driver to the codes nearest 240 ohm. It picks the same codes as blk_txleg at every
crossing, and the driver stays within 0.4 % of 40 ohm on both sides.

Doubled wire loads
------------------

``make wires2x`` runs the model bench and the block benches with every wire load doubled (``wire`` = 2). The
stretch row timing_margin_wire2x is also judged by signoff at ss. Figures marked *model* come from the model
bench at ss (``dq.wires2x.model.ss``), *schematic* from the block benches at ss, all on 2026-12-20 on the blocks
of commit e52b165. The model's eye is the superposition of all 16 lanes at their trained codes and phases
without noise, which tb/sweep.py recomputes from the run's tables.

.. list-table:: How the margins move from wire = 1 to wire = 2, ss
   :header-rows: 1

   * - Figure
     - wire = 1
     - wire = 2
     - Source
   * - read eye height, mV
     - 58.2
     - 48.7
     - model
   * - read eye width, UI
     - 0.691
     - 0.570
     - model
   * - timing margin at 1e-12, UI
     - 0.284
     - 0.242
     - model
   * - slicer clock to q, ps
     - 50.9
     - **62.0**
     - schematic (blk_slicer)
   * - R2 setup / hold, ps
     - 56.3 / 123.8
     - 28.1 / 163.1
     - schematic (r2_capture)
   * - slicer clock to q plus mux, ps
     - 82.5
     - 102.9
     - schematic (r2_capture)
   * - delay line largest step / range, ps
     - 3.78 / 869
     - **22.4** / 1195
     - schematic (blk_dly_line)
   * - strobe path largest / smallest step, every code, ps
     - 3.95 / 2.50
     - 5.57 / 3.38
     - schematic (delay)
   * - strobe path range, ps
     - 867.9
     - 1194.7
     - schematic (delay)
   * - interpolator input edge, tap spacings
     - 1.93
     - 1.57
     - schematic (delay)
   * - strobe duty-cycle error at the slicer clocks, ps
     - 2.31
     - 4.65
     - schematic (delay)
   * - write driver energy, pJ/bit
     - 0.2363
     - 0.2367
     - schematic (blk_txdrv)
   * - dfe_mux and retimer energy, fJ/bit
     - 3.15
     - 4.24
     - schematic (blk_retimer)

The delay line and strobe path rows come from blk_dly_line and the delay bench at ss and at ss with wire = 2
(the sweep configuration's ss_wire2 corner), on 2026-12-22 on commit a69eb97. At tt and ff (schematic) the slicer's
clock to q goes from 37.2 to 43.5 ps and from 28.1 to 31.8 ps, and R2 setup from 84.4 to 67.5 ps and from 101.2
to 92.8 ps. Two figures miss with doubled wires at ss: the slicer's clock to q (62.0 ps against its 60 ps row) and
the delay line's block bench, whose second edge after 15 to 16 and after the jump from 131 to 247 has not
settled (22.4 ps step). The interpolator's edge stays at 1.57 tap spacings, and the delay bench, which holds each
code until it has settled, steps by 3.38 to 5.57 ps (3.10 to 5.65 ps, 4.62 ps of duty-cycle error and 1.57 tap
spacings on commit 72ed115). At tt and ff with wire = 2 (blk_dly_line, same commit) the
line's largest step is 3.40 and 2.47 ps and its range 800 and 573 ps, but its rising minus falling delay grows to
-4.56 and -3.90 ps against 3. The lane bench was not run with doubled wires, so the energies are block stand-ins.

The delay bench rows come from ``signoff sim signoff/dq.toml delay --corner ss`` with ``--at wire=2`` and without,
run on 2026-12-21 on the delay bench of commit 169084e. blk_dly_line measures the first edge after each code change,
where the interpolator's slow edge has not settled, and the delay bench measures the settled edges of every code. On
those the whole strobe path stays monotonic with doubled wires, and its largest step of 5.82 ps still meets the
specification's 6 ps, but with little room. Its duty-cycle error doubles, to 9.23 ps.

Logic
-----

The logic trains and runs 16 lanes in two bytes (lanes 0 to 7 are byte 0). It runs on the 400 MHz core clock, with
the 16:4 write stage and the read gate on the 1.6 GHz transmit clock and each byte's read FIFO written on the
falling edge of that byte's ``rck``. The sequencer runs from reset, or from a write of 1 to bit 0 of register
0x00, through these steps, each with its own time-out:

.. list-table::
   :header-rows: 1

   * - Step
     - Method
     - Time-out
   * - ZQ
     - SAR in both phases and swap states, bracket check in each state, codes averaged
     - 3 us
   * - Offset trim
     - receiver trim by SAR on its static output, ``rdqs_rx``'s ``raw`` through two core flops as ``rx_static``,
       with its inputs shorted, then with a toggling strobe, the gate
       forced open and ``cal`` set, a 6-bit SAR on the 32 high slicers and then the 32 low slicers, counting ones
       over 32 decisions of each through ``de`` and ``do``
     - 8 us
   * - Read gate
     - gate opening swept in UI steps against the nibble count of a read; the latest opening that still gives
       all 18 nibbles, which loses the first preamble cycle, less 4 UI
     - 4 us
   * - RX delay and VREF
     - coarse grid of every 8th delay and 4th VREF code, one connected passing region kept, fine cross inside
       it, then the bit slip from a PRBS-7 read with a known start
     - 60 us
   * - DFE
     - all eight tap settings, each also at VREF moved 2 codes either way, errors recorded per setting, centre of
       the passing range kept, a range touching 0 or 7 flagged
     - 20 us
   * - Delay re-centring
     - with the chosen taps, each byte's delay walked down and up from its code until a self-seeded PRBS-15 read
       fails at VREF 3 codes below or above, the centre of the clean run kept (the next eye up when the run
       reaches code 0), and the bit slip searched again when the code moved
     - 40 us

A step that fails or times out sets its flag in the status register and leaves that step's reset codes, and the
sequence goes on.

Each byte's read FIFO holds 16 nibbles a lane and is read as whole words of four nibbles, so a read's decisions
0 to 15 sit in its first word. The FIFOs are emptied and held between windows, with the gate closed and ``rck``
stopped, and the read command waits until they have been out of that reset for a whole core cycle. The nibble
count of a read comes from the synchronised write pointer, and the last partial word (a READ is 18 nibbles) is
read once every expected nibble has crossed or the drain time is up.

The PRBS checkers work on these aligned words. Each bit's syndrome is the bit against the bits 14 and 15 back
(6 and 7 for PRBS-7), counted where both taps lie inside the checked window. A single wrong bit therefore
counts 3, or 1 or 2 when it lies at either end of the window, and a lane stuck high counts every syndrome
position (41 in a scan read, 49 in a DFE read). A zero syndrome leaves either a PRBS run or all zeros, so a
self-seeded read also needs a one among its decisions 16 to 30. A seeded read (the bit-slip search, PRBS-7 from
each lane's seed) needs decisions 16 to 22 to equal the seed's own sequence. A read that fails either test reads
255, which covers a lane stuck low and a seeded read at the wrong start. Seeded reads are PRBS-7 only, because
the sequencer seeds no other, and a seeded PRBS-15 read always reads 255. The trim windows count ones of the
even and odd decisions on the same counters.

Read timing rules:

- A READ brings 76 RDQS edges: RDQS_t idles low, then 4 preamble, 32 data and 2 postamble periods, with DQ low
  during the preamble. It writes 18 nibbles a lane into the read FIFO, the count that the training takes as a
  whole read, so a DRAM set to another preamble or postamble length fails the read-gate step.
- The gate opens a trained number of UI after the read command and stays open 82 UI, for the 18 nibbles.
- The logic leaves at least 5 ns (two core cycles) between a gate closing and the next read command, so the gate
  is low for longer than the retimer's slowest late reset (2.7 ns at ss) before it opens again. A read issued
  sooner would leave the divider running into the next burst.
- After a VREF or tap change the logic waits 20 ns before the next read, the reference's settling time.

Write timing rules:

- ``clk_tx`` runs at four times ``clk_core`` from the same source, with a rising edge on every rising core edge.
  The logic finds the position of each transmit cycle from a toggle of the core clock, so the two clocks must
  stay related. A change of their phase is taken up within one core cycle.
- Each lane's 16-bit word must be stable for the whole core cycle. Whether it is sent is taken from the core's
  next-state logic on the shared edge that loads it, and held in a transmit flop for its four nibbles. The
  16:4 stage reads the word on the three
  transmit edges after the core edge that loads it and on the next shared edge, which puts bits [3:0] on
  ``tx_nib`` for the transmit cycle after the first of them and bits [15:12] for the cycle after the shared edge.
- ``ser4`` sends each nibble's bit 0 first, one UI a bit, so a word takes exactly one core cycle on the pin and
  consecutive words follow without a gap. Bit 0 leaves ``ser4`` 1,126 ps (tt) after the ``clk_tx`` edge that
  launches its nibble, a cycle for the first rank and then the retiming (Write interface).
- ``tx_post`` changes on the same transmit edge as ``tx_nib``, from flops of its own, and goes to the tap leg's
  ``ser4`` under the same timing. With a byte's tap on, bit k of ``tx_post`` is bit k-1 of that cycle's ``tx_nib``
  inverted, and bit 0 is bit 3 of the previous cycle's ``tx_nib`` inverted. With it off, ``tx_post`` equals
  ``tx_nib``.

.. list-table:: Registers (8-bit address, 16-bit data, read data one core cycle after the address)
   :header-rows: 1

   * - Address
     - Access
     - Content
   * - 0x00
     - rw
     - [0] start training, [1] write PRBS on the transmit nibbles, [2] PRBS-15 (else PRBS-7), [3] restart the write
       PRBS at the lane seeds
   * - 0x01
     - rw
     - [3:0] tap scale k, reset 4
   * - 0x02
     - rw
     - [9:0] first gate opening of the gate sweep, in UI after the read command, reset 96
   * - 0x03
     - rw
     - [7:0] lowest delay code of the scan, reset 0
   * - 0x04
     - ro
     - status: [4:0] step failed (ZQ, trim, gate, scan, DFE), [9:5] step timed out (same order), [10] a DFE range
       touches tap 0 or 7, [11] no bit slip found, [14] busy, [15] done
   * - 0x05
     - ro
     - core cycles from start to done
   * - 0x06
     - ro
     - [5:0] driver and ODT pull-down code, [11:6] pull-up code
   * - 0x07, 0x08
     - ro
     - pull-down, pull-up code of each swap state: [5:0] swap 0, [11:6] swap 1
   * - 0x09
     - ro
     - receiver trim: [4:0] byte 0, [9:5] byte 1
   * - 0x0A, 0x0B
     - ro
     - trained gate opening in UI, byte 0, byte 1
   * - 0x0C
     - ro
     - delay code: [7:0] byte 0, [15:8] byte 1
   * - 0x0D
     - ro
     - VREF code: [5:0] byte 0, [11:6] byte 1
   * - 0x0E
     - ro
     - index of the first data decision after the gate opens (8 when none was found): [3:0] byte 0, [7:4] byte 1
   * - 0x0F
     - rw
     - write post-cursor tap on: [0] byte 0, [1] byte 1, reset 0x3
   * - 0x10 + l
     - ro
     - [2:0] tap of lane l
   * - 0x20 + 2l, 0x21 + 2l
     - ro
     - slicer trims of lane l: [5:0] e_hi, [11:6] e_lo; [5:0] o_hi, [11:6] o_lo
   * - 0x40 + 2l + m
     - ro
     - DFE errors of lane l: [3:0] tap 4m, [7:4] tap 4m+1, [11:8] tap 4m+2, [15:12] tap 4m+3 (three VREF trials of
       four reads each, saturating at 15; a tap the sweep has not reached since the start reads 0)

Yosys (read_slang) reads every file of ``rtl/`` with no warning (``tb/logic/lint.sh`` on 21140ae: 8213 cells after
proc and opt).

The flow's own synthesis (``make synth`` on 2026-12-21: slang, adder extraction, the ABC area script against the slow
library, RVT cells only) of commit 21140ae gives 24,402 cells and 4,199 flops, within the 25,000 that the flow is
sized for (a78a142 gave 24,869 with RVT and LVT cells and 25,089 with RVT alone). A hierarchical run of the same
steps on 169cc69, before the third round of the resize, put the sequencer at 10.5k cells, the burst engine with
the 16 checkers at 5.7k, the top level (thresholds, PRBS sources, 16:4 stage) at 4.8k, the register read-back at
1.9k, each read FIFO at 1.8k and the ZQ SAR at 0.6k. Storage written before it is read (FIFO entries and words,
the DFE record, the searches' results) has no reset, and every output and control flop keeps its asynchronous
reset. The write nibbles, the thresholds and the PRBS states are held as their complement, because the
library's reset flop has only an inverted output. With the write tap's ``tx_post`` stream and register 0x0F the same
synthesis gives 24,901 cells and 4,265 flops (``make synth`` on 2026-12-22).

Layout of the logic
-------------------

The flow bench (``flow/flow.py``, also ``make flow``) places and routes the logic with the kit's stock ORFS flow
and times the routed netlist with OpenSTA at the slow and the fast corner, each alone, with a 5 % derate and the
extracted parasitics. It prints the five flow rows of the specification, the cell count after synthesis (held to
25,000 by the project row logic_cells), the cells and area after routing and its CPU seconds.

.. list-table:: Flow settings (``flow/config.mk``)
   :header-rows: 1

   * - Setting
     - Value
   * - cells
     - RVT only, for synthesis and repair
   * - synthesis
     - the slow library (``CORNER = WC``), ABC's area script
   * - corners repaired
     - slow and fast
   * - die, core, um
     - 100 x 100, 2.16 to 97.84 on each side
   * - placement density, cell padding
     - 0.55, one site on each side of every cell
   * - global-routing adjustment (``flow/fastroute.tcl``)
     - M2 0.9, M3 0.7, M4 to M7 0.2 (the platform sets 0.25 on every layer)
   * - hold and setup repair margin, ps
     - 20 and 0, after the clock tree and after global routing
   * - threads
     - every core that the flow may run on, by its CPU affinity (four in the runs below and in the CI run of
       aad8492, eight in the CI run of 04dab43)

The hold margin was set from two clean runs (the first two in the table below). The flow's own hold slack after
its last repair, after global routing, was compared with the sign-off timing of the routed design at each
corner, endpoint by endpoint. Among the 530 to 589 endpoints that the flow saw within 40 ps of a hold miss at the
fast corner, its view was at most 8.3 ps more optimistic than the sign-off's. A 20 ps margin covers that with
about 12 ps to spare, and it costs 23 to 48 hold buffers a run. The transmit clock's paths (the 16:4 stage and the
reset release at its flops) differ by up to 28.7 ps, but they keep 82 ps or more of hold slack.

The constraints (``flow/constraint.sdc``, ps and fF) are:

- ``clk_core`` at 2500 ps and ``clk_tx`` at 625 ps from one source, so every fourth transmit edge meets a core
  edge. The gate generator and the 16:4 stage's valid flop load core signals only on that shared edge, so those
  paths get four transmit cycles, with the hold check kept on the shared edge. The 16:4 stage's word paths and the
  phase tracker stay single cycle.
- ``rck[0]`` and ``rck[1]`` at 625 ps. Each read FIFO is written on the falling ``rck`` edge and read on
  ``clk_core`` through Gray pointers. Every path from ``rck`` to the core is bounded to 400 ps, and the write
  side's reset release to one core period, with no hold check on either. The bound also sets the FIFO's depth.
  Word 0 is read at most 400 ps plus three core periods (7,900 ps) after nibble 3's ``rck`` edge, and an
  18-nibble read overwrites entry 0 with nibble 16 thirteen ``rck`` periods (8,125 ps) after that edge, so the
  16 entries hold for any bound under 625 ps less the read flop's hold and the clocks' skew.
- Receive nibbles are timed from the rising ``rck`` edge at the port, where the retimer launches them, to the
  falling edge. Write nibbles and the read gate are timed against ``clk_tx`` at the port, with the tree's
  insertion delay in the path, to the next rising edge, where ``ser4`` takes them (Write interface). Core ports
  are timed against the mean clock arrival at the registers.
- ``rx_static`` comes from ``rdqs_rx``'s ``raw`` output, which has no clock, through two core flops; its core-port
  delay only bounds the wire into the first flop. The sequencer reads it seven core cycles after a trim change,
  which leaves the receiver five (12.5 ns) to settle; the model bench's ``rx_static_settle`` row holds its
  settling from rest in ``cal`` within them.

The bench fails if ``check_setup -verbose`` reports any item (an unconstrained endpoint, an unclocked register, a
port without a delay, a combinational loop or a clock conflict) or if ``read_sdc`` prints any line, because an
exception or a port list that matches nothing is only a warning of ``read_sdc`` (OpenSTA's warning 349, object not
found). It also fails if either section is missing from the timing report or cut short. Both sections were empty on
the synthesis netlist (``1_2_yosys.v`` of ``flow.py --synth-only`` at 6b8b77c, timed without wires at the slow and
the fast corner with the timing script of 09b2558) and on the routed netlists of the fourth and fifth runs below,
so the constraints did not change.

.. list-table:: Flow runs on four threads (flow/flow.py)
   :header-rows: 1

   * - Run
     - 6589683
     - bce5c10 with the settings of c4b833c
     - bce5c10 with tests/faults/route_first_pass.patch
     - 09b2558
     - 70510af
     - d7386bb
   * - date
     - 2026-12-21
     - 2026-12-21
     - 2026-12-21
     - 2026-12-22
     - 2026-12-22
     - 2026-12-22
   * - floorplan
     - 45 % utilisation, density 0.60
     - 100 um die, density 0.55, padding 1
     - 45 % utilisation, density 0.60
     - 100 um die, density 0.55, padding 1
     - 100 um die, density 0.55, padding 1
     - 100 um die, density 0.55, padding 1
   * - global-routing adjustment, M2 / M3 / above
     - 0.25 / 0.25 / 0.25
     - 0.25 / 0.25 / 0.25
     - 0.25 / 0.25 / 0.25
     - 0.8 / 0.55 / 0.2
     - 0.9 / 0.7 / 0.2
     - 0.9 / 0.7 / 0.2
   * - cells after synthesis / flops
     - 25,089 / 4,199
     - 24,402 / 4,199
     - 24,402 / 4,199
     - 24,402 / 4,199
     - 24,402 / 4,199
     - 24,402 / 4,199
   * - cells / area after routing, um2
     - 27,159 / 3,786
     - 26,520 / 3,754
     - 26,445 / 3,742
     - 26,520 / 3,754
     - 26,520 / 3,754
     - 26,535 / 3,754
   * - setup slack, slow / fast, ps
     - +31.8 / +146.2
     - +23.1 / +144.9
     - +32.2 / +150.8
     - +26.6 / +146.8
     - +27.3 / +148.2
     - +44.0 / +147.6
   * - hold slack, slow / fast, ps
     - +55.7 / +19.4
     - +58.2 / +19.4
     - +57.9 / +20.8
     - +62.0 / +20.3
     - +61.2 / +20.2
     - +57.5 / +22.0
   * - violations after the first pass of detailed routing
     - 6,477
     - 6,303
     - not read
     - 4,729
     - 4,593
     - 4,440
   * - detailed router's violations
     - 0
     - 0
     - 873
     - 0
     - 0
     - 0
   * - wall time, min (detailed routing)
     - 68.6 (45.1)
     - 52.4 (37.1)
     - 51.1
     - 21.9 (14.5)
     - 21.7 (14.3)
     - 27.3 (18.1)
   * - CPU, s
     - 13,761
     - 9,853
     - 9,855
     - 3,930
     - 3,820
     - 4,135
   * - largest process, GB
     - 9.2
     - 9.8
     - 9.3
     - 9.5
     - 9.7
     - 10.5

The second run is the flow before the global-routing adjustment, and detailed routing took most of its time. The
first pass took about 12.5 minutes and 8 GB on four threads whatever the floorplan, and three or four more passes
brought the violations from about 6,300 to 0. The third run is the layout fault, which stops the router after two
passes. The flow bench in the ``.ci/run`` of aad8492 (same logic and settings) printed the second run's figures
exactly, in 68.6 minutes and 12,475 CPU s, starting 40 minutes into the sign-off beside the corner benches.

The fifth run was the flow before ``ser4``'s first rank. It met every flow row and took 21.7 minutes on four
threads, inside the architecture's 30 minutes. Global routing now leaves most of M2 and M3 free, so the routed wire
moves up to M4 and M5 (M2 and M3 carry 52 of its 122 mm, against 106 of 125 mm with the platform's adjustment in the
design review, P10), and the router's first pass leaves 4,593 violations. The fourth and fifth runs were made with
``python3 flow/flow.py --cores 4``, each the only flow on the machine, while other work used some of the other four
cores.

The sixth run is the flow as it stands, with the write ports timed against ``clk_tx`` at the port and the
400 ps crossing bound (``signoff sim signoff/dq.toml flow`` under ``taskset`` on four cores, which sets the flow's
four threads through its CPU affinity). It meets every flow row. Its transmit ports keep +244.6 ps of setup slack
at slow and +56.3 ps of hold slack at fast (Write interface), and the worst crossing into the core keeps +166.1 ps
against the 400 ps bound at slow (+291.2 ps at fast). For the first 13 minutes two of its four cores also ran
another bench's decks, so its wall time reads high, while its CPU stays within 315 s of the fifth run's.

In the ``.ci/run`` of 04dab43 on 2026-12-22 the flow bench started with the first runs, on every core beside the
corner benches at a load of about 30, and printed the fifth run's figures exactly in 22.6 minutes and 4,138 CPU s
(257 units of blk_slicer's CPU at tt in that run, against the architecture's 200). Its ``check_setup`` and
``read_sdc`` sections were empty.

.. list-table:: CPU by stage from the tools' logs, s
   :header-rows: 1

   * - Run
     - synthesis
     - floorplan
     - placement
     - clock tree and repair
     - global routing
     - detailed routing
     - finishing
   * - 09b2558
     - 48
     - 28
     - 227
     - 86
     - 118
     - 3,257
     - 87
   * - 70510af
     - 59
     - 36
     - 200
     - 74
     - 123
     - 3,159
     - 92

The second run was not repeated on the same day, so the part of the drop from 9,853 to 3,820 CPU s that comes from
the machine rather than from the settings is not known. The Kit and tool notes (Routing the logic on asap7) record
3,540 CPU s for the fourth run's adjustment on another machine, against 4,985 for the platform's in a sign-off run
there, and the same 4,729 violations after the first pass. The fifth run took 110 CPU s (3 %) less than the fourth,
most of it in detailed routing. The stages that the adjustment does not touch moved by up to 27 s between the two
runs, so a difference this small may be the machine's load. The layout fault was judged in the release run of
774e710 on 2026-12-22 with this adjustment: the router capped at iteration 1 left 321 violations, the same count
as the fifth run's first two passes.

.. image:: plots/flow_layout.png
   :width: 60%

The plot shows the routing layers M2 to M7 of the routed logic (the fifth run above, 70510af). Pins sit on M4 and
M5 at the edges, and the wide horizontal stripes are the power grid.

Write eye
---------

We judge the write eye at the DRAM pad against a stated receiver rather than an ideal sampler. Its threshold may
sit up to 5 mV either side of the eye's middle, and it needs the eye open over a 15 ps aperture (0.096 UI) around
its sampling phase. That is about three times the aperture of our own slicer (4.5 to 5.6 ps in
blk_slicer_aperture) and a little above our slicer's worst offset after trim (3.5 mV), because the DRAM's receiver
is built in a slower process and is trained only by its own VREF steps. No compliance with a DRAM standard is
claimed.

- The height is the least inner height over the aperture, at the sampling phase where that least is largest. The
  project row write_eye_receiver holds it at 40 mV or more at every corner.
- The width is the span of sampling phases over which the inner height exceeds twice the threshold error
  (10 mV), less the aperture.
- The inner height at a phase is twice the smaller distance of the ones and the zeros from the mid-level of the
  pad's 2nd and 98th percentiles, over the 256 PRBS-7 payload bits of the two write decks.

.. list-table:: Write eye at the DRAM pad over the 10 dB channel
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - height over the aperture, tap on / off, mV
     - 59.1 / 32.3
     - 53.3 / 29.4
     - 64.4 / 35.2
     - at least 40 with the tap as set
   * - width at the receiver, tap on / off, UI
     - 0.509 / 0.273
     - 0.482 / 0.254
     - 0.529 / 0.290
     -
   * - height at the best phase with an ideal sampler, tap on / off, mV
     - 60.9 / 34.4
     - 55.0 / 31.2
     - 66.2 / 37.3
     -
   * - errors in 256 bits, tap on / off
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
   * - write energy with the WCK share, tap on / off, pJ/bit
     - 0.331 / 0.288
     - 0.292 / 0.251
     - 0.377 / 0.331
     - at most 1.5 at tt

All figures are *schematic*. They come from the write decks of ``tb/lane.py`` alone, run through signoff sim at
each corner on 2026-12-22 with the tap on and off, at the ZQ codes that the lane's training reached in the release
run of 8d6e9e2 (pull-up / pull-down 23 / 25, 52 / 51 and 7 / 8). The ideal-sampler heights with the tap off equal
those of the driver before the tap leg (34.3, 31.2 and 37.4 mV) to within 0.1 mV. The tap costs 0.04 to
0.05 pJ/bit, the second ``ser4`` included.

The whole lane bench at tt and ff (``signoff sim signoff/dq.toml lane --corner tt`` and ``--corner ff`` on
2026-12-22) trained to the same codes and read the same tap-on figures: 59.1 and 64.4 mV over the aperture (row
write_eye_receiver met), 0.509 and 0.529 UI, 0 errors in 256 bits, and 0.331 and 0.377 pJ/bit, with every other
lane row met and its read figures as before the tap (0 errors, 72.0 and 78.3 mV, 0.675 and 0.689 UI). At ss it
ran on the revision whose main predriver NORs were cut to 14 and 7 fins (design notes, Driver, legs and
termination), with every lane row met: 53.4 mV over the aperture, 0.483 UI, 0.292 pJ/bit, and read figures as
before the tap.

The ``.ci/run`` of 9b8a6a0 on 2026-12-22 ran the lane on the tap leg together with ``ser4``'s first rank (Write
interface). It printed 59.1, 53.4 and 64.3 mV over the aperture, 0.509, 0.482 and 0.528 UI at the receiver, 60.9,
55.0 and 66.2 mV with an ideal sampler and 0.336, 0.298 and 0.383 pJ/bit at tt, ss and ff, with 0 errors in 256
bits at every corner.

Lane results
------------

The lane's figures are *schematic* and are listed, with the runs that made them, in the results table of the
README. The eye below is the slicer input at ss folded on the strobe edges that reach the slicers, after a 0 against
``ref_lo`` and after a 1 against ``ref_hi``, with each opening marked. It comes from the lane bench at ss in the
``.ci/run`` of 58be3cc on 2026-12-23 (0 errors in 256 read and 256 write bits, eye 67.9 mV and 0.659 UI, model
within 1.1 %).

.. image:: plots/read_eye_ss.png

The bathtub is the model's estimated error rate against sampling phase for the worst bit of each byte on each
strobe edge, with the trained phases, and the training trace shows the reads that the logic made at ss (both
from the model bench at ss in the same run, margin 0.298 UI).

.. image:: plots/read_bathtub_ss.png

.. image:: plots/read_training_ss.png

``make plots RUN=<signoff run folder>`` remakes them.

The model's margin takes each byte's strobe line with its own drawn step errors and rise against fall, and the
model bench's training runs on those lines. The spreads are placeholders until the sampled line has been measured
(design notes, Strobe lines in the model). With them the margin is 0.321, 0.289 and 0.347 UI at tt, ss and ff, and
0.289, 0.282 and 0.327 UI with every wire load doubled (signoff sim model on 2026-12-22 at 6b122d7). Without them
it was 0.350, 0.310 and 0.333 UI (the same bench at 233d95b). Byte 0's line has 3.5 to 4.7 ps of rise against fall
at its trained code, which the duty-cycle term carries, and the trained delay codes moved by one or two codes,
which moved the centring term either way.

