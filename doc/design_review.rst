.. ----------------------------------------------------------------------------
.. design_review.rst    findings of the plan reviews and their cover
.. ----------------------------------------------------------------------------

=====================================
swathclock design review findings
=====================================

1 First review of the plan
==========================

The plan was reviewed before any circuit was designed, by reading and by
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
       case and checks it against hand evaluation. The model bench's rows
       bandwidth_low, bandwidth_high and peaking judge every code and
       corner.
   * - DR-2
     - serious
     - A 4-bit DAC with 22 % headroom clips at the slow corner's lowest band,
       so the bandwidth falls to 3.4 MHz.
     - Base current plus a binary DAC, I = I0 + code*Iu with I0 about 9 Iu,
       0.6 to 1.7 of nominal.
     - Pump DC sweep of every code in the cp block benches and in the model
       bench, whose rows judge every code after the trim.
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
       bench sweeps the reference in 0.25 MHz steps with random count phase
       on the committed sets, and the model bench on its own fit.
   * - DR-4
     - serious
     - Predicting a wake from the rounded stored code leaves chained reference
       changes 0.69 band off.
     - A calibration anchor kept unchanged across wakes, rounding only at the
       outputs.
     - The logic keeps the anchor (``rtl/swathclock_calc.sv``), and the
       logic bench's chain and refchange cases cover single and chained
       changes across standby.
   * - DR-5
     - serious
     - The reference buffer inside the powered-down PFD stops the logic clock,
       so reset is never left.
     - A refclk cell with no power-down feeds the PFD and the reference
       divide-by-4.
     - ``circuits/refclk.sp`` has no power-down port, which the logic bench
       checks in the netlist, and its clock case checks that clk_logic runs
       in RESET and STANDBY. The Icarus reset test finds no unknown output.
   * - DR-6
     - serious
     - CLOSE could hang, bad counts divided by zero, and the FAIL rule had its
       directions swapped.
     - CLOSE time-out, count checks before the fit, FAIL stated by direction,
       ld latched every reference cycle.
     - ``tests/test_banklaw.py`` checks a dead oscillator, a stuck bank and a
       target outside the bank in each direction. The logic bench's dead,
       stuck, outside and timeout cases cover the logic.
   * - DR-7
     - serious
     - Divider stages starting in any phase make the first PFD error up to
       4 ns, so relock takes up to 1.44 us.
     - Hold the feedback chain and release it on a reference edge, precharge
       near the lock point.
     - The loop bench starts with the chain held and releases it through a
       kit buffer after a reference edge. The relock row of the model bench
       covers every start phase (phases case).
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
     - The model bench's rows at every code, at its centre and 0.4 band
       either side.
   * - DR-10
     - minor
     - The 20 C standby drift had no measured input.
     - The model bench measures the fixed-code drift over 20 C at each
       corner.
     - The model bench measures the shift at each corner
       (osc_tc_ppm_per_c), which the drift cases use.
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
       bench measures the settling of both nodes from 0 V. The model carries
       both capacitor states, and the relock cases start from 0 V and from
       vdd on each.
   * - R2-2
     - serious
     - A registered ldclr lasts four reference cycles, so clearing ld every
       logic cycle holds the latch clear and lock is always reported.
     - Two ld latches in the PFD, selected by ldclr, which toggles each logic
       cycle. Each latch is cleared on the edge at which it starts recording
       and is read during the next logic cycle.
     - Fixed in ``circuits/pfd.sp`` and checked by its block bench. The logic
       toggles ldclr in CLOSE and LOCKED and reads the latch that has just
       recorded, in every logic bench case that locks.
   * - R2-3
     - serious
     - The anchor keeps the calibration temperature, so a wake after a long
       locked warm-up predicts from an 80 C old position.
     - On standby entry, count the current code and update the anchor's
       position before powering down. A relock case with a large drift while
       locked.
     - Built in the logic (renewal folded into C0, design review R4-3) and
       covered by the drift case of the logic and model benches.
   * - R2-4
     - serious
     - The pump code sees only frequency, while Kvco also moves with the
       varactor over corners, and the trim budget was added where it must be
       multiplied (1.055 x 1.08 x 1.05 = 1.196).
     - Measure the varactor gain in SEARCH from the chosen code counted at
       two precharge levels, scale the pump code by it, budget as a product.
     - Built in the logic and ``model/trim.py`` (W = 1024, design review
       R4-2), covered by the trim case and the model rows.
   * - R2-5
     - serious
     - A reference change while LOCKED never reaches the predictor, so the
       loop runs to the end of its range.
     - An exit from LOCKED on a committed reference change that predicts the
       codes, precharges and enters CLOSE.
     - Built as the REFCHANGE state (design review R4-4), covered by the
       refchange case.
   * - R2-6
     - serious
     - The divide-by-16 and divide-by-32 levels repeat every 8 ns, so they
       make wrong low bits, and the double sample can agree on a ripple
       error.
     - One Gray counter clocked by the divide-by-16 output, whose two lowest
       bits are the extension, read whole through the synchroniser.
     - The count model of ``model/banklaw.py`` is that counter, with a read
       slip of one LSB either way, and the law_prediction row uses it. The
       counter is built in ``rtl/swathclock_counter.sv`` and counts in every
       logic bench case.

