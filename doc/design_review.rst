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
     - R1_COVER
   * - R2
     - A mux output is right for one UI only; a retimer sampling each stream on one polarity of a divided clock
       misses the window of one stream.
     - high
     - The retimer's first rank captures ``de`` on the falling and ``do`` on the rising edge of the delayed
       strobe, then divides.
     - R2_COVER
   * - R3
     - A divider with no reset starts each burst at a random phase, and the last nibble has no ``rck`` edge left.
     - high
     - Divider and nibble count held reset while the gate is closed; the nibble register is the FIFO entry,
       written on the edge that completes it.
     - R3_COVER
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
     - R5_COVER
   * - R6
     - Taps starting at 0 in 9.6 mV steps pass at most settings, and the centre rule keeps a threshold 7 to 12 mV
       off.
     - high
     - Thresholds in single VREF steps on a 0.1 to 0.5 VDDQ string, signed taps ``vref +- k*(tap - 2)`` with k
       chosen from the pulse response, and a setting passes only if it is also clean at VREF moved either way.
     - R6_COVER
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
     - R8_COVER
   * - R9
     - 14 mV of receiver offset turns into about 15 ps of strobe duty-cycle error.
     - medium
     - A 5-bit offset trim in ``rdqs_rx``, run with its inputs shorted.
     - R9_COVER
   * - R10
     - By the plan's own figures CI takes 36 minutes or more on 8 cores.
     - medium
     - Delay table in one transient, faults on short benches, read and write lanes side by side, CPU time
       printed by every bench.
     - R10_COVER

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
     - S1_COVER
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
     - S3_COVER
   * - S4
     - No circuit places the read gate in the quarter-cycle steps that gate training sweeps.
     - medium
     - The RTL issues the gate as four bits per 1.6 GHz cycle, serialised by one ``ser4`` per byte on the four
       phases.
     - S4_COVER
