Design notes
============

Each note is a failure met while designing, with its cause and the fix that the design now carries.

Channel
-------

- Scaling the inductive coupling alone found no crosstalk solution, because far-end crosstalk is not monotonic
  in kl (it passes a minimum near kl = kc). We scale kl - kc and hold kc.
- The ladder evaluated with zero loss gave 0/0 in its R-L cells. Zero-valued cells are skipped in the Python model
  and in the netlist writer.
- The ABCD cascade loses precision far past the ladder's cut-off (above about 40 GHz), so the inverse FFT zeroes
  S21 above 60 GHz, where the input pulse has no energy left.

Slicer
------

- A switched-capacitor trim was too coarse. The sense nodes are about 0.4 fF, and every net also carries its
  0.15 fF wire load, so even a bare one-fin switch moved the offset by 8.7 mV. The trim is an auxiliary input pair
  driven by two R-2R ladders instead.
- A single-sided trim ladder gave an asymmetric range of -26 to +119 mV. Both auxiliary gates are now driven in
  opposite directions about vdd/4, giving -66 to +93 mV at tt.
- A NOR SR latch took 66 ps at ss. Set and clear devices driven straight from the sense nodes, with weak keepers,
  bring clock to q to 51 ps.

Serialiser and references
-------------------------

- ser4's first mux drove a shared node through three-high clocked inverters. Their floating stack nodes carried
  the previous cycle's bit onto the node, for 6.2 ps of window error at ss. Each bit now passes two series pass
  gates, the first on the phase that closes the window, and the window error is under 1 ps.
- ser4's output rose up to 7 ps earlier than it fell at ss. The driver is now 6 PMOS fins against 3 NMOS fins with
  a 4-fin output NMOS, within 1.3 ps.
- Latching d2 and d3 from ck180 flops raced the latch closing on ck180. Their flops take ck270.
- ser4 took d0 and d1 on ck180, about 312 ps after ck0, straight from the logic. The logic launches on its own
  clk_tx tree, 164 to 240 ps behind ck0 at the slow corner, and its latest write and gate bits left it 300 to
  340 ps after the clock edge at its port, so bits 0 and 1 went out a cycle late. We now take clk_tx from the
  byte's phase generator as ck0, routed to the logic's port and to ser4's phase pins with matched delay, and ser4
  takes all four bits into a first rank on the next ck0, a whole cycle after the launch edge. The retiming behind
  the rank is unchanged, and its data still change just after ck0, now from the rank. The rank costs four flops
  and one cycle of latency (1126 ps at tt against 501 ps), which the gate training absorbs. The lane's read
  decks start 4 UI later, so that the gate serialiser still runs a word of zeros before the gate opens.
- With the rank in place the lane's write eye read 1.8, 0.3 and 4.2 mV lower at tt, ss and ff. ser4 was not the
  cause: with its phases driven through 200 ohm, as in the lane, blk_ser4's window error at ff was 0.88 ps
  before the rank and 0.87 ps after. The write decks set their threshold midway between the 2 % and 98 % levels
  of the record from 2 ns on, and the cycle of latency put about 0.6 ns more of the marker's settled zeros into
  it, so the 2 % level fell from about 8 mV to 0.5 mV and the threshold moved by about 4 mV. The level window
  now starts 2.625 ns after the first edge, and the same records give the eyes of before within 0.2 mV.
- blk_vref_dac stopped with "timestep too small" at a code change at ff. Changing gmin, rshunt or the model's
  gate-current switches made no difference, so the bench sets ``chgtol=1e-17`` and Gear integration. The lane
  holds its codes static and does not need them.
- A one-signed 0.5 fC kick train at 3.2 GHz is a 1.6 uA DC current, which shifted the reference by 11 mV in the
  vref_dac bench. A slicer input cannot draw a DC current, so the bench couples the kick through a capacitor.

Retimer and DFE mux
-------------------

- The first retimer did not converge at DC. Floating stack nodes in clocked-inverter keepers and the exponential
  gate current made Newton diverge. The keepers are an inverter behind a pass gate, and the benches start the
  late-reset node at its DC value.
- NOR gates in both latches of the reset flip-flop left the master holding a 1 during reset with the clock high,
  so rck would have come out of reset high. The master is a NAND on rst_n and the slave a NOR on rst.
- The late reset first asserted after 3.07 ns at ss and released in 63 ps. 300 kohm, 8 fF and a 16-fin discharge
  device give 1.43 ns at ff, 2.70 ns at ss and a 35 ps release.
- In r2_capture the references were still charging at the first starred bit, which then decided wrong. The bench
  starts both references at their DC values.

Driver, legs and termination
----------------------------

- Stacked-fin LSB fingers left floating off-stack nodes, and the operating point stalled. Each finger is one
  device behind a series resistor.
- An rvt pull-up spreads 2.27 times from ss to ff, more than a 6-bit trim in 2 % steps covers. The pull-up is slvt
  (1.9 times) and the pull-down lvt (1.79 times).
- The predriver's transmission gate had its gate and source pins swapped, so din_pd stayed on and the pad only
  reached 0.17 V. The pin order is fixed.
- Decks holding these cells need ``.option rshunt=1e9``, because the kit's devices add no gmin of their own and the
  operating point otherwise fails at ff.
- With leg 5 on its own predriver, the main predriver's NORs cut to five sixths (14 and 7 fins) for five legs
  kept the driver's edges, but the read decks' operating point at ff then failed through gmin and source stepping
  (lane bench at ff on 2026-12-22, singular matrix at the delay line's stage nodes). The same deck solved by
  dynamic gmin stepping with the driver before the tap leg, and with the tap leg and the NORs at their six-leg
  size (16 and 8 fins), which is kept. Its edges stay within 0.2 ps of the six-leg driver's in blk_txdrv. That
  deck's operating point converges by a narrow margin, so a change to any block in it can tip it again.

Strobe receiver and delay line
------------------------------

- The first receiver trim sourced current from vdd into the loads. That raised the common mode by 0.13 V and cut
  the stage gain to about 1. The trim now switches load legs to ground, so the balance point does not move.
- The receiver's DC solution failed or went to NaN with the trim switches at the ground end of their legs. The
  switches sit on the signal side, and the block bench drives every control pin through 1 kohm and starts with
  ``uic``.
- The delay line showed 20 ps steps at 127 to 128, because the inputs of off tristate inverters, toggling at other
  taps, coupled into the shared interpolator node. The enable devices now sit next to the output.
- Rising and falling delays first differed by 21 ps at tt, from a weak PMOS after the slow blend node. One more
  PMOS fin fixed it at tt and ff.
- At ss the delay line had 24 ps between rising and falling delay, steps down to -6.2 ps across coarse
  boundaries in its block bench and 8 ps of ck/ckb skew. We measured the rising and falling crossings at every
  stage boundary (taps, mux outputs, ramps, blend node, output stages) with the channel-shaped strobe at code 4.
  The output stage made most of the error: a 2/3-fin inverter drove the transmission gate, the ckb inverter and,
  through the gate, 54 fins of output driver, so its node and ck had 50 to 65 ps edges at ss and ck never reached
  the rails. The output now tapers by about three a stage to 48/60-fin drivers, and the ramp buffers are 2/2 fins
  on 32/32-fin loads. Equal ramp fins leave the ramp's rise a little slow, which offsets the blend stage's low
  threshold on the slow ramp; a 2/3-fin ramp buffer gave -10 to -17 ps instead. The line alone now keeps its
  duty-cycle error within 1.5 ps at tt, ss and ff at code 4, and steps across the coarse and group boundaries,
  each code held two periods and its last edge measured, are 0.7 to 4.0 ps at ss.
- Under a 10 mV threshold offset on every device, the line flattened in blk_dly_line at ss stepped by up to
  9.49 ps at 127 to 128 and by -0.86 ps at 15 to 16 (design review, P1). Mux A took tap n and mux B tap n + 1,
  so at a coarse boundary the output moved from mux B at full weight to mux A on the next tap, and the whole
  difference between the two paths' offsets landed in one step. The taps now reach the interpolator through an
  even and an odd mux, and the weight runs from the even to the odd mux on even coarse steps and back on odd
  ones. The fine bits pass through an XOR with code3 before the thermometer, and blend unit 7 follows code3. At a
  boundary the mux at full weight keeps its tap and only the idle one moves, so a path's offset enters every step
  divided by eight. The ramp buffers are two single-fin units a side, and each tap drives two single-fin mux
  units, which also gives every tap the load of the two mux inputs it had before.
- The new line first measured a step of -0.78 ps at 127 to 128 in blk_dly_line at ss with passives 15 % low, and
  17 ps steps at ss with doubled wires. Probing the taps, mux nodes and ramps through six periods a code showed
  the cause: the first edges after a code change. The even mux picks its tap from two one-of-eight terms (coarse
  steps 2j - 1 and 2j both take tap 2j), and from an odd to an even coarse step the old term's NAND3 lets go
  through one PMOS before the new one pulls down through three NMOS behind an inverter. The held path's enable
  dropped for about 56 ps, and the edge that crossed then came 20 ps late at the ramp (61 ps at ck after 15 to 16
  with doubled wires). The odd mux is now decoded from code5 and code4 alone, which do not change where it holds
  its tap, and blk_dly_line holds each code three periods and takes its figures from the second edge, with the
  first edge's distance from it as a figure of its own. On the even side no static decode avoids the dip, because
  every input of both terms changes. At ss with doubled wires it delayed the first edge after 191 to 192 by
  70 ps in the model's delay table, which then found two ck edges in one window and stopped the model bench. The
  even picks now pull down through three NMOS in series into 64 fins of gate load, and the group AOIs pull up
  through an extra PMOS into 64 fins, so that a dip of that length leaves the mux on. The same table deck then
  ran through with 24 or 64 fins, and the model bench at ss with doubled wires gave a margin of 0.309 UI (0.208 UI
  with the line before). The picks now also change over slowly, so after the jump from 247 to 255, where the
  even mux takes weight on a new tap, the first edge comes 62 ps late at ss in blk_dly_line.
- Edges that are inside the coarse chain when mux enables switch are moved a little by the switching, and they
  reach ck up to a chain's length later. After the jump from 131 to 247 at ss the edges settle over about 1 ns
  (0.8 ps on the third edge), and at ss with doubled wires the second edge after that jump was still 25 ps out.
- The 52-fin ramp loads keep the ramps at 1.5 tap spacings at ss with doubled wires (1.14 before), and the slower
  ramps moved the falling delay 3.9 ps behind the rising one at ss. One more PMOS fin in the first output stage
  and one more NMOS fin in the second brought it within 1.7 ps at ss and 2.8 ps at tt and ff. The line before had
  its falling delay about 1.2 ps behind at tt, which hid part of the receiver's error at its reset trim. With the
  line centred the strobe path's duty-cycle error in the delay bench went from 5.20, 5.02 and 3.11 ps to 8.63,
  2.31 and 6.24 ps at tt, ss and ff. The receiver's share has opposite signs at ss and at tt and ff, so no shift
  of the line alone holds all three at their old figures, and the receiver's trim takes it out.
- The receiver's duty-cycle error follows its input offset at about 2 ps per mV at ss, 4.2 ps a trim code.
  Where its static offset is nulled it is still about -8 ps at ss and -2 ps at tt, because the second stage's
  output falls in 90 to 100 ps at ss, where the first stage's common mode drops from 0.21 to 0.155 V. Scaling
  the second stage two and three times did not change it, and powering the first inverter from the second
  stage's sources cut its swing. This stays open (signoff/pending).
- Over mismatch the line misses its step and monotonic rows at ss. The mismatch bench's sampled line (ten
  samples, every device its own 10 mV draw, signoff sim mismatch at ss on 2026-12-22) steps by up to 12.28 ps and
  down to -6.41 ps, and every sample misses at a coarse boundary, while its mid-span steps stay within 2.0 to
  5.3 ps. At a boundary the interpolator's weight moves from mux B to mux A while mux A moves a tap, so the offset
  between the two paths (tap muxes, ramp buffer, blend units) appears as a step of the same sign at every
  boundary of a sample. The fix is the redesign of design review finding P1: even and odd tap muxes with the
  weight reversed at each coarse step, so that the path at full weight keeps its tap, and single-fin units in
  the devices that set a step. On the redesigned line (72ed115) the same ten samples step by 1.64 to 5.09 ps,
  with boundary steps of 2.99 ps mean and 0.54 ps rms against 3.69 and 0.47 ps in mid-span (the mismatch bench's
  line decks alone at ss on 2026-12-22).
