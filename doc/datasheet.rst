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
1.6 GHz ``rck`` as four-bit nibbles. Its divide-by-two is held reset while the read gate is closed, and the reset is
asserted only about 2 ns after the gate falls, so that the strobe edges still in the delay line finish the last
nibble. The read gate reaches the receiver and the retimer through one ``ser4`` a byte, so it moves in steps of
one UI (a quarter of a 1.6 GHz cycle).

The strobe receiver is a PMOS-input differential amplifier with a 5-bit offset trim and a glitch-free gate. The
delay line has 32 coarse stages and an 8-step interpolator, and drives complementary clocks to the byte's eight
lanes.

Write path
----------

``ser4`` serialises four bits from the RTL on the four 1.6 GHz phases. ``txdrv`` has six 240 ohm N-over-N legs,
each with 6-bit pull-up and pull-down trims. The pull-up NMOS gate is driven to the core rail. The WCK driver is a
fixed differential N-over-N pair.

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
     - din, pu[5:0] pd[5:0], seg_en[5:0], oe, pad
     - six legs and predriver, 40 ohm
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
     - rdqs_t rdqs_c, cal, trim[4:0], gate, clk
     - strobe receiver with trim and gate
   * - dly_line
     - clk, code[7:0], ck ckb
     - 32 coarse stages and 8-step interpolator

Supplies are ``vdd`` (core), ``vddq`` (I/O) and ``vss``. Buses are MSB first.

RESULTS_SECTION
