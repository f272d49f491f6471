.. ----------------------------------------------------------------------------
.. failures.rst    design failures, causes and fixes
.. ----------------------------------------------------------------------------

=====================================
swathclock design failures
=====================================

Every design failure met on the way is kept here with its cause and its fix.
Each figure comes from a schematic simulation of the bench that is named,
at the corner that is named, unless it says otherwise.

1 Oscillator
============

1. **Regular-threshold pair without headroom.** The first core (nfet_01v8 pair
   of 12 um, pfet_01v8 of 24 um) left the tail at 33 mV and 0.73 mA at tt, and
   code 8 did not oscillate. The pair is now nfet_01v8_lvt of 60 um against
   pfet_01v8 of 160 um, and the tail node averages 0.24 V at ss and 0.39 V at
   tt at code 16 (osc_tune.sp).
2. **Tank far above 4 GHz.** With only the device, varactor and bank
   capacitance the oscillator ran at 7.4 to 8.1 GHz at code 0 (tt). A fixed
   MIM capacitor of about 0.85 pF was placed across the tank, because a 1 nH
   coil needs about 1.6 pF at 4 GHz.
3. **Varactor on the tank common mode.** With the varactor gates on the tank
   and the sources and drains on vctrl, code 0 at tt gave 7.43, 7.93 and
   8.11 GHz at vctrl 0.4, 0.85 and 1.3 V, because the C-V step sits near vctrl
   0.3 V. The gates are now AC coupled and biased through res_high_po.
4. **Uncharged coupling capacitors.** Transient runs with `uic` started the
   coupling capacitors at 0 V, and the drifting gate bias gave a false tuning
   curve that saturated above vctrl 1.0 V. The benches now solve the operating
   point and start the tank with a small `.ic` kick.
5. **Varactor with the wrong gain sign.** With the gate on vctrl and
   AC-coupled sources and drains the gain was -92 to -127 MHz/V at code 8
   (tt). The pump and detector assume a positive gain, so this form was
   dropped.
6. **Kvco not linear with one or two bias points.** One bias point gave 7 to
   82 MHz/V over vctrl 0.4 to 1.3 V at code 8 (tt), and two or three segments
   left a hump (93 to 156 MHz/V). Four segments bring code 8 within -7.0 to
   +7.4 % over +-0.4 band, but code 0 falls to -13.1 % at the upper end and
   code 16 rises to +12.0 %, following the tank swing. Open.
7. **Gate bias resistors.** 40 um bias resistors (about 37 kOhm) put a pole
   near 10 MHz in the tuning path, close to the loop bandwidth. At 10 um
   (about 10 kOhm) the gain ripple at code 16 rose from +9.8 % to +12.0 %.
8. **Bench window too short at ss.** osc_tune.sp counted 20 periods between 8
   and 14 ns, which do not fit at code 16 at ss (near 3.4 GHz), so no
   frequency was reported. The window now runs from 9 to 16 ns.
9. **Sign-off bench run time and search failures.** The first vco.py took
   9.5 min at tt, and two decks a vctrl point, a smaller kick and a 13 ns run
   bring it to 4.0 to 4.5 min a corner. With alternating read slips the search
   of model/banklaw.py found no bracket at 246 MHz, so the slip sweep was
   printed apart as law_margin_slip_pct.

2 Dividers
==========

1. **CML latch without regeneration.** With standard-threshold pairs of 2 um
   the tail sat in triode at the clock crossing, each latch carried about
   0.28 mA, the cross-coupled gain was about 0.7 and out never toggled. The
   pairs are now 4 um LVT devices over a wider tail mirror.
2. **Divider stuck at the metastable point.** With matched loads a noiseless
   transient held both latches at the balanced point. The master wire loads
   are now 0.5 fF unequal, which starts the divider within a few cycles.
3. **Current-mirror converter.** A pair with PMOS mirror loads, used first as
   the CML-to-CMOS converter, sat in triode at the 1.6 V input common mode,
   gave a duty cycle of 64 to 67 % and stopped at 0.6 V at 4.8 GHz input. It
   was replaced by the AC-coupled self-biased inverter.
4. **Converter gain at 4.8 GHz.** With 0.8 kOhm loads the CML swing was 0.35 V
   and the inverter gave only 0.5 to 1.2 V at 2.4 GHz. The loads were raised
   for about 0.5 V of swing and the inverter doubled.
5. **Power-down test.** The test set pd from a control variable that did not
   exist, so it reported the running current. The source is now scaled from
   the supply parameter.

3 Detector and reference buffer
===============================

Runs named "probe" are short design decks kept in the run folder, not in the
repository.

1. **Overlap pulse four times too long.** The first reset path (a NOR, three
   inverters and a NAND with the inverted pd) gave a 390 ps overlap pulse in
   pfd_transfer at tt. pd was moved into the flip-flops, which removed the
   NAND, and the outputs were tapered.
2. **Overlap pulse too short at ff.** With the NOR driving the reset net
   directly the probe gave 112, 153 and 83 ps at tt, ss and ff. A resized NOR
   centred it (138, 181 and 108 ps), but see entry 5.
3. **Lock window threshold too high at ss.** The first window detector (AOI22,
   four-inverter delay, NOR) had a threshold of about 150 ps at tt, and at ss
   a 200 ps error did not set the latch, because the slow AOI and output edges
   filtered the pulse. A shorter delay helped only partly.
4. **False dirty cycle from the reset edge.** With the window taken from the
   outputs, the end of each reset made a pulse of about 100 ps at ss, which
   set the latch at a 150 ps error on one side only. The window is now an
   OAI22 of yu, td1, yd and tu1, which leaves no pulse at the reset edge.
5. **Gain of 1.5 near zero phase and a short lagging pulse.** pfd_transfer at
   tt gave a 16.3 ps width difference at 10 ps and 75.5 ps at 50 ps, because
   the NOR is faster when one input has long been low. The NOR now drives two
   inverters onto the reset net and the window gate is 0.42/1.68 um, which
   brought the gain to about 1.3.
6. **ld set at zero phase error.** pfd_lock at tt gave ld_max = 1.80 V at 0
   and 50 ps, because latch B was never cleared. Its clear pulse was about
   40 ps below mid-supply and could not flip the latch through two series
   PMOS. The clear delay stages now use L = 0.3 um (about 170 ps at tt).
7. **ld glitch at each ldclr edge.** pfd_lock at tt then gave 0.53 V spikes on
   ld at 0 ps, because the select AOI22 took the inverted latch outputs and
   both branches were off while lc and lcb changed. The select now takes qa
   and qb and drives an inverter.

4 Pump, filter and bias
=======================

1. **Pump current falls at high vctrl.** The first pump gave an up/dn mismatch
   of -4.7 to -5.0 % at vctrl = 1.29 V (cp_currents, tt), with 0.11 V across
   the PMOS sources against 0.18 V of saturation voltage. Wider units and
   narrower cascode diodes put 0.22 V there, and the mismatch is within
   +0.5/-0.7 % over 0.4 to 1.3 V.
2. **Precharge levels low and slow.** The first ladder ignored its end
   switches, and the levels came out 14 to 29 mV low (cp_precharge, tt).
   Resized segments and switches and a 1.2 mA ladder met tt, but level 2 was
   still 7.6 mV off (vctrl) at ss after 150 ns. 20 % less ladder resistance
   and doubled vctrl switches give at most 2.5 mV at ss.
3. **Feedthrough ripple on vctrl.** With a 2 x 20 um PMOS steering pair, equal
   150 ps pulses left 3.4 mV of ripple (cp_switching, tt), mostly gate
   feedthrough. A 20 um PMOS and a 5 um NMOS switch gave about 2.2 mV. A 16 um
   NMOS switch made ripple and net charge worse.
4. **Bias current twice its target.** The first constant-gm core ran in strong
   inversion and gave 202 uA per output (bias_currents, tt). Core devices of
   twice the width and a 14.5 um resistor give 100.2 uA at tt, 99.7 uA at ss
   and 110.7 uA at ff.
5. **Precharge stalls at the cold slow crossing.** At ss, -20 C, 1.71 V levels
   2 and 3 were still 20 and 55 mV off 150 ns after pre rose, because at 0.9
   to 1.1 V the NMOS switches lacked gate drive and the PMOS had a threshold
   of about 1.05 V from body effect. The NMOS halves are now LVT and the PMOS
   n-well follows the top tap while pre is high, which gives 2.35 mV there.

5 Output driver
===============

1. **DC-coupled nfet_01v8 input pair.** With the tank feeding an nfet_01v8
   pair (8/0.15) directly, the tail node sat at 0.05 V at tt, because the tank
   common mode is only 0.9 V, and an lvt pair alone left 0.15 V. The input is
   now AC coupled and biased from a divider.
2. **Swing following the input amplitude.** With the gates at 2/3 vdd the
   swing at ss was 409 mV for 0.4 V input amplitude and 438 mV for 0.5 V,
   because the pre-amplifier tail left saturation. A gate bias of 0.75 vdd,
   about 530 ohm of load and a 40 um output pair give 572 mV.
3. **Low output swing at ff.** With 100 ohm loads the swing was 420 to 440 mV
   at every corner. The loads are now 140 ohm.
4. **Duty offset from coupling settling.** An 8 ns run gave 49.94 % at every
   corner, because the AC coupling (about 2 ns) had not settled. With 12 ns of
   settling it is 49.99 to 50.00 %.
5. **Mismatch seed.** A second `.option seed` after the corner header has no
   effect, and ten runs gave the same sample. Mismatch samples now come from
   copies of the header with its seed line replaced.

6 Measurement code and loop equations
=====================================

1. **Phase-step integrals did not converge.** The error integral over 2 us was
   not zero, because the tail of the zero at 1/(R*C1), about 330 kHz, still
   holds about -0.1 % of the step. The tests integrate to 40 us.
2. **Second-order step formula on an overdamped loop.** The loop with C2 = 0
   has a damping of about 1.65, so the textbook underdamped response does not
   apply (found before the test ran). The comparison uses R = 4 kohm (0.55).
3. **Late feedback edge cut off by the end of the record.** A run that stops
   before a late feedback edge would make ``phase_errors`` raise (found on
   reading). Reference edges within half a period of the end are skipped.
4. **Nearest-edge search with one feedback edge.** The search index clipped to
   1..n-1 is empty for a single feedback edge (found on reading). It is now
   clipped separately for the edges before and after.

7 Behavioural views and loop deck
=================================

1. **Dividers stuck at mid-level.** The first all-behavioural loop (tt, model
   view) gave no feedback edge, because with the clock at its DC level the
   toggle flip-flops' single DC solution put every divider at mid-level. Every
   divider and PFD latch is now cleared while ``time`` is below 1 ps.
2. **No pump current and no tuning.** In the second loop (tt, model view)
   vctrl stayed frozen. ngspice substitutes ``{a*b}`` in a B-source as text,
   so ``v(ibias)/{cp_rbias*cp_ibias}`` became ``v(ibias)/7000*1e-4``, and
   ``{osc_fkvco/1g}`` made Kvco vanish. Every ratio is now a ``.param``.