- With the slower ramps the line swallows the receiver's first short pulse (56 ps at tt), and the model's delay
  table, placed by the first ck edge after the strobe starts, comes out a period late at tt (at ss it did so with
  the line before too). The model bench at tt then trains the bit slip to 4 in place of 6 and its margin falls
  from 0.350 to 0.245 UI (signoff/pending, model_centring_tt). We placed the table by the last ck edge after the
  strobe drained instead (49d7d3c). The model bench then gave 0.297 UI at tt and 0.330 UI at ss, but in the
  ``.ci/run`` of 64de67c the lane read 134 errors in 256 bits at tt and at ss (0 at ff), because its transistor
  decks swallow the first pulse of each burst as well, and the bit slip trained on the corrected table no longer
  matched them. The model did not count strobe pulses then, so the change was reverted. The model now drops the
  pulses that never reach ck and the table is placed by the last edge again (Logic and training).
- In the same run the mismatch bench stopped at ss, because its strobe-path deck steps the line through codes 0,
  64, 128, 192 and 255 two periods each, and after the jump to 192 no falling ck edge fell in the window. Each
  code of that deck is now held six periods, longer than the chain at ss.
- The receiver's trim search read ``rx_static``, which no block drove. ``rdqs_rx`` had one output, ``clk``, the
  gated clock, and the model's receiver table was read at its inner node ``rx``. With the model's static
  decision taken from ``clk``'s level in ``cal`` against trim code, from rest with the gate low as the logic holds
  it through the search, ``clk`` stayed low at all 32 codes at tt, ss and ff, both searches ran to code 0 and
  were put back to 16, and the offset-trim step was flagged at every corner (signoff sim model at tt, ss and ff on
  0334c6f). ``rdqs_rx`` now has a ``raw`` output, two minimum inverters from ``rx`` ahead of the gate latch, which
  the logic takes through two core flops as ``rx_static``. The search waits seven core cycles a bit (five
  before), so the receiver keeps five cycles to settle; from rest in ``cal`` it settles in 195 ps at tt and
  565 ps at ss. The model's ramp table and its levels in ``cal`` are read at ``raw``. At tt ``raw`` reads high up
  to code 16 in ``cal``, while the ramp puts the threshold's zero between codes 15 and 16, about a code apart, and
  the model's decision follows the levels in ``cal``. At ss ``raw`` in ``cal`` flips between codes 22 and 23,
  where with ``cal`` off and both inputs at the strobe's common mode it flips between 19 and 20, and in ``cal`` the
  divider holds the inputs at 0.18 V, not at the strobe's 0.12 V (short runs at ss on 2026-12-23). The trim at ss
  therefore stops at 22, and the lane's eye at ss is 0.528 UI in the ``.ci/run`` of 72fb26d against 0.659 UI in
  that of 58be3cc; the receiver is kept as it is (signoff/pending, rx_cal_common_mode). The trim step is clear at
  tt, ss and ff (signoff sim model on 8dc2431 at tt and ss, and at ff on e6685d5). At ff the receiver table deck then stopped with a time step too
  small at a gate pin driven through 1 kohm, so that deck ties the gate low and the trims to their rails. A false
  path on ``rx_static`` left the synchroniser's two inputs as unconstrained endpoints, and the flow bench stopped
  in the ``.ci/run`` of 18df05c, so ``rx_static`` stays a core port, whose delay bounds the wire into the first
  flop.

Lane bench
----------

- A DC sweep of the leg code through behavioural code bits did not converge as the gating logic flipped, and one
  operating point of 128 legs took over 11 CPU minutes. The lane sweeps each side with ``alter`` on the code
  sources, one small operating point a code, in two processes (37 s at tt).
- Transients of these blocks need an internal step of 1 ps. At 2 or 3 ps, trapezoidal and Gear integration both
  went unstable (volts of spurious swing on the pad). KLU cut the pulse deck only from 8.5 to 7.5 minutes.
- Run time scales with the number of kit devices: about 10 us per device per Newton iteration, with 1537
  timepoints and 3461 iterations for 1.5 ns of the write deck at tt (54 of its 67 s in device evaluation). The
  first driver leg spent 156 of its 176 devices on static AND gates, one a finger, and the six-leg driver took
  three quarters of the read-side run time while idle. The leg is now a fixed trim network (a 270 ohm base
  resistor and six statically switched fingers) in series with one data switch of four parallel devices, 32
  devices a leg, and blk_txdrv runs in about a quarter of the time.
- The first lean leg put the pull-down switch on the vss side. The fingers that the static code keeps on then hung
  on the pad through their resistors, and the idle driver showed 51 fF at the pad. With the switch on the pad side
  it shows 19.5 fF.
- An lvt pull-up switch spread 2.1 times from ss to ff and ran out of code at ss (245 ohm at code 63). The switch
  is slvt, which costs 5.7 uA of pad leakage at ss with oe low and the pad at 0.
- The gate serialiser powers up with its output high for its first cycles, so the gate was low only 1.6 ns before
  the first burst, less than the retimer's late reset needs (2.0 ns at tt, 2.7 ns at ss). The divider kept its
  power-up phase and the first burst came out one strobe cycle late, while the second burst was aligned. This is
  the hazard of review finding R3. The read decks now lead in for 26 UI, so the gate is low for about 3.8 ns before
  the first burst.
- The lane script first gave each ngspice run a one-hour wall-clock time-out. With three corners sharing 8 cores,
  the ss read decks took longer than that, and the lane failed on its own time-out. A wall-clock limit is the
  wrong kind of limit here: the script now sets none, and the lane bench's own time-out in the signoff
  configuration (115 minutes) bounds the run.

Lane bench cost and time step
-----------------------------

The first lane took 9244 CPU s at tt because every deck ran ``.tran 1p``, which caps the internal step at 1 ps.
Each kind of deck now has its own cap. The read, write and pulse decks take the largest that gave the same bits
and an eye within 1 mV of a 1 ps run of the same deck, and the strobe table the one that kept its delays within
1.5 ps. The study ran at tt on the first lane's decks (the read and write decks cut short after their first
burst) and on the strobe table deck with two periods a code, each deck by hand at several caps.

.. list-table::
   :header-rows: 1

   * - Deck (run)
     - Cap
     - CPU s
     - Against the 1 ps run
   * - pulse, 16.5 ns
     - 3 ps
     - 27 (74 at 1 ps)
     - pad waveform within 0.55 mV
   * - pulse
     - 5 ps
     - 18
     - 1.54 mV
   * - strobe table, 9 codes, 8.2 ns
     - 2 ps
     - 68 (108 at 1 ps)
     - delays within 1.5 ps
   * - strobe table
     - 3 ps
     - 51
     - 3.6 ps at code 255
   * - read0, first burst, 19 ns
     - 3 ps
     - 374 (about 800 at 1 ps)
     - 0 of 64 errors in both, eye 69.34 mV against 68.35 mV, width 0.726 UI against 0.724 UI
   * - read0
     - 4 ps
     - 262
     - 0 errors, eye 70.11 mV (1.75 mV off)
   * - write0, first 13 ns
     - 3 ps
     - 34 (91 at 1 ps)
     - 0 of 54 errors in both, eye 34.28 mV against 34.92 mV
   * - write0
     - 4 ps
     - 27
     - 0 errors, eye 33.84 mV (1.07 mV off)
   * - write0
     - 6 ps
     - none
     - stopped with "timestep too small" at ck0
   * - serialiser latency
     - 5 ps
     - 1.3
     - edge within 0.3 ps

The whole lane now takes 1481 CPU s and 707 s of wall time at tt, with 0 errors in 256 read and 256 write bits,
a 64.0 mV and 0.631 UI read eye and the model within 0.18 %. At ss it takes 1950 CPU s and 937 s, with 0 errors,
a 58.1 mV and 0.575 UI eye and the model within 0.30 %. The ff corner was not run.

- The delay line sets the read deck's cap. Its error grows along the chain of stages, so the strobe table's
  delay at code 255 was 3.6 ps off at 3 ps, and ck in the read deck 1.5 ps off at 3 ps and 2.9 ps at 4 ps. The
  read eye moved about 0.9 mV a picosecond of sampling time, and the superposition model, sampled at the same
  instants, moved with it. Only the step closes this, so the read decks keep 3 ps.
- With the default ``chgtol`` (1e-14 C) the truncation-error control barely acts on these nodes, because their
  charge is far smaller. With ``chgtol=1e-17`` the strobe table's error stayed at 1.7 ps for caps of 10 ps and
  20 ps, but the read deck cost 515 CPU s, so the decks keep the default and a fixed cap.
- No deck showed the spurious swing of the earlier driver at 2 to 3 ps. The write deck stopped at 6 ps instead.
- Every PWL corner is a breakpoint, and ngspice shortens the steps after each one. The serialiser's word sources
  now add corners only where a bit changes.
- KLU cut the pulse deck by 7 % with the same waveform. Each deck asks for it, and the lane fails when a log does
  not say that ngspice took it.
- With ``interp`` and an output step finer than the cap, ngspice 45 wrote a record that stopped early or jumped
  to the end. The decks write ngspice's own timepoints, and the lane refuses a record that ends before the run.
- The singular matrix that both write runs reported at ``n_ckb2p`` was on N_ckb2p's self-heating node, which
  the kit leaves inactive (SHMOD = 0). It came from Newton's first try at the operating point from all nodes at
  zero, before gmin stepping found the solution, and the same message names nodes in the legs, the delay line
  and the retimer in the other decks. wckdrv has no fault there. The write deck and blk_wckdrv start the
  predriver at its DC state, which clears the message in blk_wckdrv, and in the write deck Newton's first try
  now stops in the driver's legs instead, with the same operating point.
- The lead-in and the burst gap are unchanged. The gate is low for 4.22 ns between gated reads, more than the
  sequencer's 4 ns minimum and the 2.7 ns late reset at ss.

The model's tables come from short decks at each corner (``tb/lane.py --model``):

- The strobe delay table steps the code every three strobe periods and takes each code's edge from the period
  that ends a fifth of a period after the next change. The line's delay from its tap selection to ck is longer
  than that, so the edge was selected under the code. Two periods were too few at ss, where a 32-code step
  stretched one period by about 110 ps and the delay still settled over the next edges, so a window caught no
  edge. The model's 40 codes are every eighth code, code 255 and the code below seven coarse boundaries, where
  the tt table shows steps of -1.5 ps to -3.5 ps. That deck runs at a 3 ps cap for its cost, so its delays
  carry the few picoseconds of error above at the longest codes. The flight is the delay to the receiver's
  output.
