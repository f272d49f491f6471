.. ----------------------------------------------------------------------------
.. design_review.rst    findings of the plan reviews and their cover
.. ----------------------------------------------------------------------------

=====================================
swathclock design review findings
=====================================

1 First review of the plan
==========================

The plan was reviewed before any circuit was designed, by reading and hand
calculation only. Each finding below gives the case that fails, the fix now in
the plan, and the test or run of this project that covers it. Where nothing
covers it yet, the row says which part of the work will.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - Loop sized on second-order formulas, with the varactor left out of C2,
       peaks 1.4 to 1.7 dB and leaves a gain window of only 7 % at the ff RC
       corner.
     - Third-order sizing with the varactor counted in C2: R 12 kohm,
       C1 40 pF, C2 1.9 pF, Icp*R 3.3 V.
     - ``tests/test_loopdyn.py`` computes the third-order response of this
       case and checks it against hand evaluation. The model rows
       bandwidth_low, bandwidth_high and peaking wait for the model bench.
   * - DR-2
     - serious
     - A 4-bit DAC with 22 % headroom clips at the slow corner's lowest band,
       so the bandwidth falls to 3.4 MHz.
     - Base current plus a binary DAC, I = I0 + code*Iu with I0 about 9 Iu,
       0.6 to 1.7 of nominal.
     - Pump DC sweep of every code in the cp block benches. The model rows at
       every code wait for the model bench.
   * - DR-3
     - serious
     - One count of the divide-by-64 tap is 0.16 band at W = 256, so fits from
       raw counts leave cold starts outside the band.
     - Fit from codes 0 and 16, two extension bits, bracketing of the target
       between adjacent codes, refit.
     - Row law_prediction of the vco bench runs the search of
       ``model/banklaw.py`` on counts quantised as the logic reads them, over
       every reference step of 0.25 MHz and several count phases.
       ``tests/test_banklaw.py`` covers the search on a known bank. The logic
       bench sweep waits for the logic.
   * - DR-4
     - serious
     - Predicting a wake from the rounded stored code leaves chained reference
       changes 0.69 band off.
     - A calibration anchor kept unchanged across wakes, rounding only at the
       outputs.
     - Not covered yet. The logic and its bench will cover it.
   * - DR-5
     - serious
     - The reference buffer inside the powered-down PFD stops the logic clock,
       so reset is never left.
     - A refclk cell with no power-down feeds the PFD and the reference
       divide-by-4.
     - ``circuits/refclk.sp`` has no power-down port and the loop bench runs
       it. The logic bench's refclk model waits for the logic.
   * - DR-6
     - serious
     - CLOSE could hang, bad counts divided by zero, and the FAIL rule had its
       directions swapped.
     - CLOSE time-out, count checks before the fit, FAIL stated by direction,
       ld latched every reference cycle.
     - ``tests/test_banklaw.py`` checks a dead oscillator, a stuck bank and a
       target outside the bank in each direction. The CLOSE time-out waits
       for the logic.
   * - DR-7
     - serious
     - Divider stages starting in any phase make the first PFD error up to
       4 ns, so relock takes up to 1.44 us.
     - Hold the feedback chain and release it on a reference edge, precharge
       near the lock point.
     - The loop bench starts with the chain held and releases it through a
       kit buffer after a reference edge. The relock row over start phases
       waits for the model bench.
   * - DR-8
     - serious
     - A bank unit of 0.6 of the varactor's swing leaves 28.7 to 31.3 %
       overlap at the high-capacitance corner.
     - A unit of at most 0.55 of the swing, 40 % overlap aimed at tt.
     - Row band_overlap of the vco bench at every corner.
   * - DR-9
     - serious
     - Bandwidth judged only at band centres, while the search can leave the
       lock point nearly half a band off.
     - Every code at its centre and 0.4 band either side, Kvco within 8 %
       over that span.
     - Not covered yet. The model bench will cover it.
   * - DR-10
     - minor
     - The 20 C standby drift had no measured input.
     - The model bench measures the fixed-code drift over 20 C at each
       corner.
     - Not covered yet. The model bench will cover it.
   * - DR-11
     - minor
     - The loop bench needed 30 minutes a corner.
     - A 0.5 us transistor run with its own time limit and recorded CPU time.
     - The loop bench sets ``minutes`` in the configuration and prints its
       CPU time, which the README records.

2 Second review of the plan
===========================

A second reading of the plan and the specification raised six more cases.
Each was checked against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Status and cover
   * - R2-1
     - serious
     - C1 (40 pF) sits behind R (12 kohm). Precharging vctrl alone for
       150 ns leaves C1 near 0.23 V, and vctrl falls back 65 MHz from the
       intended start when precharge is released.
     - The filter brings out its R-C1 node (vz), and the pump's precharge
       drives vz and vctrl together to the selected level.
     - Fixed in ``circuits/lpf.sp`` and ``circuits/cp.sp``. The cp block
       bench measures the settling of both nodes from 0 V. The model's two
       capacitor states wait for the model bench.
   * - R2-2
     - serious
     - A registered ldclr lasts four reference cycles, so clearing ld every
       logic cycle holds the latch clear and lock is always reported.
     - Two ld latches in the PFD, selected by ldclr, which toggles each logic
       cycle. Each latch is cleared on the edge at which it starts recording
       and is read during the next logic cycle.
     - Fixed in ``circuits/pfd.sp`` and checked by its block bench. The logic
       side waits for the logic.
   * - R2-3
     - serious
     - The anchor keeps the calibration temperature, so a wake after a long
       locked warm-up predicts from an 80 C old position.
     - On standby entry, count the current code and update the anchor's
       position before powering down. A relock case with a large drift while
       locked.
     - Not built yet (logic and model). Listed in ``signoff/pending``.
   * - R2-4
     - serious
     - The pump code sees only frequency, while Kvco also moves with the
       varactor over corners, and the trim budget was added where it must be
       multiplied (1.055 x 1.08 x 1.05 = 1.196).
     - Measure the varactor gain in SEARCH from the chosen code counted at
       two precharge levels, scale the pump code by it, budget as a product.
     - Not built yet (logic and model). Listed in ``signoff/pending``.
   * - R2-5
     - serious
     - A reference change while LOCKED never reaches the predictor, so the
       loop runs to the end of its range.
     - An exit from LOCKED on a committed reference change that predicts the
       codes, precharges and enters CLOSE.
     - Not built yet (logic). Listed in ``signoff/pending``.
   * - R2-6
     - serious
     - The divide-by-16 and divide-by-32 levels repeat every 8 ns, so they
       make wrong low bits, and the double sample can agree on a ripple
       error.
     - One Gray counter clocked by the divide-by-16 output, whose two lowest
       bits are the extension, read whole through the synchroniser.
     - The count model of ``model/banklaw.py`` is that counter, with a read
       slip of one LSB either way, and the law_prediction row uses it. The
       counter itself waits for the logic.
