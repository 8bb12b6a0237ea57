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
     - Partly. Each slicer has ``cal`` (blk_slicer prints ``cal_ok`` at every corner) and ``dfe_mux`` has ``cal_sel``. The trim step itself is not yet covered, because the logic is not built.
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
     - Not yet covered: the training sequencer is not built.
   * - R5
     - A 5-bit trim cannot span the 2.1x on-current spread in 2 % steps; a missing 240 ohm reads as code 0.
     - high
     - 6-bit trims with the target two codes inside the range at every corner, four parallel base devices, a
       half-step check and a bracket check that flags a failed calibration.
     - Partly. blk_txleg prints the codes nearest 240 ohm, the largest step near them and both ends of the range at every corner. The leg's four parallel devices are now its data switch, in series with a trim network whose base is a resistor. The SAR, half-step and bracket checks are not yet covered, because zq_cal and the logic are not built.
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
       the residual offsets of 64 slicers from the mismatch run in the model.
     - Not yet covered: the statistical model and the mismatch bench are not built.
   * - R8
     - 16 coarse stages interpolated with fast edges give 15 to 27 ps steps.
     - high
     - 32 coarse stages and an 8-step interpolator whose input edges are slowed to at least 1.5 tap spacings.
     - blk_dly_line: prints range, largest and smallest step over the codes it steps, and the interpolator edge in tap spacings at every corner. It meets the step at tt and ff and misses at ss (listed in signoff/pending). The full delay bench is not built.
   * - R9
     - 14 mV of receiver offset turns into about 15 ps of strobe duty-cycle error.
     - medium
     - A 5-bit offset trim in ``rdqs_rx``, run with its inputs shorted.
     - Partly. rdqs_rx has the 5-bit trim, and blk_rdqs_rx prints its step and the duty-cycle error at trim code 16. Duty-cycle error after trim over mismatch is not yet covered, because the mismatch bench is not built.
   * - R10
     - By the plan's own figures CI takes 36 minutes or more on 8 cores.
     - medium
     - Delay table in one transient, faults on short benches, read and write lanes side by side, CPU time
       printed by every bench.
     - README: CI wall time and each bench's CPU seconds. The lane runs its read and write decks side by side and prints cpu_s.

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
     - Partly. lane: each burst is compared in order at a bit slip fixed before the run from the strobe delay table (printed as bit_slip), never by searching for the alignment with the fewest errors. The per-byte bit slip of the logic is not built.
   * - S2
     - A 14 mV comparator offset moves the ZQ SAR by about 6 codes per swap state, so the bracket check at the
       averaged code rejects a good 240 ohm.
     - high
     - Half-step and bracket checks in each swap state at its own code before averaging, a trim range widened by
       the comparator's worst offset, and zq_cal in the mismatch run.
     - Not yet covered: zq_cal and the ZQ step of the logic are not built; the rule stands with their pending
       rows.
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
     - Partly. lane: the read gate reaches rdqs_rx and the retimer through a ser4 on the four 1.6 GHz phases, so it moves in quarter-cycle steps. The RTL that issues the four gate bits is not built.