- The slicer's threshold is found at 12 trim codes by bisection on the pad level, all slicers at once, to
  0.3 mV. The receiver's threshold is taken at 11 trim codes from a slow ramp up and back down, as the mean of the
  two crossings, which cancels its delay. Both tables interpolate between their codes.
- vref_dac is solved at all 64 codes, one operating point a code, and the late reset is measured on the retimer
  alone with the strobe running.

ZQ comparator
-------------

zq_sar holds each trial code for 8 core cycles, pulses the comparator clock for one cycle (2.5 ns) and reads
cmp two cycles later, so decisions are 25 ns apart and a new code has 17.5 ns to settle before the next edge.
blk_zq_cal and the model's ZQ table clock the comparator the same way. The resolution runs apply trip + dv,
trip - dv and trip + dv from rest, one decision a clock, with the trip found by bisection from rest in swap 0.
The smallest dv decided right in all three is the resolution. The steps are 0.05, 0.1, 0.2 and 0.5 mV after a
1 mV run that also gives the delay. A decision's memory acts as an offset that the next, opposite decision must
overcome, so the steps run upwards and stop at the first dv decided right.

At a 10 ns spacing the comparator had a resolution of 1 mV because each decision saw the one before it. We
probed the input and the StrongARM's internal nodes at the instant of the next clock edge at tt:

- The gate difference tracked zq - ref to within 0.04 mV at 10 ns and 2 uV at 25 ns, so the hold capacitors,
  the switches and the output latch were not the cause.
- The sense and out nodes were cleared to within a few microvolts.
- The tail was not cleared. It floats in reset and drains only through the input units in weak inversion, and
  it was still at 177 mV after 10 ns and 49 mV after 25 ns. As it fell it pulled ref below its rest value
  through the input gates, by 0.33 mV at 10 ns and 55 uV at 25 ns. A low ref favours a '1', so the decision
  after a '1' failed first.

Nreset_tail (2 fins, on ckb) now clears the tail with the other reset devices. It sits in the common path, and
the input pair and the cross-coupled groups are unchanged, so the stated 1.25 mV sigma stands. At the 25 ns
spacing the tail is at 0.6 uV and ref within 1 uV of rest at the next edge. At a 10 ns spacing ref still sits
0.18 mV low after 7.5 ns, which is the divider's 500 fF recovering through 2.5 kohm from the decision's kick,
and the logic never clocks that fast.

blk_zq_cal at the SAR's spacing gave:

======  ===============  ==================  ===========================
Corner  Resolution (mV)  Delay at 1 mV (ps)  Raw offset, swap 0 / 1 (mV)
======  ===============  ==================  ===========================
tt      0.05             91.2                0.015 / 0.015
ss      0.1              120.6               0.080 / -0.076
ff      not measured     68.3                -0.028 / -0.028
======  ===============  ==================  ===========================

At ss the decision after a '1' came out wrong at 0.05 mV. The bisection places the trip within 0.024 mV at zq,
so that step is at the limit of what the bench can separate. At ff the 1 mV run is decided right, and the 0.05 mV run
stops with a time step too small at the third clock edge, with ngspice naming the replica's pu5 input. ff
has no resolution yet. The ss row was measured with a 5 ps step cap, tt and ff with 4 ps.

The resolution runs are 52.6 ns long at a 4 ps maximum step, because 5 ps stalled them at ff, and each costs
about 130 CPU seconds at tt with a 5 ps cap. With that cap the ZQ table deck, which needs one of them when
0.05 mV is decided right, took 189 CPU seconds at tt and 282 at ss.

Logic and training
------------------

- The gate pattern generator read its open and close offsets live while the previous window's counter was still
  running, so loading the first gate-step offsets right after the trim windows made a 12 UI gate pulse before the
  read command, and the nibble count never matched. The offsets are now held for the whole window.
- The receiver-trim SAR first assumed that a higher code raises the receiver's output. On the transistors a higher
  code raises the input at which the output flips, so the SAR ran to code 0 or 31. The SAR now keeps a bit when the
  output stays high.
- A self-seeded PRBS check accepted an all-zero stream, so a scan point whose thresholds sat above the signal
  passed. An all-zero checker state now counts every compared bit as an error.
- The ZQ bracket check compared the found code and the next one. Where the target lies within the comparator's
  noise of a code, the search stops one code either side of the true step and that code's compare is random, so
  a good 240 ohm was rejected. The check now compares the code below the found one and the code two above it (at
  the top of the range, code 63), which are clear of the noisy code.
- The model bench's first ZQ table at tt gave a resolution of 1 mV, because the comparator's tail was never reset
  (see ZQ comparator above). With a 1 mV band of random decisions the SAR rejected a good 240 ohm at tt and the
  driver stayed at the reset codes (37.3 ohm), and the lane's eye then sat 15 % below the model's, which had
  taken its pulse response at the codes nearest 240 ohm.

- The trained delay code cost 0.10 to 0.135 UI of timing margin at every corner (0.086 UI left at ss). The fine
  delay scan ran with the DFE tap at its reset value, which is no feedback, and its clean run sat about three
  codes later than the window that the chosen tap opens. Nothing moved the delay after the tap sweep. The logic
  now walks the delay again with the chosen taps and takes the centre of the run that stays clean with VREF 3
  codes (about 9.5 mV) either side, which stands in for the noise at 1e-12. On the same tables the model's margin
  went to 0.293, 0.216 and 0.299 UI at tt, ss and ff.

- A READ of 76 strobe edges wrote 18 nibbles into the FIFO on transistors, while the sequencer took 19 as a
  whole read and the model wrote 19, so on a part every gate, scan, bit-slip and DFE read would have failed and
  the training would have kept its reset codes. The retimer raises ``rck`` on edge 4n + 5 of a window with
  decisions 4n to 4n + 3 and writes the FIFO when ``rck`` falls on edge 4n + 7 or at the late reset, so the
  READ's last four decisions (postamble) are never written. The cocotb adapter wrote a nibble 40 ps after every
  fourth decision, and no bench counted the writes of a READ on transistors. The lane bench's first read deck
  now runs on past the late reset and counts them (rows read_fifo_writes and read_fifo_writes_model). On
  9c0135a it read 18 writes at tt against 19 in the logic and 19 in the model, with one strobe pulse lost before
  ck (signoff sim lane at tt). The logic now takes 18 and sets the gate 4 UI before the latest opening with a
  whole READ, which loses the first preamble cycle, so the trained gate sits where it did. The model writes as
  the retimer does and drops the strobe pulses that never reach ck, which the delay table deck counts from its
  first ck edge against the first code's delay (one at tt and ss, none at ff). Placed by its first edge, that
  table had been a period late wherever the first pulse was lost. With the fix the lane at tt wrote 18 of 18 in
  logic and model, and read 0 errors in 256 bits (signoff sim lane at tt on a7d606a), and in the ``.ci/run`` of
  58be3cc it wrote 18 at tt, ss and ff, equal to both counts, with 0 errors at each. The flow's synthesis gave
  25,072 cells with the full-read test written out at each use and 24,876 with it shared by byte.
- With the first pulse lost in the nominal ss tables, case delay_floor_ss no longer reaches the floor path. The
  scan's read checks decisions two bits later in the PRBS, sees the shifted eye's lower edge at code 1, and the
  walk centres that run at code 8, 0.062 UI off against the case's 0.06 UI limit. The case stays in as a listed
  miss of the logic bench (signoff/pending, delay_floor_miss).

Model and lane tables
---------------------

- At ff the delay table's window of exactly one strobe period caught no edge at code 159, because the edges sat
  1.3 ps before its start and 1.6 ps after its end. The window now reaches a tenth of a period further back and
  keeps its last edge, which leaves every window that held one edge with the same edge.
- At ff with every wire load doubled the gate serialiser's latency deck stopped with "timestep too small" at ck0
  at a 5 ps step. It runs at 3 ps, as the read and write decks do.
- blk_txdrv took its codes from a lookup by VDDQ of the codes that blk_txleg finds at tt, ss and ff. At the
  crossed corners those codes were wrong, and the driver read 28 to 52 ohm. The bench now sweeps one pull-up and
  one pull-down leg over every code at its own corner and sets the driver to the codes nearest 240 ohm, which
  puts it within 0.4 % of 40 ohm at all four crossings.
- A swapped input pair in zq_cal could not move a row of the model. The ZQ table deck measured the comparator's
  offset and resolution in swap 0 only, assuming its polarity, so an inverted comparator pinned the offset
  search at the edge of its window and the resolution search ended without a figure, which stops the bench. The
  first planted model fault was therefore a swapped predriver pair in one write-driver leg, which only the driver
  at the trained codes showed, and no figure of the model moved.
- The ZQ table now holds the comparator's polarity, measured in swap 0 from one decision with zq about 25 mV
  above ref and one about 25 mV below. The offset search and the resolution steps follow it, and the model's
  comparator answers with it. With zq_cal's output latch crossed (tests/faults/zq_latch_crossed.patch) the table
  reads polarity -1, the RTL's pull-down search runs to code 63 in both swap states, ZQ is flagged and the
  drivers keep 32/32. In a faulted model run at tt training_clean read 1 flag and zq_largest_offset 0, where the
  clean run read 0 and 1. A fault in the reference divider still does not reach the table, because the trip is
  measured against the divider's own output.

Sign-off cost
-------------

The second review's CI took about 90 minutes, and on a machine 1.5 times slower the lane bench hit its guard. Every
bench now has a CPU budget a corner (model 500 s, lane 1,800 s, delay 800 s, mismatch 600 s, block benches 200 s
together), and each change below was checked against a run of the same bench or deck before it. The machine was
shared while these runs were made (load 7 to 25 on 8 cores), which inflates CPU seconds by up to half, so each
comparison pairs runs made side by side or under similar load, and the CI figures are in the README.

Model bench
~~~~~~~~~~~

- The delay table holds each code for two strobe periods instead of three, which shortens its transient from
  40.1 ns to 27.6 ns (10441 time points instead of 15081 at tt). Neighbouring table codes are at most eight codes
  apart, about one tap, so the delay has settled before the measured period. At ss the two-period table lies
  within 1.5 ps of the three-period one at every code (0.29 ps rms), and both sit about 1 ps late of a 2 ps run.
  A 4 ps step doubled that error and was not taken.
- The pulse windows are 3 ns instead of 4 ns, because every response is below 0.02 mV from 3 ns after its pulse.
  On the tt tables one error count of one training read moved by one, and no trained code moved.
- The RTL is built once a run and the four trainings run side by side on that build, each in its own folder. A
  build takes 0.8 s, so this mainly saves wall time (43 s instead of about 100 s at tt).
- A slicer table with its clock edge at 30 ps and a 170 ps transient found the same trips but saved only 8 % of
  that deck, because each bisection step is dominated by its operating point. It was not taken.
- The ZQ table deck solves zq_cal with each run of identical single-fin units written as one device of m units.
  This deck has no mismatch, so the circuit is the same, and only lines equal in everything but the unit number
  merge, so a miswired unit stays on its own. At ss the deck went from 276.5 to 35.8 CPU s with the offset moving
  from 0.0804079 to 0.080414 mV. At tt it takes 37.5 s and at ff 22.6 s, with a resolution of 0.1 mV at each. The
  mismatch bench keeps the single units, whose own thresholds set the comparator's offset spread.