3. **First feedback edge far from the first reference edge.** With hold
   released a fixed lead before the first reference edge, the loop (tt, model
   view) started 186 ps out of phase, because the free-running CML divider's
   next edge can come anywhere in 0 to 500 ps. A probe run now aligns the
   first reference edge with a div2 edge and the chain and refclk delays, and
   the first error is 1 to 4 ps.
4. **Transistor PFD, static offset of 30 ps.** With lpf, div2_tspc and pfd as
   transistors (tt) the loop locked with fb 28 to 31 ps early (phase_error_ps
   31.3 ps against 20 ps), because the fb edge took 105 ps from 20 % to 80 %.
   On a block deck (circuits/pfd.sp, tt) a 150 ps fb edge made up 35.4 ps
   wider than dn. See section 8, entry 1.
5. **PFD master left half-cleared.** In a debug run (tt, transistor cp, model
   pfd) up rested at 78 mV between pulses, because the model's reset released
   while the earlier master was still near 0.4, and the first div2_cml swap
   (tt) saw vctrl jumps of up to 100 mV. The reset now releases only when
   every master and slave is below 0.05 (block deck, tt, model view).
6. **Transistor pfd, second attempt.** With the div2_tspc output doubled, the
   pfd swap (run 8 of the loop swaps, tt) still settled with fb 27 to 29 ps
   late. A later revision widens up against dn, and with every block a
   transistor cell (run 11b) the loop held below 1 ps.
7. **Oscillator preset off by 5 MHz.** The law picked code 6 at 4.0245 GHz
   from the transistor oscillator's codes 4 and 10 (tt), and the preset of
   0.6689 V ran at 4.0051 GHz, because the gain falls from 135 MHz/V to
   107 MHz/V below 0.85 V. benches/blocks/loop_osc.py now runs a check point
   and corrects the preset by the secant (0.6217 V).
8. **Transistor oscillator drifts for 200 ns after the start.** The oscillator
   swap (run 10 of the loop swaps, tt) ended at 40.8 ps, still shrinking at
   0.5 us. In a 200 ns oscillator deck (code 6, tt) the varactor bias ladder
   settled with a time constant of about 60 ns and the frequency rose by
   7 MHz. The swap run now presets the ladder nodes from a 240 ns deck. The
   same drift will follow every wake from standby.

8 Whole transistor loop
=======================

1. **Slow feedback edge into the detector.** The fb edge rose in 105 ps (20 %
   to 80 %) against 57 ps on the reference, and the loop settled with fb 28 to
   31 ps early at tt. The div2_tspc output inverter was doubled to 2.4/1.2 um,
   which gives 56 ps at tt and 67 ps at ss into 12 fF.
2. **Static offset of the detector and pump.** The transistor pfd into the
   transistor cp delivered -11 fC a cycle at 3 ps of phase error
   (benches/blocks/pump_offset.sp, tt, vctrl 0.9 V, code 6). Doubling up and
   upb gave -40 fC and doubling dn and dnb overshot. At 1.75 times (7/3.5 um)
   the pump balances within 7 ps at every corner run.
3. **Slow tail from the vctrl preset.** The loop bench preset vctrl from the
   law and a cube-law gain, which at tt reads code 6 about 9 MHz low
   (benches/vco.py table), so vctrl started 0.1 V above its lock point and the
   error was still 15 ps after 0.5 us. The bench now measures the chosen code
   at three vctrl points and presets vctrl where that curve meets the target.

9 Real-number models
====================

These runs are of the model view.

1. **Truncated simulation time under Verilator.** Under Verilator 5.046
   ``$realtime * 1.0e-9`` is compiled as the integer time times the factor,
   and every reference edge fell on a whole nanosecond. Each model now reads
   ``$realtime`` into a real variable first.
2. **Lost fb edges under Verilator.** The divider's delayed nonblocking
   assignments were ended by its loop's ``disable fork``, and the second fb
   edge came 350 ps late, then not at all. The outputs now have their own
   queue and process, and both simulators agree over 5 us.
3. **Verilator run time growing with the run.** The closed loop took 0.1 s for
   5 us and 12 to 22 s for 50 us under Verilator, which walks every disabled
   fork child at each disable. Generation-count timers brought 50 us to 0.9 s
   but hung Icarus and were taken out.
4. **Rail search on every pump pulse.** The filter's rail search took 80 % of
   the Icarus run time. It now starts only when the segment's steepest slope
   can reach the rail within an eighth of the filter's time constant.
5. **Timers of the real-number models.** Generation-number timers failed under
   Verilator 5.046, which keeps one value per statement, and forked timers
   with the number as a task argument failed under Icarus, which shares an
   automatic task's variables among its forks. Each timer now compares its
   landing time in femtoseconds with the time its loop waits for. 50 us of
   closed loop takes 19.5 s under Verilator (run plant2).
