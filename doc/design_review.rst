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
       the plant carries it into every relock case (row relock). Its noise
       budget counts the ladder and gate resistors (jitter_gates_ps 0.044,
       0.034 and 0.024 ps at tt, ss and ff) and prints the supply pushing
       (-67.7, -93.7 and -81.6 MHz/V), model bench, schematic. The
       datasheet is not written yet (signoff/pending).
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

5 Review of the logic, model and corners
========================================

The logic, the fitted model and the corner runs were reviewed after they
landed. The circuits changed since the first loop, the logic and its bench,
the crossings record and the pending list were read, and a whole CI run was
made on commit a51b7ba (3709 s, passed, with the same figures as the
developers' run of commit 1d7ff73). The loop bench's phase-step trajectories
of that run were fitted with the loop equations, the logic was run around the
committed parameter sets on mode changes that its bench does not hold, and the
oscillator and bank were run briefly at the ends of the supply and
temperature ranges. The figures come from those runs (Icarus and schematic
ngspice) and from the crossings record of commit 1d7ff73, and the findings are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5-1
     - serious
     - A reference written 3 us into standby, while the renewal count
       (W = 256, about 4.1 us) is running, corrupts the anchor. The wake then
       searches and locks after 84 us at tt and ss instead of 1 us. Written
       at entry or after the count, the same change relocks in 0.51 to
       0.65 us.
     - A write of the reference register is honoured in every state. A write
       during the renewal discards its count, and a renewal count is folded
       into C0 only if it lies within the drift budget of the anchor's own
       prediction at that code.
     - Covered by the renewal case (Verilator, tt, ss and ff): 60 C of drift
       while locked, then a request at every eighth cycle across the 560
       cycles of the renewal at standby entry and its stable write 2 us later.
       Every wake locked without a search within the band limit, worst relock
       0.640, 0.808 and 0.719 us (logic bench on commit 2b95f0a, two simulator
       processes, the cases and stride of CI, model view around the committed
       parameter sets, no failed check). make logic-sweeps ran every cycle: no
       failed check, worst relock 0.824 us at ss (Verilator, commit 2b95f0a).
       The moved case moves the source by 0.4 and 2.4 % half way through the
       count without a write. The loop ends locked, and the late request and
       stable write lock within the band limit. A move inside the slack of the
       count's halves is still folded in, and the wake then lands off the
       limit until the host writes (swathclock design failures, section 35).
   * - R5-2
     - serious
     - A reference write during SEARCH after the refit, while the gain is
       being counted, either ends in FAIL by CLOSE time-out or locks 0.54
       band off centre with an anchor that stores a reference its counts were
       not made at, which puts every later prediction about 1.5 codes off.
       SEARCH ignores the write, and the refit latches the reference when it
       starts and commits it at the end.
     - A write in SEARCH, in any phase including the final precharge,
       restarts the search, so the counts and the stored reference always
       belong together.
     - Covered by the searchcold and searchloss cases (Verilator, tt, ss and
       ff): a request in each phase of SEARCH, from a cold start and in the
       search started by a loss of lock with auto-recalibration, and at every
       eighth cycle from the codes applied to CLOSE. Every interrupted search
       ended locked within the band limit with ref_cal equal to the written
       reference, and a write that landed in CLOSE woke on the finished anchor
       without a search (logic bench on commit 2b95f0a, two simulator
       processes, the cases and stride of CI, model view around the committed
       parameter sets, no failed check). The downward move of the pair is not
       visited on the committed sets. make logic-sweeps ran every cycle from
       the codes applied: no failed check (Verilator, commit 2b95f0a).
   * - R5-3
     - serious
     - A reference write 4 to 8 logic cycles after standby is released, with
       the reference moved in standby, is lost. WAKE has already applied the
       old prediction and the write's one-cycle pulse is gone before CLOSE
       can act on it, so CLOSE times out and the wake searches (84 to 88 us).
     - A write in WAKE prepares again with the new prediction, or is held as
       a pending request until CLOSE or LOCKED takes it.
     - Covered by the wakewrite case (Icarus and Verilator): the source moved
       in standby and the request 0, 8 and 16 cycles after the release, each
       parked and then locked without a search within the band limit (logic
       bench on commit 2b95f0a, two simulator processes, the cases and stride
       of CI, model view around the committed parameter sets, no failed
       check). make logic-sweeps ran every cycle from 0 to 16: no failed
       check, worst lock 0.992 us after the stable write at ss (Icarus and
       Verilator, commit 2b95f0a).
   * - R5-4
     - serious
     - At ss, -20 C, 1.71 V the oscillator's tail has 0.056 V across it
       against a Vdsat of 0.128 V and gives 0.88 mA instead of 1.8 mA. Codes
       from about 8 up do not start (start margin 0.69), and because the
       search counts code 16 first, a cold start there ends in FAIL inside
       the operating range. At ff with res and cap high the margin at code
       16 is 1.72 against 2. Three quarters of the bias cell's spread (69 to
       168 uA) reaches the tail through its 26:1 mirror.
     - The tail current is taken from a fraction of vdd over a res_high_po
       resistor, as in the pump and driver (about 18 % either way), and the
       pair and tail are widened at the same capacitance, trimmed back with
       the fixed capacitor, to give the tail headroom. The start margin at
       every code at both crossings is kept as rows of a short bench.
     - Partly. The rows osc_start_margin (tt, ss and ff),
       osc_start_margin_slow_crossing and osc_start_margin_fast_crossing of
       benches/osc_start.py judge the start margin at every code. On the
       present oscillator they miss at ss and at the slow crossing and stand
       in signoff/pending (start margin 2.35, 1.52 and 3.34 at tt, ss and ff,
       0.53 at the slow crossing and 3.49 at the fast crossing, CI run of
       commit 1da5837, schematic). The tail from vdd over a res_high_po
       resistor was built, met every start margin, and was withdrawn for the
       loop's figures (R7-3). A 35:1 tail met ss (2.07) but not the slow
       crossing (0.76), where the pair carries at most about 1.1 mA with its
       tail nearly shorted, and moved the drift and gain spread at ss, so it
       was not kept (swathclock design failures, section 31). The vco bench's rows range_low, range_high,
       band_overlap and law_prediction judge the oscillator at tt, ss and
       ff. The crossings record of the present oscillator and bias (make
       crossings, run 3 of crossings/results.rst, tree 4f067da, schematic)
       shows the start deck's margin at 0.69 at ss, -20 C, 1.71 V and 1.72
       at ff, -20 C, 1.89 V with res and cap high, and the law margin at
       9.54 % at the slow crossing, so the oscillator does not yet start at
       every code at every crossing.
   * - R5-5
     - serious
     - Every off bank switch has 2.21 to 2.46 V between gate and drain
       (2.21 V at tt and code 8, 2.46 V at ff, -20 C, 1.89 V and code 0),
       above the 1.95 V that the 1.8 V devices are rated for and outside
       their models' range. The off inner plates are pulled to vdd and carry
       the tank's swing on top of it. The first varactor segment, whose gates
       are biased to vdd, reaches 1.92 V.
     - The off inner plates are biased at about 0.6 vdd from a decoupled
       res_high_po divider (about 1.0 V, with the switch still off at
       -0.45 V or less and about 1 fF more off capacitance a unit), and the
       first varactor segment is biased from a ladder tap below vdd.
     - Partly. The row osc_device_voltage of benches/osc_stress.py judges
       every vco and bank transistor at ff, -20 C, 1.89 V, codes 0, 8 and 16
       and vctrl 0.4 and 1.3 V, from power-down through start-up and
       settled. On the present oscillator it gives 2.420 V at an off bank
       switch and 2.195 V at the first varactor segment (CI run of commit
       1da5837, schematic) and stands in signoff/pending. Off plates at
       0.6 vdd with a pull-down on every inner plate brought every bank
       transistor within 1.919 V, but moved the loop at ss to a lock point
       where it missed its lock row, so they were not kept (swathclock
       design failures, section 32).
   * - R5-6
     - serious
     - CI took 5866 s of its 7200 s limit on commit 1d7ff73, with the bank's
       checks and bench, the noise budget, the pump bench and the flow still
       to come. The loop bench repeated the model bench's whole block
       measurement (about 30 minutes a corner on a shared machine) before
       its 2100 to 2300 s transistor run, which made it the critical path,
       and every bench runs two or three ngspice processes while eight
       benches run at once.
     - The loop bench measures only what its model step needs (the
       oscillator at the chosen code, the pump at its code, the detector near
       zero, the filter and the dividers' delays). CI stays under 60 minutes
       on 8 cores with what exists, and the README records each bench's CPU
       and wall time.
     - Partly. The CI run of commit 5c4867b took 2837 s of wall time and
       19684 s of CPU, with the sign-off tool's 16 job slots starting the
       loop, model and vco runs of every corner together, and the loop bench
       measuring only what the model's
       warm step reads (sim/blocks.py measure_step, and the test
       test_measure_step_runs_only_what_a_warm_step_reads in
       tests/test_blocks.py). The README records CI's wall and CPU time and
       each bench's wall and CPU time at each corner, read from the sign-off
       tool's logs by doc/results.py (tests/test_results.py). The bank's
       checks and bench, the noise budget, the pump bench and the flow are
       not yet in that time.
   * - R5-7
     - minor
     - A fixed code drifts -130 ppm/C at ff, -66 at tt and -34 at ss
       (fitted). A lock placed 0.35 band from centre has 0.15 band, about
       18 MHz, left before vctrl leaves 0.4 to 1.3 V, which a 35 C change
       uses up at the ff rate, and the pump then leaves compliance and lock
       is lost. At ss most of the drift is the bias current rising with
       temperature through the tail mirror. After 60 C of drift while
       locked, a standby short enough to abort the renewal wakes 0.485 band
       off centre.
     - The tail bias of R5-4 removes most of the ss drift. The model bench
       prints the temperature change that a lock survives from its worst
       position at each corner, and the datasheet states it. A tracking mode
       (a window monitor on vctrl that moves the bank by one code while
       locked) is left until the specification is built.
     - Partly. The model bench prints drift_span_c at every corner, with the
       code, side and direction of its worst case (tests/test_fit.py, the
       drift_span tests). The shortstandby case, which the model bench also
       runs on its own fit (not run here), warms the oscillator 60 C while
       locked and releases standby during the renewal count. The renewal goes
       on in WAKE, and the wake locked within the band limit without a search
       at tt, ss and ff, in 7.240, 7.384 and 7.464 us (logic bench on commit
       2b95f0a, two simulator processes, the cases and stride of CI, model
       view around the committed parameter sets, no failed check). The
       datasheet's line is not written yet, and the tail bias of R5-4 is not
       yet in the IP.
   * - R5-8
     - minor
     - In the first 100 ns of the phase step the plant recovers about 1.4
       times faster than the transistors, and its oscillator gain at tt is
       about 10 % above the one seen in the transistor run (113 against
       102.5 MHz/V). The model's bandwidth and relock figures may therefore
       be optimistic, and relock keeps only 4 % margin at ss in the model
       (0.96 us).
     - The transistor wake with the logic acting is compared with the
       model's relock in the same case, and the model's oscillator gain is
       taken from the measured curve at the operating code.
     - Partly. The loop bench's row model_agreement (model_error_pct, at
       most 20 % of the step) compares the plant with the transistors on the
       same phase step at tt, ss and ff (6.78, 10.18 and 10.41 % in the CI run of commit 6a771ac, schematic), and the model's
       oscillator gain comes from a 20 mV step at the lock point. Not
       covered yet: the transistor wake with the
       logic acting (standby_relock in signoff/pending) and its comparison in
       the datasheet.
   * - R5-9
     - serious
     - The transistor loop is much slower than the model that judges its
       bandwidth. Fitted with the third-order loop equations on the bench's
       own measured figures, the phase-step trajectories of the CI run of
       commit a51b7ba give an effective loop gain of 0.55 to 0.64 of those
       figures at tt, 0.66 to 0.72 at ss and 0.74 to 0.81 at ff, that is
       2.7 to 3.2, 3.5 to 3.8 and 3.6 to 4.0 MHz at each corner's lock code
       against 4 to 6 MHz. The plant fits at 0.88 to 1.04 (4.4 to 5.3 MHz),
       so the bandwidth rows met in the model (bw_min 4.04 to 4.28 MHz) are
       not met by the loop they stand for, and the relock row is optimistic
       by as much. Part of the loss is the oscillator's gain. A 50 mV vctrl
       step at code 6, tt, moves the tank by 101 MHz/V at once and
       108 MHz/V after 150 ns, where the loop bench's curve gives 126 MHz/V
       and the plant's law 113 MHz/V. The rest lies in the pump and detector
       as the loop drives them.
     - Find the missing gain on transistors (the oscillator's gain at the
       lock point from a vctrl step rather than a parabola through three
       points, and the pump's charge per cycle as the loop drives it),
       correct the model until its plant and the transistors agree, and
       centre the trim on the transistors' true gain. The loop bench prints
       the transistor loop's own bandwidth from its trajectory, by a fit with
       known-answer tests, beside the model's at the same code and pump, as a
       project row of 4 to 6 MHz at each corner.
     - The loop bench's rows loop_bandwidth_low, loop_bandwidth_high and
       bandwidth_agreement at tt, ss and ff, with the fit's unit tests
       (tests/test_stepfit.py), and model_agreement: 4.79, 4.77 and
       5.25 MHz against the model's 4.81, 4.66 and 5.61 MHz at tt, ss and
       ff (0.5, 2.3 and 6.9 %), model_error_pct 6.8, 10.2 and 10.4 % (CI
       run of commit 1da5837, schematic). The last part of the gain came
       from the varactor ladder, now stiff enough that its taps hold after a
       step.

The same review estimated the noise by hand from the circuits. The jitter at
ss is about 0.42 ps, dominated by the noise of the bias cell and the tail
mirror through the tail pushing (-14 MHz/mA), which the tail gate's present
filter (pole near 100 MHz) does not remove. The supply pushing is about
-120 MHz/V, so 1 mV of supply ripple at the 62.5 MHz logic clock gives a
-60 dBc sideband. The reference spur from the pump's figures is about
-64 dBc or better.

The model bench's noise budget, an estimate from simulated sensitivities and
device noise, gives 0.454 ps at ss on the schematic bank, 0.385 ps of it
from the tail's pushing (-15.5 MHz/mA), and a supply pushing of
-93.7 MHz/V (signoff sim of commit c790878, schematic).

6 Review of the fixes for R5
============================

The fixes chosen for R5-1 to R5-9 were reviewed once more, independently of
their choice, by reading and by running the project's own loop equations,
trim and lock-point code on the committed parameter sets with the loop gain
scaled by the factors of R5-9, which reproduces its bandwidths (2.5 to 3.2,
2.7 to 3.8 and 3.3 to 4.2 MHz at tt, ss and ff). The oscillator's tail from
vdd over a resistor and the bank's off plates near 0.6 vdd were found to
hold. The start margin at ss is about 2.0 to 2.7 on the old tail current, the
off capacitance rises by 0.3 to 0.5 fF a unit, and range_high at ss falls by
10 to 20 MHz of its 172 MHz margin. The inverter PMOS that drives a plate from
the divider node should have its well on that node. The four faults found are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R6-1
     - serious
     - Once the transistors' missing gain is counted, no single trim
       constant fits every corner. tt reaches 4.0 MHz only at about 1.6 times
       the present constant, where ff rises to 6.75 MHz and ss peaks at
       1.62 dB (code 2, -0.4 band), and at 1.5 to 1.6 times ss needs pump
       codes 25 to 28 of 15. The missing gain differs by corner (0.55 to
       0.81), while the trim sees only the oscillator's static counted gain.
     - First find and remove the corner-dependent loss on transistors (the
       pump and detector as the loop drives them, the tuning path's fast
       gain). If what remains still differs by corner, the trim measures
       what it holds, the frequency moved by a known number of pump pulses
       with the loop open, which counts Icp, Kpd and Kvco together. I0 and Iu
       are sized again with headroom at ss code 16, the pump's compliance and
       mismatch are checked at the higher current, and the model's correction
       and the trim land together.
     - Partly. The loop bench's rows loop_bandwidth_low,
       loop_bandwidth_high and bandwidth_agreement judge the transistor
       loop at tt, ss and ff, the model now carries the pump's loss with a
       moving vctrl and the oscillator's step gain, and TRIM_P was
       re-centred at tt (model bench 4.30 to 5.54, 3.47 to 5.36 and 4.57 to
       5.99 MHz, transistor loop 4.79, 4.77 and 5.25 MHz at tt, ss and ff,
       CI run of commit 1da5837, schematic). A pump with a five-unit base
       and a 29.2 uA unit gave the trim 23 % of headroom at both ends but
       was not kept (swathclock design failures, section 33). Tried again
       on the stiff ladder with TRIM_BASE 4 and TRIM_P 580000, it held
       every row met before (CI run of commit 80dee49, schematic) but left
       the loop 12.7 ps off at ff against 6.6 ps and a 200 ps step of the
       model unsettled to 20 ps after 340 ns at ss and ff, and it was again
       not kept (section 36). The logic bench's trim case checks the code
       at every bank code. Not covered: ss, where no single constant holds
       and a trim corrected for the lock point's place in the band breaks
       tt and ff (bandwidth_low in signoff/pending after a third attempt),
       the trim that counts pump pulses with the loop open, and the pump's
       headroom at ss code 16.
   * - R6-2
     - serious
     - Restarting SEARCH on every reference write breaks the two-write
       protocol. The host writes the request and retunes its source for tens
       of us before it writes stable, so the restarted search counts on a
       moving source and stores counts made at one reference with another. A
       host that writes the reference more often than a search lasts (86 to
       103 us) keeps SEARCH from ever finishing, with no lock, no FAIL and no
       time-out.
     - In every state but RESET and FAIL a request write parks the loop as
       REFCHANGE does (open, precharged, counter stopped), and the search
       restarts, or the wake goes on, only at the stable write. A write equal
       to the reference in use is ignored. After three restarts without a
       finished search, SEARCH ends in FAIL with a cause of its own.
     - Covered by the protocol case (Icarus and Verilator, tt, ss and ff): a
       request, a source that settles over 30 us and the stable write, in
       LOCKED, CLOSE, WAKE, REFCHANGE (a second request), STANDBY during the
       renewal count and powered down, POWER and SEARCH. No window was counted
       and the loop stayed open while the source moved, and the searches after
       POWER and SEARCH stored the written reference. The restarts case ends a
       search in FAIL with cause 11 at the fourth request and recalibrates
       (logic bench on commit 2b95f0a, two simulator processes, the cases and
       stride of CI, model view around the committed parameter sets, no failed
       check).
   * - R6-3
     - serious
     - A renewal check sized on the relock row's 20 C rejects the drift that
       the renewal exists for. Calibrated at 25 C at ff and warmed 60 C while
       locked, the count differs from the anchor by about 31 MHz (0.26 band)
       and is rejected, and the wake predicts from the stale anchor, 0.485
       band off centre. CLOSE then times out and SEARCH takes about 84 us.
       REFCHANGE never renews, and a discarded or aborted renewal leaves the
       same stale anchor.
     - The check catches gross errors only, at the whole drift that a lock
       can hold (about 0.85 band) plus two LSB. A discarded or aborted
       renewal is repeated after the stable write and before the blocks
       power down, and REFCHANGE renews at its stable write.
     - Covered by the drift and shortstandby cases, which the model bench also
       runs on its own fit (not run here), the renewal case, and the protocol
       case's request during the renewal count, which checks that the count is
       taken again after the stable write and before power-down. Every wake
       after 60 C of drift, after a discarded count and after a release during
       the count or its arithmetic locked within the band limit without a
       search. The renewal check is 0.85/0.48 codes plus (u0 + k)/256,
       generated from the model's constants. A locked change renews at its
       stable write and locks 8.583 us after it at worst, reported as
       change_us apart from the wake's relock_us (logic bench on commit
       2b95f0a, two simulator processes, the cases and stride of CI, model
       view around the committed parameter sets, no failed check).
   * - R6-4
     - serious
     - A 60-minute CI does not hold as planned. The transistor loop run takes
       2141 to 2292 CPU-s a corner on the developers' machine, beyond the
       specification's 30 minutes a corner at which its two-run substitute
       applies. The model bench takes about 48 minutes a corner against a
       planned 5, the logic bench 2509 CPU-s before the new write cases, and
       the bank's configuration runs after the PLL's.
     - The transistor run is cut to settling plus the 32 judged cycles
       (about 340 ns after the step, about 1450 to 1560 CPU-s), which keeps
       both the lock rows and the bandwidth fit. The loop bench measures only
       what its step needs, the two configurations run side by side, and the
       logic's corner cases start from a preset anchor instead of a cold
       start each. Per-cycle sweeps and the transistor wake stay recorded
       make targets, with representative cases in CI.
     - Partly. The transistor run stops 208 ns plus 33 reference cycles after
       the step (about 340 ns), every transient deck runs with ngspice's KLU
       solver, the loop bench measures only what its step reads, and
       ``make signoff`` runs the two configurations side by side with 16
       job slots. The model bench runs its logic cases under Verilator. The
       CI run of commit 5c4867b took 2837 s of wall time and 19684 s of CPU,
       with 1461 to 1561 CPU-s in each transistor run, 1385 to 1502 CPU-s in
       each model bench and 2026 CPU-s in the logic bench, on a machine
       loaded to about three times its cores (README results). Not
       done yet: the logic's corner cases from a preset anchor, and the
       per-cycle sweeps as make targets, so the CPU stays above the 12,000 s
       aimed at.