.. list-table:: Delay table at ss against a 3-period, 2 ps run
   :header-rows: 1

   * - Table
     - Error, mean / rms / max
     - Trained delay codes
     - Margin
   * - 3 periods, 2 ps
     - reference
     - 18, 17
     - 0.2780 UI
   * - 3 periods, 3 ps (before)
     - +1.03 / 1.10 / 1.71 ps
     - 18, 17
     - 0.2841 UI
   * - 2 periods, 3 ps (now)
     - +1.05 / 1.16 / 2.10 ps
     - 18, 17
     - 0.2842 UI
   * - 2 periods, 4 ps
     - +2.35 / 2.55 / 3.95 ps
     - 18, 17
     - 0.2908 UI

Without the ZQ change, the model bench at tt went from 1093 to 721 CPU s and from 684 s to 372 s of wall time in
runs one after the other under similar load, with the margin from 0.3194 to 0.3212 UI and every trained code at
tt and ss unchanged.

The bench's ``cpu_s`` is the CPU of tb/lane.py itself (its threads, the margin and the Python around the decks)
and of every child that it waited for: each ngspice deck, the channel generator and each training, whose
tb/logic/train.py waits for Icarus and so brings the simulator's CPU with it. Nothing it starts is left out. On
2026-12-22 the decks were rerun by hand at tt from a ``signoff sim`` run of e32d374, two at a time side by side,
each pinned to a core of its own under a load of 8 to 19 on 8 cores. The delay table took 212 CPU s, of which 90 %
was device evaluation (10,441 time points, 3.8 Newton iterations each, about 930 BSIM-CMG instances), the slicer
table 42 to 58 s, each pulse deck 28 to 35 s, the receiver trim table 18 s, the VREF sweep 10 to 13 s and the late
reset, leg sweeps, serialiser and impedance decks 11 s together. The four trainings took 22, 34, 4 and 4 s, about
three fifths of it in Icarus and the rest in cocotb's Python, and the margin and the errors over 13 dB 7 s and 10 s.

- The delay table and both pulse decks now run on merged units, as the lane's read decks do. The ODT's legs merge
  from 64 to 11 devices and the driver's from 206 to 170. The delay table deck took 175.2 instead of 212.1 CPU s
  side by side, with every delay within 0.001 ps, and a pulse deck 24.5 to 24.8 instead of 28.1 to 35.5 s with its
  responses within 0.5 uV. The receiver, late-reset, serialiser, slicer and VREF decks have nothing to merge. The
  leg sweeps and the impedance deck would move by 2e-6 of their currents for about 1 s each, so they keep every
  unit.
- The slicer table finds its operating point once in a deck of its own, and its search deck holds every node
  there with ``.nodeset``, as the mismatch bench does. Each bisection step then converges without gmin stepping.
  It took 30.2 + 1.9 CPU s instead of 42.2 s, with every trip the same at tt and ss.
- The errors over 13 dB need the trained eyes at four phases only, and a rate after jitter and aperture depends
  only on the phases within the jitter kernel and half the aperture of it. Only those are evaluated
  (``trained_rates`` in model/margin.py), in about 1 s instead of 10 s, with every field of the result the same
  to the last bit on the tables of tt, ss, both with wire = 2, and two others.

Each figure of the bench at tt and ss, with and without doubled wires, came out as before, with these
exceptions in the sixth digit: at tt the margin went from 0.321218 to 0.321221 UI, at ss from 0.2842 to
0.284203 UI and at ss with wire = 2 from 0.223587 to 0.223586 UI, through the pulse responses, and its terms, the
pulse figures and dcd_ps moved in their last digit, and delay_least_step_ps at ss from 1.57266 to 1.57202 ps. Every trained code, slip, trim, threshold and flag, every training time and the
errors over 13 dB are the same. In the training over 13 dB at tt, one error count of one coarse-scan read moved
from 17 to 16, at a point that fails either way.

These were tried and not taken:

- Without breakpoints: the DRAM strobe, or the strobe and the eight code bits, written as B-sources of the same
  corners. The delay table deck took 161.1 and 158.8 CPU s against 175.2 s, with 9,455 and 9,195 time points
  against 10,441, but its delays came 0.15 and 0.25 ps later, further from the finer run. Trained on it, the
  margin at tt was 0.3349 UI, outside the span between the table now and the finer table.
- Fewer table codes. Every sixteenth code, with the seven boundary codes and code 255 (24 codes), cut the deck's
  time points by 36 %. Linear interpolation between them misses the alternation of the even and odd taps by up to
  0.38 ps at tt and 0.86 ps at tt with wire = 2. At tt the training and margin stayed within the span, but at ss
  the trained delay codes became 18 and 18 and VREF 29, with a margin of 0.2976 UI. Every 32nd code (16 codes)
  gave a margin of 0.3373 UI at tt.
- A hold of 1.5 periods a code cut the time points by 22 %. At tt it trained as now (margin 0.3200 UI), but at ss
  edges fell into the wrong code's window (errors up to 89 ps), and at ss with wire = 2 a window held no falling
  edge.
- With the slicer's operating point held, a clock edge at 30 ps and a 170 ps transient saved only 4 % more
  (27.1 against 28.3 CPU s). The VREF sweep with ``.nodeset`` still took gmin stepping at every code and saved
  nothing.
- In the margin, skipping the normal distribution's arguments below -38, where it is exactly zero, saved 5 %.
- The trainings were left as they are. Their Python is mostly the phy model's gated decisions and cocotb's
  conversions of logic values, and tb/logic is the logic bench's too.

.. list-table:: Delay table against a 3-period, 2 ps run, and the model trained on it
   :header-rows: 1

   * - Corner and table
     - Error, mean / rms / max
     - Trained delay codes
     - Margin
     - Errors over 13 dB
   * - tt, 3 periods, 2 ps
     - reference
     - 73, 72
     - 0.3078 UI
     - 9935
   * - tt, 40 codes, 2 periods, 3 ps (now)
     - +1.36 / 1.47 / 2.32 ps
     - 72, 72
     - 0.3212 UI
     - 9827
   * - tt, without breakpoints
     - +1.61 / 1.73 / 2.76 ps
     - 72, 73
     - 0.3349 UI
     - 9832
   * - tt, 24 codes
     - +1.41 / 1.52 / 2.43 ps
     - 72, 72
     - 0.3200 UI
     - 9827
   * - tt, 16 codes
     - +1.45 / 1.55 / 2.44 ps
     - 72, 73
     - 0.3373 UI
     - 9827
   * - tt, 1.5 periods
     - +1.26 / 1.43 / 2.52 ps
     - 72, 72
     - 0.3200 UI
     - 9846
   * - ss, 3 periods, 2 ps
     - reference
     - 19, 17
     - 0.2769 UI
     - 15248
   * - ss, now
     - +1.05 / 1.16 / 2.09 ps
     - 18, 17
     - 0.2842 UI
     - 15283
   * - ss, 24 codes
     - +1.28 / 1.41 / 2.55 ps
     - 18, 18
     - 0.2976 UI
     - 15310
   * - ss with wire = 2, 3 periods, 2 ps
     - reference
     - 27, 26
     - 0.2878 UI
     - 4194
   * - ss with wire = 2, now
     - +0.27 / 2.17 / 10.01 ps
     - 26, 27
     - 0.2236 UI
     - 4174
   * - ss with wire = 2, 24 codes
     - +0.48 / 1.97 / 9.99 ps
     - 27, 26
     - 0.2836 UI
     - 4099

Note that at ss with wire = 2 the two-period table sits up to 10 ps early at codes 16, 80, 160 and 224, on the
first edges after a code change, where the line's slow interpolator edge has not settled. Trained on the finer
table the margin there is 0.2878 UI instead of 0.2236 UI, so the stretch row timing_margin_wire2x reads low by
about 0.06 UI. The model's margin moves by 0.01 to 0.02 UI for a table change of a few tenths of a picosecond,
because the trained code moves by one.

The whole bench at tt (with its run at wire = 2) was run on 2026-12-22 from a copy of e32d374 and from the
first of these changes, side by side, each pinned to one core under a load of about 15 on 8 cores. It took 443.3
instead of 516.7 CPU s at tt (14 % less) and 431.2 instead of 484.2 s with wire = 2. The errors over 13 dB save
about 9 s more a corner. Scaled to the CI run of 04dab43, that is about 350 CPU s or 22 units at tt against the
15 units of the budget, which are not met. At ff the bench gave the figures of the CI run of 9c5afe2 (margin
0.374 UI, codes 7 / 8, training 31.184 us, 12219 errors over 13 dB). The lane bench measures its tables with the
same code, so its tables and training move exactly as the model bench's do.

What is left is mostly the delay table (about 170 CPU s at tt on merged units) and the trainings (about 60 s).
The delay table's own numerical error already moves the margin by 0.01 to 0.06 UI, so a cheaper table first needs
a margin that is steadier against it (margin_peak_phase) or a table that settles better, and the model's budget
needs a table measured a different way, for example from the line's tap delays, checked against the finer run.

Strobe lines in the model
~~~~~~~~~~~~~~~~~~~~~~~~~

The model took both bytes' strobe delay from one nominal table, so the delay line's mismatch (design review P1
and Q4) reached neither the training nor the margin. Each byte now has its own line (``model/line.py``), drawn
with a fixed seed. Each step carries an error, larger across the 31 coarse boundaries than within a span, and the
errors add up into a delay error on both edges. Rise against fall adds up over the coarse stages passed and goes
on the falling edge beside the receiver's own duty-cycle error. The model bench's trainings run on these lines
and the margin is taken on them at the trained codes. The lane bench's training keeps the nominal table, because
its transistor decks have the nominal line.

A draw is refused when a step of its errors on the table's mean step leaves the rdqs rows (0 to 6 ps). The short
table's own shape is left out of that check, because at ss with doubled wires it steps from +6.2 to -8.9 ps
between codes (model bench in the ``.ci/run`` of 04dab43), which the delay bench's settled edges do not show.
The spreads are placeholders until the sampled line has been measured (pending row line_spread_sampled). P1's
2 ps at a boundary is refused at every corner, for example a 6.03 ps step from code 135 at tt and -3.45 ps from
code 63 at ff, so the boundary spread is 0.3 ps. Rise against fall follows Q4, about 5.3 ps rms at code 255.