6. **Rail crossings closer than the timer's resolution.** The refchange,
   phases and clock cases stopped advancing (Verilator "Inactive region did
   not converge" at 57.39 us). With vctrl running into its rail at about
   79 V/us each crossing lay under half a femtosecond ahead, and the filter
   published the same segment again (run logic2). The filter now sets vctrl to
   the rail when an exact crossing fires and takes one under a femtosecond
   ahead at once. The cases pass on every committed set under both simulators.

10 Divider headroom, driver bias and power-down
===============================================

1. **Clock pair tail in triode at the tank common mode.** div2_cml at ss,
   -20 C, 1.71 V needed 300 to 400 mV per side against a weakest tank swing of
   169 mV, because with the gates at 0.8 to 1.1 V the tail had 0.10 to 0.13 V
   (design review). The clock pairs are now AC coupled at 0.75 vdd.
2. **Power-down switch pinched off in the bias path.** A switch between ibias
   and the diode's drain sat at 0.8 V at ss, -20 C, 1.71 V (div bench), and
   the tail carried 117 uA instead of 172 uA. The switch now opens the diode's
   source.
3. **Converter too weak at ss, -20 C.** Out stalled at 0.20 V low at 4 GHz
   with 150 mV per side (div bench, ss, -20 C, 1.71 V). The converter's
   inverters were doubled and its coupling capacitor raised from 50 to 98 fF.
4. **Latch without regeneration at ff, 105 C.** With 0.4 mA tails from the
   bias cell the latches sat balanced at ff, 105 C, 1.71 V, and the div bench
   failed at 7 of 8 frequencies. A swing replica now sets the tails to
   0.25 vdd over the 2.6 kOhm loads, with 6 um cross-coupled pairs, which
   gives a 6 dB margin there.
5. **Driver swing following the bias cell.** The driver's tails followed the
   bias cell's 69 to 160 uA spread, and the swing fell to 427 mV at ss, -20 C,
   1.71 V (drv bench, design review). The tails now mirror a reference of
   0.5 vdd over a res_high_po, and the least swing is 517 mV (ss, 105 C,
   1.71 V).
6. **Slow driver wake and a starved amplifier.** With a PMOS-input reference
   amplifier the driver woke in 41.8 ns at tt and over 85 ns at ss, -20 C,
   1.71 V (drv_pd), and a 150 uA tail got only 74 uA at tt, because the
   pfet_01v8 pair needs about 1.25 V of gate drive. An LVT NMOS pair at
   0.5 vdd gives 8.5 ns at tt and 13 ns at ss, -20 C.
7. **Bias output sunk in power-down.** The driver and div2_cml each sank the
   bias cell's whole output (100 uA at tt) in power-down. Both now open the
   diode's source, and draw under 0.002 uA (drv_pd) and under 1 nA at tt
   (div_cml_freq) from ibias.
8. **Period tolerance of the divider bench.** A tolerance of 1e-3 read 0.9986
   on a correct output at ss, -20 C, 1.71 V and 4.7 GHz, while the converter's
   self-bias settled. It is now 1 %, which still catches one edge in 20
   cycles.
9. **Oscillator dead at code 16 at ss, -20 C.** With the bias cell's 69 uA the
   oscillator at code 16 does not start (4 mV per side after 30 ns, div_tank)
   with either divider. Not mended here. The divider bench's amplitude rests
   on the weakest oscillating tank (169 mV per side at ss, 105 C, 1.71 V).

11 Detector and pump balance
============================

benches/pfd.sp drives the cp at code 8 (vctrl and vz at 0.85 V) from the pfd.
Kpd is its charge slope within 20 ps of zero phase over its slope from 100 to
400 ps. Probes are copies of it with extra output, not kept.

1. **Gain of 1.77 with the real input cells and the real pump.**
   benches/pfd.sp at tt gave Kpd = 1.77 with the previous pump, whose steering
   pairs broke before they made, so nup discharged into vctrl as a 400 uA
   peak, a larger share of a short pulse. The switches now have their own
   two-stage drivers in the cp, with ratioed first stages so that each pair
   makes before it breaks.
2. **Output fall depending on the pulse length.** In a probe at tt an output
   that had been high for 400 ps fell 16 ps later after the reset than one
   that had just risen. The outputs are now a NOR and a NAND gated by reset
   taps (ra, rb) two stages after rst, driven by inverters, because a
   transmission-gate tap was kicked by up to 0.2 V.
3. **Window gate loading the output chains.** The window OAI22 on tu1 and td1
   made each output's rise depend on the other side (3 ps, probe, tt). The
   window now has its own inverters (wu, wd).
4. **Slow cross-coupled switch drivers.** Cross-coupled NOR and NAND drivers
   switched the gates in 100 to 140 ps, and Kpd rose to 1.45 and 1.50 (probes,
   tt). Two-stage inverter drivers replaced them. Doubled second stages gave
   1.61 (probe, tt), so they stay at 6/3 and 3/1.5 um.
5. **Dump node sag.** With one 1 pF plate a 400 ps one-sided pulse pulled
   vdump 95 mV below vctrl at tt, and that cycle's charge was 3 % low, which
   lowered the slope that Kpd is referred to. Four plates hold it within
   30 mV.
6. **Gain near zero still 6 to 13 % high.** After entries 1 to 5,
   benches/pfd.sp gave Kpd = 1.064 at tt, 1.059 at ss, 1.124 at ff, 1.056 at
   ss, -20 C, 1.71 V and 1.127 at ff, 105 C, 1.71 V, against 0.95 to 1.05.
   Longer pulses lower it (10 ps took 1.109 to 1.064 at tt), but they are
   already 81 ps at ff and 189 ps at ss against 80 to 200 ps. The
   detector_gain rows stand in the pending list.

12 Logic
========

These runs use the logic bench around the real-number plant (model view) on
an uncommitted tt set, unless a run is named.

1. **Code chosen at the counted level.** The chain case locked at code 8 with
   the target 0.352 band from the code's centre, because the law is fitted at
   precharge level 2 (0.914 V) while a band's centre is at 0.85 V. The
   prediction now moves the code position by
   δ = (2 − 1.533)·(u0 + k)·dc/6144 before rounding.
2. **Fault switch cleared by the plant.** Under Verilator the dead-oscillator
   case locked at 50.8 us, because the plant's initial block cleared the fault
   switch set at time 0. The cases now start 1 ns after the parameters are
   loaded.
3. **Runs that stop advancing in the plant.** The refchange case (56.7 us), a
   chain run (84.0 us, the filter publishing a zero-length segment at its
   upper rail on every step) and the phases case stopped advancing in
   simulated time. The fault lay in the plant (section 9, entry 6). The bench
   counts such a run as one failure.
4. **Code chosen across a band boundary at ss.** The sweep on the ss set chose
   code 3 at 248 MHz with the target 0.351 band below its centre (run logic2,
   both simulators). PRESEL_CENTRE_Q8 (1.533 levels) holds at 1.8 V, but the
   ss set puts 0.85 V at 1.72 levels, and the logic has no measure of vdd.
   Left as a listed miss here and mended in section 20.
5. **Lock through a cycle slip at ss.** In the timeout case on the ss set,
   with the pump stuck off, lock was asserted 51.1 us after enable (7 failed
   checks, run logic2). The oscillator ran 10.0 MHz above the target, and the
   phase took about 35 cycles to cross the ±174 ps window, more than eight
   clean reads. A longer qualification would lengthen every relock, so it
   stays a listed miss.

13 Model fit and pump trim
==========================

These runs are of the model bench on schematic measurements.

1. **Trim constant from the plan's figures.** A trim constant for 115 MHz/V
   and a detector gain of 1 gave 6.46 to 7.77 MHz and 1.97 dB at tt, because
   the gain near zero was 1.34 and code 0 has 148 MHz/V. TRIM_P is now derived
   from the tt run of ``make params`` (883200) and set to 891000.
2. **Detector gain taken at zero phase.** With the runs 20 ps either side of
   zero phase the charge at ss changed sign only with fb 65 ps early. The runs
   are now placed about the phase of zero charge.
3. **The rows leave almost no room.** On the ``make params`` runs the
   bandwidth and peaking rows hold only for TRIM_P from 891000 to 891999.
   Below it the least bandwidth at ss is 4.0005 MHz, and from 892000 the
   greatest at ff is 6.004 MHz. The gain count, which moves by ±3 LSB, is the
   largest term. Not changed.
4. **DAC floor at the fast corner.** At ff the trim asks for DAC codes below 0
   at bank codes 0 and 1 (down to −0.55), because I0 = 9·Iu is more than the
   highest-gain codes need. Not changed.
5. **Start-up transient after power-down.** Released from power-down with its
   bias cell (startup deck), code 8 settles from −15 MHz with 12.5 ns at tt,
   +3.3 MHz with 67 ns at ss and −62 MHz with 19 ns at ff, not as a kicked
   tank does. The parameter file now carries these figures.
6. **Model bench time limit.** The tt run of ``make params`` hit the 40-minute
   limit in the logic's corner cases on a shared machine and printed no
   figures. The limit is now 75 minutes.

14 Crossings
============

1. **Oscillator tail in triode at ss, -20 C, 1.71 V.** With the bias cell's
   69.1 uA the tank from about code 8 up still decays at 13 ns (vco bench) and
   the law margin is 9.60 % against 10 %. The pair thresholds take 1.50 V, so
   the tail sits at 0.056 V against a Vdsat of 0.128 V and carries 0.88 mA
   instead of 1.8 mA (crossings/osc_headroom.sp). Open.
2. **Oscillator start margin at ff with res and cap high.** At ff, -20 C,
   1.89 V the bias cell gives 68.6 uA, and code 16 starts from 40 uA but not
   30 uA, a margin of 1.72 against 2 (crossings/osc_start_margin.sp). Open.
3. **vco bench without the bias cell and divider stage.** The vco bench's cell
   list lacked bias and div2_tspc, and every deck stopped on an unknown
   subcircuit. Both were added.
4. **vco bench past its time-out.** The vco bench at ss, -20 C, 1.71 V hit its
   20-minute limit after four of six decks. The crossings run calls
   benches/vco.py directly, with no limit.

15 Loop bench
=============

Entries 1 to 5 come from the loop bench (``benches/model.py --loop``) at ss
and 256 MHz (one ngspice thread, shared machine), on the circuits before the
revisions of entry 6.

1. **Marginal div2 edge at the probe's release.** The release fell 16 ps
   before a div2 edge that the first TSPC stage missed, and the alignment
   stopped with "2 div2 edges between release and fb, expected 1". The trigger
   is now the last div2 edge before the first div4 edge, and unit tests cover
   the normal and the marginal probe.
2. **Probe asked for a node inside the IP that had become a port.** ngspice
   stopped with "no such vector xip.fb". fb is recorded as ``v(fb)``, and a
   unit test checks every vector against the ports of circuits/swathclock.sp.
3. **Transistor run past the bench's time limit.** The 0.5 us run was stopped
   by the 45 minute limit after 39 min of CPU (run ss1). The run now stops
   250 ns plus 33 cycles after the step, about 395 ns, and the limit is
   90 minutes.
4. **Stop time cut by the deck's six digits.** Run ss2 locked but stopped with
   "average_power: window outside the data", because the deck writes the stop
   time as 392.805 ns while the window ended at 392.80503 ns. The stop time is
   now rounded up to a whole nanosecond.
5. **First feedback period after the release.** In run ss2 the first fb period
   was 3921.5 ps against 3906.3 ps later, so the error went from -1.0 ps to
   +14.7 ps before the step. Not mended, because both runs start from the
   first edge and the comparison begins at the step.
6. **Static offset of the revised detector and pump.** With the revised pfd,
   cp and div2_cml (runs tt3, ss3 and ff3) the loop held -28.5 ps at tt,
   +21.4 ps at ss and +12.2 ps at ff (phase_error_ps 29.53, 23.86 and
   13.32 ps) and missed the lock rows at tt and ss. Before the revisions it
   held -8.8 ps at ss (run ss2).
7. **Revision withdrawn.** The revised pfd and cp (commit 75d362b) were
   returned to their earlier versions. The detector in use gives pulses of 49
   to 146 ps and a gain near zero of 1.84 to 2.31 on benches/pfd.sp, so the
   detector rows stay open.

16 Benches and configuration
============================

1. **Oscillator decks without their bias cell.** The vco bench's cell list in
   the configuration still named only vco, bank, coil, div2_cml and drv, and
   every deck stopped with "unknown subckt bias" (crossings run). bias and
   div2_tspc were added.
2. **Lock-window fit on the detector in use.** The CI run of commit b886e67
   stopped with "ld_window: every phase gave the same ld", because every
   probed phase (60 to 180 ps) was dirty. The window is now probed from 0 ps,
   and a failed fit leaves only model_error_pct missing.
3. **Model step that stopped the loop bench.** In the CI run of commit 132f5c2
   the plant's harness stopped with "release before time 0", because the
   plusargs were written with repr as "np.float64(14.397...)". They are
   written from float(), and a failed model step leaves only model_error_pct
   out.
4. **The logic fault's clean run in CI.** The CI run on commit a2a880d failed
   the faults step ("the command fails without the fault"), because the build
   of make logic-outside wrote its image inside its relative folder. Builds
   now resolve absolute paths.

17 Detector gain, second attempt
================================

The offset bench is benches/blocks/pump_offset.sp (pump at code 6, ideal
100 uA). Four pairings were run: the detector and pump in use, the withdrawn
pair of section 11, and each detector with the other's pump.

1. **Gain of 1.9 near zero phase with the pair in use.** Kpd was 1.923 at tt,
   1.840 at ss and 2.313 at ff, with a shortest pulse of 49.0 ps at ff, nearly
   all of the excess from the outputs' falling edges (probe, tt). The
   withdrawn detector with the pump in use gave 1.224, 1.206 and 1.243, and
   the detector in use with the withdrawn pump 1.995, 1.876 and 2.154, so the
   detector is the main cause.
2. **Static offset that follows vctrl.** No pairing stayed within 5 ps over
   vctrl 0.4 to 1.3 V. The pair in use spans 18 ps at tt and 25 ps at ss, the
   withdrawn pair 70 and 92 ps. vdump - vctrl was +52, +3 and -36 mV at vctrl
   0.4, 0.85 and 1.3 V at tt, and with the dump node forced to vctrl (a
   diagnostic probe) the withdrawn pair's span fell to 7 ps.
3. **Result.** No pairing meets the detector rows and the offset together. The
   withdrawn pair comes closest, with Kpd 1.064, 1.060 and 1.127 at tt, ss and
   ff. This is the second recorded attempt at the detector rows and, through
   them, at bandwidth_high and peaking (the first is commit 75d362b).

18 Detector and pump, third attempt
===================================

Buffer decks drive the pump alone with both pairs steered to the dump node.
Offset copies are the offset bench with a 10 ps step and a vdump measure.

1. **Dump buffer.** The complementary followers were replaced by a two-stage
   amplifier in unity gain, and vdump - vctrl is now between +0.1 and +0.4 mV
   over 0.4 to 1.3 V at every corner (buffer decks). Its loop gain at tt is 76
   to 85 dB with a phase margin of 59 to 66 degrees. The ac analysis gave no
   usable answer at ss and ff, where stability rests on step responses.
2. **Static offset with the new buffer.** The withdrawn detector's offset
   moves by 8 ps at tt and 12 ps at ss over vctrl 0.4 to 1.3 V (offset
   copies), but a common part of +10 to +24 ps remains at mid range.
3. **Gain near zero phase.** With the new pump the withdrawn detector gave Kpd
   1.051, 1.041 and 1.112 at tt, ss and ff, because the 80 ps ff pulses end
   before their switch settles. Pulses 27 ps longer gave 1.045 at ff but took
   ss past 200 ps. Pump drivers at 0.7 times (1.5 and 0.5 tried) and 0.21 um
   channels after rst gave 1.037, 1.026 and 1.055.
4. **Result.** The candidate misses Kpd at ff (1.055 against 1.05) and the
   longest pulse at ss (200.5 against 200 ps), and its offset at tt is -7.3 to
   -11.6 ps. This is the third recorded attempt at the detector rows.

19 Relock above 1 us from the divider model's start state
=========================================================

The runs use the logic bench's corner group (model view) on the committed
sets. relock2 is Verilator 5.046 with a traced testbench, relock3 and relock4
add the changes of entries 4 and 5, and relock5 is relock4 under Icarus.

1. **Relock above 1 us from the feedback chain's start state.** The worst
   relock was 1.123 us at tt (chain case, wake into 244 MHz), 1.000 us at ss
   (phases case) and 1.025 us at ff (chain case), against 1 us. Every relock
   above 0.85 us began with a first phase error of +2.6 to +3.7 ns (relock2).
2. **Cause.** The plant's divider cleared its held TSPC stages (bits 1 to 3)
   only on a rising edge of hold, so after a wake the first fb edge came 1 to
   16 oscillator edges late, and the detector read fb late by up to one
   reference period (3.74 ns at tt). The chain as drawn cannot start this way,
   because hold keeps its TSPC stages cleared (Dividers, section 3).
3. **Parts that were not changed.** LOCK_CYCLES, CLOSE_BLANK and WAKE_CYCLES
   were left as they are (Logic, section 11).
4. **Detector held in reset until the release (not kept).** With pd_pfd
   following the pump the worst relock at tt rose to 1.504 us (relock3,
   refchange case), because the release edge is missed and the detector reads
   fb early by −2.8 to −3.3 ns. Withdrawn.
5. **Held stages cleared at power-up (tried in the plant).** The divider model
   now clears bits 1 to 3 when powered up with hold high. In relock5 the worst
   relock fell to 0.720, 0.784 and 0.776 us at tt, ss and ff, and the whole
   logic bench (run relock6, Icarus) failed only the ss sweep at 248 MHz,
   which fails without the change too. The change was kept.

20 Band position at ss and the refit
====================================

The runs use a traced copy of the logic bench's testbench under Icarus 13
(model view) on the sets then committed.

1. **Target 0.351 band from the centre in the ss sweep.** At 248 MHz the ss
   set locked on code 3 with the target 0.351 band below its centre, where
   code 4 would have placed it 0.262 band above. With PRESEL_CENTRE_Q8 = 393
   the logic's centre lies 0.035 V low at 1.71 V. The centre was moved to 427
   (1.668 levels).
2. **Locked change 0.381 band from the centre.** On the ss set the chain
   case's change from 244 to 256 MHz chose code 1 with the target 0.381 band
   from its centre, because the refit counted C0/Cu at W = 256 and got 29.75
   against 28.13. The pair is now counted again at W = 1024, which cut the
   worst Cu/C0 error from 19 % to 4.7 % (model/banklaw.py).
3. **Result.** The band positions of the corner group (128 locks a set)
   spanned −0.381 to +0.293 before and −0.315 to +0.326 after. The whole logic
   bench then failed no check under either simulator (Logic, section 10), and
   the cold start grew by about 33 us, to 86 to 103 us.

21 Detector and pump, fourth attempt
====================================

The final figures come from the sign-off tool, one run per corner with both
crossings. Probes are copies of the transfer bench with edge measures.

1. **Up wider than dn at zero phase.** With the third attempt's candidate up
   was 13.8 ps wider than dn at ff, 16.8 ps at tt and 20.8 ps at ss (probe),
   because the slow fb edge made yd fall 13.0 ps after yu at ff. The evaluate
   stack on yd was widened. 1.5 um overshot (dn wider by 2.5, 6.5 and 15.2 ps
   at ff, tt and ss), so it is 1.35 um.
2. **Charge zero moved with the wider dn.** With the 1.5 um stack the charge
   zero moved to +15.0, +36.9 and +17.7 ps at tt, ss and ff (probe). The
   pull-down of the vctrl PMOS switch's driver was widened from 2.1 to 3.2 um,
   which brought it back by 10 to 16 ps. 4.2 um raised Kpd at tt from 1.020 to
   1.028 and was not kept.
3. **Longer reset stage.** 0.23 um channels after rst lengthened the pulses by
   only 2.4 ps at tt and moved the charge zero by -7 ps (probe). Not kept.
4. **Lock window at ss with equal input edges.** On pfd_lock at ss +200 ps now
   read clean (ld at most 83 mV) while -200 ps read dirty, because the wider
   dn stack makes yd fall about 10 ps early with equal input edges. Mended in
   section 22.
5. **Result.** Every detector row is met at tt, ss, ff and both crossings,
   with Kpd 1.007 to 1.046 and pulses of 94.2 to 191.6 ps. The charge zero is
   -0.2, +13.0 and +5.3 ps at tt, ss and ff and -41.6 ps at the slow crossing.
   The whole loop was not run. This is the fourth recorded attempt at the
   detector rows.
6. **In the design.** This detector and pump, with the lock-window mend of
   section 22, are in use. The model bench (``make params``, schematic) gave
   bandwidths of 4.039 to 5.668 MHz and peaking of 1.047 to 1.431 dB, inside
   every row, and relock 0.917, 0.960 and 0.904 us with no failed logic check.
   The loop bench at tt (outside CI) locked with phase_error_ps 14.61.

22 Lock window of the fourth detector
=====================================

Window probes are copies of pfd_lock that hold ldclr low and step the phase
by 5 to 40 ps.

1. **Threshold near 200 ps at ss.** The window probe put the dirty threshold
   above 200 ps (fb late) and between 140 and 160 ps (ref late) at ss. w0
   drove the threshold delay and both latches through two series devices, and
   its slope, not the delay, set the window.
2. **Window wider for ref late.** With equal input edges yd falls 53 ps after
   fb against 69 ps from ref to yu at ss, and the thresholds of the two signs
   differed by about 40 ps at every corner.
3. **Fix.** w0 now drives only a buffer (wb1, wb), the delay inverters and
   latch set stacks were widened, and xm76 went from 1.68/0.15 um to
   1.12/0.22 um. 1.00/0.25 um had overshot (about 165 against 160 ps at ss).
4. **Result.** The last clean and first dirty phases are 100-105 and 95-100 ps
   at tt, 130-135 and 115-120 ps at ss and 70-80 and 75-80 ps at ff (fb late,
   ref late). Every detector row is still met, with Kpd 1.048 at the slow
   crossing against 1.05.

23 Agreement of the plant with the transistor loop
==================================================

1. **Seen.** On the loop bench of the CI run of commit b298dbb (schematic) the
   plant repeated the 100 ps step from the transistor run's presets and gave
   model_error_pct 65.2, 44.9 and 19.2 at tt, ss and ff. It settled at +36.3,
   +23.4 and +11.0 ps where the transistors settled at −10.6, −7.4 and
   −0.2 ps, and at tt it overshot to +83 ps against +20 ps.
2. **Causes.** Plant reruns in Icarus on that run's loop folders reproduced
   65.18, 44.91 and 19.22. The plant's oscillator followed the exact bank law,
   with code 0's curve scaled by the cube law, and at the preset ran −7.9,
   −5.0 and −1.6 MHz off the target, so it had to move vz through the slow
   tail of the filter's zero (R·C1 about 480 ns). The detector's charge zero
   also moves with pump code and vctrl (+5.97, +0.29 and +3.74 ps at code 8
   and 0.85 V, −0.85, +1.0 and +4.35 ps at the loop's code and vctrl). The
   transistor oscillator ran 6.2, 6.2 and 4.6 MHz below the target at the
   release and reached +0.35 to +0.5 MHz only after about 170 ns.
3. **Measured departure from the law (tried, not kept).** A parameter set
   carried the measured departure from the law as polynomials in code fitted
   to codes 8 and 16 (osc_dev_c1, osc_dev_c2, osc_k1_c1, osc_k1_c2, osc_k2_c1,
   osc_k2_c2), used by the oscillator model and the logic bench's frequency
   check. Plant reruns gave model_error_pct 26.1, 17.4 and 26.2, settling at
   +12.4, +7.4 and −0.8 ps, so the row still failed at tt and ff. The logic
   bench on those sets failed 4 checks at ff. Not brought into the design. The
   transistor loop, the model bench and the sign-off tool were not run.
4. **Result.** With the detector of section 21 in the loop the loop bench at
   tt (outside CI) gave 98.3, and 28.7 with the measured departure. The CI run
   of commit d04c799 gave 98.5, 79.1 and 32.1 at tt, ss and ff, with the plant
   settling at +68.2, +64.7 and +27.5 ps and the transistors at −13.4, −0.5
   and +1.6 ps. This is the first recorded attempt at the model_agreement row.

24 Agreement of the plant, second attempt
=========================================

1. **Seen.** The CI run of commit d04c799 gave model_error_pct 98.5, 79.1 and
   32.1 at tt, ss and ff (loop bench, schematic).
2. **Cause of the slow start.** The loop deck kicked the tank about 0.9 V
   while the oscillating tank's mean lies near 1.05 V, which lifted the
   varactor gates by about 0.1 V and restarted the ladder's settling. The tt
   settle deck (code 6, outside CI) gave 3.9921 GHz in the first 2 ns with
   that kick and 4.0002 GHz with the kick about the settled 1.0487 V.
3. **Cause of the plant's offset at the preset.** The plant was preset at the
   transistor run's vctrl, where it runs 7.9, 5.0 and 1.6 MHz below the target
   at tt, ss and ff.
4. **Fix.** The probe and loop decks kick about the settled tank common mode
   (tank_cm), and the plant is preset where its own oscillator meets the
   target (fit.plant_vctrl). The measured departure, tried again, gave 37.1,
   23.0 and 16.2 % against 37.6, 23.6 and 17.3 % without it and was not kept.
5. **Result.** The loop bench (signoff sim, schematic, outside CI) gave lock
   4.39, 7.30 and 9.02 ps at tt, ss and ff (14.59, 3.90 and 3.14 before) and
   model_error_pct 22.9, 22.5 and 18.7, with the transistors settling at −1.8,
   +2.0 and +6.5 ps and the plant at +5.9, +20.8 and +15.0 ps. The CI run of
   commit 1d7ff73 gave the same figures. The plant recovers about 1.4 times
   faster than the transistors in the first 100 ns, and at ss it settles near
   its fitted detector offset (+13.4 ps), taken at pump code 8 and 0.85 V.
   Plant reruns with more capacitance on vctrl, less pump current, no offset
   or 0.9 times either gain were diagnostics only and were not kept. The
   detector deck loaded fb with its wire estimate alone, where the IP adds the
   logic's 5 fF port, and with 10 fF its charge zero at code 8 moved to −6.45,
   +5.90 and +1.87 ps. This is the second recorded attempt at the
   model_agreement row.

25 Agreement of the plant, third attempt
========================================

1. **Seen.** The CI run of commit 1d7ff73 gave model_error_pct 22.9, 22.5 and
   18.7 at tt, ss and ff (loop bench, schematic).
2. **Change.** The detector decks load fb with the logic's 5 fF port as in the
   IP, and the loop bench measures the detector and pump at the loop's own
   pump code and preset vctrl.
3. **Relock with fb loaded as in the IP.** With the first change alone the
   model bench (signoff sim, schematic, outside CI) gave a worst relock of
   1.088 and 1.016 us at ss and ff from fitted windows of 110 and 54 ps (95
   and 73 ps before), each case losing one 8-cycle qualification (128 ns) to a
   dirty cycle while the loop rang into lock. Four minimum delay inverters
   gave 0.759, 0.880 and 0.856 us, but the ss timeout case then qualified lock
   with the pump held off inside a 162 ps window (4 failed checks). Two
   inverters with 0.21 um channels give windows of 94-104, 135-140 and
   84-89 ps at tt, ss and ff and still meet every detector row (PFD and
   reference buffer, section 4.4).
4. **Result.** With both changes the model bench (make params, schematic,
   outside CI) gave a worst relock of 0.822, 0.928 and 0.904 us, and the logic
   bench failed no check. The first loop bench runs (outside CI) gave 18.4 at
   tt and 15.0 at ff, but at ss the plant's detector fit stopped with two runs
   within 25 ps of the charge zero, because its refinement ran only without a
   bracket. It now also runs while fewer than three runs lie within 25 ps of
   the zero, and a unit test covers both. Refitted plant reruns gave 19.5,
   12.4 and 14.9. The CI run of commit 07baeb5 (fresh clone, schematic) gave
   model_error_pct 19.51, 12.41 and 14.86 at tt, ss and ff and lock 4.52,
   14.65 and 10.68 ps, the shorter stop (208 ns plus 33 cycles after the step)
   having raised the ss lock figure from 7.30 ps. The plant still recovers
   faster than the transistors in the first 100 ns at tt. This is the third
   recorded attempt at the model_agreement row.

26 Transistor loop bandwidth below the model's
==============================================

1. **Seen.** Fitted with the sampled third-order loop on the figures of its
   own parameter file (Loop deck and loop bench, section 8),
   the transistor loop's phase step over 60 edges gives a loop gain of 0.739,
   0.842 and 0.856 of those figures at tt, ss and ff, a bandwidth of 3.32,
   3.80 and 3.95 MHz against 4.60, 4.56 and 5.02 MHz for the model at the
   same codes and vctrl (loop bench runs of commit 8bbf661, schematic, fit
   made afterwards on their trajectories). The plant's own trajectories fit
   at 0.994, 1.006 and 1.003, so the fit is sound and the gain is lost in
   the transistors.
2. **Cause.** Not found yet. The transistor error hardly moves for about
   20 ns after the step and then recovers faster than the fitted loop, which
   a single gain factor does not follow (rms residual 1.9 to 2.7 ps). A
   diagnostic fit on the same trajectories and figures, with one more pole
   between vctrl and the oscillator's frequency and its time constant free
   (a grid search outside the project's code), follows them within 0.6 to
   0.8 ps rms with a time constant of 7 to 11 ns and g of 0.81, 0.91 and
   0.88, and puts the plant's time constant under 1 ns at g of 0.99 to 1.02.
   The transistors' tuning path thus lags vctrl by about 10 ns, and a loss
   of gain remains beside it.
3. **Fix.** None yet. The loop bench now prints loop_bw_mhz and
   bw_agreement_pct as rows (4 to 6 MHz at every corner, agreement within
   10 %), which stay unmet until the gain is mended.

27 Device voltages of the oscillator
====================================

1. **Seen.** The first device-voltage deck started the tank with the vco
   bench's .ic (tp 0.95 V, tn 0.85 V) and gave 2.663 V at the off bank
   switch (osc_stress, ff, schematic), with the peak 0.4 ns into the run.
2. **Cause.** The .ic holds the tank's common mode near 0.9 V at the
   operating point, where the oscillating tank sits near 1.15 V. On release
   the step couples through the bank and varactor MIM capacitors onto the
   inner plates and gates, whose bias resistors take tens of ns to restore
   them.
3. **Second form.** A differential current pulse at the natural operating
   point, with only 14 to 22 ns judged, gave 2.394 V and passed its own
   settling check. A release from power-down of the same case (code 0,
   vctrl 1.3 V, 150 ns, outside the bench) then reached 2.61 V about 35 ns
   after release and was still 2.45 V at 140 ns. The tank's common mode
   falls from about 1.9 V in power-down to about 1.0 V at start, the
   varactor ladder taps are pulled down by 0.4 V and recover over more than
   100 ns, and the swing overshoots to about 1.7 V peak differential against
   1.14 V in the kicked run.
4. **Fix.** The bench runs each case twice. One copy starts powered down,
   is released through its pd line at 2 ns and is judged over its whole
   80 ns record, which must be past its worst by the last 10 ns. The other
   is kicked at its own operating point and judged from 14 to 22 ns, because
   in the released record the second varactor segment was still rising at
   80 ns (1.988 V, against 2.123 V settled). At ff the bench gives 2.586 V,
   35.5 ns after release, and 2.394 V settled (osc_stress, ff, schematic,
   219 CPU-s).

28 Logic cases on changed parameter sets
========================================

These runs use the logic bench around the real-number plant (model view)
under Icarus, on the committed sets and on the twelve sets of
``make logic-variation`` (Logic, section 10).

1. **Cannot-succeed case passing by chance.** With the held-off preset
   placed only 0.005 band from the lock point (a trial edit of the timeout
   case, not kept), the case still ended in FAIL with cause 10 at tt, ss and
   ff, because the phase at CLOSE drifted away from the window and took
   longer than the time-out to come round. A pass therefore did not show
   that the loop could not qualify lock. The preset is now placed 0.25 band
   off the lock point and the case checks that the phase crosses the window
   in fewer than seven reads.
2. **Held-off lock outlasting its limit.** On the gain_high ff and gain_low
   ss sets the lock asserted with the pump held off lasted more than its
   541 ns limit. The pump had been held off as soon as lock was asserted,
   while the loop was still pulling in, and its remaining error of about
   +500 ppm cancelled the detune, so the phase drifted at 20 ppm. The pump is
   now held off 20 us after lock, and the drift is measured and must lie
   within 20 % of the detune.
3. **Stuck-line case locked.** On the centre_high tt and gain_high ff sets
   the stuck case locked with its bank line stuck low. Its target at the
   stuck code's centre put the coarse fit's first pair one code above the
   flat pair, and the search never counted that pair. The target is now half
   a code above the flat pair on the set's own coarse fit.
4. **End codes refused.** The coarse checks count codes 0 and 16 at level 2,
   which lies above the band centre. A code 16 target moved inwards until c16
   cleared the target by 1.25 LSB needed 0.54 to 0.63 of a code, and the
   logic then chose code 15 at tt, ss and ff. Codes 0 and 16 are now reached
   by a locked change from codes 1 and 15.
5. **Trim away from the code centres.** At ff, a target 0.37 code above
   code 15's centre was counted for the gain at code 16 and closed on code 15
   after the centre shift, with pump code 7 against an ideal 5.82 (tolerance
   0.97). The trimrange case, which reaches every reference from 976 to 1024
   by locked changes from one calibration at 1000, failed at ff and 1015
   (pump code 4 against 3.117, tolerance 0.836) when run after the trim
   case's calibrations, passed on the committed sets when run alone, and
   failed 12 checks on the varied sets. The prediction scales the counted
   gain with (ref_cal/ref)³, while the plant's gain follows the centre of the
   chosen code. Not mended, and listed (Logic, section 10).

29 Loop gain of the transistor loop
===================================

1. **Seen.** Fitted with the third-order loop equations on the loop bench's
   own figures (first 40 edges after the 100 ps step), the trajectories of
   the loop bench at tt, ss and ff (schematic, commit 8bbf661) gave 0.53,
   0.68 and 0.71 of the nominal loop gain, and the plant on the same steps
   0.86, 0.96 and 1.03.
2. **Pump.** A rerun of the tt loop deck with 0 V sensors at the pump output
   and the oscillator's vctrl port gave a charge slope of 186.4 µA over the
   step's cycles against Icp·Kpd = 226.2 µA (0.824), and 146.2 against
   191.9 µA at ss (0.762). With vctrl held, the detector decks gave 223 µA
   from −136 to +164 ps. With vctrl free on the filter and 0.898 pF of
   varactor the slope near zero was 197 to 202 µA. When fb is early, vctrl
   has already fallen when the up switch turns on, and nup, about 0.35 pF of
   cascode drains and switch, dumps its charge at the old level into vctrl.
   The dump buffer also lagged a moving vctrl by up to 11.9 mV. A 1 pF dump
   capacitor and a doubled output stage cut the lag to 4.7 mV but won back
   only 0.5 of 2.9 fC, so the pump was not changed.
3. **Oscillator.** fb periods against the mean vctrl of each period gave
   96.1 MHz/V at tt (0.761 of the 126.2 MHz/V parabola) and 119.7 MHz/V at
   ss (0.90). The vctrl excursion was 0.82 to 0.94 of the filter driven by
   the measured pump current, because the varactor's slow gate network loads
   vctrl. With the loop open, the oscillator drifted 0.17 MHz in 300 ns.
4. **Change.** The detector decks now run with vctrl free on the filter and
   the measured varactor load. The model takes the oscillator's gain from a
   20 mV step, measured over 20 to 60 ns after the step.
5. **Trim.** TRIM_P went from 891000 to 1110000, which centres tt's
   bandwidths on 4.9 MHz in the model. The model bench (make params,
   commit ad66126) gave 4.356 to 5.648, 3.493 to 5.409 and 4.544 to
   5.718 MHz at tt, ss and ff, so bandwidth_low is missed at ss.
6. **Result.** The loop bench at tt on commit 6826e44 (signoff sim,
   schematic, outside CI) locked with phase_error_ps 5.97 and
   model_error_pct 8.99, against 19.51 before. Its transistor trajectory
   fits 3.28 MHz and the plant's 4.27 MHz, so the plant is still faster.

30 Oscillator start, device voltages and tuning speed
=====================================================

These notes record a redesign of the oscillator, its tail reference and the
bank bias (commits a2e5eca to f081414), which was merged on commit 0a4bbd6
and withdrawn in the next commit (note 9). Where a note says "now", it means
that design. The IP keeps the oscillator of commit 8bbf661.

1. **Tail in triode at the slow crossing.** At ss, -20 C, 1.71 V the tail had
   0.056 V across it against a Vdsat of 0.128 V, and code 16 needed 100 uA of
   bias where the constant-gm cell gave 69 uA (start margin 0.69, make
   crossings, schematic). The pair's gate-source voltages took the supply and
   three quarters of the bias cell's 69 to 168 uA spread reached the tail
   through its 26:1 mirror. The tail is now 640 um in a 40:1 mirror, the pair
   is wider (see note 5), and ib_vco comes from 0.5 vdd over a res_high_po
   resistor in the bias cell (80 to 123 uA over the corners and crossings,
   hand runs of the bias cell into the tail's diode). On commit 5039ca0 the
   osc_start bench (schematic, run outside CI on the corner's header) gives
   start margins of 2.41 at ss, 2.96 at ss, -20 C, 1.71 V and 4.08 at ff,
   105 C, 1.71 V, each worst at code 16 and vctrl 0.4 V, and make crossings
   gives 2.22 to 6.15 at code 16 at all six points.
2. **Ringing of the new tail reference.** The first amplifier loop of the
   reference (50 uA amplifier tail, 0.45 pF on the gate line) rang at about
   33 MHz for more than 100 ns after power-down was released (hand run at tt,
   bias cell into the tail's diode). The amplifier tail is now 100 uA and the
   gate line carries 1.25 pF, which settles after one overshoot of 4 %.
3. **Start margin at ss with a 30:1 tail.** With a 30:1 mirror the least start
   current at code 16 at ss was about 42 uA against 80 uA delivered (1.9),
   because the reference current falls as res_high_po warms while the tank
   needs more. The 40:1 mirror brought the least to 31.9 uA (2.50) with the
   150/400 um pair of note 5.
4. **Off bank switches over 1.95 V.** The off inner plates were pulled to vdd
   and carried the tank swing on top, 2.21 to 2.46 V gate to drain. They are
   now pulled to 0.55 vdd from a decoupled res_high_po divider (6.7 uA). At
   ff, -20 C, 1.89 V the off plates swing from 0.64 to 1.83 V at code 0 and
   the first varactor segment's gates reach 1.76 V over the channel (hand
   runs, codes 0, 8 and 16, vctrl 0.4 and 1.3 V, schematic).
5. **Drift of a wide pair.** A 150/400 um pair (fixed capacitor 15.5 um) met
   every start margin, but a fixed code (8, vctrl 0.85 V, 20 C inward, hand
   runs with 20 fF loads) drifted -134, -102 and -162 ppm/C at tt, ss and ff,
   against -117, -69 and -180 for the former core with its constant-gm bias
   in the same runs. With an ideal 99 uA the wide pair alone gave -153 ppm/C
   at tt against -66 for a 60/160 um pair, so the pair's own capacitance
   carried the drift. The 60/160 um pair needed about 42 uA to start at ss
   (margin 1.9). The 100/260 um pair with a 17.8 um fixed capacitor gives
   -92, -68 and -112 ppm/C, and starts from about 33 uA at ss.
6. **Tuning gain lost at the loop's speed.** With the former ladder (19 uA,
   0.2 pF a tap) and 10 kOhm gate resistors, a 20 mV vctrl step at code 6
   and vctrl 0.5725 V moved the frequency by 0.947 to 0.955 of the held
   static slope 5 to 10 ns after the step, recovering to 0.98 only after
   50 ns (osc_step.sp at tt, hand run on the former circuits). The ladder now
   draws 200 uA with 2 pF on every tap and the gate resistors are about
   3.9 kOhm. On commit 5039ca0 the same deck gives 0.980 to 1.019 from 5 to
   150 ns, the deck's own noise being about 2 %.
7. **Law margin at the slow crossing.** make crossings on commit 5039ca0
   gives a law margin of 4.06 % at ss, -20 C, 1.71 V against 10 % (9.60 % on
   commit 1d7ff73), with the range covered (3.450 to 4.427 GHz) and 36.6 %
   overlap. The bands there are lopsided about the centre curve (code 0:
   72 MHz below vctrl 0.85 V and 50 MHz above), so a target near a band's
   upper edge keeps too little of the band. Not mended.
8. **Law margin at ss on a low point.** The vco bench at ss on commit 5039ca0
   gave a law margin of 8.90 % against 10 % (signoff sim, schematic), with
   14.15 % at tt and 18.78 % at ff. Moving the measured tables by a fixed
   capacitance showed the ss figure cycling between 8.7 and 11.6 % every few
   tens of femtofarads, as the worst reference lands on another part of a
   band. Commit 36dc0b5 adds about 40 fF to the fixed capacitor (18.35 um),
   for a predicted 14.6, 11.6 and 17.9 % at tt, ss and ff. The vco bench at ss
   on 36dc0b5 gives 10.26 %, met but with little room.
9. **Withdrawn for the loop's figures.** On the merged circuits, make -j3
   params (model bench at tt, ss and ff, schematic, commit 0a4bbd6, outside
   CI) gave bandwidths of 3.68 to 6.00 MHz at tt, 2.98 to 5.53 MHz at ss with
   1.61 dB of peaking, and 4.09 to 6.24 MHz at ff, one failed logic case at
   tt and at ff, a gain spread over +-0.4 band (kvco_spread_pct) of 14.5,
   21.3 and 8.6 % against 3.4, 8.7 and 9.8 % before, and drift_span_c of 24,
   24 and 23 C against 44, 72 and 21 C. The least bandwidth fell at code 16,
   +0.4 band, where the step gain is 0.83 to 0.86 of the curve's. The
   device-voltage bench gave 2.19 V (osc_stress, ff, schematic), at the
   second varactor segment gate to bulk 59 ns after release from power-down
   and at an on bank switch during start-up. The start margins of note 1
   and the tuning speed of note 6 were met, but the varactor's linearity
   and the drift must be kept before such an oscillator can replace the
   present one.

31 Start margin from a stiffer tail
===================================

These notes record an attempt to meet the start margins by the tail mirror
alone, with the pair, the varactor, the bank and the bias cell unchanged,
and the tail's start at release from power-down.
Operating points and swings below come from scratch runs of the oscillator
with the sign-off header and ngspice settings (schematic, code 16 and
vctrl 0.4 V unless stated).

1. **Swing and drift of a 35:1 tail.** A 140/0.25 um tail (35:1, commit
   e6282f5, bt capacitor 14 um to hold its node's capacitance) raised the
   start margin at ss from 1.52 to 2.065 (least 48.29 uA against 99.74 uA)
   and at ss, -20 C, 1.71 V from 0.53 to 0.763 (least 90.63 uA against 69.16
   uA), osc_start at both points, schematic. The swing at code 8, vctrl 0.85
   V grew from 0.714 to 0.964 V peak differential at tt and from 0.551 to
   0.787 V at ss. The model bench at ss (run from a copy with two ngspice
   workers) gave osc_tc -66.4 ppm/C, drift_span_c 34.1 C and kvco_spread_pct
   12.4 % against -34, 72 and 8.7, with osc_start_tau_ns 35.2 against 67.
   The vco bench at ss gave a law margin of 11.44 % against 14.47 %. A
   likely cause of the drift is that the larger swing moves the varactor's
   mean capacitance with the tail current, which follows the constant-gm
   cell's rise from 69 to 100 uA between -20 and 105 C at ss. Commit b550913
   restores the 26:1 tail.
2. **The slow crossing is the pair's headroom.** At ss, -20 C, 1.71 V code
   16 grows to 0.1 V in 20 ns from about 0.92 mA of tail current, and the
   60/160 um pair carries at most about 1.1 mA there with the tail nearly
   shorted (1.08 mA at 130 uA into a 52:1 tail, 0.022 V across it). A 52:1
   tail (208 um) still needed 50.06 uA at code 16 (margin 1.38), while at
   the delivered current it carried 3.46 mA at tt and 4.53 mA at ff against
   2.12 and 2.45 mA with 26:1. A linear mirror of the constant-gm cell
   therefore cannot give margin 2 there without raising the tail current at
   tt and ff by well over half. Not mended. A wider pair or a reference that
   rises at the cold, slow end is needed.
3. **Scratch runs without the sign-off ngspice settings.** A scratch copy of
   the bench's own deck at ss, 47.4 uA started with 0.366 V where the bench
   had 0.095 V. The scratch run lacked `set ngbehavior=hsa`. With it the
   tail diode sits at 0.815 V at 47.4 uA, and without it at 0.851 V. Scratch
   runs now point SPICE_USERINIT_DIR at a folder whose .spiceinit holds the
   same ngspice settings, and only figures from such runs are given here.
4. **Tail gate overshoot at release.** With the bias cell and the oscillator
   released together at ff, -20 C, 1.89 V, ib_vco rose to 366 uA about 21 ns
   after release before settling to 118 uA, the bias cell's own start-up
   overshoot, and bt followed it to 1.02 V against 0.906 V settled (scratch
   runs with 20 fF loads, codes 0 and 16, vctrl 1.3 V). bt is now fed
   through a res_high_po of about 18 kOhm, about 11 ns with xc1, and peaks
   at 0.914 V against 0.909 V. The tank starts about 25 ns later. osc_stress
   at ff (signoff sim, schematic) then gives 2.420 V against 2.586 V, at the
   off bank switches, and the model bench at ss gives osc_start_tau_ns 6.4
   against 67 with osc_tc -33.5 ppm/C and drift_span_c 71.8 C.
5. **Tank above vdd before the tail conducts.** On the same osc_stress run
   the core pair reaches 1.956 V gate to bulk at release (1.957 V before),
   while the tail is still off. The tank drifts from 1.877 to 1.955 V in the
   20 ns after pd falls. With 20 fF loads in place of div2_cml and drv it
   stays at 1.877 V, with div2_cml alone it reaches 1.906 V and with drv
   alone 1.918 V (scratch runs, ff, code 0, vctrl 1.3 V), so the charge
   comes from the loads released with the oscillator. Not mended.

32 Device voltages of the bank and varactor
===========================================

These runs are of the device-voltage bench (osc_stress), the vco bench and
the model bench through ``signoff sim`` on the schematic, outside CI. Runs
named "probe" are the device-voltage bench's own decks at one code and vctrl
point, run by hand at ff (-20 C, 1.89 V). They read up to 60 mV apart from
the bench on the same circuit, so only bench figures are quoted as results.
Banks A, B and C are the bank change with 1 um pull-downs and 2 pF on vpl,
with 2 um and 3.2 pF, and with the divider at 42 uA. Candidates B, S and T
are the varactor changes of notes 4, 5 and 7, each with bank C. The IP keeps
the ladder of note 7 with the bank of commit fee0928 (note 8).

1. **Off bank switches.** On commit c6d9661 the off switches reached
   2.586 V gate to source at code 0, vctrl 1.3 V, 35.5 ns after release,
   because their inner plates sat at vdd with the tank swing on top. The
   pull-up side of every unit's inverter now takes its source from vpl, a
   res_high_po divider at 0.6 vdd (about 42 uA, 100 uA in banks A and B)
   with a 40 x 40 um MIM. The off plates then swing from 0.68 to 1.66 V in
   the kicked copy at code 0 (bank A). The vco
   bench at ss gives a law margin of 14.54 % against 14.47 % before, with
   the upper cover 26 MHz lower (4.242 GHz) from the off junctions' larger
   capacitance at the lower reverse bias (bank B).
2. **On bank switches at release.** The plates of switched-in units were
   held at ground only through their 40 um resistors (about 36 kOhm on
   about 0.1 pF of plate, some 4 ns), so the 0.9 V fall of the
   tank's common mode at release drove them to about -0.5 V, and the switch
   saw 2.456 V gate to drain. Each inner plate now has a 2/0.15 um nfet to
   ground driven by its own code bit. With a 1 um device the plates dipped to
   -0.042 V (1.932 V gate to source, bank A). With 2 um the bank's worst is
   1.919 V (code 8, vctrl 1.3 V, 27.4 ns after release).
3. **Settling check on the soft ladder.** With the bank change alone and the
   former varactor ladder (18 uA, 0.2 pF a tap, 10 kOhm gate resistors) the
   bench stopped because xv3p still rose 17.4 mV over the last 3 ns of the
   kicked copy at code 16, vctrl 0.4 V (bank C). The taps recover from the
   tank's common-mode step over more than 100 ns. A ladder of 100 uA with
   1 pF a tap (candidates S and T) settles within the window and the bench
   runs through.
4. **Varactor under the inversion rule.** At vctrl 1.3 V an nfet varactor
   whose gate reaches inversion is judged gate to bulk at the last sample
   before inversion, which is vctrl plus its threshold: 2.19 V for the
   regular device and 2.01 V for LVT (vth 0.88 and 0.71 V at a 1.3 V source
   to bulk, ff, -20 C). No gate may therefore pass 1.95 V at vctrl 1.3 V.
   Candidate B made every segment LVT, set the taps at 0.83, 0.70, 0.543 and
   0.357 vdd on the 100 uA ladder with 3.9 kOhm gate resistors, widened the
   first segment to 120 um with a 10 x 10 um MIM from each gate to ground
   (half the swing), and cut the fixed capacitor to 19.6 um. The varactor
   then peaked at 1.869 V and the tuning table at tt stayed in place (law
   margin 18.70 %, cover 3.530 to 4.475 GHz, band widths 151.4, 109.9 and
   82.5 MHz/V at codes 0, 8 and 16). The model bench at ss gave a gain
   spread (kvco_spread_pct) of 26.2 % at code 16, +0.4 band, against
   8.72 %, a least bandwidth of 2.45 MHz, 2.15 dB of peaking, drift_span_c
   40.7 C against 72 C and a step-gain ratio of 0.716 to 1.102. The taps
   follow vdd, so at ss (1.71 V) the top segment sits about 0.4 V below its
   threshold at vctrl 1.2 V with half the swing, and the gain falls above
   band centre. Not kept. A tap reference that gives the same volts at ss
   and ff is the change this needs.
5. **Stiff ladder and short gate resistors.** The 100 uA ladder at the
   former taps with 3.9 kOhm gate resistors (candidate S) gave at ss a gain
   spread of 11.50 % (code 0, +0.4 band) against 8.72 %, with drift_span_c
   110.4 C, osc_tc -20.9 ppm/C, a step-gain ratio of 0.849 to 1.029,
   bandwidths of 3.45 to 5.38 MHz, 1.475 dB of peaking and a relock of
   0.72 us. The device-voltage bench gave 2.1947 V at ff (segment 1 at the
   rule's 1.3 V plus threshold, segment 2 at 2.144 V released, the pair at
   1.960 V, the bank at 1.919 V).
6. **Release overshoot.** In the released copy at code 0, vctrl 1.3 V the
   tail mirror's gate (bt) rises to 1.02 V about 20 ns after release and
   settles to 0.90 V over about 50 ns, and the tank swing follows it (1.71 V
   peak differential against 1.21 V settled, probe). Every released plate
   and gate voltage carries that overshoot, and the varactor ladder's taps
   are pulled down by up to 0.4 V by the common-mode fall at the same time.
7. **Kept ladder.** Candidate T keeps the 10 kOhm gate resistors with the
   100 uA ladder at the former taps. At ss the model bench gives a gain
   spread of 10.05 % (code 0, +0.4 band) against 8.72 %, drift_span_c
   82.0 C, osc_tc -28.8 ppm/C, a step-gain ratio of 0.841 to 1.035,
   bandwidths of 3.46 to 5.37 MHz, 1.469 dB of peaking and a relock of
   0.76 us, and the vco bench a law margin of 14.22 % with a cover of 3.331
   to 4.242 GHz and 39.3 % overlap (17.13 %, 3.731 to 4.649 GHz and 52.1 %
   at ff). At ss, -20 C, 1.71 V the vco bench stops on its own swing check
   (0.0937 V at code 16 over 7 to 13 ns), as it does on commit fee0928
   (0.0943 V), so that point has no law margin on either. The device-voltage bench gives 2.1947 V
   at ff (segment 1 gate to bulk at code 0, vctrl 1.3 V, 30.7 ns after
   release), with the bank at 1.919 V. The higher gain spread is not
   explained yet. The gates now hold their taps in the model bench's
   tuning runs, where the former ladder was still recovering.

8. **Bank bias withdrawn for the loop at ss.** On the merged circuits
   (the bank of notes 1 and 2, the ladder of note 7 and the filtered tail
   gate of section 31) the loop bench at ss (signoff sim, schematic,
   commit c2407cd) preset code 1 at vctrl 0.67 V instead of code 2 at
   1.03 V, because the bands moved up with the off junctions' lower
   reverse bias. The transistor loop settled to a static phase error of
   about 9 ps there (1.9 ps before at 1.03 V) and its worst error over the
   last 32 cycles was 20.24 ps against the lock row's 20 ps, with the step
   response itself unchanged (overshoot about 22 ps above the final value
   in both). The pump's charge balance at low vctrl at ss is the likely
   cause, and it was not measured. The bank of commit fee0928 was put
   back, so the off switches keep their 2.4 V.

33 Pump range and in-loop charge
================================

These notes record a resize of the pump's DAC and cascodes (commits cb93f08
to a9d123e), which was not kept: on it the transistor loop and the model
agreed less well at tt than on the present pump (note 5), and the row of
that agreement is met today. The IP keeps the pump of commit fee0928, and a
second trial on the stiff ladder is recorded in section 36.

1. **Seen.** With I0 = 9·Iu and Iu = 18.3 µA the trim asked for DAC codes
   up to 18.2 at ss (code 16, +0.4 band) and down to 1.5 at ff, so ss was
   clamped at code 15. The detector decks with vctrl free gave Kpd of
   0.918, 0.868 and 0.951 at tt, ss and ff (CI run of commit f2cb258,
   model bench, schematic).
2. **Cause.** The DAC spans only 9 to 24 units, a ratio of 2.7, where the
   trim needs about 3.2 with margin. The charge that the drains on nup and
   ndn take while a pulse moves vctrl returns to the dump node, so it is
   lost from the pulse. Narrowing only the output cascodes cut the down
   current by 6 % and read as a false gain (same decks alone), because the
   mirror references kept their wide cascodes.
3. **Fix.** rref is five 3 kΩ segments instead of eight (unit 29.2 µA, and
   the dump buffer's bias 1.6 times higher with it), the base has five
   units, and every cascode of the DAC and of its mirror references is
   narrowed (PMOS 11 µm, NMOS 4 µm a unit). TRIM_BASE is 5 and TRIM_P
   660000. In runs of the bench's detector and pump decks alone on the
   corner headers (schematic), cascodes of 8 and 3 µm gave Kpd 0.959 and
   0.941 at tt and ss but 5.3 % up/down mismatch at ff, code 15, 1.3 V, so
   11 and 4 µm were kept (3.6 %).
4. **Run.** make params-tt, params-ss and params-ff on commit cb93f08
   (schematic) gave Kpd 0.954, 0.928 and 0.969 and bandwidths of 4.199 to
   5.518, 3.594 to 5.555 and 4.221 to 5.592 MHz, peaking up to 1.491 dB
   and no logic failure. The ss minimum misses 4 MHz at code 6, +0.4 band,
   where the step gain is 0.83 of the curve's.
5. **Not mended.** The loop bench on the same tree (signoff sim, schematic)
   gave the transistor loop 4.219, 4.678 and 4.944 MHz at tt, ss and ff
   against the model's 4.723, 4.810 and 5.637 MHz, so bw_agreement_pct is
   12.0, 2.8 and 14.0 (8.9, 1.8 and 13.1 before) and the loop gain 0.886,
   0.969 and 0.879 of the plant's figures. The transistor loop stayed where
   it was while the model rose with Kpd, so the higher charge of the
   detector decks did not reach the loop at tt and ff, and the missing 12 %
   lies outside what those decks measure. It was not found. The step deck
   of each loop run gives 103 to 109 MHz/V from 0.5 to 60 ns after the
   step at tt and ff (read from its waveforms outside the bench), so a fast
   loss of tuning gain does not explain it.

34 Noise budget decks
=====================

1. **Seen.** The model bench at ss stopped for more than six minutes in the
   deck that holds each edge stage at its trip point, with gmin stepping at
   every point of the first dc sweep and no sweep point finished. The same
   deck run from a shell finished in about 20 s with the same trip points.
2. **Cause.** The sign-off tool's own ngspice start-up file sets
   ngbehavior=hsa. Under it every dc sweep point of this deck starts again
   by gmin stepping, and with the TSPC stages' dynamic nodes floating the
   stepping did not converge. A shunt conductance on every node
   (rshunt = 1e12 Ohm) was not enough. Single operating points converged.
3. **Fix.** The trip points are found by 14 bisection steps of single
   operating points in the deck's control block, and the bench fails when
   an output ends more than 20 mV from mid-supply. Each .noise deck keeps
   the shunt.
4. **Run.** The noise decks alone under the tool's settings on the ss
   measurements of the model bench (schematic) took 68 s of CPU for the
   tank, baseband and edge decks, and gave trip points within 2 mV of the
   sweep from the shell.

A second fault was found in the first reading of the .noise results. The
tables were read from the printed log, where the kit's model warnings on
stderr broke a row in two, and the second half read as a new row. The
reader caught it as a falling frequency. Every analysis now writes its own
file with wrdata and the log is no longer read.

35 Reference writes in every state
==================================

These runs use the logic bench around the real-number plant (model view)
under Icarus on the committed tt, ss and ff sets, on the logic that parks
the loop on every reference request (Logic, section 7), in working trees
between commits a6964e6 and 2b95f0a, unless a run is named.

1. **Locked change eight times slower.** With the renewal at the stable
   write, a locked change locked 8.06 to 8.57 us after its stable write in
   the chain and refchange cases, against 0.74 us before. The count of the
   applied code (16 + 256 cycles) and the renewal arithmetic with its
   prediction (about 240 cycles) come before WAKE. The renewal is kept,
   because the die may have drifted since the anchor was last renewed, and
   the time is reported as change_us, apart from the wake's relock_us.
2. **Source moved during the renewal count without a write.** With the
   source moved from 1000 to 1024 half way through the count, the mixed
   count was folded into the anchor and the wake locked 0.734 band from the
   centre of code 6 at tt and 0.761 band from code 10 at ff, with vctrl
   above 1.3 V. The count is now also read at its middle, and a count
   whose halves differ by more than 4 LSB is taken again, up to three
   times. The retaken count at 1024 is then refused as gross, the wake
   times out and searches, and the search stores 1000 against a 1024
   source, so the late request and stable write search once more. A move
   to 1004 stays inside the halves' slack, and the wake locked 0.403 band
   off at ff until the host wrote the moved reference. Not mended, because
   the logic cannot see a move that is not written. The moved case checks
   that the loop ends locked and that the late writes lock within the band
   limit.
3. **Wake waiting for the prediction.** In the renewal case at ss, a write
   during the renewal arithmetic, released 2 us after the arithmetic ended,
   relocked in 1.016 us against 0.69 us for the same write 8 cycles
   earlier. The prediction for the new reference starts only when the
   renewal's own prediction, made for the old reference, ends, and the wake
   waited for it. The case now releases once the prediction is made, and a
   release sooner than about 2.3 us after the arithmetic is noted as
   waiting for it.
4. **Trim targets outside the range.** With writes outside 976 to 1024
   refused, the trim case could no longer name its targets at the centres
   of codes 1 to 15 (222 to 276 MHz). The plant's oscillator centre is now
   moved for each code, so that the code's centre lies at 1000, and codes 0
   and 16 are still reached by a locked change from codes 1 and 15.
5. **Search phases skipped without a check.** The first searchloss run
   moved the source by 1.2 % without a write, which the locked loop
   followed, so most phases of SEARCH were never reached and the case went
   on without a check. Where a search did run (phase 9 at ss and ff) the
   request carried the reference already in the register, was refused as
   equal, and the search ended in FAIL with cause 8. The move is now 2 %,
   the request carries the moved reference, and every phase but the
   downward move of the pair must be visited.
6. **Renewal worked out at the wrong reference.** make logic-sweeps on
   commit a0b08f7 (every cycle, Verilator) found the wake after a request written 276
   cycles after the standby pin locked 0.412, 0.501 and 0.597 band off
   centre at tt, ss and ff, and relocks of 1.146 and 1.336 us at tt and
   ss. The request reached the register on the cycle on which the renewal
   arithmetic latched its reference, so a count taken at 1000 was worked
   out at 1012, and its prediction was marked fresh. The renewal now uses
   the reference latched when its count started, and a request on the
   starting cycle marks the prediction stale. The same sweep then failed no
   check on commit 2b95f0a, with the worst relock at 0.824 us (ss).

36 Pump trim on the stiff ladder
================================

These notes record the third attempt at the least bandwidth at ss: the
five-unit pump of section 33 taken back on the stiff varactor ladder of
section 32, with the trim derived again. It was not kept (note 8). The runs are make params (model
bench) and signoff sim of the loop bench, schematic, outside CI. Trim
figures that name no run were evaluated with the model's loop equations on
the measurements of those make params runs.

1. **Seen.** On commit dddf5a8 (the pump of cb93f08, TRIM_BASE 5, TRIM_P
   660000) make params gave 4.141 to 5.586, 3.495 to 5.472 and 4.282 to
   5.802 MHz at tt, ss and ff, and 1.576 dB of peaking at ss (code 16,
   -0.4 band, pump code 13) against 1.5 dB. On the stiff ladder the loop
   bench at tt gave the transistor loop 4.936 MHz against the model's
   5.095 MHz (bw_agreement_pct 3.23, against 12.0 on the former ladder).
2. **Cause.** The five-unit base leaves the trim only 7 units on the
   high-gain codes at tt (pump code 2), where one step is 14 %. TRIM_P
   650000 left 3.999 MHz at tt (code 1, +0.4 band), and every value above
   656000 took the peaking at ss over 1.5 dB, so no TRIM_P held both.
3. **Fix.** TRIM_BASE is 4, one unit below the DAC's base, so the trim
   drives one unit more than Icp·Kvco asks for. The unit counts most where
   few units are driven (tt and ff, high-gain codes) and least at the
   peaking point at ss. Every row at tt and ff and the peaking at ss then
   hold from TRIM_P 572500 to 590000, and the trim test's rule derives
   578160. TRIM_P is 580000. The logic bench's trim case now aims at
   TRIM_BASE instead of the measured I0/Iu.
4. **Run.** make params on commit bea0970 gave 4.141 to 5.586, 3.445 to
   5.293 and 4.254 to 5.809 MHz, peaking of 1.137, 1.433 and 1.190 dB,
   relock of 0.704, 0.776 and 0.856 us and no failed logic case at tt, ss
   and ff.
5. **Not mended at ss.** With the trim exact (no DAC step, no count spread)
   ss spans 3.85 to 5.13 MHz, a ratio of 1.33 across each band, from the
   step gain's fall to 0.84 of the curve's at 1.2 V and the curve's own
   bend. The DAC's steps and the counts' spread of ±3 LSB raise it to 1.57.
   With the peaking held at 1.5 dB, no TRIM_P and no unit from 0.49 to 1.0
   of the present (base 5 to 10) gave more than 3.62 MHz at ss, nor did a
   gain window of 4096 cycles give more than 3.75 MHz.
6. **Trim at the lock point.** Scaling the counted gain by 1 + s·(p - 0.5),
   with p the target's place between the two counted levels (known to the
   logic from its counts), holds ss alone at s = -0.2 (4.06 to 5.73 MHz,
   1.40 dB, TRIM_BASE 5, TRIM_P 680000) but gives 6.05 MHz at tt and
   6.60 MHz at ff, because the step gain at ff stays within 0.91 to 1.02
   of the curve's over vctrl. No s from -0.05 to -0.3 with TRIM_BASE 4 or 5
   and TRIM_P from 560000 to 760000 held all three corners, so the logic
   was not changed. The fall of the step gain at ss must be mended in the
   oscillator before a trim can hold the row.
7. **Transistor loop.** The loop bench gave the transistor loop 4.467,
   4.715 and 4.964 MHz against the model's 4.640, 4.653 and 5.356 MHz
   (bw_agreement_pct 3.88, 1.33 and 7.90), with lock 5.47, 10.94 and
   12.72 ps and model_error_pct 6.73, 9.44 and 13.41 at tt, ss and ff
   (signoff sim, schematic, commit ed56fe3 at ss and ff and 7187166 at
   tt). The lock figure at ff was 6.6 ps on the former pump. There the
   loop settles 10.1 ps off at pump code 5, and the pump decks of the
   make params run at ff give up 2.6 % below down at code 8, 0.85 V, and
   4.5 % below at 1.3 V. With the 146 ps reset pulse at ff that is a
   static offset of about 4 to 7 ps, and the detector's own offset there
   is 4.4 ps (pfd_offset_ps of the same run). The former pump's figures
   at ff were not measured on the stiff ladder, so the share of the
   narrower cascodes is not known.
8. **Not kept.** The whole CI run of commit 80dee49 carried this pump and
   met every row met before, but the model bench's settling to 20 ps grew
   from 64, 240 and 355 ns to 236, 424 and 543 ns at ff and from 174, 283
   and 471 ns to 221, 362 and 604 ns at ss after steps of 100, 200 and
   300 ps. The plant's pump mismatch at ff went from -0.6 to -2.6 % and its
   detector offset from 1.1 to 4.4 ps, so the step ends about 10 ps off and
   the last part of the slow tail of the filter's zero lies above 20 ps for
   hundreds of ns. A 200 ps step then no longer settles inside the loop
   bench's 340 ns at ss and ff, and the row it was meant to mend is still
   missed, so the IP keeps the pump of commit fee0928 with TRIM_P 1110000
   and TRIM_BASE 9. The pump's headroom at ss code 16 and its mismatch
   with narrower cascodes stay open.

37 Drawn bank
=============

These notes record the drawing of the bank by layout/bank.py, checked by
signoff run signoff/bank.toml --only drc,lvs,pex outside CI.

1. **Driver contacts too close.** The first drawing failed the kit's
   KLayout deck on ct.2 (16 markers) and Magic's full rules on mcon.2 (32
   markers), all at y = 58.6 um, the drains of the 16 code inverters'
   pfets. The mcons there had been placed on the licons' 0.34 um pitch,
   which leaves 0.17 um between them against the 0.19 um that mcon needs.
   The mcons now have a pitch of their own of 0.36 um. With that, the run
   gives no violation in either deck, an LVS match of 112 devices and 20
   ports, and 534.7 fF of wiring (layout of commit d693091, on the bank of
   circuits/bank.sp with its wire estimates removed).
2. **Bands lowered and the greatest bandwidth at ff lost.** With the
   extracted bank in the oscillator and the fixed capacitor unchanged
   (20.5 x 20.5 um), the vco bench at ss moved every band down by 0.85 %
   (code 16) to 1.88 % (code 0), so range_high at ss fell from 4.267 to
   4.187 GHz, while the law margin rose from 13.36 to 15.90 % and the
   overlap from 37.96 to 39.27 % (signoff sim, commit d693091, against the
   schematic bank with its wire estimates). make params on the same tree
   gave bw_max_mhz 6.002 at ff (code 14, +0.4 band, pump code 11) against
   6 MHz, where the schematic had given 5.994.
3. **Cause and fix.** The extraction adds about 45 fF across the tank at
   code 0 and 38 fF at code 16 against the estimates (a 4 GHz .ac of the
   bank alone at tt), mostly the tank buses and each unit's coupling
   between its inner plates, so every band moves down by nearly a fixed
   capacitance. The fixed MIM was made 19.95 x 19.95 um, about 45 fF less
   at tt and 50 fF less at ss. The bands then lie within -0.70 to +0.29 %
   of the schematic's at every corner, range_high at ss is 4.260 GHz, and
   make params gives bw_max_mhz 5.567, 5.369 and 5.874 MHz at tt, ss and
   ff, and the loop bench at ss locks to 11.18 ps (signoff sim with the
   extracted bank, on the tree that made the fixed capacitor smaller).

38 Loop gain on the varactor's steep part
=========================================

1. **Seen.** At ff, 250 MHz, the band search takes code 11, and the
   transistor loop there (bench loop_mid, pump code 8 from the settled
   counts at levels 0 and 3, 3952.88 and 4016.08 MHz) locked at vctrl
   1.065 V with a fitted bandwidth of 6.084 MHz against 6 MHz (signoff sim,
   schematic with the bank extracted, commit 2854f9f). The model bench had
   given 5.874 MHz as its greatest at ff.
2. **Cause.** The four varactor segments, biased 0.35 V apart, left a
   ripple in the local gain, 12 to 15 % above the secant between levels 0
   and 3 that the trim counts near vctrl 1.05 V. The model's parabola over
   five tuning points smoothed it away, and its 12 ns tuning decks read the
   tank before the tail settled, with a slope about 4 % above the settled
   one. 13 ns level decks read level 3 3.5 MHz high and gave pump code 7,
   with which the same loop read 5.729 MHz and hid the fault.
3. **Model mended first.** Splines through eleven tuning points, the band
   points every 0.05 band and the counts on the settled curve (commit
   2854f9f) gave bw_max_mhz 6.406 at tt and 6.961 at ff, and 6.353 MHz at
   the loop_mid point.
4. **First attempt, varactor alone.** Taps at 0.8, 0.62 and 0.4 vdd, an LVT
   top segment on vdd and widths 52, 32, 24 and 30 um, each with its
   coupling MIM and gate resistor scaled, chosen on settled tuning runs of
   candidate varactors at every corner and two swings (ngspice runs outside
   the benches, not kept). With W = 1024 and TRIM_P 1110000
   the model bench gave 4.411 to 6.254 MHz at tt, 4.204 to 5.385 MHz and
   1.568 dB at ss, and 4.473 to 6.515 MHz at ff (signoff sim, tt, ss and
   ff). The best constant on those measurements, 1020000, left 3.957 MHz
   at ss while ff reached 5.992 MHz: a count's ±3 LSB, at about 44 to 97
   LSB of dc, left no room for both ends.
5. **Second attempt, kept.** The gain counts take TRIM_WINDOW = 2048
   cycles (the pair of the refit keeps 1024) and TRIM_P is 2060000. make
   params gave 4.247 to 5.618 MHz and 1.119 dB at tt, 4.050 to 4.968 MHz
   and 1.389 dB at ss, 4.218 to 5.910 MHz and 1.267 dB at ff, so
   bandwidth_low at ss is met (it read 3.503 MHz). The cold start takes
   about 33 us longer.
6. **Run.** loop_mid on the kept circuit locks code 11 at vctrl 1.093 V
   with pump code 7 (6.61 from settled counts of 3947.60 and 4012.03 MHz)
   and a fitted bandwidth of 5.151 MHz, the model 5.273 MHz there (signoff
   sim, ff, schematic with the bank extracted).
7. **Also met on the way.** The new tank's frequency at tt settles from
   above after release, and the start-up fit took the largest offset of
   either sign; it now takes it on the side the second half settles from.
   The logic bench's moved case at ff passes on the new sets.