3 Review of the first transistor loop
=====================================

The first transistor loop was reviewed after it ran at every corner, by
reading the netlists, benches and documents, by running the loop bench at
references it had not used, and by short runs of single blocks at the
crossings of the specification's ranges. The loop equations of the model were
checked against an independent calculation of the plan's case (5.108 MHz and
0.805 dB). Each finding is given in the following table with its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - serious
     - With the pump trimmed from frequency alone, the measured Kvco (115 to
       119 MHz/V), Icp*R 4.6 % high at ff, rounding and the +0.4 band end put
       19 of 153 points above 6.0 MHz at tt and ff, and the pump's sampling
       delay adds about 4 %.
     - The loop is centred near 4.9 MHz on measured figures, the sampling
       delay is in the open-loop gain, the varactor's capacitance on vctrl is
       measured while oscillating, and the pump is trimmed from the gain
       measured at the chosen code.
     - Model bench rows bandwidth_low, bandwidth_high and peaking at every
       corner, every code at its centre and 0.4 band either side, after the
       trim as the logic computes it. ``tests/test_trim.py`` runs the trim
       through the loop equations on measured corner figures and requires 4
       to 6 MHz, and shows that the trim from frequency alone leaves points
       outside. ``tests/test_loopdyn.py`` covers the sampling delay.
   * - R3-2
     - serious
     - The detector's gain near zero phase was 1.40 (ss cold) to 1.78 (ff hot)
       times its linear slope, from a stacked reset NOR and dn drivers wider
       than the up drivers.
     - Symmetric reset path, equal up and dn drivers, the pump balanced at its
       switch loads.
     - The detector transfer bench ``benches/pfd.sp`` (refclk and div2_tspc
       drive the detector, the real pump its load) with the project's rows
       detector_* at every corner and both crossings. The detector and pump
       in use (swathclock design failures, sections 18, 21 and 22) give Kpd
       1.007 to 1.048 with pulses of 94 to 191 ps there, and a dump buffer
       within 0.4 mV of vctrl. Their loop rows come from the whole CI run
       that the README records.
   * - R3-3
     - serious
     - At ss, -20 C, 1.71 V with the bias cell's 69 uA, div2_cml needed 300 to
       400 mV per side while the tank swings 0.285 V at ss code 16, and the
       clock pair's tail sat in triode.
     - The clock inputs are AC coupled and biased at 0.75 vdd, and a replica
       loop sets the tails from vdd over the load resistor, so the tail keeps
       0.38 V at ss cold.
     - Sign-off deck ``benches/div.sp`` (bias cell, 150 mV per side from 3.3
       to 4.7 GHz, next TSPC stage) with the project's rows divider_fails and
       divider_margin at every corner and at both crossings.
   * - R3-4
     - serious
     - The driver and divider benches took ibias from an ideal 100 uA source,
       while the bias cell gives 69 to 160 uA over the crossings; fed from the
       cell the driver swung 427 mV at ss cold with a sigma of 13.7 mV.
     - Every bench of a biased block takes ibias from the bias cell. The
       driver's tails mirror 0.5 vdd over a res_high_po reference, which adds
       swing margin at ss cold.
     - ``benches/drv.sp`` fed by the bias cell prints swing_mv beside
       duty_pct; rows duty_cycle (30 samples), driver_swing at both
       temperature ends and low and high supply, and driver_swing_mismatch
       (30 samples). The oscillator decks of the vco, model and loop benches
       give each oscillator its own bias cell (``tests/test_vco_bench.py``
       checks that no ideal current source is left).
   * - R3-5
     - serious
     - The loop bench crashed at ss with a 256 MHz reference, because the
       probe's hold release fell 16 ps before a div2 edge that the first TSPC
       stage missed.
     - The probe records the first divider stage and takes the last div2 edge
       before its first edge as the trigger, and the loop's release is placed
       midway between div2 edges.
     - ``tests/test_loopdeck.py`` covers the normal and the marginal (16 ps)
       release. The loop bench runs in CI at 250 MHz (tt), 256 MHz (ss) and
       244 MHz (ff).
   * - R3-6
     - minor
     - Detector benches drove ref and fb from ideal 40 ps pulses and divider
       benches from 50 ohm at a fixed common mode; no block bench ran at ss
       cold or ff hot at low supply.
     - Each block driven from its real previous cell and the bias cell, and
       the crossings kept as rows of each block's shortest bench.
     - ``benches/pfd.sp`` and ``benches/div.sp`` drive their blocks from
       refclk, div2_tspc and the bias cell. ``make crossings`` ran every
       block's shortest bench at the four crossings (``doc/crossings.rst``);
       its failures are listed in signoff/pending.
   * - R3-7
     - minor
     - Every wake carries the oscillator's start-up drift (about 7 MHz over
       200 ns), which no relock case included. The varactor's bias ladder
       hangs from vdd.
     - The measured start-up transient is part of every relock case, the
       ladder and gate resistors are counted in the noise budget, and the
       frequency pushing is given in the datasheet.
     - The model bench measures the start-up transient at every corner and
       the plant carries it into every relock case (row relock). The noise
       budget and the pushing figure are not built yet (jitter row and
       datasheet in signoff/pending).
   * - R3-8
     - minor
     - With the driver powered down and the bias on, the power-down switch
       shorted the mirror diode and sank the whole bias output.
     - A series switch opens the mirror instead.
     - ``benches/blocks/drv_pd.sp`` at tt, ss, ff and both crossings: at most
       0.002 uA drawn from ibias in power-down. The same fault in div2_cml
       was mended.
   * - R3-9
     - minor
     - Bench machinery sat beside the model, the loop bench imported the vco
       bench, the reference was written in four places and N in two, and the
       README tables were typed in, not generated.
     - sim/ holds the machinery (decks, runs, reading, measuring), model/ the
       law, the loop equations, the real-number models and their parameters.
       N, the lock references and the pump constants are defined once in
       model/constants.py. The README's tables are written by doc/results.py
       from a CI run's figures.
     - Structure as described. No bench imports another bench, and
       ``tests/test_results.py`` covers the README generator.
   * - R3-10
     - minor
     - CI took 2018 s on 8 cores before the model, logic and flow benches
       existed.
     - The transistor loop runs no longer than settling and the 32-cycle
       window need, and long sweeps are make targets.
     - The loop bench's run stops 208 ns plus 33 reference cycles after its
       step, and its plant's measurements run beside the transistor run
       instead of before it. The README's results give CI's wall time and
       each bench's wall and CPU time from the CI run.
   * - R3-11
     - minor
     - In lock the phase error alternates between two values every reference
       cycle (about 1.2 ps), which modulates the pump at half the reference
       frequency.
     - Buffer the taps so that ref and fb see fixed loads, or show that the
       sideband is small.
     - Not covered yet. The pump bench will print the sidebands at fref/2
       and fref; it is listed in signoff/pending under reference_spur.