.. list-table:: Model bench before and after the drawn lines (signoff sim model on 2026-12-22 from a copy of 233d95b
   and from 6b122d7, one core each; the ss and ff runs before are the model bench's in the .ci/run of 233d95b)
   :header-rows: 1

   * - Run
     - Margin, UI
     - dcd_ui
     - centring_ui
     - Trained delay codes
     - Line's rise against fall there, ps
   * - tt, before
     - 0.3503
     - 0.0020
     - 0.0012
     - 72, 73
     -
   * - tt, after
     - 0.3210
     - 0.0225
     - 0.0100
     - 74, 71
     - -4.72, +0.39
   * - tt with wire = 2, before
     - 0.3317
     - 0.0229
     - 0
     - 36, 37
     -
   * - tt with wire = 2, after
     - 0.2887
     - 0.0201
     - 0.0445
     - 37, 36
     - -2.90, -0.50
   * - ss, before (.ci/run)
     - 0.3104
     - 0.0123
     - 0.0260
     - 18, 18
     -
   * - ss, after
     - 0.2893
     - 0.0094
     - 0.0499
     - 19, 17
     - -3.50, +0.03
   * - ss with wire = 2, after
     - 0.2821
     - 0.0178
     - 0.0638
     - 27, 27
     - -2.91, -1.14
   * - ff, before (.ci/run)
     - 0.3326
     - 0.0042
     - 0.0469
     - 43, 41
     -
   * - ff, after
     - 0.3471
     - 0.0136
     - 0.0219
     - 45, 43
     - -4.24, +0.46
   * - ff with wire = 2, after
     - 0.3270
     - 0.0183
     - 0.0374
     - 19, 18
     - -3.50, -0.16

The one-bit, skew and aperture terms did not move at any corner. Byte 0's line has 3.5 to 4.7 ps of rise against
fall at its trained code, falling early. The duty-cycle term rose at tt and ff, and fell at ss, where the table's
own rise against fall (about 5.7 ps, falling late) and byte 0's line partly cancel. The strobe receiver's
duty-cycle trim is to take the line's part out at the trained code (later work), and the model has no such trim
yet, so that term carries the line's whole spread.

The centring term moved both ways, up at tt and ss and down at ff (0.047 to 0.022 UI), so the margin fell by 0.029
and 0.021 UI at tt and ss and rose by 0.015 UI at ff. One code off the best costs twice a step, 0.04 UI at tt with
doubled wires. To see where the codes came from, we trained on the tt tables with one byte's drawn line and the
other byte nominal (tb/logic/train.py, about 15 CPU s each, from a scratch copy of 91d48a3):

- Byte 0's line alone gave codes 74, 72. Code 74 on byte 0's line sits within 0.01 ps of code 72 on the table
  (the line is 4.68 ps early there), so the training followed that line exactly.
- Byte 1's line alone gave 72, 73, the codes before.
- Both lines gave 74, 71.

So byte 1 moved although its own line moved nothing. Both bytes' reads draw their noise from one generator in
``model/phy.py``, so a changed scan on byte 0 most likely gives byte 1 other noise. That is the training's own
scatter of a code or two, which a table change of a few tenths of a picosecond already shows (above). The bench's cost did not change
(316.2 against 335.3 CPU s at tt on the same core).

Lane bench
~~~~~~~~~~

- Every corner of a PWL or PULSE source is a breakpoint, and ngspice restarts after each one at a tenth of the
  step and at first order. A read deck holds 1097 corners (about five a UI, most of them on the bench's four
  phase clocks, and 216 less than 1 ps from the next), and its record had 17646 time points where the 3 ps cap alone
  gives 11563. Written as B-sources of time with the same corners, which set no breakpoints, read1 fell from 1099
  to 820 CPU s at tt, side by side, and the first burst of read0 stayed within 0.12 mV, 0.0054 UI and 0.35 % of
  the original sources at 1 ps, with the same bits decided. In the CI run of commit f2a11aa the lane passed at tt
  and ss with them, but at ff both read decks stopped at 4.667 ns with a time step too small at the phase clock
  ck180, which the B-sources had left without a breakpoint near its edge. The decks keep their PWL and PULSE
  sources, which pass at every corner. The phase clocks hold most of the corners, so keeping only them as PULSE
  sources would give back most of the saving.
- The last rck edge of a burst comes 0.23 ns after its gate closes at tt, so the read decks end 1 ns after the last
  burst's slot instead of 2.5 ns (4.3 % of the read deck's time points). Each burst's decoding and energy window
  ends 1 ns after its gate closes, which lowers read_pj by 4.8 %, the idle tail's static current.
- The lead-in and the gap are unchanged. The gate is low for 3.44 ns before the first burst and 4.22 ns between
  bursts, against a late reset of 2.0 ns at tt and 2.7 ns at ss, and the logic's read_gap rule asks for 4 ns.
- A write deck at a 4 ps step saved about 40 CPU s with 0 errors and an eye 0.58 mV below 3 ps. It was not
  checked against a 1 ps run and was not taken.

So the lane's read and write decks cost about what they did, less the tail, and the lane's budget is not met
(signoff/pending).

Lane bench, one burst a deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each 128-bit read deck ran about 28 minutes as one ngspice process in the release run of 846a036, so the lane was
the sign-off's longest chain. About 40 % of a read deck was lead-in, gap and tail, so splitting the decks as they
were would have raised the CPU. The lead-in was cut first, and the decks were split after it.

- The 26 UI lead-in waited for two things: the gate serialiser's power-up high output to clear, and the retimer's
  late reset to charge again once the gate fell. The strobe idles through it, so nothing else moves. Each read deck
  now solves its operating point with the gate serialiser's flops and latches held at zero and the late reset held
  charged (``gate_at_rest`` in tb/lane.py), so the gate is low and the divider held reset from the start. The lead-in
  is 10 UI, which lets the serialiser run one whole word of zeros before the gate opens, and the deck refuses a
  timeline that gives it less.
- Four read decks of one gated burst each run side by side, with the same 256 bits in the same order, so no gap
  between gated reads is simulated. blk_retimer still checks every nibble of two gated bursts in order, and the
  logic bench the sequencer's gap between gated reads.
- The four phase clocks held most of a read deck's PWL and PULSE corners (four a UI), and every corner is a
  breakpoint after which ngspice restarts at a short step. They are now free-running sines pulled square through
  tanh, with 16 ps 10-90 % edges that cross mid-rail where the PULSE edges did, so they have real edges and no
  corner. The earlier B-sources with linear corners had stopped the ff decks with a time step too small at ck180.
  The DRAM's data and strobe keep their PWL sources.
- The lane's decks solve the cells with each run of identical units merged (``merged_units`` in tb/spice.py, as the
  ZQ table deck does): the legs' four switch devices and the ODT's six legs. ngspice 45 does not pass an
  instance's own ``m`` on to the kit's OSDI devices (the ODT as one leg of m = 6 drew 2.738 mA at VDDQ/2 against
  5.508 mA), so a run of equal instances becomes one instance of a copy of the leg with every element multiplied,
  which draws 5.508 mA as the six legs do. The mismatch bench keeps every unit.
- The lane trains once. The trainings over 13 dB and with the ZQ comparator's largest offsets, and the margin,
  are the model bench's figures, and no row of the lane reads them.

Each step was checked at tt on the same tables and trained codes, with the decks run by hand side by side under a
load of about 10 on 8 cores.