7 Review of the oscillator and CI work
======================================

The oscillator designed for R5-4 and R5-5, the loop's gain and the CI budget
were reviewed by fitting the loop bench's trajectories, by independent block
runs at the loop's operating point and by reading the logic bench's cases on
the oscillator's parameter sets. The nine faults found are given in the
following table with their cover.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R7-1
     - serious
     - The transistor loop's gain is 0.64, 0.73 and 0.80 of the model's at
       tt, ss and ff (3.2, 3.8 and 4.0 MHz, the plant at 0.86 to 0.94). At
       tt the oscillator's gain seen by the loop is 103 MHz/V 3 ns after a
       20 mV vctrl step and 106 to 109 MHz/V from 25 to 130 ns, against
       126.2 MHz/V from a three-point parabola, and the detector and pump
       give their nominal slope with vctrl held. About 0.83 is unexplained.
     - Measure the pump's charge over the step's range on the real filter
       and the oscillator's drift from its preset, mend a tuning path that
       loses gain at the loop's speed, take the model's oscillator gain from
       a small step at the lock point, print the transistor loop's
       bandwidth as a row and re-centre the trim.
     - Partly. The loop bench fits its own transistor trajectory with the
       sampled third-order loop (model/stepfit.py, tests/test_stepfit.py)
       and judges loop_bandwidth_low, loop_bandwidth_high and
       bandwidth_agreement at tt, ss and ff. The pump's charge in the loop
       was found to be 0.82 of its nominal slope at tt (0.76 at ss), from
       charge sharing at the switch nodes and the dump buffer's lag with a
       moving vctrl, and the oscillator's gain is taken from a 20 mV step
       (swathclock design failures, section 29). The model measures both
       (step_gain, the detector and pump decks with vctrl free) and TRIM_P
       was re-centred. The tuning path is mended: the varactor ladder draws
       100 uA with 1 pF on every tap, so the gates hold their bias after a
       step. The results are those of the CI run in the README:
       loop_bw_mhz 4.79, 4.77 and 5.25 MHz at tt, ss and ff (loop gain
       0.994, 1.026 and 0.937 of the plant's figures) against the model's
       4.81, 4.66 and 5.61 MHz, an agreement of 0.5, 2.3 and 6.9 %, and
       model_error_pct 6.8, 10.2 and 10.4 % (CI run of commit 1da5837,
       schematic). Not covered: the pump's circuit mend (less capacitance on
       the switch nodes), tried and not kept (swathclock design failures,
       section 33).
   * - R7-2
     - serious
     - After a 200 ps step at tt and 246.1 MHz the error is still -26 ps at
       337 ns, and after a 150 ps step at ss and 252.7 MHz it ends at +8 to
       +18 ps. The plant shows the same tail, so the loop is slow and
       under-gained, not faulty.
     - Raise the loop to its true bandwidth (R7-1) and state the settling
       time to 20 ps after 100, 200 and 300 ps steps at every corner from
       the corrected model.
     - Partly. The model bench prints settle_100ps_ns, settle_200ps_ns and
       settle_300ps_ns at every corner from the plant at its lock point, and
       the README gives them from the CI run (78, 174 and 64 ns after a 100 ps
       step, 166, 283 and 240 ns after 200 ps and 210, 471 and 355 ns after
       300 ps at tt, ss and ff, CI run of commit 1da5837, model view). Not covered: the
       held-out loop runs at other references and steps, which were not run
       again.
   * - R7-3
     - serious
     - The oscillator designed for R5-4 and R5-5 took its tail reference
       from res_xhigh_po and an n-diffusion resistor, outside the
       specification's devices, its drift figure rested on a resistor to
       which ngspice gives no temperature coefficient, and its varactor
       gates reached 2.39 V over the substrate.
     - Build the tail reference, its start-up and its drift from the listed
       devices, judge a varactor gate over an inverted channel gate to
       channel, and land the oscillator.
     - Not covered. A redesign from the listed devices (tail current from
       0.5 vdd over res_high_po, off plates at 0.55 vdd, an LVT first
       varactor segment on a 0.88 vdd tap, a stiff ladder) met every start
       margin (2.37 to 6.49) and the tuning speed, but gave model
       bandwidths of 2.98 to 6.24 MHz, a doubled gain spread and 2.19 V on
       the device-voltage bench, and was withdrawn (swathclock design
       failures, section 30). Its rows now exist and judge the present
       oscillator: osc_start_margin at tt, ss and ff and at both crossings
       (benches/osc_start.py) and osc_device_voltage at ff
       (benches/osc_stress.py, which judges a varactor gate over an
       inverted channel gate to channel). Both stand in signoff/pending
       (start margin 1.52 at ss and 0.53 at the slow crossing, 2.420 V, CI
       run of commit 1da5837, schematic). The tail's gate is now filtered so
       that it does not follow the bias cell's start-up overshoot, and the
       varactor ladder is stiffer. A third attempt (a 35:1 tail, off plates
       at 0.6 vdd, an all-LVT varactor on lower taps) is recorded in
       swathclock design failures, sections 31 and 32.
   * - R7-4
     - serious
     - On that oscillator's parameter sets the logic bench found 30 failed
       checks. The case where calibration cannot succeed locked at tt and
       ss with its pump held off, because the preset landed inside the lock
       window, and the trim case missed its code at ss code 0.
     - The cannot-succeed case fails in every parameter set, and a loop
       that declares lock with its pump held off must lose it and report it
       within a stated time. A case that still fails stays as a listed
       miss.
     - Covered on the committed sets and on twelve sets with the
       oscillator's gain or centre moved by 10 % either way (make
       logic-variation, Icarus). The timeout case places its preset a
       quarter band off the lock point from the set's own figures and holds
       a settled lock with its pump held off, which must be lost and
       reported within the time stated in the logic note, section 6. The
       trim case checks the code at every bank code. The trimrange case is
       a listed miss in signoff/pending. The logic bench in the CI run of
       the README reports 0 failures and 0 unknown outputs (commit f2cb258).
   * - R7-5
     - serious
     - A reference write after the predicted codes are applied and before
       CLOSE is dropped, and the loop locks 0.398 band off, searches for 81
       to 86 us, stays in LOCKED with lock low, or ends in FAIL.
     - Honour the write in every state and re-apply the codes when the
       prediction is cleared after they were applied.
     - Covered by the wakewrite case (WAKE after a release with the source
       moved in standby, and the REFCHANGE to WAKE path at every eighth cycle
       from the codes applied to CLOSE) and the searchcold case (the same
       cycles at the end of a search). Every write parked the loop, and the
       codes were applied again from the new prediction at the stable write
       (logic bench on commit 2b95f0a, two simulator processes, the cases and
       stride of CI, model view around the committed parameter sets, no failed
       check).
   * - R7-6
     - serious
     - A reference outside 976 to 1024 is accepted, and the search stores it
       as the anchor's reference against the real one.
     - Refuse a reference outside the specification's range as 0 is, with
       bounds generated from the constants, and keep the anchor.
     - Covered by the register case (Icarus and Verilator, tt, ss and ff):
       960, 1040, 975, 1025, 0 and 1000 with bit 15 set, written while locked
       and in standby, leave lock, the register and ref_cal as they were, and
       the wake after them locks without a search (logic bench on commit
       2b95f0a, two simulator processes, the cases and stride of CI, model
       view around the committed parameter sets, no failed check). REF_MIN and
       REF_MAX are generated from the reference range. The trim case now moves
       the plant's oscillator centre instead of writing references outside the
       range. The timeout, stuck and outside cases still aim at targets
       outside the range, and their writes are refused. Their checks rest on
       the counts and pass.
   * - R7-7
     - minor
     - A write of the reference in use while locked opens the loop for up
       to 20 us, and an anchor at 6.506 codes rounds to code 7 at tt, 0.321
       band from centre against 0.35.
     - Ignore an equal write, state the least time from request to stable
       write, and check the rounding margin at band halves.
     - Covered by the register case, where a write of the reference in use
       holds lock for 200 cycles and a stable write on the cycle after its
       request locks once the prediction is made (logic bench on commit
       2b95f0a, two simulator processes, the cases and stride of CI, model
       view around the committed parameter sets, no failed check), and by the
       halfcode case, which takes the in-range target nearest a half code of
       each set's own law by a cold start and by a locked change. Its targets
       lay at codes 5.507 and 6.508 at tt, 3.503 and 2.508 at ss and 10.475
       and 11.529 at ff, and the worst lock was 0.329 band from centre, at ff
       after the locked change to 991 (the case run alone under Icarus on the
       same commit). Logic, section 7, states that no least time is needed
       from request to stable write.
   * - R7-8
     - minor
     - At ff, 250 MHz, code 11 the transistor loop reads 6.08 MHz, because
       the varactor's ripple lifts the local gain above the counted secant.
     - Flatter varactor, 2048-cycle gain counts, model on splines.
     - Rows loop_mid_bandwidth_high and bandwidth_high.
   * - R7-9
     - minor
     - At ss, −20 °C, 1.71 V code 16 does not start (margin 0.51), so the
       search fails and the PLL never locks; documents quoted a dying
       tank's cover.
     - State it; withdraw those figures.
     - README known issues; signoff/pending.