4 Review of the revised plan
============================

The plan revised after the first loop was reviewed once more by reading and
calculation, after a numpy model of the third-order loop with the
sampling delay had reproduced the plan's figures. The findings are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - serious
     - Centred at 4.8 MHz with the sampling delay the rows leave -16 % and
       +25 % of loop gain, and the plan's own terms multiply to 0.743 to
       1.316 even with a perfect count.
     - Centre near 4.9 MHz, take the gain-count levels as fractions of vdd
       like the pump's reference, hold Kpd within 5 %, budget the trim as a
       worst-case product and let the model judge the true combination.
     - Model bench rows at every code and corner with the measured Kpd. The
       gain-count levels are taps of the pump's precharge ladder, fractions
       of vdd. Kpd is within 5 % at every corner and crossing (rows
       detector_gain*).
   * - R4-2
     - serious
     - At W = 256 the gain count's two readings, each of which may slip by one
       LSB, leave the gain 8 to 10 % off.
     - The gain is counted at W = 1024 (within 2.6 %), and the cold-start
       stretch row is given up for the binding rows.
     - The logic counts the gain at W = 1024 (``rtl/swathclock_calc.sv``),
       ``model/trim.py`` does the same with a slip of one LSB on each count,
       and the logic bench case trim checks the trimmed gain at every code.
       The levels are 0.42 V apart, not 0.68 V, so one slip on each count is
       about 4.3 % of the gain.
   * - R4-3
     - serious
     - An anchor with one reference frequency either scales the pump by 1
       instead of 1.155 after a change from 244 to 256 MHz, or shifts the
       position twice.
     - The renewal count at standby entry is folded into the fitted C0 as a
       capacitance offset; the calibration reference and stored gain are
       kept; a release during the count aborts the renewal; lock is
       deasserted at entry.
     - The logic bench's drift case (60 C while locked, then standby, and 20
       C in standby) and the chain case (a reference change committed before
       standby) on the committed sets, and the same cases in the model bench
       on its own fit.
   * - R4-4
     - serious
     - A reference jump of up to 192 MHz cannot be followed by the locked
       loop, and either races the loss-of-lock detector or times out in CLOSE
       on the old reference.
     - A reference change in two register writes through a REFCHANGE state
       that opens the loop and masks loss of lock.
     - The logic bench's refchange case, with the reference moved before and
       after the request.
   * - R4-5
     - serious
     - A logic bench on committed parameter sets cannot see that extraction
       has moved C0/Cu.
     - The corner-dependent logic cases also run inside the model bench on
       its fresh fit at each corner, with their failed checks as a row.
     - The model bench's own row model_logic_cases, from the corner group of
       the logic bench run around that run's fit.