.. list-table:: Read decks at tt, bursts 0 and 1
   :header-rows: 1

   * - Deck
     - CPU s
     - Time points
     - Against the two-burst deck
   * - two bursts, 26 UI lead-in, PULSE clocks (before)
     - 710
     - 16,944
     - reference
   * - one burst each, 10 UI from rest, PULSE clocks (burst 0)
     - 332
     - 7,398
     - every decision instant within 0.0002 ps and every pad sample within 0.0001 mV, so the deck starts from the
       state that the lead-in reached
   * - one burst each, smooth clocks (bursts 0 and 1)
     - 281 and 290
     - 5,509 and 5,536
     - decision instants within 0.21 ps and pad at every decision within 0.08 mV (the time-step grid moves
       without the clocks' breakpoints), eye 74.34 mV against 74.26 mV, energy 0.27 % lower
   * - the same on merged units (burst 0)
     - 262
     - 5,511
     - within 0.001 mV and 0.02 ps of the unmerged deck

The write deck with the smooth clocks gave 0 errors in 128 bits and an eye of 34.35 mV against 34.32 mV, and
34.42 mV on merged units. The serialiser latency in the model's table moved from 518.39 to 517.82 ps at tt. The
lane at tt trained exactly as the model bench had before the change (every field of the training record equal).

In the ``.ci/run`` of 04dab43 the lane took 1487, 1347 and 1464 CPU s at tt, ss and ff, which is 92.5, 83.8 and
91.0 units of blk_slicer's CPU at tt in that run, against 108 to 110 units in the release run of 846a036, so the
lane's 80 units are not met (signoff/pending). About 360 s a corner is its own tables and training, half of it the
delay table deck, and each read deck takes about 255 s. The run was CPU-bound at a load of about 30 on 8 cores, so
the lane's chain took 28.2 minutes, of which 18.2 for a read deck that takes about 4.5 minutes alone.

The write tap's second ``ser4`` and predriver took the two write decks at tt from 49.7 and 50.2 CPU s to 79.8
and 65.2 s in paired runs on 2026-12-22, about 45 s (3 units) a corner. The whole lane at tt took 1,795 CPU s on
2026-12-22 against 1,495 s in the release run of 8d6e9e2, with its six decks sharing two cores, so most of the
difference is the load of that run rather than the tap.

Delay bench
~~~~~~~~~~~

Nearly all of the delay bench's cost is device evaluation in the line and the receiver, about 800 BSIM-CMG instances
at about four Newton iterations a 3 ps step, so the cost follows the simulated time. The channel, pads and ODT cost
little per step.

- One path deck now holds code 0 on the whole strobe path. It gives the delays at code 0, the delay of each coarse
  stage from the 33 taps, and one steady period of the strobe at both pads. The other codes are placed from code 0
  moved along the measured chain, within 1 ps of the measured delay at code 255 at tt and at ss with doubled wires.
  Every deck's length follows what the bench measures, so it now runs at ss with wire = 2, where the calibration
  decks used to stop because their length was set for wire = 1.
- The measurement decks drive the receiver with that period as 12 harmonics behind 20 ohm and hold no channel,
  pads or ODT. The harmonics stay within 0.06 mV of the pads. The strobe is steady from the start, so the lead-in
  is 3 periods instead of 7, and code 0 agrees with the path deck within 0.08 ps at tt and 0.10 ps at ss with
  doubled wires.
- Without breakpoints ngspice's 3 ps grid ran free of the strobe's edges. Against a 1 ps run of codes 0 to 17 at
  tt, the steps at the tap boundaries moved by up to 0.28 ps and the duty-cycle error by 0.3 ps, where the old deck
  stayed within 0.09 ps and 0.10 ps. The decks now carry the DRAM strobe's PWL corners on a node of their own and
  stay within 0.10 ps and 0.12 ps.
- Holding a code 1.5 periods, on a falling and a rising edge in turn, cut the simulated time by a quarter but moved
  the delays by up to 0.5 ps at tt in a pattern that alternated from code to code. Moving the code change to 78,
  110 or 150 ps after the last measured edge did not help. A tap step held 2.5 periods moved its rising edge by
  0.16 ps. The holds stay at 2, 3 and 4 periods.
- The decks now solve each run of identical parallel units as one device (merged_units), which leaves the delay
  line at 704 devices of its 860. With the even and odd tap muxes the bench took 1120 CPU s at tt against
  1123 CPU s for the line before, both on 2026-12-22 on the same machine under the same load.

.. list-table:: Delay bench before (CI run of 2026-12-20) and after (this machine, shared load)
   :header-rows: 1

   * - Corner
     - Step, ps
     - Min step, ps
     - Range, ps
     - DCD, ps
     - Edge, ps
     - CPU s
   * - tt before / after
     - 3.15 / 3.147
     - 1.58 / 1.582
     - 607 / 606.7
     - 5.20 / 5.219
     - 28.0 / 27.96
     - 1,713 / 1,787
   * - ss before / after
     - 4.56 / 4.561
     - 0.81 / 0.807
     - 868 / 867.8
     - 5.02 / 4.927
     - 37.5 / 37.49
     - 1,620 / 1,669
   * - ff before / after
     - 2.33 / 2.330
     - 0.66 / 0.692
     - 458 / 458.0
     - 3.11 / 3.084
     - 23.7 / 23.67
     - 1,806 / 1,543
   * - ss, wire = 2
     - 5.818
     - 1.638
     - 1194.5
     - 9.228
     - 42.65
     - 1,294

The bench now simulates 185 ns a corner instead of 196 ns, with the same iterations per strobe period, so it costs
about 6 % less, and the 800 s budget is not met (signoff/pending). A shorter hold or a 4 ps step would move the
steps by more than the finer runs allow.

A second round (2026-12-22, this machine under a load of 10 to 20 on 8 cores, every run on two or fewer cores)
started from ngspice's own statistics (``rusage all``) on a measurement deck of codes 0 to 17 at tt: 4,980 time
points for 13.0 ns, 119.5 a strobe period where the 3 ps cap alone gives 104, 3.9 Newton iterations a point and
91 % of the analysis time in the matrix load. The extra points are the restarts after the strobe grid's four PWL
corners a period and the two corners of every code change, and the rest of the cost is the hold. A new plan was
tried on that, and the bench keeps its plan of before, for the reasons below the table.

- Each code is measured on two DRAM edges in a row, and the next code follows 100 ps after the later edge has
  crossed the interpolator, so codes alternate between ending on a rising and a falling edge. The first edge after
  a change is never measured. Within a tap the second edge (about 210 ps after the change) agreed within 0.01 ps
  with an edge held two periods at tt, so the plan gave a code 1.5 periods instead of 2. A tap step waits for an edge
  500 ps after its change and a group step 950 ps, because at ss with doubled wires the third edge after a tap step
  is still out by up to 1.9 ps. Its decks simulated about 78 % of the time.
- The code bits that change were B-sources with tanh edges as steep as the 20 ps ramps, so they set no breakpoints
  (2.5 % fewer points a period, the same delays within 0.004 ps on codes 0 to 17 at tt).
- At a 1 ps step, codes 72 to 80 at tt gave the same delays within 0.006 ps with both plans. At 3 ps the falling
  edges of some taps moved by up to 0.13 ps against the bench before, because its PWL code corners restart the
  step while those edges are in flight, and against the 1 ps run the steps of the new deck are out by 0.058 ps at
  most where the old deck's are out by 0.147 ps.

.. list-table:: Delay bench before (HEAD e32d374) and after (3e6bbf9), 3 ps, 2026-12-22
   :header-rows: 1

   * - Corner
     - Step, ps
     - Min step, ps
     - Range, ps
     - DCD, ps
     - Largest move of a delay
   * - tt (after with group settle 700 ps)
     - 3.147 / 3.034
     - 1.582 / 1.633
     - 606.70 / 606.81
     - 5.219 / 5.208
     - 0.20 ps (rising, tap steps 200, 208, 248)
   * - ss
     - 4.561 / 4.534
     - 0.807 / 0.792
     - 867.85 / 867.90
     - 4.927 / 4.724
     - 0.35 ps (rising, tap step 184)
   * - ss, wire = 2
     - 5.818 / 5.834
     - 1.638 / 1.547
     - 1194.47 / 1194.48
     - 9.228 / 9.228
     - 0.17 ps (code 192, where the bench before disagrees with its own lead-in by 0.26 ps)

Deck 1 (codes 64 to 128) at tt, before and after side by side on one core, took 392.5 and 318.0 CPU s (0.81). So
the bench would come to about 61 units against 41, and it still moves the step at tt, the DCD at ss and single
delays at tap steps by more than 0.1 ps at 3 ps. The ss moves have not been run at 1 ps, so this change is not
ready to be taken. These were tried and not taken:

- A step of a whole fraction of the period (105 or 106 points a period) with no grid and no breakpoints took
  12 % fewer points than the grid, and its steps and duty-cycle error were as close to a 1 ps run as the grid's,
  but every delay moved by 0.18 to 0.29 ps against the bench before.
- One period a code needs the change to miss both neighbouring edges. At tt an edge that crossed 60 ps before the
  change moved by 0.1 ps, and at ss the edge 78 to 94 ps after it is out by up to 0.33 ps, so it is not possible.
- ``reltol=3e-3`` saved 2 % of the iterations.
- Copies of the line in one deck were not run: the load is 91 % of the time and follows the number of devices,
  so K copies cost K times a point for 1/K of the time. Fewer decks save 3 to 5 % but drop the overlap checks at
  the group steps. Driving the line from a replica of rx_clk would remove the receiver, 8 % of the devices, and was
  not tried.

Even at 1.5 periods a code and without the grid the bench would take about 0.6 of its cost, about 45 units.

Mismatch bench
~~~~~~~~~~~~~~

Most of the mismatch bench's time went into operating points. Every step of a slicer search reset the deck and
found its operating point again by gmin stepping, and every decision of the ZQ search did the same from the end
of the previous transient. Each took about as long as the transient after it.

- Each slicer deck now finds its operating point once in a short deck of its own, and the search deck holds every
  node there with ``.nodeset``, so Newton converges directly at every step. A deck of 8 slicers took 13.5 CPU s
  instead of 24.2 s in a paired run at tt.
- The ZQ search works the same way. A first deck finds the nominal pull-down code and the operating point, and
  each decision runs 360 ps at a 4 ps cap instead of 450 ps at 2 ps. The cap and the shorter run cut a ZQ deck
  from 52.5 to 39.7 CPU s, and the start deck halved the rest (37.9 against 19.6 CPU s).
- The bench trims 40 slicers (lanes 0 to 9), the count that the offset_samples row asks for, instead of 48.
  Lanes 10 and 11 had no worse slicer (-2.61 mV at most).

At tt every slicer of lanes 0 to 9 kept its trim code and 23 of the 40 kept their residual. The other 17 moved by
up to 0.63 mV, and the worst is now slicer 37 at -3.07 mV (-2.45 mV before), with slicer 21 at -2.66 mV (-2.88 mV).
The operating points with and without ``.nodeset`` agree within 2 uV on every node, but a search repeats only to
about one step of its bisection, so these moves are the search's own spread. One ZQ sample ended its search one
step (0.5 mV) lower. The receivers' figures did not move.

.. list-table:: Mismatch bench, this machine, shared load
   :header-rows: 1

   * - Run
     - CPU s
     - Wall
     - offset_mv / samples
     - dcd_ps
     - zq_offset_mv
   * - tt, before
     - 1436
     - 12.1 min
     - 2.88 / 48
     - 56.51
     - 2.003
   * - tt, after
     - 883
     - 7.6 min
     - 3.07 / 40
     - 56.51
     - 2.001
   * - ss, after
     - 941
     - 8.1 min
     - 3.48 / 40
     - 82.67
     - 2.584
   * - ff, after
     - 941
     - 7.9 min
     - 3.43 / 40
     - 47.73
     - 1.959

At tt the receivers' duty-cycle decks still take about 280 CPU s, the slicer table 230 s, the receiver threshold
ramps 150 s, the ZQ decks 90 s, the nominal strobe line 42 s and the residual searches 36 s. These were tried and
not taken:

- A 2 ps cap on the slicer decks moved 5 of 8 trips by one to four steps (0.8 to 3.1 mV).
- Reading the slicer 100 ps after the clock edge instead of 140 ps saved a quarter of each transient and changed
  nothing at tt, but at ss q and qb settled up to 103 ps after the edge near the trip, and 10 of 40 residuals and
  2 trim codes moved.
- Source stepping instead of gmin stepping (``gminsteps=0``) saved 20 % of a slicer deck, less than ``.nodeset``.
- The duty-cycle decks at 4 ps and 5 ps caps saved 20 % and 28 % but moved a receiver's error by up to 0.76 ps and
  0.69 ps from a 1 ps run, against 0.45 ps at 3 ps.
- A ramp twice as fast in the receiver threshold decks saved 30 % but moved the thresholds by 0.3 to 0.65 mV,
  because the mean of the two crossings cancels the receiver's delay only when its rising and falling delays are
  equal.
- Receiver threshold decks of 6 instead of 12 receivers saved 5 %.

A second round on 2026-12-22 (load 10 to 20 on 8 cores, each run on two cores at most) took these:

- The ODT has no sampled device, so the duty-cycle and line decks solve its six legs as one multiplied copy
  (merged units). The threshold ramps keep their 0.1 mV/ps slope, turn at 0.12 V and start at 0.5 ns, and the
  receivers' trim and enable inputs are tied to their rails instead of through 1 kohm.
- The slicer decks read the decision 36 ps after q and qb settle near the trip, which is 130 ps after the edge at
  tt, 110 ps at ff and 140 ps at ss.
- At ff the receiver threshold decks start at a 4 ps cap (they started at 5 ps and five of eight ran again at
  3 ps). Their thresholds stay within 0.03 mV of 3 ps runs.

The bench took 598 instead of 857 CPU s at tt and 699 instead of 911 s at ff, in runs of the bench before and
after made one after the other (the before runs under the lighter load, so the saving reads low). Every trim code,
slicer trip and ZQ decision was the same, the receivers' thresholds moved by 0.0003 mV at most, and the figures
were offset_residual 3.07365 and 3.42665 mV at tt and ff in both, and rdqs_dcd_mismatch 56.9351 against 56.935 ps
at tt and 48.01 against 48.0099 ps at ff. Ramps of 85 mV each side of the analytic trim curve, which would halve
each threshold deck, were written and not run through the bench, so they were not taken. The ZQ search deck's
clock edge at 20 ps instead of 100 ps gave the same decisions at tt, but at ff two samples ended one search step
apart (one of them -0.134 against -0.396 mV) for about 9 CPU s, so the edge stays at 100 ps. In a paired run on
one core each, at tt with blk_slicer at about 19.3 s, the bench took 619 against 830 CPU s (about 32 against 43
units), and at ff 806 against 1105 s. These changes were first run at ss in the release run.

Sampled delay line
~~~~~~~~~~~~~~~~~~

The sampled line costs about 3 CPU s for each code held two periods at ss, because all 730 devices of the
flattened line are solved at every time point and the chain carries an edge at every moment. Ten samples over
the 126 codes (holds of two, three and four periods) took 4,367 CPU s in the bench at ss on 2026-12-22, with
seven decks sharing three cores, and one sample alone took 375 s with the same figures. Where blk_slicer takes
16.6 s that is 226 to 263 units against the 25 of the architecture's Budgets table. These were measured on one
sample over its first 16 or 34 codes:

- A 4 ps cap saved 11 % and moved the steps by 0.15 ps against a 1.5 ps run (3 ps: 0.07 ps), and a 6 ps cap
  saved half and moved them by up to 0.23 ps, so the cap stays at 3 ps.
- A code held one period less is not settled. After a step to the next tap the first rising edge that crosses
  ck 340 to 420 ps after the change is out by 0.14 to 0.72 ps, and the edges from about 500 ps on are within
  0.01 ps of those four periods later. After a step within a tap, the edges from 330 ps on are settled.
- The deck spends 92 % of its time loading the devices, at 3.6 Newton iterations a time point and every step
  at the cap. ``reltol=3e-3``, ``reltol=1e-2`` and ``vntol=1e-5`` took 53.6, 51.1 and 51.3 CPU s on a 16-code deck
  against 54.3 s, under a load that was not the same, so none was taken.
- Both codes of each boundary alone (62 codes) would take about 205 s a sample, still five times the budget.

The architecture's 25 units do not hold this line over these codes, and the figure stands in signoff/pending
(sampled_line_cpu). Two more arrangements were tried on 2026-12-22. Dealing the 63 pairs out in turn, so that
each sample steps through every tenth pair over the whole range, took 452 CPU s for ten samples on the line
before, but on the redesigned line sample 0 lost a falling edge in its window at code 163 after a jump from 88,
because after a jump across many taps the line passes unsettled edges for up to a chain's length. Each sample now
walks up its own run of six or seven pairs in moves of at most three codes, and the samples together hold each
pair once: 627 CPU s for ten samples on the redesigned line (878 devices), about 38 units. The holds and the cap were chosen on the line as it stands, so a redesigned line needs the
same two checks, which ``tb/sweep.py line-samples --corners ss --samples 1 --codes mismatch`` runs with
``--extra 2`` and with ``--step-ps 1.5`` beside a run without them.

Block benches
~~~~~~~~~~~~~

The block benches took about 1,770 CPU s together at tt in the baseline (blk_zq_cal 754, r2_capture 414,
blk_retimer 278, blk_dly_line 146), run one after another beside the other baselines. Each deck was rerun by hand
from its written copy, old and new side by side:

.. list-table::
   :header-rows: 1

   * - Deck
     - Change
     - CPU s, old / new (side by side)
     - Against the finer run
   * - r2_capture
     - 3 ps step (was 1 ps) and KLU
     - 500 (2 ps) / 376
     - same bits, setup and hold (84.4 / 87.2 ps); decide_ps within 0.12 ps
   * - r2_capture
     - 4 ps step
     - 288 (3 ps) / 246
     - same bits, setup and hold; decide_ps 0.77 ps off, not taken
   * - r2_capture
     - 5 ps step
     - 288 (3 ps) / 152
     - nominal run aborted, margins read 110 ps, not taken
   * - blk_retimer
     - 3 ps step in both runs (was 1 ps)
     - 442 / 244
     - every figure within 0.13 ps, setup and hold within 0.01 ps
   * - blk_rdqs_rx
     - 1 ps step (was 0.5 ps)
     - 52.5 / 26.3
     - every figure within 0.05 ps
   * - blk_dly_line
     - 3 ps step (was 2 ps)
     - 169 / 124
     - steps and rise and fall delay within 0.09 ps, range 607.0 against 605.0 ps
   * - blk_zq_cal
     - the deck whole on merged units (tb/zq.py --block)
     - 736 / 70
     - every figure the same (offset 0.014813 against 0.014809 mV, every code, delay 91.08 against 91.22 ps)

KLU alone did not change blk_retimer's cost, and a 2 ps cap on its burst run saved nothing, because its eight
bisection runs set the cost. A larger step in the ZQ resolution runs (8 ps and 20 ps) stopped with a time step too
small. The block decks now print their CPU seconds (ngspice prints none in batch mode, so tb/blocks/cpu_seconds.py
reads them from /proc).

In the ``.ci/run`` of 04dab43 the block benches that the sign-off runs took 394, 372 and 392 CPU s at tt, ss
and ff, about 24 units of blk_slicer's CPU at tt against the architecture's 15, and r2_capture (about 200 s a
corner) and blk_retimer (about 145 s) were most of it. We profiled both decks at tt with ``rusage`` after every
transient, on hand-run copies of their sign-off runs (2026-12-22, load 13 to 19 on 8 cores):

- r2_capture runs seven transients of 4.3 ns at its 3 ps cap, the nominal run and six margin steps. The cap alone
  gives 1,433 time points. The nominal run took 1,664 points and 5,721 Newton iterations, and each margin run
  1,932 to 2,103 points and 6,984 to 7,325 iterations, because the early and late strobes' PULSE corners no
  longer fall on the slicers' and every corner is a breakpoint.
- blk_retimer's burst run took 4,232 points and 12,440 iterations over 11.2 ns (3,733 from the cap alone), and
  each of its eight setup and hold runs 737 to 753 points over 1.75 ns, so the search was 55 % of the deck. The
  gate was low for 5.08 ns between the bursts, about 1,700 points in which only the late reset moves.
- Neither deck rejected a time point. Both hold about 800 BSIM-CMG devices, each with two internal nodes (1,998
  equations in blk_retimer), and device evaluation took 88 % of the transient time. Each run also solves parts
  that do not change from run to run. In r2_capture the slicers and mux drive the retimers and carry their
  load, and in blk_retimer's search the retimer under test and the mux load the probes' strobe node, so they
  stay.

We took these changes:

- The gate is low for 4.02 ns between the bursts instead of 5.08 ns, which keeps the logic's read_gap of 4 ns,
  and the burst run is 10.14 ns long. The late reset still asserts before the second burst (2.70 ns after the
  gate falls at ss).
- The burst run carries the first step of the setup and hold search. Its probe skews are 20 and 0 ps, the middle
  of both ranges, instead of 40 and 0 ps, so seven search runs of 1.75 ns remain.
- The search runs take a 4 ps step (572 to 611 points and about 2,010 iterations each), which found the same
  setup and hold as 3 ps at tt, ss and ff. The burst run keeps 3 ps.
- r2_capture's margin runs take a 3.5 ps step and its nominal run keeps 3 ps for decide_ps. A margin run took
  1,747 to 1,932 points and 6,430 to 6,770 iterations at tt against 1,932 to 2,066 and 6,984 to 7,325 at 3 ps,
  7.4 % fewer iterations over the deck. The margins were the same as at 3 ps at tt, ss and ff.

Every run of both decks now passes only if it reached its end. A run that stops with a time step too small keeps
the measures of the run before it, which is how the 4 ps trials of r2_capture below read margins that were never
simulated (and the 5 ps run above read 110 ps). These were tried and not taken:

- All of r2_capture's sources as B-sources of time, with the PULSE and PWL corners rounded over 2 ps or 0.5 ps
  so that they set no breakpoints. The 3 ps grid then runs free of the slicers' decisions, and decide_ps read
  61.19 and 60.57 ps against 59.76 ps (59.69 ps at 1 ps). The rounded sources give 59.93 ps at 1 ps.
- Only the early and late strobes as rounded B-sources, which left the slicers' breakpoints in place. Every run
  took 1,664 points and a margin run about 6,180 iterations. At tt decide_ps stayed within 0.002 ps and both
  margins were the same, and so were they at ss with the margin runs at 4 ps. At ff the hold margin read
  67.5 ps against 64.69 ps (194 against 210 CPU s side by side). At 1 ps the rounded strobes pass at 67.5 ps
  where the PULSE strobes fail, and they pass at 70.31 ps where their own 3 ps run fails, so the rounding moves
  the margin and a free 3 ps grid does not reproduce its own finer run.
- r2_capture's margin runs at 4 ps with the nominal run at 3 ps. The margins were the same at tt and ss, but
  at ff two margin runs stopped at 0.80 ns with a time step too small at node ck, and the search read 115.3 and
  70.3 ps against 101.25 and 64.69 ps. With the rounded strobes it had taken 158 against 195 CPU s at tt.
- blk_retimer's burst run with a larger cap. At 10 ps it stopped with a time step too small at node ck within
  1.2 ns, with the default trtol, with trtol = 1 and with Gear integration. At 5 ps it took 2,785 points, but
  the reset release read 25.43 ps and the latency 830.44 ps against 25.18 and 830.04 ps at 1 ps (25.36 and
  830.17 ps at 3 ps). trtol = 1 at 5 ps took 2,579 points and read 25.84 and 830.44 ps.

.. list-table:: blk_retimer, the deck before and after run side by side at each corner (this machine, shared load)
   :header-rows: 1

   * - Corner
     - CPU s
     - Setup / hold, ps
     - Reset assert, ns / release, ps
     - Mux delay / latency, ps
     - Energy, fJ/bit
   * - tt before / after
     - 148.5 / 116.6
     - 11.227 / -9.040, the same
     - 1.9959 / 25.360, the same
     - 20.892 / 830.172, 20.891 / 830.173
     - 3.4705 / 3.4704
   * - ss before / after
     - 148.7 / 123.6
     - 14.396 / -10.809, 14.392 / -10.809
     - 2.7000 / 35.162, 2.7000 / 35.129
     - 28.838 / 848.523, 28.837 / 848.524
     - 3.1543 / 3.1545
   * - ff before / after
     - 157.2 / 137.5
     - 9.024 / -7.774, 9.022 / -7.772
     - 1.4334 / 19.186, the same
     - 16.480 / 818.862, 16.479 / 818.862
     - 3.9257 / 3.9257

Every nibble was right in both bursts at every corner. Setup and hold stay on the same bisection step, and the
values move only by the 4 ps search's edge measure. The after runs were made before the end-of-run check, and the
committed decks gave the same figures at all three corners (r2_capture's exactly as before). At 1 ps the burst run of the new deck gives every figure
within 0.002 ps and 0.0003 % of the old deck's 1 ps run, so the shorter gap itself moves nothing at tt. At ss the
release after the second burst's shorter gap is 0.03 ps earlier, against the 0.18 ps that the 3 ps step itself
moves it at tt.

r2_capture, its old and new deck run side by side through the sign-off at each corner, took 251.7 / 252.3,
265.9 / 227.5 and 253.2 / 226.0 CPU s at tt, ss and ff with every figure the same, and 281.5 / 227.8 CPU s in a
second pair at tt run by hand, so the paired CPU varies by more than the 7 % that the iteration count gives.

blk_retimer is 12 to 22 % cheaper, and r2_capture about 7 %. blk_slicer took 15.96 CPU s at tt in this
session, so the block benches stay at about 22 to 23 units against 15 (signoff/pending). What is left is mostly
structural. blk_retimer's burst run solves its two probe retimers (61 % of its devices) for one search step, and
each search run solves the retimer under test and the mux, because all three share one strobe node. Probes on a
strobe driver of their own would save about half of the deck's device evaluations, but the load on that node
would have to be matched to keep setup and hold on their bisection steps. blk_retimer's 4.02 ns gap and each
search run's 500 ps lead-in run at the 3 or 4 ps cap with nothing to measure. r2_capture's seven runs need
their breakpoints and their 3 ps step, as the trials above show.

Logic size
----------

The first build came to 60,847 cells and 5,278 flops in the flow's own synthesis (``make synth`` at 6142048), six
times what the stock flow routes in a bench's time. We resized it in four rounds, each step counted with the
same synthesis of the whole logic, flat. From the fourth round on the synthesis maps to RVT cells only
(``ASAP7_USE_VT = RVT`` in flow/config.mk, 6589683), where the logic of a78a142 gives 25,089 cells:

.. list-table::
   :header-rows: 1

   * - Step
     - Cells
     - Flops
   * - before (6142048)
     - 60,847
     - 5,278
   * - 16:4 stage without its holding register (4149907)
     - 58,893
     - 5,086
   * - aligned-word checkers, whole-word FIFO reads, a 4-bit record a tap with one pick unit, one offset table,
       a one-hot trim pointer, no reset on storage (aa075ae)
     - 29,026
     - 4,556
   * - FIFO entries selected from one-hot rings, one pair-XOR stream for both PRBS orders, ones counted in
       groups, the PRBS word taken from the generator's state, read fields decoded from the step, the coarse
       scan on one row mask a byte, a count-down step timer (169cc69)
     - 25,529
     - 4,279
   * - the DFE record summed in its top field and shifted down a field a tap, with the taps realigned after a
       time-out; the checker's odd-ones count in six bits and its first six syndromes from the stored pairs
       (a78a142)
     - 24,869
     - 4,199
   * - RVT cells only from here on: the write nibbles, the thresholds and the PRBS sources' states held as their
       complement, and the sources' valid applied to the write stage's four nibble selects in place of every
       bit of the sixteen words (21140ae)
     - 24,402
     - 4,199

The training decisions did not move. On every round the logic bench's twelve earlier cases gave the same codes,
slips, taps and flags as at 6142048. On the fourth round all 38 cases of the logic bench passed on 21140ae with
every figure they print (codes, slips, taps, flags, read counts and training times) the same as on 4aa97b1,
whose logic is a78a142's with one more comment, and ``tb/logic/rtl_units.py`` printed the same 111 checks and
training figures. The model bench's trainings were rerun on the tables of tt, ss and ff saved from ``signoff
sim`` runs of 6142048 on 2026-12-21, after the first round and on a78a142 (not on the fourth round). The whole
trainings over the 10 dB and 13 dB channels give the same codes and flags at every corner, with the training 12
to 47 ns longer (the pick now steps through the lanes, and each read waits for the FIFOs' restart). The two
ZQ-only runs give the same driver and ZQ codes. Their slicer trims differ, because those runs stop in the middle
of the trim step and read it as it stands.

- A seeded PRBS-15 check would need a 15-bit reference a lane for the window's anchor, about 1.1k cells. The
  sequencer seeds only PRBS-7 reads (the bit-slip search), so seeded reads are PRBS-7 only and a seeded PRBS-15
  read always fails.
- Restarting the FIFOs at each read request added one to three core cycles a read, and the scan step of the
  no-strobe training then timed out. The FIFOs are now held in restart from the end of each window until the
  gate has been closed for two core cycles.
- The model bench's training trace stopped at the first TOGGLE_ON, because the checkers' counts have no reset
  and a command has no window. Commands are no longer recorded as reads.
- The mapper's result moves by 150 to 250 cells for edits of the same function. Merging two case items of the
  sequencer that clear the same registers gave 25,036 cells against 24,869, so they stay apart, and every figure
  above is of one committed source.
- A DFE time-out leaves the record's recorded taps in the top fields, so the sequencer shifts them down to their
  own fields during the time-out, abort and done cycles. The logic bench's dfe_timeout case runs the step's timer
  out after three taps and checks the fields (a copy without the realignment fails it).
- The fourth round's steps, RVT cells only: 25,089 cells with the library change alone (6589683); 24,642 with
  the write nibbles and the thresholds held as their complement (ca56941); 24,582 with the PRBS states too
  (c8d83c4); 24,402 with the write stage gating its selects (21140ae). The library's one reset flop
  (DFFASRHQNx1) has only an inverted output, so a reset flop that feeds a port costs an inverter a bit unless
  it holds the complement; that pays where the flop takes new logic every cycle, as the write nibbles and the
  thresholds do. With RVT cells only the flow's repair has no LVT cells either, which the first build's PRBS
  checkers needed at the slow corner (Layout of the logic); the flow has not been run on the resized logic.
- Measured in the flow's synthesis and not taken (against the tree they were tried on): the slicer trims held as
  their complement (24,743 against 24,582, and 24,610 against 24,402); the taps held as their complement (24,881
  against 24,582); the read-back register held as its complement (24,719 against 24,402), with the configuration
  registers too (24,595); the read-back's lane selects as a tree of two-way choices (24,844 against 24,582 and
  24,615 against 24,402, though proven equivalent and 87 cells smaller in dq_regs alone); the FIFOs' core side
  without its own reset, cleared by the restart that the burst engine's reset holds (24,772 against 24,582), and
  the burst request flops without reset as well (24,967); the sequencer taking each checker's count and a
  missed-anchor flag in place of its saturated errors (24,498 against 24,402). Each removed inverters or gates,
  and the mapper came out 96 to 385 cells larger elsewhere, so 24,402 may sit at the low end of the scatter.
- Tried on single modules only, all larger: the slicer trims without their redundant writes of code 32, or with
  their next codes written apart from the sequencer, held true or as the complement (10,294 to 10,451 cells in
  dq_train alone against 10,173); AND-OR lane selects in the read-back (2,640 against 1,908); the checker's
  counts as sums of single bits (291 and 298 a checker against 273); the thresholds in nine bits or with the
  partial products added in (1,668 and 2,100 against 1,655).
- Where the cells of 21140ae go: 3,566 inverters, about 1,000 after reset flops (384 on the slicer trims) and
  about 1,270 after adder cells, because the platform's adder map puts an inverter on both outputs of every
  HAxp5 and FAx1 (745 and 619, 542 of them in the checkers and 336 in the thresholds); and 1,546 BUFx2 from the
  mapper's buffering of wide fan-outs.
- Synthesis with RVT cells alone gave 29,192 cells against 29,026 with RVT and LVT, so the library choice does
  not move the count. Threshold tables with a lane select (900 to 1,400 cells more), a rewritten trim update (170
  to 200 more) and the gate sweep's registers without reset (65 more) were measured and not taken.
- The write tap's ``tx_post`` stream, registered on ``clk_tx`` from the next nibble, took the logic from 24,402
  to 24,901 cells and 4,199 to 4,265 flops (``make synth`` on 2026-12-22). Taking the stream from the nibble's
  own flops instead (one flop a lane for the previous bit 3, a mux after the flops) was 160 cells above the 16:4
  stage alone in a Yosys run with the flow's ABC area script, against 676 for the registered stream, yet the
  whole logic came to 25,138 cells, over the 25,000 of logic_cells. The registered stream was kept, which also
  gives ``tx_post`` the same clock to output as ``tx_nib``. In the stage alone the mapper builds the registered
  stream's 4:1 select apart from the nibble's, and in the whole logic its scatter of a few hundred cells
  outweighs that.
- With the next nibble computed once for ``tx_nib`` and ``tx_post`` (233d95b, 24,782 cells), the flow bench of
  the ``.ci/run`` of 233d95b missed setup at the slow corner by 8.5 ps, the only failed item of that run. The
  path ran from the core's one valid flop through the select's fan-out to every lane into a ``tx_post`` flop on
  the next transmit edge, 625 ps later, and the core clock's tree arrived 157 ps after the transmit clock's
  (275 against 118 ps). The word is loaded on the shared edge, so the 16:4 stage now takes the word's valid from
  the core's next-state logic on that edge into a transmit flop, and the core path gets four transmit cycles in
  the SDC. The selects then start from a transmit flop. The flow's synthesis counted 24,941 cells for the same
  logic (the mapper's result moved by 159 cells across the whole design, not in the stage), and a run of
  flow.py on four threads on 2026-12-22 met every flow row: setup +34.7 / +153.5 ps and hold +49.3 / +19.4 ps at
  slow / fast, transmit setup +215.6 ps at slow and hold +62.2 ps at fast, 0 violations. The worst setup path is
  now within the transmit clock (phase tracker to gate).

Layout of the logic
-------------------

- With RVT cells alone the PRBS checkers missed the 2500 ps core period at the slow corner by about 280 ps after
  repair. Each checker walks 16 conditional steps a core cycle (take a received bit, or compare and shift in the
  predicted one), and its error count follows that chain. Repair may now swap in LVT cells, which closed it.
  Counting the compare results with a population count instead of the chained increment did not shorten the
  path in the synthesised netlist (slow corner, no wires: -1069 ps against -949 ps before buffering), because the
  chain of conditional shifts is the longer part, so the RTL keeps the increment.
- Timed against the clock at the port, the write nibbles and the read gate lost the clk_tx tree's 240 ps at the
  slow corner and missed the half cycle to ser4 by 154 ps. Core and write ports were then timed against the mean
  clock arrival at the registers, with the port budgets taken after the tree is built. That hid the tree from
  ser4, whose phases carry none, so ser4 now captures a whole cycle after the launch (Serialiser and references)
  and the write ports are timed against the clock at the port again, with the tree charged to the path. Core
  ports stay on the mean arrival.
- The flow took 76 CPU minutes to the end of global routing on 60.8k cells, against 15 minutes in the plan, and
  its detailed routing ran past the bench's 40 minutes. The logic was resized (Logic size), and on 25,089 cells
  (6589683, RVT cells only, 45 % utilisation, density 0.60) the flow routed to 0 violations and met all five
  flow rows: setup +31.8 / +146.2 ps and hold +55.7 / +19.4 ps at slow / fast. It took 68.6 minutes on four
  threads, 13,761 CPU s and 9.2 GB, of which 45 minutes were detailed routing (violations after each pass: 6,477,
  877, 564, 34, 1, 1, 0) and 6.5 minutes global routing, most of that pin access.
- Repair with RVT cells alone closes the slow corner on the resized logic, so LVT cells are not used. The write
  stage's complement flops, with the valid signal folded into the nibble select, missed setup by 24 to 60 ps on
  the transmit clock after the tree, and repair closed them with a few resized gates and buffers. The read gate's
  flops still missed by 1.7 ps in the flow's own timing after global routing in the second run, where sign-off
  measures +23.1 ps at the slow corner. The flow's own timing (both corners in one session, parasitics estimated
  from global routing) is that much more pessimistic on this path, and the cause was not traced.
- The hold margin was checked against sign-off endpoint by endpoint. In the flow's own timing after global
  routing, the 589 endpoints within 40 ps of a hold miss at the fast corner were at most 8.0 ps more optimistic
  than the sign-off's timing of the routed design (8.3 ps over 530 endpoints in the second run). The 20 ps margin
  stays, and it buffers 23 to 48 paths, not every short path. Note that paths on the transmit clock differ by up
  to 28.7 ps (the 16:4 stage's flops and their reset release, 82 ps or more of slack), so a margin below 29 ps
  relies on those paths keeping their slack.
- A 100 um die at 0.50 density (38.5 %) gave the same first pass of detailed routing as the 45 % floorplan (2,581
  violations at 70 % of the pass against 2,578 at 60 %), and that run was stopped. One free site each side of
  every cell (CELL_PAD_IN_SITES) cut pin access from about 300 s to 14 s in global routing and from 291 s to 15 s
  in detailed routing, and the flow to 52.4 minutes and 9,853 CPU s. The first pass still takes 12.5 minutes and
  leaves about 6,300 violations, and the next three passes take another 24 minutes, so the flow misses its 30
  minutes (signoff/pending, ``flow_time``).
- The layout fault was chosen from those reports. Hold misses were no candidate: before repair the worst hold
  slack was -2.7 ps, and the flow's view is within 8.3 ps of sign-off near the margin, so a fault in hold repair
  would miss its row by a few ps at most. The detailed router capped at iteration 1 (two passes) left 873
  violations in a run of flow.py on bce5c10 with the patch, against 0 in the clean runs, while all four slacks
  still passed.
- The router's first pass with the platform's flat 0.25 adjustment left most of its violations on M2, 2,604 of them
  end-of-line keep-outs (design review, P10), because global routing had put most of the wire on M2 and M3. A
  design fastroute.tcl now keeps the platform's routing and clock layers and gives global routing less of the lower
  layers. We started from the best row of the Kit and tool notes (M2 0.8, M3 0.55, 0.2 above, at 09b2558), which
  left 4,729 violations after the first pass and then 305, 151 and 0, and tried one step further (M2 0.9, M3 0.7,
  at 70510af), which left 4,593, then 321, 135, 1, 1 and 0. Both met every flow row with the same cells. The second
  is kept because it took 110 CPU s less, although that is close to the spread between runs (datasheet, Layout of
  the logic). Its first pass still leaves 1,530 end-of-line keep-outs on M2 and 494 spacing violations on M1, and
  its first two passes take 11.3 of the 14.3 minutes of detailed routing.
- OpenROAD's detailed router runs its workers on libgomp, whose idle threads spin for a while before they sleep,
  so we tried the router with the passive wait policy (OMP_WAIT_POLICY=PASSIVE) on 2026-12-22. Two runs of the
  first pass alone (DETAILED_ROUTE_END_ITERATION=0, two threads, from the global route of the CI run of 9c5afe2)
  ran side by side under the same load: 1,328 user and 77 system CPU s with the default policy, 1,342 and 83 with
  the passive one. The spin is not where the CPU goes, so the flow keeps the default.
- check_setup had been printed and never read. The bench now fails on any item in its section of the timing report
  and on any line printed by read_sdc, where OpenSTA reports an exception whose objects are not found (check_setup
  does not list those). The wording in the parser's tests is what OpenSTA 3.1.0 printed for small netlists with an
  undefined clock, an output without a delay and a false path to a missing cell. On the logic both sections were
  empty, on the synthesis netlist at the slow and the fast corner and on both routed netlists, so no constraint was
  added.
