Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below has its failing
case, its severity, the fix that the design carries, and the test or run that covers it now. Coverage names a
signoff bench (run at tt, ss and ff unless it says otherwise) or a pytest file. "Not yet covered" means that no
test or run exercises the finding yet, and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With h1 = 0 and mixed offset signs the unrolled muxes form a ring or hide a slicer, so offset trim cannot
       see each slicer, and the slicers are unclocked during trim.
     - high
     - ``dfe_mux`` takes ``cal_sel``, which forces both pairs to their high or both to their low slicers and
       breaks the loop; each slicer has ``cal``; the trim runs with the gate forced open on a toggling strobe.
     - blk_slicer prints ``cal_ok`` at every corner. logic: the trim step runs through ``cal``, ``cal_sel`` and
       ``de``/``do`` only, with the gate forced open on a toggling strobe, and case ``training_tt`` checks every
       trim within one code of the best on slicers drawn with 15 mV of raw offset.
   * - R2
     - A mux output is right for one UI only; a retimer sampling each stream on one polarity of a divided clock
       misses the window of one stream.
     - high
     - The retimer's first rank captures ``de`` on the falling and ``do`` on the rising edge of the delayed
       strobe, then divides.
     - r2_capture: four slicers, dfe_mux and retimer with the patterns 1,0*,0 and 0,1*,1, the starred bit 10 mV inside its selected threshold, on both slicer pairs; prints setup_ps and hold_ps at the first rank.
   * - R3
     - A divider with no reset starts each burst at a random phase, and the last nibble has no ``rck`` edge left.
     - high
     - Divider and nibble count held reset while the gate is closed; the nibble register is the FIFO entry,
       written on the edge that completes it.
     - lane: each of its two read decks sends two gated bursts with the gate closed between them, and every bit of every burst is compared in order, a missing nibble counting as errors. blk_retimer checks two bursts as well.
   * - R4
     - The 2D scan centres across two UI-shifted eyes and lands on a crossing.
     - high
     - Keep one connected passing region, the first complete one above a minimum code.
     - logic: ``training_tt`` (the trained point reads PRBS-15 clean on every lane); the Icarus unit check
       ``train_normal`` puts a first, incomplete eye below a complete one and checks that the scan keeps the
       complete one.
   * - R5
     - A 5-bit trim cannot span the 2.1x on-current spread in 2 % steps; a missing 240 ohm reads as code 0.
     - high
     - 6-bit trims with the target two codes inside the range at every corner, four parallel base devices, a
       half-step check and a bracket check that flags a failed calibration.
     - Partly. blk_txleg prints the codes nearest 240 ohm, the largest step near them and both ends of the range
       at every corner. logic: ``zq_missing_reference`` (flagged, reset codes kept, the sequence goes on) and
       ``training_tt`` (codes nearest 40 ohm); model: ``pu_ohm`` and ``pd_ohm`` on transistors at the trained codes.
       The half-step comparison is not built, because zq_cal has no half-weight finger (listed in
       signoff/pending).
   * - R6
     - Taps starting at 0 in 9.6 mV steps pass at most settings, and the centre rule keeps a threshold 7 to 12 mV
       off.
     - high
     - Thresholds in single VREF steps on a 0.1 to 0.5 VDDQ string, signed taps ``vref +- k*(tap - 2)`` with k
       chosen from the pulse response, and a setting passes only if it is also clean at VREF moved either way.
     - lane: prints tap_k and both ends of the tap sweep's passing range (tap_low, tap_high) at every corner. The sweep runs on the corner's transistor pulse responses by superposition and counts a setting only if it is also clean at VREF moved two codes either way.
   * - R7
     - Horizontal terms alone miss the 1e-12 contour; with quantisation, DCD and centring the margin falls to
       0.09 to 0.15 UI.
     - high
     - Budget on the contour with vertical and horizontal terms, 3.1 mV threshold steps, DCD held to 3 ps, and
       the residual offsets of 64 slicers in the model from a stated spread bounded by the mismatch run.
     - model: ``margin_ui`` and each term at every corner; mismatch: ``offset_mv`` on transistors after the
       RTL's trim (row offset_residual); blk_slicer_aperture: the narrowest pulse that the slicer decides, held
       under the model's stated aperture at each corner (rows slicer_aperture_tt, _ss and _ff).
   * - R8
     - 16 coarse stages interpolated with fast edges give 15 to 27 ps steps.
     - high
     - 32 coarse stages and an 8-step interpolator whose input edges are slowed to at least 1.5 tap spacings.
     - delay: every code at tt, ss and ff, with the interpolator edge in tap spacings (``edge_taps``). The edge is
       1.38 tap spacings at ss, under the 1.5 aimed at, and the steps still meet the specification's 6 ps
       there; it stands in signoff/pending.
   * - R9
     - 14 mV of receiver offset turns into about 15 ps of strobe duty-cycle error.
     - medium
     - A 5-bit offset trim in ``rdqs_rx``, run with its inputs shorted.
     - Partly. mismatch: the receivers' duty-cycle error after the RTL's trim over 40 samples a corner. Their raw
       offset reaches past the trim's range on some samples, and the error after trim stays tens of ps there
       (signoff/pending).
   * - R10
     - By the plan's own figures CI takes 36 minutes or more on 8 cores.
     - medium
     - Delay table in one transient, faults on short benches, read and write lanes side by side, CPU time
       printed by every bench.
     - README: CI wall time and each bench's CPU seconds. The lane runs its read and write decks side by side and
       prints cpu_s. The faults aim at short benches where they can: slicer keepers drawn too wide at blk_slicer
       (about 22 CPU s a corner), a DFE pick slip at the logic bench (once), and a swapped predriver pair in one
       write-driver leg at the model bench's driver impedance, which reruns the model at tt, ss and ff. Not
       covered in full: with the faults the sign-off runs past 60 minutes, and the ORFS flow (76 CPU minutes
       before detailed routing on 60.8k cells) is outside it (both in signoff/pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The strobe passes receiver, delay line and buffers but DQ does not, so the first eye above the minimum
       code can be a whole UI away at one corner from where it is at another. A self-synchronising checker passes
       both while user words are shifted.
     - high
     - A per-byte bit slip after the FIFO, set in training from a burst with a known start; checkers compare
       whole words without realignment.
     - logic: ``bit_slip_one_ui`` moves one byte's eye a whole UI and checks that the slip, set from a burst with
       a known start, realigns it. lane: every burst is compared in order at the first-data index that the logic
       trained on the model (printed as ``first_data``), never at the alignment with the fewest errors.
   * - S2
     - A 14 mV comparator offset moves the ZQ SAR by about 6 codes per swap state, so the bracket check at the
       averaged code rejects a good 240 ohm.
     - high
     - Half-step and bracket checks in each swap state at its own code before averaging, a trim range widened by
       the comparator's worst offset, and zq_cal in the mismatch run.
     - Partly. The logic's bracket check runs in each swap state at that state's own code before the codes are
       averaged. logic: ``zq_largest_offset_tt``, ``_ss`` and ``_ff``; model: ``zq_offset_ok`` at every corner.
       mismatch: 6 zq_cal samples a corner, each comparator's offset measured on its own transistors and the
       logic's ZQ run on it, accepted and inside 40 ohm +-10 %. The half-step check is not built
       (signoff/pending).
   * - S3
     - Closing the gate resets the divider while the last strobe edges are still in the delay line, so the last
       nibble of a burst is never written.
     - high
     - The retimer asserts its divider reset only after the gate has been low longer than the longest strobe
       path; it releases at once when the gate opens.
     - lane: the gate closes once the strobe idles after the postamble, while the last edges are still in the delay line, and the last nibble of every burst is compared, at every corner. blk_retimer prints the reset's assertion and release times.
   * - S4
     - No circuit places the read gate in the quarter-cycle steps that gate training sweeps.
     - medium
     - The RTL issues the gate as four bits per 1.6 GHz cycle, serialised by one ``ser4`` per byte on the four
       phases.
     - The logic issues each byte's gate as four bits a 1.6 GHz cycle and trains its offset in UI steps; the
       logic bench rebuilds the gate from those bits. lane: the gate reaches rdqs_rx and the retimer through a
       ser4 on the four phases.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane took 9244 CPU s at tt (36 CPU s a bit) with every deck capped at a 1 ps step, and CI took
       82 minutes with most benches still to come.
     - high
     - Each deck runs at the largest step that gives the same bits and an eye within 1 mV of a 1 ps run of the
       same deck (3 ps for the read, write and pulse decks), with KLU. The delay line's timing error along its
       chain is what keeps the read decks from 4 ps.
     - lane and model print ``cpu_s`` at every corner; the study is in the design notes; the README records the
       CI wall time.
   * - L2
     - blk_dly_line at ss steps by up to 12.2 ps and by -6.2 ps at coarse boundaries, with 24.4 ps between rising
       and falling delay.
     - high
     - Stage-by-stage crossings at ss found the output stage: one 2/3-fin inverter drove the transmission gate,
       the ckb inverter and 54 fins of driver, so ck had 50 to 65 ps edges. The output now tapers by about three a
       stage and the ramp buffers are 2/2 fins on 32/32-fin loads (design notes). The receiver's own duty-cycle
       error at ss is still open.
     - delay: every code at tt, ss and ff with the channel-shaped strobe, printing step_ps, min_step_ps,
       range_ps, dcd_ps, skew_ps and edge_taps (rows rdqs_step, rdqs_range, rdqs_monotonic, stretch rdqs_dcd).
   * - L3
     - The ss and ff lane figures were not recorded.
     - medium
     - The README's results table takes every corner's lane figures from a named run.
     - README results table.
   * - L4
     - The model had no place of its own, and two folders were both called bench.
     - medium
     - The model is the ``model`` package; the channel, DRAM, decks, lane and cocotb bench are under ``tb/``.
     - tests/test_model_*.py; the lane imports its superposition from the model.
   * - L5
     - Two gated reads less than the retimer's late reset apart leave the divider running into the second burst.
     - medium
     - The sequencer keeps at least 5 ns from a gate close to the next read command, so the gate stays low for
       more than the slowest late reset (2.7 ns at ss).
     - logic: case ``read_gap`` counts every gate opening within 4 ns of the previous close over a whole training
       (none allowed); the lane's decks keep the gate low for 4.22 ns between bursts.
   * - L6
     - The delay-line generator reads like a sizing sweep, and the eye plot overlays both conditioned eyes.
     - low
     - The generator is gone and circuits/dly_line.sp is kept by hand with its sizes and reasons. The eye plot
       reads a lane run folder and shows the eyes after a 0 and after a 1 side by side, each with its threshold
       and opening.
     - tests/test_plots.py (known eyes, swapped conditioning, missing folders); datasheet: read eye at ss from
       the lane bench.

Review of the plan for the next work
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The full delay table in three benches would cost about 7250 CPU s a corner.
     - high
     - Only the delay bench runs all 256 codes, in decks side by side. The model and lane take 40 codes (every
       eighth, code 255 and the code below seven coarse boundaries) and interpolate. The model takes the slicers'
       residual offsets from a stated spread (3 mV sigma, 64 slicers drawn with a fixed seed, worst sample within
       12 mV), which the mismatch bench's offset_residual row bounds on transistors.
     - delay and mismatch print ``cpu_s``; model and lane print ``delay_codes`` and ``offset_worst_mv``.
   * - N2
     - With 24.4 ps between rising and falling delay at ss, the timing margin at ss had no owner.
     - high
     - The delay line's output stage was repaired (L2), and the logic re-centres the delay with the chosen DFE
       taps, which removed a centring loss of 0.10 to 0.135 UI at every corner. The receiver trim is still set on
       its static offset, not on the even and odd eyes.
     - model: ``margin_ui``, ``dcd_ui`` and ``centring_ui`` at tt, ss and ff (row timing_margin); logic:
       ``delay_centring_ss``, ``delay_centring_ff`` and ``delay_floor_ss``.
   * - N3
     - A 14 mV comparator offset moves each swap state's ZQ code past the end of the range.
     - medium
     - zq_cal's input pair has 384 single-fin units a side, for a stated 1.25 mV sigma (5 mV at 4 sigma) at ss.
     - blk_zq_cal prints the codes at +-5 mV at every corner; model prints ``zq_offset_ok`` (both signs accepted
       on the corner's transistor tables, a project row); logic runs the same case on the model's analytic
       tables of tt, ss and ff.
   * - N4
     - 40 slicers, 40 receivers and zq_cal samples need more than 10 CPU minutes.
     - medium
     - The mismatch bench gets 25 CPU minutes a corner, with the receivers measured alone and the nominal line's
       duty-cycle error added.
     - mismatch: ``offset_mv``, ``samples``, ``dcd_ps``, the ZQ samples accepted, and ``cpu_s`` at tt, ss and ff.
   * - N5
     - One whole training in Icarus takes at least 30 s, so six whole-sequence cases cannot fit in 2 minutes.
     - low
     - The logic bench runs one whole training and short sequences for the other cases, in 10 CPU minutes.
     - logic prints ``cpu_s`` (about 70 s for ten cases).

Review of the training, corners and flow work
---------------------------------------------

The second review read the landed design, ran its CI on a clean clone, traced the logic's synthesised cells to the
flops they feed, and ran the delay bench at ss with every wire load doubled.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The flow's synthesis gives 61,866 cells and 5,278 flops, six times what the stock flow routes in a bench's
       time. Detailed routing stopped at 30 % of its first pass holding 12.5 GB.
     - high
     - The logic is resized to 25k cells with the same functions and training decisions (aligned-word checkers,
       whole-word FIFO reads, one DFE record and pick unit, no reset on storage flops), then the flow enters the
       sign-off with a project row on its cell count.
     - The flow's own synthesis (``make synth``, RVT cells only) of 21140ae gives 24,402 cells and 4,199 flops
       (design notes, Logic size), with the training's codes unchanged, and a goal in signoff/dq.toml holds the
       count to 25,000 in every sign-off run. The flow bench routes it to 0 violations and meets the five flow
       rows (datasheet, Layout of the logic: 52.4 minutes alone on four threads, against the 30 that
       ``flow_time`` in signoff/pending still records as missed).
   * - M2
     - The sign-off took about 90 minutes before the flow was in it, and on a machine 1.5 times slower the lane
       bench hit its 60-minute guard at every corner, so CI failed there.
     - high
     - Every bench has a CPU budget a corner (model 500 s, lane 1,800 s, delay 800 s, mismatch 600 s, block
       benches 200 s together), and each bench's ``minutes`` guard is at least twice its wall time in the last
       full run.
     - Every bench prints ``cpu_s`` at every corner (the block decks through tb/blocks/cpu_seconds.py), and the
       README records each bench's CPU and the CI's wall time. The budgets still missed stand in signoff/pending
       (``model_cpu``, ``lane_cpu``, ``delay_cpu``, ``block_cpu``, ``ci_time``) with their attempts in the design
       notes.
   * - M3
     - The strobe receivers' raw offsets reach 56.6 mV over 40 samples against a trim range of about +-32 mV, so
       2 or 3 receivers a corner keep the reset code and the strobe path's duty-cycle error after trim reaches 47.7
       to 82.7 ps. The margin takes the nominal receiver's error and does not see it.
     - high for yield
     - Later work: a receiver trim that covers its raw offset at 4.5 sigma with two codes spare, trained on the
       even and odd eyes, and a margin that takes the duty-cycle error after trim from the mismatch spread.
     - Not yet covered (signoff/pending: ``rx_trim_range``; the stretch row rdqs_dcd_mismatch is printed).
   * - M4
     - The planted write-driver fault moves no figure of the model, because the leg table and ZQ are measured on
       one txleg.
     - medium
     - The write-driver fault is replaced by zq_cal's output latch crossed. The ZQ table now measures the
       comparator's polarity, so the model's comparator decides inverted, the RTL's ZQ is flagged and the reset
       codes stay.
     - Fault tests/faults/zq_latch_crossed.patch, caught by training_clean in the model bench at every corner of
       the sign-off; a faulted model run at tt read train_flags 1 and zq_offset_ok 0 (design notes).
   * - M5
     - circuits/zq_cal.sp lists 768 input units and 48 latch units one a line with no generator committed.
     - low
     - circuits/zq_cal.py writes circuits/zq_cal.sp, which says that it is generated, and ``make generated``
       remakes it.
     - tests/test_generated.py compares the committed netlist with the generator's output.
   * - M6
     - The delay, mismatch, ZQ, sweep and plot scripts import the lane script for the corner, the deck writer and
       the runner, and the lane and ZQ scripts import each other.
     - low
     - tb/spice.py holds the corner, the deck writer and the runner, tb/tables.py the model's table decks, and
       tb/lane.py only the lane. The ZQ script imports tb/spice.py.
     - tests/test_spice.py, tests/test_tables.py and tests/test_lane.py; every bench runs in CI.
   * - M7
     - flow.py times the fast corner whatever CORNERS says, so a layout fault that only drops the fast corner from
       repair keeps +0.5 to +1.8 ps of hold slack at today's 20 ps margin and is not caught.
     - high
     - The layout fault is chosen from a clean run's reports so that it misses its row by tens of picoseconds or
       whole violations, and the hold margin is set from the difference between the flow's own hold slack and
       the sign-off timing.
     - The hold margin stays at 20 ps: in two clean runs the flow's own hold slack after global routing was at
       most 8.3 ps more optimistic than sign-off on the endpoints within 40 ps of a miss (design notes, Layout of
       the logic). Hold repair had no fault to offer (the worst hold slack before repair was -2.7 ps), so the
       layout fault is tests/faults/route_first_pass.patch, the detailed router capped at iteration 1, which
       fails route_violations by whole violations: a faulted run of flow.py on bce5c10 left 873 against 0. It
       runs with the release only (``release = true``). The release run of 774e710 on 2026-12-22, with the
       global-routing adjustment of flow/fastroute.tcl, caught it with 321 violations.
   * - M8
     - The ZQ table measures the comparator's trip against the divider's own output, so a reference-divider fault
       does not reach the model, and near 15 % the table deck crashes, which is no catch.
     - medium
     - The model fault is one that its table shows: the ZQ table measures the comparator's polarity in swap 0,
       and the crossed output latch reaches the RTL through it. A fault in the divider itself still does not.
     - tests/test_zq.py and tests/test_model_*.py (the polarity read, checked and answered with both signs), and
       the zq_latch_crossed fault. The divider stands in signoff/pending (``zq_divider``).
   * - M9
     - The next work as first drafted (the logic resize, flow tuning and a CI of about 79 minutes) did not fit
       one piece of work, and the logic resize would stop the DFE fault's patch from applying.
     - medium
     - The work is ordered: the sign-off's cost first, then the logic resize with its DFE fault rewritten, then
       the flow in the sign-off with its fault.
     - The cost work was done first, with its CI run in the README (Run time), then the logic resize.
       tests/faults/dfe_edge_pick.patch was rewritten for the single pick unit with the same slip, and the logic
       bench on a patched copy failed 8 of its 16 cases of that time (the whole trainings and the three record
       cases). The flow in the sign-off is not yet done (signoff/pending: ``flow``, ``faults``).
   * - M10
     - With every wire load doubled the delay bench stops in its calibration decks, because their length is set
       for the line's delay at wire = 1, so the line's steps with doubled wires were not known.
     - medium
     - The delay bench sizes every deck from the delays that its path deck measures, and ``make wires2x``
       runs it at ss.
     - ``signoff sim signoff/dq.toml delay --corner ss --at wire=2``: monotonic, largest step 5.82 ps, range
       1194.5 ps; the datasheet's wire-load table.
   * - M11
     - The write eye at the DRAM pad (34.3, 31.2 and 37.4 mV) is judged by an ideal sampler at the best phase.
     - medium
     - The lane measures the write eye against a stated DRAM receiver (5 mV threshold error, 15 ps aperture):
       its height over the aperture (``write_rx_eye_mv``) and its width at the receiver (``write_rx_eye_ui``).
     - lane: project row write_eye_receiver (at least 40 mV at every corner), met in the lane bench at tt and
       ff on 2026-12-22 (59.1 and 64.4 mV), and at ss on the revision before the predriver's NORs went back to
       their six-leg size (53.4 mV). The write decks alone at tt, ss and ff on 2026-12-22: 59.1, 53.3 and
       64.4 mV with the tap on, 32.3, 29.4 and 35.2 mV with it off (datasheet, Write eye).
       tests/test_write_receiver.py checks the measurement.

Review of the resized logic, the flow bench and the sign-off's cost
-------------------------------------------------------------------

The third review read the resized logic, the flow bench and the sign-off's cost, with a few short runs at one
corner, among them blk_dly_line at ss on the flattened line with every device given its own offset.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With every one of the line's 730 devices given its own 10 mV offset, blk_dly_line at ss stepped by up to
       9.49 ps at a coarse boundary, fell by 0.86 ps at another, and parted rising from falling delay by 14.7 ps.
       No bench samples the line, because the mismatch bench offsets only a cell's own device lines.
     - high
     - Even and odd taps on separate muxes with the weight reversed at each coarse step, single-fin units in the
       tap muxes and ramp buffers, and the flattened line (every device of every sub-instance its own draw)
       sampled by the mismatch bench at ss, ten samples over the boundary and span-middle pairs, with rows
       line_step_sampled and line_monotonic_sampled.
     - The mismatch bench's line decks at ss on 2026-12-22: largest step 5.09 ps, smallest 1.64 ps over ten
       samples (12.28 and -6.41 ps on the line before); blk_dly_line and the delay bench at tt, ss and ff and
       with doubled wires (datasheet, Delay line). The 40-sample record over every code is not yet run
       (signoff/pending: ``dly_line_mismatch``).
   * - P2
     - The strobe receiver's tail follows the resistor spread, so at ss with passives 15 % low it has 88.7 ps of
       duty-cycle error and no output at code 0, and its raw offset reaches past its trim.
     - high
     - Later work: single-fin input pairs, a sixth trim bit, a tail that follows 1/R of the loads, and the trim set
       on the even and odd eyes.
     - Not yet covered (signoff/pending: ``rdqs_rx_crossing``, ``rx_trim_range``, ``rdqs_dcd``,
       ``rdqs_dcd_mismatch``).
   * - P3
     - The flow times the write nibble and the gate against the mean ``clk_tx`` arrival at the logic, while ser4
       takes d0 and d1 on ck180 and the lane drives ser4's data 30 ps after ck0.
     - high
     - clk_tx is ck0 of the byte's phase generator, routed to the logic and to ser4 with matched delay. ser4 takes
       every bit into a first rank on the next ck0, a whole cycle after the launch, and the flow times the
       transmit ports against the clock at the port with the tree charged. blk_ser4 and the lane drive ser4's data
       at the flow's latest launch at slow and earliest at fast (datasheet, Write interface).
     - The flow bench on d7386bb (signoff sim flow on 2026-12-22): transmit ports' setup slack +244.6 ps at slow
       and hold slack +56.3 ps at fast, latest launch 305.4 ps at slow and earliest 111.3 ps at fast. signoff sim
       blk_ser4 at tt, ss and ff on 2026-12-22, with sweeps of its launch at ss and ff (321.6 ps of setup margin
       at ss, 104.9 ps of hold margin at ff). signoff sim lane at tt, ss and ff on 2026-12-22: 0 read and 0 write
       errors in 256 bits each.
       The flow bench of the ``.ci/run`` of 9b8a6a0 (SIGNOFF PASS, logic with ``tx_post``): transmit setup slack
       +216.8 ps at slow and hold slack +68.5 ps at fast, latest launch 333.2 ps and earliest 123.5 ps, which the
       benches then took; signoff sim blk_ser4 at tt, ss and ff with them on 2026-12-22 (every bit right, 306.1 ps
       of setup at ss and 113.2 ps of hold at ff at the rank).
   * - P4
     - No sign-off case reads ``tx_nib``, and tb/logic/rtl_units.py, which checks the 16:4 order, runs in no bench,
       so a rotated nibble order passes.
     - high
     - The logic bench runs tb/logic/rtl_units.py, whose unit checks and four trainings are cases of their own
       that fail when they fail or do not report. Two cocotb cases read the transmit and gate ports: write_prbs
       compares every lane of ``tx_nib`` bit by bit with its PRBS from reset, over three restarts, both orders
       and a pause of write_enable, during which zeros must go out, and gate_words compares the gate word on every
       clk_tx edge of the typical training with the windows that the burst engine asked for.
     - ``signoff sim signoff/dq.toml logic`` on b5d75e5 on 2026-12-22: 45 cases passed, write_prbs compared
       13,056 bits (6,400 of PRBS-7, 2,560 of PRBS-15 and 4,096 zeros) and gate_words 40,941 words over 344
       windows. The bench took 313.8 CPU s on a loaded machine, between blk_slicer runs at tt of 27.5 and
       21.2 CPU s, which is 11.4 to 14.8 units against its 16 (the run of d1a0afd took 259.4 CPU s, 14.1 units
       against the median of five blk_slicer runs that afternoon). The same bench on a copy of d1a0afd with ``assign nibble =
       phase;`` in tx_gearbox.sv, which was not committed, failed 3 of 45 cases: rtl_units (16:4 order),
       rtl_train_normal (its write check on lane 3) and write_prbs (4,564 of 13,056 bits differ from the first
       word sent).
       In the ``.ci/run`` of 9b8a6a0 the logic bench passed 46 cases in 275.5 CPU s, 16.6 units of that run's
       blk_slicer (16.61 s) against its 16 (signoff/pending: ``logic_cpu``).
   * - P5
     - The model compares the ZQ pad with an ideal VDDQ/2, so a divider error reaches silicon and not the codes.
     - medium
     - Later work: the divider's level as a field of the ZQ table, and one closed-loop ZQ search on transistors.
     - Not yet covered (signoff/pending: ``zq_divider``).
   * - P6
     - The write eye at the DRAM pad is 31.2 mV at ss against an ideal sampler, and the legs share one predriver,
       so no tap is possible.
     - medium
     - Leg 5 has its own predriver on ``din_post``, fed by a second ``ser4`` from the 16:4 stage's ``tx_post``
       (the previous bit inverted with the tap on, the data with it off), set per byte by register 0x0F and on
       from reset.
     - blk_txdrv at tt, ss and ff on 2026-12-22 (codes and impedances as before the tap leg). lane: project row
       write_eye_receiver, with the write decks alone at every corner on 2026-12-22 as above (M11). logic: case
       ``write_post_stream`` checks ``tx_post`` against ``tx_nib`` with the tap on, off and on for one byte.
       The ``.ci/run`` of 9b8a6a0: write_eye_receiver 59.1, 53.4 and 64.3 mV at tt, ss and ff with the tap on,
       0 write errors in 256 bits, write energy 0.336 pJ/bit at tt.
   * - P7
     - flow.py prints ``check_setup -verbose`` and never reads it, so an unconstrained endpoint or an unclocked
       register passes every flow row.
     - medium
     - The flow bench fails on any line that ``check_setup`` or ``read_sdc`` prints (``read_sdc`` reports an
       exception that matches nothing), and on either section missing or cut short.
     - tests/test_flow.py (a clean report, an unconstrained endpoint, an unclocked register, a missing instance
       in an exception, missing, cut and repeated sections, and two cases run through OpenSTA). Both sections
       were empty on the synthesis netlist and the routed netlists of the flow runs of 2026-12-22.
   * - P8
     - An 18-nibble read wraps the FIFO about 8,125 ps after nibble 3 is written, and at the SDC's 625 ps crossing
       bound the margin to word 0's read can reach zero.
     - low
     - The crossing bound is 400 ps, and the depth condition is stated beside it in the SDC and the datasheet
       (Layout of the logic).
     - The flow bench on d7386bb (signoff sim flow on 2026-12-22) meets every flow row with the 400 ps bound,
       and the worst crossing keeps +166.1 ps of slack at slow.
       The flow bench of the ``.ci/run`` of 9b8a6a0 met every flow row with the 400 ps bound.
   * - P9
     - Every deck sets ``rshunt=1e9``, which hides a floating node from the runner's singular-matrix check.
     - low
     - Later work: each block bench takes one operating point without rshunt.
     - Not yet covered (signoff/pending: ``rshunt_floating_nodes``).
   * - P10
     - The CI run of 846a036 took 6,950 s of CI's 7,200 s. The lane and the flow were 56 % of the CPU, the lane's
       28-minute read decks set the critical path, and the flow started about 40 minutes in.
     - high
     - The locked rows list the flow first. Global routing keeps most of M2 and M3 free (``flow/fastroute.tcl``).
       The lane's reads are four one-burst decks started from rest, with smooth phase clocks and merged units.
     - The flow runs of 2026-12-22 in the datasheet (Layout of the logic) and the lane's paired runs in the design
       notes (Lane bench, one burst a deck). The CPU of every bench in units of blk_slicer is in the README (Run
       time). The other benches' budgets are later work (signoff/pending: ``model_cpu``, ``delay_cpu``,
       ``mismatch_cpu``, ``block_cpu``, ``logic_cpu``).
   * - P11
     - The retimer's divider is held reset while the gate is closed, so reads closer than about 4 ns apart cannot
       be received.
     - medium
     - Later work, with the modes beyond the specification: a late reset within one strobe cycle or a gate held
       open across short gaps, and a lane deck with reads one and two cycles apart.
     - Not yet covered (signoff/pending: ``read_gap_short``).
   * - P12
     - A READ writes 18 nibbles on transistors, but the logic and the model expected 19, so training reads fail.
     - high
     - The logic expects 18, and the model writes as the retimer does, lost strobe pulses included.
     - lane: rows ``read_fifo_writes`` and ``read_fifo_writes_model``.
   * - P13
     - The receiver trim read ``rx_static``, which no block drove, so it was flagged at every corner.
     - high
     - ``rdqs_rx``'s ``raw`` output reaches ``rx_static`` through two core flops; the model's tables read ``raw``.
     - model: rows ``rx_static_port_trim`` and ``rx_static_settle``.
