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


Regular-threshold pair without headroom
---------------------------------------

The first core used nfet_01v8 devices of 12 um in the pair and pfet_01v8 of
24 um. At tt the operating point left the tail node at 33 mV, the tail drew
0.73 mA instead of 3 mA and the tank did not oscillate at code 8. The
nfet_01v8 threshold (about 0.7 V) and the weak pfet_01v8 take the whole
1.8 V supply between them. The pair was changed to nfet_01v8_lvt of 60 um
against pfet_01v8 of 160 um, and the tail length was cut to 0.25 um. While
oscillating the tail node now averages 0.24 V at ss and 0.39 V at tt, both
at code 16 (osc_tune.sp).

Tank far above 4 GHz
--------------------

With only the device, varactor and bank capacitance the oscillator ran at
7.4 to 8.1 GHz at code 0 (tt). A 1 nH coil needs about 1.6 pF at 4 GHz, so a
fixed MIM capacitor of about 0.85 pF was placed across the tank in the core.

Varactor on the tank common mode
--------------------------------

With the varactor gates tied straight to the tank (common mode 1.06 V while
oscillating) and the sources and drains on vctrl, nearly all tuning fell
between vctrl 0.4 and 0.85 V (code 0 at tt: 7.43, 7.93 and 8.11 GHz at 0.4,
0.85 and 1.3 V), because the C-V step sits near vctrl 0.3 V. The gates were
AC coupled through MIM capacitors and biased through res_high_po resistors,
so that the step can be placed anywhere in the vctrl range.

Uncharged coupling capacitors
-----------------------------

Transient runs with `uic` started the coupling capacitors at 0 V. The gate
bias then drifted through the whole run and gave a false tuning curve that
saturated above vctrl 1.0 V. The benches now solve the operating point with
a small `.ic` kick on the tank and no `uic`.

Varactor with the wrong gain sign
---------------------------------

Varactors with the gate on vctrl and AC-coupled sources and drains biased
at 0 to 0.75 V tuned linearly enough (-92 to -127 MHz/V at code 8, tt), but
the frequency falls as vctrl rises. The pump and detector assume a positive
gain, so this form was dropped for gate-coupled devices with the sources and
drains on vctrl.

Kvco not linear with one or two bias points
-------------------------------------------

One bias point (the supply) gave a gain of 7 to 82 MHz/V across vctrl 0.4 to
1.3 V at code 8 (tt). Two and three segments left a hump in the middle
(93 to 156 MHz/V). Four segments biased 0.35 V apart (1.8, 1.45, 1.1 and
0.75 V) with the outer segments more than twice as wide as the inner ones
bring code 8 within -7.0 to +7.4 % over +-0.4 band, but code 0 (large swing)
falls to -13.1 % at the upper end and code 16 (small swing) rises to +12.0 %.
The remaining error follows the tank swing, which falls from 1.2 V to 0.73 V
peak differential from code 0 to code 16. This is still open.

Gate bias resistors
-------------------

With 40 um bias resistors (about 37 kOhm) and the 0.4 pF coupling
capacitors, the gate bias settles in about 15 ns, which puts a pole near
10 MHz in the tuning path, close to the loop bandwidth. The resistors were
shortened to 10 um (about 10 kOhm, about 4 ns). This raised the gain ripple
at code 16 from +9.8 % to +12.0 %.

Bench window too short at ss
----------------------------

The first osc_tune.sp counted 20 periods between 8 and 14 ns. At ss, code 16
runs near 3.4 GHz and 20 periods did not fit, so the bench reported no
frequency although the tank oscillated. The window now runs from 9 to 16 ns.

Sign-off bench run time and search failures
-------------------------------------------

The first vco.py put all 17 oscillators of one vctrl point in a deck and
took 9.5 min at tt. Splitting each vctrl point into two decks, a smaller
start-up kick and a 13 ns run bring it to 4.0 to 4.5 min a corner. The first run also
swept synchroniser slips in the band search. With alternating slips
(-1, +1) the search of model/banklaw.py finds no bracket in three steps at
246 MHz, where code 8 sits 2 MHz from the target. law_margin_pct is computed
with count phases only, and the slip sweep is printed apart as
law_margin_slip_pct.

2 Dividers
==========


1. CML latch without regeneration
---------------------------------

The first latch used standard-threshold track, cross-coupled and clock pairs
of 2 um. The track pair's source sat near 0.5 V, so the tail was in triode at
the clock crossing and each latch carried about 0.28 mA. The cross-coupled
gain was about 0.7 and out never toggled. The pairs were changed to 4 um LVT
devices and the tail mirror was widened to lower its saturation voltage.

2. Divider stuck at the metastable point
----------------------------------------

With matched loads the operating point was exactly balanced and a noiseless
transient kept both latches balanced. An initial condition without the LVT
fix did not help either. The master wire loads were made 0.5 fF unequal,
which starts the divider within a few input cycles.

3. Current-mirror converter
---------------------------

A differential pair with PMOS mirror loads was used first as the CML-to-CMOS
converter. The 1.6 V input common mode left its pair in triode, its output
swung only between 0.4 and 1.6 V, the duty cycle was 64 to 67 % and at 4.8 GHz
input out stopped at 0.6 V. It was replaced by the AC-coupled self-biased
inverter.

4. Converter gain at 4.8 GHz
----------------------------

With 0.8 kOhm loads the CML swing was 0.35 V and the self-biased inverter gave
only 0.5 to 1.2 V at 2.4 GHz. The loads were raised so that the swing is about
0.5 V, and the inverter was doubled in size.

5. Power-down test
------------------

The first power-down test set pd from a control variable that did not exist,
so pd stayed low and the test reported the running current. The source is now
scaled from the supply parameter.

3 Detector and reference buffer
===============================


Every figure below is from a schematic run. Runs named "probe" are short
design decks kept in the run folder, not in the repository.

1. Overlap pulse four times too long
------------------------------------

The first reset path was a NOR of the flip-flop nodes, three inverters and a
NAND with the inverted pd. pfd_transfer at tt gave a 390 ps overlap pulse. The
gates of this kit run at 40 to 75 ps each at these loads, and a transmission
gate driving the output inverter straight from the dynamic node added 130 ps.
pd was moved into the flip-flops (an extra series PMOS and a pull-down on x),
which removed the NAND, and the outputs were tapered.

2. Overlap pulse too short at ff
--------------------------------

With the NOR driving the reset net directly the probe gave 112 ps at tt,
153 ps at ss and 83 ps at ff. Resizing the NOR centred it (138, 181 and
108 ps), but see entry 5.

3. Lock window threshold too high at ss
---------------------------------------

The first window detector was an AOI22 of up, dnb, dn and upb, a four-inverter
delay and a NOR. At tt the threshold was about 150 ps, and at ss a 200 ps
error did not set the latch. The slow AOI and the slow output edges at ss
filtered the pulse. Shortening the delay to two inverters helped only partly.

4. False dirty cycle from the reset edge
----------------------------------------

With the window taken from the outputs, up falling while dnb rose at the end
of each reset made a pulse of about 100 ps at ss, which set the latch at a
150 ps error on one side only. The window is now an OAI22 of yu, td1, yd and
tu1. yu and yd rise before tu1 and td1 fall, so the reset edge leaves no
pulse, and the width test (the window AND its delayed copy) was merged into
the latch's set stack.

5. Gain of 1.5 near zero phase and a short lagging pulse
--------------------------------------------------------

With the NOR driving the reset net and a large window gate on the flip-flop
nodes, pfd_transfer at tt gave 16.3 ps average width difference at 10 ps and
75.5 ps at 50 ps. The lagging pulse fell from 137 ps at zero phase to 99 ps
at 1 ns. The NOR delay is shorter when
one input has long been low, and the window gate loaded the lagging side.
The NOR now drives two inverters that drive the reset net, and the window
gate was cut to 0.42/1.68 um. The gain near zero dropped to about 1.3 and no
further, which the datasheet states.

6. ld set at zero phase error
-----------------------------

pfd_lock at tt gave ld_max = 1.80 V at 0 and 50 ps. Latch B was never cleared.
Its clear pulse at the rising ldclr edge was about 40 ps below mid-supply and
could not flip the latch through two series PMOS. The clear delay stages now
use L = 0.3 um, which stretches the pulse to about 170 ps at tt, and the bench
checks the clear of both latches.

7. ld glitch at each ldclr edge
-------------------------------

After entry 6 pfd_lock at tt still gave 0.53 V spikes on ld at 0 ps. The
select AOI22 took the inverted latch outputs, so both branches were off while
lc and lcb changed and ld was pulled up. The select now takes qa and qb and
is followed by an inverter, so two clean latches give ld low for any select.

4 Pump, filter and bias
=======================


Each entry gives what failed, the cause and the fix. All runs are schematic.

1. Pump current falls at high vctrl
-----------------------------------

The first pump (source unit 10/0.5 um, cascode 10/0.25 um, sink unit
4/0.5 um) gave an up/dn mismatch of -4.7 to -5.0 % at vctrl = 1.29 V and a
2.3 % offset between up and dn at mid range (cp_currents, tt). The cascode
bias put only 0.11 V across the PMOS source devices, whose saturation voltage
was 0.18 V, so they ran in triode and the cascode's DIBL moved their current.
The units were widened (PMOS 16/0.5 um, NMOS 6/0.5 um, cascodes of the same
width) and the vbpc and vbnc diodes were narrowed, which puts 0.22 V across
the PMOS sources. The mismatch fell to within +0.5/-0.7 % over 0.4 to 1.3 V.

2. Precharge levels low and slow
--------------------------------

The first ladder ignored the resistance of its end switches, so the four
levels came out 14 to 29 mV low, and level 3 was still 8.5 mV from its final
value 150 ns after pre rose (cp_precharge, tt). The segment lengths were
recomputed with the switches included, the end switches and the vz switches
were doubled, and the ladder current was raised to 1.2 mA. That met tt but
missed at ss, where level 2 was 5.4 mV (vz) and 7.6 mV (vctrl) off at
150 ns. The ladder resistance was cut by another 20 % and the vctrl switches
doubled, which gives at most 2.5 mV at ss.

3. Feedthrough ripple on vctrl
------------------------------

With a 2 x 20 um PMOS steering pair, the equal 150 ps up and dn pulses left
3.4 mV of ripple on vctrl each reference cycle (cp_switching, tt). The gate
feedthrough of the wide PMOS switch dominated. Halving it to 20 um and
narrowing the NMOS switch from 10 to 5 um brought the ripple to about
2.2 mV. A 16 um NMOS switch was tried and made both ripple and net charge
worse. The mismatch over 0.4 to 1.3 V stays within 0.7 % at tt.

4. Bias current twice its target
--------------------------------

The first constant-gm core (NMOS 4/2 um, PMOS 8/1 um, 3 kohm source
resistor) ran its devices in strong inversion and delivered 202 uA on each
output instead of 100 uA (bias_currents, tt). The core devices were doubled
in width and the resistor lengthened to 14.5 um (about 3.6 kohm), which gives
100.2 uA at tt, 99.7 uA at ss and 110.7 uA at ff.

5. Precharge stalls at the cold slow crossing
---------------------------------------------

At ss with -20 C and 1.71 V, levels 2 and 3 were still 20 mV and 55 mV from
their final values 150 ns after pre rose (cp_precharge with that header). At
0.9 to 1.1 V both halves of the level switches were nearly off: the NMOS had
too little gate drive, and the PMOS, with its n-well on vdd, had a threshold
of about 1.05 V from body effect. The NMOS halves were changed to LVT devices
(the top level's made 120 um wide), and the n-well of the PMOS halves is
switched from vdd to the top tap while pre is high. The worst error at that
crossing fell to 2.35 mV, and the tt, ss and ff results still hold.

5 Output driver
===============


1. DC-coupled nfet_01v8 input pair
----------------------------------

The first cut fed the tank nodes straight into an nfet_01v8 pair (8/0.15) with a
2 mA tail. At tt the tail node sat at 0.05 V and the pre-amplifier drew about
0.65 mA. At L = 0.15 the device needs about 0.9 V of gate-source voltage for
0.4 mA, and the tank common mode is only 0.9 V. An lvt pair alone still left
the tail at 0.15 V. The input was therefore AC-coupled through MIM capacitors
and the pair was biased at a higher gate voltage from a divider.

2. Swing following the input amplitude
--------------------------------------

With the gates at 2/3 vdd, a 360 ohm pre-amplifier load and a 30 um output pair,
the swing at ss was 409 mV for 0.4 V input amplitude and 438 mV for 0.5 V. The
pre-amplifier tail left saturation near the crossing and the gain was too low
to switch the output pair fully. The gate bias was raised to 0.75 vdd, the
pre-amplifier load to about 530 ohm and the output pair to 40 um. The swing at
ss with 0.5 V amplitude then reached 572 mV.

3. Low output swing at ff
-------------------------

With 100 ohm loads per side the swing was 420 to 440 mV at every corner, too
close to the 400 mV limit. The loads were raised to 140 ohm, with the output
common mode still above 1.1 V at ss.

4. Duty offset from coupling settling
-------------------------------------

The nominal duty cycle was 49.94 % at every corner in an 8 ns run measured from
4 ns. The AC coupling had not settled (time constant about 2 ns). With 12 ns of
settling the nominal duty cycle is 49.99 to 50.00 %.

5. Mismatch seed
----------------

A second `.option seed` placed after the corner header has no effect, because
the header's own seed wins. Ten runs gave the same sample. Mismatch samples
were made from copies of the header with its seed line replaced.

6 Measurement code and loop equations
=====================================


Phase-step integrals did not converge
    The integral of the phase-step error over 2 us was not zero. The slow tail
    set by the zero at 1/(R*C1), about 330 kHz, still holds about -0.1 % of the
    step at 2 us. The final-value tests integrate to 40 us.

Second-order step formula on an overdamped loop
    The plan's loop with C2 = 0 has a damping of about 1.65, so the underdamped
    textbook step response cannot be compared with it (found while writing the
    test, before it ran). The comparison uses R = 4 kohm (damping 0.55).

Late feedback edge cut off by the end of the record
    A run that stops between a reference edge and its late feedback edge would
    make ``phase_errors`` raise on an ordinary waveform (found on reading the
    pairing rule). Reference edges within half a period of the end of the data
    are skipped, and a test covers the case.

Nearest-edge search with one feedback edge
    The first draft clipped the search index to 1..n-1, which is empty when
    there is a single feedback edge (found on reading, before any run). The
    index is now clipped separately for the edges before and after.

7 Behavioural views and loop deck
=================================

1. Dividers stuck at mid-level
------------------------------

The first all-behavioural loop (tt, model view) never produced a feedback
edge. The operating point put the master and slave of the CML divide-by-2
at 0.5, because with the clock at its DC level both halves of a toggle
flip-flop are partly transparent and the inverting loop has a single DC
solution at mid-level. The TSPC stages after it sat at mid-level too.
Every divider and PFD latch is now cleared while ``time`` is below 1 ps,
so the operating point starts from a defined state.

2. No pump current and no tuning
--------------------------------

The second loop (tt, model view) drifted with vctrl frozen. In a B-source
expression ngspice substitutes ``{a*b}`` as text, so
``v(ibias)/{cp_rbias*cp_ibias}`` became ``v(ibias)/7000*1e-4`` and the pump
current was 1e-8 of its value. The oscillator's ``{osc_fkvco/1g}`` failed the
same way and made Kvco vanish. Every ratio is now a subcircuit ``.param``
and the B-sources use the single name.

3. First feedback edge far from the first reference edge
--------------------------------------------------------

With the hold released a fixed lead before the first reference edge, the
all-behavioural loop (tt, model view) started 186 ps out of phase, because
the wait for the next rising edge of the free-running CML divider is
anywhere in 0 to 500 ps. That error added to the 100 ps step, and the slow
tail of the loop's zero left 16 ps at the end of 0.5 us. The deck builder
now runs a short probe with the reference held low and a late release,
reads the div2 edges, the hold buffer delay and the chain delay, and places
the first reference edge one chain delay after a div2 rising edge, with the
release midway between that edge and the one before it. The first error
fell to 12 to 14 ps, and the behavioural loop ended at 10.7 ps. The probe
also measures the delay of refclk, because the transistor refclk is 70 ps
slower than the view and put the first error back at 83 ps. With it the
first error is 1 to 4 ps in every run.

4. Transistor PFD: static offset of 30 ps
-----------------------------------------

With the transistor pfd swapped in (lpf, div2_tspc and pfd as transistors,
tt), the loop locked but held a steady phase error of -28 to -31 ps (fb
early), so phase_error_ps was 31.3 ps against 20 ps. The fb edge from the
transistor div2_tspc is slow (105 ps from 20 % to 80 %, against 25 ps on
ref), and the PFD triggers well above vdd/2. On a block deck
(circuits/pfd.sp alone, tt, inputs aligned at vdd/2) the up pulse is
1.4 ps wider than dn with 40 ps edges on both inputs, and 35.4 ps wider
when the fb edge alone is 150 ps (10 % to 90 %). The fault lies in those
cells, not in the views: fb needs a faster edge (a stronger output stage
on the last divider or a buffer) or the PFD needs a mid-rail input
threshold. The pfd swap is kept out of the cumulative set until then.

5. PFD master left half-cleared
-------------------------------

A debug run of the loop (tt, transistor cp, model pfd) showed up resting at
78 mV between pulses. The reset of the model pfd released as soon as both
slave states fell below mid-level, when the master of the earlier input
was still near 0.4 and, with its clock high, could no longer be cleared.
The same fault gave the first div2_cml swap (lpf, div2_tspc, bias, refclk,
cp and div2_cml as transistors, tt) vctrl jumps of up to 100 mV every 120
to 220 ns and a final error of 20.9 ps. The reset now latches once past
mid-level and releases only when every master and slave is below 0.05. The ramp was shortened to keep the up and
dn overlap at 147 ps (block deck, tt, model view).

6. Transistor pfd, second attempt
---------------------------------

After the div2_tspc output stage was doubled, the pfd swap (run 8 of
behav_swaps.rst, tt) still missed, with fb now 27 to 29 ps late. A block
deck of the transistor pfd into the transistor cp with aligned inputs
gives a net down charge of 10.5 to 21 fC a reference cycle over vctrl 0.4
to 1.3 V, and dn 8 to 13 ps wider than up. The pfd stayed out of the
cumulative set until the oscillator swap. A later revision of the pfd
widens up against dn, and with it and every block a transistor cell
(run 11b, vctrl 0.57 V) the loop held below 1 ps. With that revision and
the model oscillator at vctrl 0.845 V (run 8b) fb settles 7.5 to 9 ps
late, and phase_error_ps is 9.1 ps. The pump charge on the block deck
still moves by 10 fC over vctrl 0.4 to 1.3 V.

7. Oscillator preset off by 5 MHz
---------------------------------

The transistor oscillator with its loop loads (tt) measured 4.1379 GHz at
code 4 and 3.8231 GHz at code 10 (vctrl 0.85 V), so the law picked code 6
at 4.0245 GHz. Its gain between 0.85 and 0.95 V is 135 MHz/V, and the
vctrl preset it gave (0.6689 V) ran at 4.0051 GHz, because the varactor's
gain falls to 107 MHz/V below 0.85 V. benches/blocks/loop_osc.py now makes
that check run and corrects the preset by the secant through the nearer
point, giving 0.6217 V.

8. Transistor oscillator drifts for 200 ns after the start
----------------------------------------------------------

The oscillator swap (run 10 of behav_swaps.rst, tt) ended at 40.8 ps with
the preset from a 12 ns oscillator deck, and at 24.9 ps with the preset
corrected by a check run. In both the error was still shrinking at 0.5 us
and vctrl settled 30 to 60 mV below the preset. A 200 ns oscillator deck
(code 6, vctrl fed through the loop filter, tt, transistor view) shows
why: the varactor bias ladder of the vco (vb2 to vb4 and the gate nodes
g2 to g4) settles with a time constant of about 60 ns, and the swing on
the varactors pulls vb2 from 1.52 V to 1.45 V, so the frequency rises by
7 MHz over the first 200 ns. The loop tracks that ramp with a lagging
phase, and vz, which must end about 40 mV below the preset, moves only
about 34 mV/us at 20 ps of error. The same drift will follow every wake
from standby. The oscillator deck now feeds vctrl through the loop filter
(the swing on vctrl moved the frequency by 2.5 MHz), the loop deck takes
further ``.ic`` presets, and the swap run presets the ladder nodes to
their settled values from a 240 ns oscillator deck at vctrl 0.5575 V
(3.9999 GHz over 210 to 240 ns).

8 Whole transistor loop
=======================

1. Slow feedback edge into the detector
---------------------------------------

The feedback edge left the last div2_tspc with a 105 ps rise (20 % to 80 %)
against 57 ps on the reference, and the loop settled with fb 28 to 31 ps
early at tt (section 7, entry 4). The output inverter of div2_tspc was
doubled to 2.4/1.2 um, which gives a 56 ps rise at tt and 67 ps at ss into
12 fF, with the toggle limit still 3.75 GHz at ss.

2. Static offset of the detector and pump
-----------------------------------------

With the feedback edge fixed, the transistor pfd driving the transistor cp
still delivered a net charge of -11 fC a reference cycle at 3 ps of phase
error (benches/blocks/pump_offset.sp, tt, vctrl 0.9 V, code 6). The pump
balanced only with fb 13 to 28 ps late, over tt, ss and ff and vctrl 0.55 to
1.0 V, and the transistor loop ended 23 to 26 ps late at ff. The charge
follows the edge speeds of the two output sides of the pfd, which were not
separated further. Doubling up and upb made it worse (-40 fC at tt), and
doubling dn and dnb overshot (zero charge at 5 to 15 ps early). At 1.75
times (7/3.5 um) the pump balances within 7 ps at every corner run
(tt at vctrl 0.55 and 0.9 V, ss and ff at 1.0 V).

3. Slow tail from the vctrl preset
----------------------------------

The loop bench first preset vctrl from the law's frequency of the chosen
code and the gain scaled by the cube law. At tt the law from codes 0 and 16
reads code 6 about 9 MHz low (benches/vco.py table), and the varactor's gain
is lower below 0.85 V, so vctrl started 0.1 V above its lock point. C1 had
to move by that much through R, and the phase error was still 15 ps and
falling after 0.5 us (23.3 ps over the last 32 cycles). The bench now
measures the chosen code at the three vctrl points of the vco bench, as the
logic's final counts measure it, and presets vctrl where that curve meets
the target. The bank code is still the law's prediction from codes 0 and 16.

9 Real-number models
====================

Truncated simulation time under Verilator
-----------------------------------------

Under Verilator 5.046 every reference edge of the phase-step harness fell on
a whole nanosecond. ``$realtime * 1.0e-9`` is compiled there as the integer
time times the factor, so every time read in seconds lost its fraction. Each
model now reads ``$realtime`` into a real variable before scaling it.

Lost fb edges under Verilator
-----------------------------

The divider first drove fb and tap with delayed nonblocking assignments from
the loop that waits for the next oscillator edge. Under Verilator the second
fb edge came 350 ps late, and after a first fix it did not come at all,
because the loop's ``disable fork`` also ends a pending delayed assignment
that the loop made. The outputs now have their own queue and process, and
both simulators give identical phase-error files over 5 us.

Verilator run time growing with the run
---------------------------------------

The closed loop took 0.1 s for 5 us and 12 to 22 s for 50 us under Verilator.
Each loop waits in a fork and disables it, and the simulator keeps every such
child in a list that it walks at each disable. One-shot timer processes with a
generation count brought 50 us down to 0.9 s under Verilator but hung Icarus,
so they were taken out. The growth is still open.

Rail search on every pump pulse
-------------------------------

The filter first searched for the time at which vctrl would reach the pump's
compliance limit on every pump pulse, which took 80 % of the Icarus run time.
The search now starts only when a bound from the segment's steepest slope
says that the rail can be reached within an eighth of the filter's time
constant.

Timers of the real-number models
--------------------------------

A first rebuild of the waiting loops armed each timer as a delayed
nonblocking assignment of a generation number. Icarus gave identical files,
but Verilator 5.046 keeps one value per statement, so every timer still in
flight carried the newest number and the divider counted edges twice. The
rebuild with one-shot forked timers that carried the number as a task
argument failed the other way round, because Icarus shares an automatic
task's variables among the processes that it forks. This is why the earlier
one-shot timers hung Icarus. Each timer now compares its landing time in
femtoseconds with the time its loop waits for, so it needs no value of its
own.

With the timers rebuilt, a bench's preset of vctrl at time 0 ran under
Verilator before the filter's initial block, which set vctrl back to zero.
The filter's outputs now start at their default value and are not assigned
at time 0. The phase-step harness's reference source still waits in a fork
that it disables at every edge, which keeps 50 us of closed loop at 19.5 s
under Verilator (run plant2).

Rail crossings closer than the timer's resolution
-------------------------------------------------

Under Verilator the refchange case stopped at 57.39 us with "Inactive region
did not converge", Icarus never finished it, and the clock case stopped the
same way after a wake on development sets of the slow and fast corners.
After the reference moved from 244 to 250 MHz while LOCKED, the pump drove
vctrl into its upper rail at about 79 V/us, so one femtosecond of slope was
79 nV, while the filter took a rail crossing only within 1 nV of the rail.
The crossing of each new segment lay less than half a femtosecond ahead, its
timer landed on the same time step short of the rail, and the filter
published the same segment again (segments 1874 to 1892 at one time in run
logic2). The phases case stopped the same way at 129.48 us in CLOSE, with
vctrl 26 nV short of the rail. The filter now sets vctrl to the rail whenever
the timer of an exact crossing fires and takes a crossing less than one
femtosecond ahead at once, so every timer it arms lies in the future. The
parameter sets were not at fault. With the fix the refchange, phases and
clock cases pass on every committed set under both simulators.

10 Divider headroom, driver bias and power-down
===============================================

1. Clock pair tail in triode at the tank common mode
----------------------------------------------------

div2_cml fed by the bias cell at ss, -20 C, 1.71 V needed 300 to 400 mV per
side before out reached the rails, against a tank swing of 169 mV per side at
its weakest. The clock pairs took their gates from the tank at 0.8 to 1.1 V
and left the tail 0.10 to 0.13 V (schematic, design review). The clock pairs
are now AC coupled and biased at 0.75 vdd.

2. Power-down switch pinched off in the bias path
-------------------------------------------------

The first series switch was placed between ibias and the diode's drain. At
ss, -20 C, 1.71 V (div bench, schematic) it sat at 0.8 V with 1.71 V on its
gate, the pin rose to 1.61 V and the tail carried 117 uA instead of 172 uA.
The switch now opens the diode's source, where its gate has the whole
supply.

3. Converter too weak at ss, -20 C
----------------------------------

With the clock pairs fixed, the latches swung 0.41 V at ss, -20 C, 1.71 V and
out stalled at 0.20 V low at 4 GHz with 150 mV per side (div bench,
schematic). The converter's inverters were doubled and its coupling capacitor
raised from 50 to 98 fF, which gives full swing there.

4. Latch without regeneration at ff, 105 C
------------------------------------------

Fed straight from the bias cell, the tails carried 0.4 mA at ff, 105 C,
1.71 V, and the latches sat at their balanced point with 0.1 V of swing. The
div bench failed at 7 of 8 frequencies and gave out at the input frequency
at 3.3 to 3.7 GHz (schematic). A wider clock pair did not help. A swing
replica now sets the tails to 0.25 vdd over the load resistor, the loads
were raised to 2.6 kOhm and the cross-coupled pairs widened to 6 um, which
gives a 6 dB margin there and 8 dB or more elsewhere.

5. Driver swing following the bias cell
---------------------------------------

Mirrored from the bias cell, the driver's tails followed its 69 to 160 uA
spread, and the swing fell to 427 mV at ss, -20 C, 1.71 V with a mismatch
sigma of 13.7 mV (drv bench, schematic, design review). The tails now mirror
a reference of 0.5 vdd over a res_high_po, held by an amplifier, with the
reference device's drain dropped to the tails' own drain voltage. The least
swing is 517 mV, at ss, 105 C, 1.71 V.

6. Slow driver wake and a starved amplifier
-------------------------------------------

The first reference amplifier had a PMOS input pair at 0.25 vdd and a 50 uA
tail. The driver woke in 41.8 ns at tt and took more than 85 ns at ss,
-20 C, 1.71 V (drv_pd, schematic), the time for that tail to charge 3 pF of
tail gates. Raising the tail to 150 uA did not help, because the pfet_01v8
pair needs about 1.25 V of gate drive (threshold near 1.0 V), which left the
tail 0.11 V at tt and 74 uA of its 150 uA, and 35 uA at ss, -20 C. The
amplifier now has an LVT NMOS pair at 0.5 vdd, and an LVT device with its
gate at 0.75 vdd keeps the reference drain near the tails' drains. The
driver wakes in 8.5 ns at tt and 13 ns at ss, -20 C.

7. Bias output sunk in power-down
---------------------------------

The driver's power-down switch shorted its mirror diode to vss, and
div2_cml left its diode on the pin in power-down, so each sank the bias
cell's whole output (100 uA at tt) whenever the bias cell stayed on. Both
now open the diode's source. In power-down the driver draws under 0.002 uA
from ibias at the three corners and both crossings (drv_pd), and div2_cml
under 1 nA at tt (div_cml_freq).

8. Period tolerance of the divider bench
----------------------------------------

The first div bench accepted a period ratio within 1e-3 of exactly 2. At ss,
-20 C, 1.71 V and 4.7 GHz it read 0.9986 on an output that divided
correctly, because the converter's self-bias was still settling within the
60-cycle run. The tolerance is now 1 %, which still catches one edge missing
or added in 20 cycles (5 %).

9. Oscillator dead at code 16 at ss, -20 C
------------------------------------------

With the bias cell's 69 uA at ss, -20 C, 1.71 V, the oscillator at code 16
does not start (4 mV per side after 30 ns at vctrl 0.4 and 1.3 V, div_tank,
schematic), with the former divider or the new one as its load. It still
swings 304 mV per side at code 0. This is not mended here, and the divider
bench's amplitude rests on the weakest oscillating tank instead (169 mV per
side at ss, 105 C, 1.71 V, code 16).

11 Detector and pump balance
============================

Every figure below is from the schematic view. benches/pfd.sp is the
detector transfer bench, with ref from refclk, fb from div2_tspc and the pfd
driving the cp at code 8 with vctrl and vz held at 0.85 V. Kpd is its charge
slope over 20 ps either side of zero phase divided by its slope from 100 to
400 ps. Runs named "probe" are copies of that deck with extra waveform
output, kept in the run folder and not in the repository.

1. Gain of 1.77 with the real input cells and the real pump
-----------------------------------------------------------

With the reset NOR split into two half stacks and the dn drivers cut back to
the size of the up drivers, benches/pfd.sp at tt gave Kpd = 1.77 and a charge
zero 22 ps late, with the previous pump. The detector was not the main cause:
the lagging pulse kept a constant width within 3 ps, but the pump's steering
pairs broke before they made. The PMOS switch gates crossed near 0.5 V while
nup sat at 1.16 V, so both switches were nearly off, nup rose by 50 mV and
then discharged into vctrl as a 400 uA peak that decayed over about 100 ps.
That extra charge is a larger share of a short pulse, so the slope near zero
phase, where the pulses are short, was too high. The switches now have their
own two-stage drivers in the cp, with ratioed first stages so that each pair
makes before it breaks.

2. Output fall depending on the pulse length
--------------------------------------------

In a probe at tt an output that had been high for 400 ps fell 16 ps later
after the reset than one that had just risen, because its inverter chain and
the transmission gate had not settled when the reset came through the chain.
A wider first inverter cut this to 6 ps. The outputs are now a NOR and a NAND
gated by reset taps (ra, rb) two stages after rst, so they fall on one edge.
The first taps came from a transmission gate, and the output gates kicked that
node by up to 0.2 V (probe, tt), which brought the history back. The taps are
now driven by inverters, and the flip-flop reset was moved two stages later so
that the chains never reach the outputs first.

3. Window gate loading the output chains
----------------------------------------

The OAI22 of the lock window took tu1 and td1, the first nodes of the output
chains, and its Miller load made the rise of each output depend on whether
the other side was active (3 ps in a probe at tt). The window now has its own
inverters (wu, wd), which also feed the reset NAND.

4. Slow cross-coupled switch drivers
------------------------------------

Cross-coupled NOR and NAND pairs were tried as switch drivers, to guarantee
make-before-break whatever the skew between up and upb. Their series stacks
switched the gates in 100 to 140 ps, and Kpd rose to 1.45 and 1.50 (probes at
tt). Two-stage inverter drivers replaced them. Doubling the second stages
raised Kpd to 1.61 (probe, tt), so they stay at 6/3 and 3/1.5 um.

5. Dump node sag
----------------

With one 1 pF plate on the dump node, a 400 ps one-sided pulse pulled vdump
95 mV below vctrl at tt, because the dump buffer supplies only about 60 uA
while the other side's current flows from it. The charge of the 400 ps cycle
was 3 % low, which lowered the linear slope that Kpd is referred to. Four
plates hold vdump within 30 mV.

6. Gain near zero still 6 to 13 % high
--------------------------------------

After entries 1 to 5, benches/pfd.sp gives Kpd = 1.064 at tt, 1.059 at ss,
1.124 at ff, 1.056 at ss, -20 C, 1.71 V and 1.127 at ff, 105 C, 1.71 V,
against 0.95 to 1.05. A probe at tt that drove each side of the pump alone
from the pfd showed that the up and dn charges add with no interaction, and a
cp-only probe with 40 ps source edges showed each side within 2 % of linear
from 160 to 260 ps. What is left comes from the edges that the pfd delivers:
the difference of the two switch windows grows 1.10 times faster than the
phase near zero (probe, tt), from about 2 ps of cross-talk between the rising
chains and 2 ps of pulse-length dependence in the up switch turn-off. Longer
pulses help (lengthening them by 10 ps at tt took Kpd from 1.109 to 1.064),
but the pulses are already 81 ps at ff and 189 ps at ss against 80 to 200 ps,
so the gate-delay spread between corners leaves no room. The detector_gain
rows stand in the pending list.

12 Logic
========

Every figure below comes from the logic bench's testbench around the
real-number plant (model view) on a development parameter set of the
typical corner, which is not committed.

1. Code chosen at the counted level
-----------------------------------

In the chain case, after a locked change to 247 MHz, the loop locked at code 8
with the target 0.352 band from the code's centre, against 0.35. The law is
fitted from counts taken at precharge level 2 (0.508·vdd, 0.914 V), while a
band's centre is at 0.85 V, so rounding the fitted code position shifted every
choice by about 0.13 code towards higher codes. The prediction now moves the
code position by δ = (2 − 1.533)·(u0 + k)·dc/6144 before rounding, using the
measured gain.

2. Fault switch cleared by the plant
------------------------------------

Under Verilator the dead-oscillator case locked at 50.8 us. The bench set the
plant's fault switch at time 0, and the plant's own initial block cleared it
afterwards. The bench now starts its cases 1 ns after the parameters are
loaded.

3. Runs that stop advancing in the plant
----------------------------------------

With the plant of this revision, some runs stop advancing in simulated time.
Under Verilator they end with "Inactive region did not converge", and under
Icarus they never end. In the refchange case this happened at 56.7 us, just
after the reference was moved from 244 to 250 MHz while LOCKED (the move
before the request), and in an earlier chain run at 84.0 us, while the filter
model published a new zero-length segment at its upper rail (vctrl 1.65 V)
on every step. The phases case stops the same way. Both cases need a loop
that reaches a rail of vctrl, which the filter model does not yet leave. This
lies in the plant, not in the logic, and is not mended here. The bench counts
each such run as one failure. The plant was mended later (section 9, rail
crossings closer than the timer's resolution).

4. Code chosen across a band boundary at ss
-------------------------------------------

In the sweep case on the ss set, a cold start at 248 MHz chose code 3 with the
target 0.351 band below the code's centre, against 0.35, where code 4 would
have put it 0.27 band above its own (run logic2, both simulators). The shift
from the counted level to the band centre uses PRESEL_CENTRE_Q8, 1.533 levels,
which holds for the drawn ladder at 1.8 V. The ss set puts 0.85 V at 1.72
levels, because its levels are fractions of 1.71 V while the centre is a fixed
voltage, so the shift is about 0.18 level too large, about 4 MHz or 0.04 band
at code 3. It is not mended here. The centre lies at 1.31, 1.50 and 1.72
levels on the ff, tt and ss sets, so no single constant serves every corner,
and the logic has no measure of vdd. The case stays in as a listed miss.

5. Lock through a cycle slip at ss
----------------------------------

In the timeout case on the ss set, with the pump stuck off, lock was asserted
51.1 us after enable, so neither the time-out to FAIL after a search nor the
return to SEARCH after a wake came (7 failed checks, run logic2, both
simulators). The precharged oscillator ran 10.0 MHz above the target, so the
phase error slid by 10 ps each reference cycle and crossed the whole ±174 ps
lock window of that set in about 35 cycles, which is more than the eight
clean reads (32 cycles) that qualify lock. The detector's latches recorded
every cycle correctly. Any loop that slips by less than about 11 MHz at ss
passes the qualification once, and the tt window of 81 ps passes less than
5.1 MHz. It is not mended here, because a longer qualification lengthens
every relock, whose worst figure on these sets is already 1.096 us. The case
stays in as a listed miss.

13 Model fit and pump trim
==========================

1. Trim constant from the plan's figures
----------------------------------------

The first trim constant was set for Kvco 115 MHz/V and a detector
gain of 1. The model bench at tt on the schematic then gave 6.46 to 7.77 MHz
and 1.97 dB, because the detector's gain near zero was 1.34 in that
revision and code 0 has 148 MHz/V. TRIM_P is now derived from the measured
figures of the tt run of ``make params`` (code 8 at its centre on 4.9 MHz
gives 883200) and set to 891000.

2. Detector gain taken at zero phase
------------------------------------

The detector and pump runs were first placed 20 ps either side of zero
phase. At ss (model bench, schematic, detector of that time) the charge
changed sign only with fb 65 ps early, so the gain was measured away from
where the loop locks. The runs are now placed about the phase of zero
charge, with more runs where the first ones do not bracket it. The same rule
gives the right gain when up and down currents differ, which the planted
pump fault needs.

3. The rows leave almost no room
--------------------------------

On the runs of ``make params`` (model bench, schematic) the trim meets the
bandwidth and peaking rows at every corner with margin only for TRIM_P from
891000 to 891999. Below that range the least bandwidth at ss sits on
4.0005 MHz, from 892000 the greatest at ff is 6.004 MHz, and near 900000 the
ss peaking reaches 1.5 dB at code 13, −0.4 band (vctrl 0.5 V, varactor
1.05 pF, C2 2.5 pF). The gain count is the largest term of the spread: levels 0 and 3 are only 0.33 of vdd apart, so
dc is 49 to 92 LSB at W = 1024 and moves by ±3 LSB, and each point sees two
or three DAC codes. Levels further apart or a count over W = 2048 would halve
it. Neither the pump's ladder nor the count was changed here.

4. DAC floor at the fast corner
-------------------------------

At ff (run of ``make params``, TRIM_P 891000) the gain-count trim asks for
DAC codes below 0 at bank codes 0 and 1 (down to −0.55), because I0 = 9·Iu
is more current than the highest-gain codes need. A base of about 7·Iu would
remove the clamp. The pump was not changed.

5. Start-up transient after power-down
--------------------------------------

The start-up expected from a kicked tank with its bias on (about 7 MHz,
60 ns) is not what a wake sees. Released from power-down together with its
bias cell (model bench startup deck, schematic), code 8 dips and then
settles from −15 MHz with 12.5 ns at tt, +3.3 MHz with 67 ns at ss and
−62 MHz with 19 ns at ff. The parameter file now carries these figures.

6. Model bench time limit
-------------------------

The ``make params`` run at tt measured and fitted in about 20 minutes but
reached the bench's 40-minute limit in the corner cases of the logic, which
took over 20 minutes in Icarus on a shared machine (640 s when it was less
loaded), so it printed no figures. The limit is now 75 minutes, and the
logic runs of the ss and ff sets were stopped once their parameter
files were written. Verilator
would run faster but stopped on the logic bench with a convergence error of
its inactive region.

14 Crossings
============

Oscillator tail in triode at ss, -20 C, 1.71 V
----------------------------------------------

At ss, -20 C, 1.71 V the oscillator fed by the bias cell (69.1 uA) loses its
high codes. In the vco bench (schematic) the tank from about code 8 up still
decays at 13 ns and the law margin is 9.60 % against 10 %, and
crossings/osc_start_margin.sp needs 100 uA of bias at code 16, a start margin
of 0.69 against 2. The thresholds of the pfet_01v8 pair (0.85 V) and the
nfet_01v8_lvt pair (0.65 V) take 1.50 V of the supply, so the tail sits at
0.056 V against a Vdsat of 0.128 V and carries 0.88 mA instead of 1.8 mA
(crossings/osc_headroom.sp, code 16, vctrl 0.4 V). More bias does not help
(1.06 mA at 160 uA). The stack needs headroom. This is open.

Oscillator start margin at ff with res and cap high
---------------------------------------------------

At ff, -20 C, 1.89 V with res and cap high the bias cell gives 68.6 uA, and
the tank at code 16 starts from 40 uA but not 30 uA of ideal bias, a start
margin of 1.72 against 2 (crossings/osc_start_margin.sp, schematic). The
constant-gm current falls with the square of the res_high_po corner. This is
open.

vco bench without the bias cell and divider stage
-------------------------------------------------

After the oscillator decks were fed by their own bias cell and loaded by a
div2_tspc stage, the vco bench's cell list in the configuration still lacked
bias and div2_tspc, and every deck stopped on an unknown subcircuit. Both
cells were added to the list.

vco bench past its time-out
---------------------------

On the shared machine the vco bench at ss, -20 C, 1.71 V was stopped by its
20-minute limit in signoff after four of its six decks. The crossings run
therefore runs benches/vco.py directly on the crossing's header, with no
limit in seconds.

15 Loop bench
=============

Entries 1 to 5 come from runs of the loop bench (``benches/model.py
--loop``) at ss with the 256 MHz reference, schematic view, one ngspice
thread on a shared machine, with the circuits as they stood before the
detector, pump and divider revisions of this round.

1. Marginal div2 edge at the probe's release
--------------------------------------------

At ss with a 256 MHz reference the probe's hold release fell 16 ps before a
div2 edge, which the first TSPC stage missed, and the alignment stopped with
"2 div2 edges between release and fb, expected 1". It took the trigger to be
the only div2 edge between the release and fb. The probe now records div4
as well, the trigger is the last div2 edge before the first div4 edge, and
the second edge after the release is accepted only when the first came
within a quarter of a div2 period of it. The loop's own release stays
midway between two div2 edges. Unit tests cover the normal and the marginal
probe with synthetic waveforms, including a chain delay longer than a div2
period.

2. Probe asked for a node inside the IP that had become a port
--------------------------------------------------------------

After fb was brought out as a port of swathclock, the probe deck still
wrote ``v(xip.fb)``, and ngspice stopped with "no such vector xip.fb" after
the oscillator decks had run. A port is a node of the deck, so fb is now
recorded as ``v(fb)``, and a unit test checks every recorded vector against
the ports of circuits/swathclock.sp.

3. Transistor run past the bench's time limit
---------------------------------------------

The 0.5 us transistor run with the step at 20 ns had not finished after
39 min of CPU when the bench's 45 minute limit stopped it (run ss1), on a
machine loaded to 10 to 13 runnable processes. The same run had taken
1392 s in the first CI run. The run now stops 250 ns plus 33 reference
cycles after a step that comes after 3 reference cycles, about 395 ns in
all, and the bench's limit was raised to 90 minutes.

4. Stop time cut by the deck's six digits
-----------------------------------------

The first run with the shorter stop (run ss2) locked, but the bench then
stopped with "average_power: window outside the data", because the deck
writes the stop time to six significant digits (392.805 ns) while the power
window ended at the unrounded 392.80503 ns. The stop time is now rounded up
to a whole nanosecond, and a unit test checks it.

5. First feedback period after the release
------------------------------------------

In run ss2 the first fb period after the release was 3921.5 ps against
3906.3 ps for the later ones, so the error went from -1.0 ps on the first
reference edge to +13.4 and +14.7 ps on the next two, before the step. The
probe measures the delay of the first fb edge only, and the first edges
through the held TSPC stages are most likely faster than the later ones.
This is not mended. The transistor run and the model both start from the
first edge, and the model comparison begins at the step.

6. Static offset of the revised detector and pump
-------------------------------------------------

With the revised pfd, cp and div2_cml (runs tt3, ss3 and ff3 of the loop
bench, schematic, at each corner's lock reference) the loop locked at every
corner but held -28.5 ps (fb early) at tt, +21.4 ps at ss and +12.2 ps at
ff over its last 32 cycles, so phase_error_ps was 29.53, 23.86 and
13.32 ps and the lock rows were missed at tt and ss. The error was flat
over those cycles, so it is the static phase offset of the detector and
pump, which was -8.8 ps at ss before the revisions (run ss2). It is
left to those cells, and the loop bench is unchanged for it.

7. Revision withdrawn
---------------------

Because the lock row had been met at every corner before, the revised pfd
and cp (commit 75d362b) were returned to their earlier versions, and the
divider, driver and loop-bench changes were kept. The detector in use gives
up and dn pulses of 49 to 146 ps and a gain near zero of 1.84 to 2.31 times
its linear slope on benches/pfd.sp at tt, ss and ff (schematic), so the
detector rows stay open. A revision must balance the pump over vctrl 0.4 to
1.3 V, and the transfer bench must sweep vctrl, before it is tried in the
loop again.

16 Benches and configuration
============================

1. Oscillator decks without their bias cell
-------------------------------------------

When the oscillator decks of sim/oscdeck.py were given a bias cell per
oscillator and a div2_tspc after the CML divider, the vco bench's list of
cells in signoff/swathclock.toml still named only vco, bank, coil, div2_cml
and drv. signoff supplies only the listed cells to a command bench, so every
vco deck stopped with "unknown subckt bias". The slip was found when the
crossings run used the bench, and bias and div2_tspc were added to the list.

2. Lock-window fit on the detector in use
-----------------------------------------

The whole CI run of commit b886e67 (a fresh clone with an empty HOME) was
stopped after about 35 minutes, because the model bench at tt and ff and the
loop bench at tt had ended with "ld_window: every phase gave the same ld".
The model bench probed the lock window at 60 to 180 ps, and with the
detector in use every one of those phases was dirty, so the fit found no
clean phase. Probe runs of the same deck at 0, 20 and 40 ps were clean at
tt, ss and ff, and the window is now probed from 0 ps. The loop bench had
also stopped with the fit, before its transistor run, so a fit that fails
now leaves the transistor run to go on with the trim from frequency alone,
and only model_error_pct is then missing. The CI run was not repeated in
full after these changes.

3. Model step that stopped the loop bench
-----------------------------------------

A run of the loop bench's code at tt on this revision (sim/looprun.run on
the model bench's fitted parameters) finished its transistor run, and the
plant's phase-step harness then stopped with "release before time 0", which
ended the whole run without its lock figures. A failed model step now leaves
only model_error_pct out.

The cause was found in the loop bench of the CI run of commit 132f5c2. The
bench hands the harness numpy scalars, and the plusargs were written with
repr, which numpy gives as "np.float64(14.397...)". Icarus warned "Invalid
real value passed to $value$plusargs" and left ref_start_ns and step_ns at
their initial values, so the release fell before time 0 at tt and ss. The
plusargs are now written from float(); tests/test_hdl.py runs the phase step
from numpy scalars and fails on the old code.

4. The logic fault's clean run in CI
------------------------------------

The CI run on commit a2a880d ended with the faults step failed: "the command
fails without the fault", because make logic-outside stopped at once with
"iverilog failed:" and no message. The make target passes a folder relative
to the project, and the build ran in that folder and wrote its image to the
same relative path inside itself, which did not exist. Builds now resolve
the folder and the sources to absolute paths; tests/test_hdl.py builds in a
relative folder with both simulators. The clean target passes, and the
planted fault fails it with six fail_cause checks (Icarus, tt, ss, ff).

17 Detector gain, second attempt
================================

Every figure below comes from a schematic run. The detector transfer bench
is benches/pfd.sp (ref from refclk, fb from div2_tspc, the pump at code 8
fed by the bias cell, vctrl and vz held at 0.85 V). The offset bench is
benches/blocks/pump_offset.sp (pump at code 6, ibias an ideal 100 uA, vctrl
and vz held). Runs named "probe" are copies of the transfer bench with extra
waveform output and a zero-volt sense source in series with each vctrl
switch of the pump, kept in the run folder and not in the repository. Four
pairings were run: the detector and pump in use, the withdrawn pair
described under detector and pump balance, the withdrawn detector with the
pump in use, and the detector in use with the withdrawn pump.

1. Gain of 1.9 near zero phase with the pair in use
---------------------------------------------------

The transfer bench gave Kpd = 1.923 at tt, 1.840 at ss and 2.313 at ff, and
a shortest pulse of 49.0 ps at ff. A probe at tt with 20 cycles from -400 to
+400 ps (Kpd = 1.72 in its own cycle order) separated the edges. The falling
edges of the flip-flop nodes (yu, yd) follow the input phase with a slope of
1.00, and the reset net rises a common delay after the later of them, so the
reset path itself adds nothing to the width difference. The difference of
the up and dn widths at mid-supply still grows by 1.49 ps per ps of phase
within 20 ps of zero, against 1.05 to 1.15 from 100 to 400 ps.

Nearly all of the excess comes from the falling edges of the outputs. The
delay from the reset edge to the fall of an output grows with the time that
output has been high. For up it is 188 ps as the lagging pulse, 192 ps at
zero and 207 ps when up leads by 400 ps. For dn it is 165 ps as the lagging
pulse at 400 ps, 181 ps at zero and 224 ps when dn leads by 400 ps. The
overlap pulse (115 to 157 ps at mid-supply) is barely longer than the 60 to
70 ps edges of the output chains into the pump switches, so a chain that has
just risen has not settled when the reset reaches it, and its fall comes
early. The short pulses also deliver less charge than their width implies,
so each added ps of width adds more charge than on a long pulse. The up
switch gained 0.50 fC per ps of pulse width at widths of 140 to 180 ps and
0.32 fC per ps beyond 260 ps, and the dn switch 0.38 and 0.32 fC per ps. The
up switch's dead time (width less charge over current) fell from 69 ps at
140 ps of width to 35 ps above 260 ps.

The detector is the main cause. With the withdrawn detector, whose outputs
fall from reset taps on one edge, and the pump in use, the transfer bench
gave Kpd = 1.224 at tt, 1.206 at ss and 1.243 at ff. With the detector in
use and the withdrawn pump it gave 1.995, 1.876 and 2.154.

2. Static offset that follows vctrl
-----------------------------------

The offset bench was run at vctrl 0.4, 0.85 and 1.3 V at tt and ss for each
pairing. The bench prints the net charge per reference cycle at three fb
delays, and the offset is the phase (fb late positive) at which that charge
crosses zero, found by linear interpolation. The delays were 385, 420 and
455 ps, with a second sweep 85 ps earlier or 35 ps later where the zero lay
outside. The runs used a 10 ps step in place of the deck's 2 ps, which moved
the charge by at most 0.47 fC and the offset by 0.2 ps (tt, 0.85 V, pair in
use). The table lists the offsets in ps.

=========  =========  ======  =======  =======  =======
Detector   Pump       Corner  0.4 V    0.85 V   1.3 V
=========  =========  ======  =======  =======  =======
in use     in use     tt      -8.7     +6.5     +9.3
in use     in use     ss      -11.1    +2.9     +14.1
withdrawn  withdrawn  tt      -38.4    +9.3     +31.2
withdrawn  withdrawn  ss      -28.4    +23.7    +63.7
withdrawn  in use     tt      +12.4    +27.2    +33.0
withdrawn  in use     ss      +29.3    +43.6    +70.1
in use     withdrawn  tt      -56.7    -22.5    -12.6
in use     withdrawn  ss      -60.7    -34.2    -14.7
=========  =========  ======  =======  =======  =======

No pairing stays within 5 ps. The pair in use spans 18 ps at tt and 25 ps at
ss, and only its doubled gain near zero keeps the span that small. Measured
as charge at a fixed phase of 3 ps at tt, the charge falls by 9.2 fC from
0.4 to 1.3 V with the pump in use and the detector in use, by 5.1 fC with
the pump in use and the withdrawn detector, and by 18.1 and 21.3 fC with the
withdrawn pump.

The cause is the dump buffer. An operating point of the pump at code 6 with
both switch pairs steered to the dump node gave vdump - vctrl = +52, +3 and
-36 mV at vctrl 0.4, 0.85 and 1.3 V at tt (+40, +2 and -31 mV at ss). At 0.4
V the common node of the sink pair sits 48 mV higher on the dump side than
on the vctrl side, and at 1.3 V the node of the source pair sits 30 mV
lower. Each change-over moves that node, and its charge is taken from or
given to vctrl. The DC mismatch of the up and dn currents is 0.6 % at most
over the same range and adds under 0.3 fC. With the dump node forced to
vctrl by an ideal source (a diagnostic probe, not a design), the withdrawn
pair gave +3.0, +10.4 and +4.2 ps at tt, so the span fell from 70 to 7 ps.
The withdrawn pump most likely suffers more because its make-before-break
steering joins vctrl and the dump node through both switches of a pair
during each change-over, and its four-plate dump capacitor holds vdump at
the buffer's offset.

3. Result
---------

The transfer bench gave the figures below for the four pairings (schematic,
pulses at 90 % of vdd in the zero-phase cycles). The pair in use was run by
the sign-off tool and the other pairings by the same deck on the corner
headers that the tool wrote, which reproduced Kpd = 1.9233 at tt.

=========  =========  =====  =====  =====  ===========  ===========  =========
Detector   Pump       Kpd    Kpd    Kpd    Pulses tt    Pulses ss    Pulses ff
                      tt     ss     ff     (ps)         (ps)         (ps)
=========  =========  =====  =====  =====  ===========  ===========  =========
in use     in use     1.923  1.840  2.313  80.6-107.2   108.3-146.2  49.0-77.5
withdrawn  withdrawn  1.064  1.060  1.127  114.0-130.3  168.5-189.2  80.5-94.0
withdrawn  in use     1.224  1.206  1.243  97.6-107.4   152.4-160.9  65.6-75.2
in use     withdrawn  1.995  1.876  2.154  83.2-134.3   113.2-178.6  49.4-99.2
=========  =========  =====  =====  =====  ===========  ===========  =========

No pairing meets the detector rows and the offset together, and no further
change was tried. The withdrawn pair comes closest on the transfer bench,
but its Kpd is 1.064 at tt, 1.060 at ss and 1.127 at ff, above 1.05, and its
offset spans 70 ps at tt and 92 ps at ss. A pairing that meets both needs
outputs that fall from one reset edge through settled stages into the pump
switch gates (entry 1) and a dump node that tracks vctrl within a few mV
from 0.4 to 1.3 V at every corner (entry 2). The charge steps at 0.4 V (5 to
14 fC against 0.85 V for a 48 mV step at tt) put a steering node at roughly
0.1 to 0.3 pF, so 4 mV of tracking error already moves about 1 fC, which is
about 4 ps at Kpd = 1 and code 6. The detector rows stay in the pending
list. The crossings of the transfer bench, the offset bench at ff and the
whole transistor loop were not run for any pairing.

This is the second recorded attempt at the detector rows (detector_gain,
detector_pulse_min and their crossings) and, through them, at
bandwidth_high and peaking. The first is the revision of sections 11 and
15 (commit 75d362b).

18 Detector and pump, third attempt
==================================

Every figure below comes from a schematic run. The detector transfer bench
is benches/pfd.sp and the offset bench is benches/blocks/pump_offset.sp, both
as described under detector gain, second attempt. The transfer bench was run
as one ngspice deck per corner on the corner headers that the sign-off tool
writes, which reproduced Kpd = 1.0637 at tt for the withdrawn pair. Runs
named "offset copy" are copies of the offset bench with a 10 ps step (as in
the second attempt) and an added measure of vdump - vctrl over the last eight
cycles. Runs named "buffer deck" drive the pump alone at code 6 from an ideal
100 uA ibias with up and dn low, so both switch pairs are steered to the dump
node. Neither kind is kept in the repository. The crossings are ss at -20 C
and 1.71 V, and ff at 105 C and 1.71 V.

1. Dump buffer
--------------

The complementary pair of five-transistor followers in both pumps was
replaced by a two-stage amplifier in unity gain. The first stage is a folded
cascode with an LVT NMOS pair for the upper part of the range and a PMOS pair
for the lower part, both summed into a wide-swing NMOS mirror. The second
stage is a PMOS common source with an NMOS sink. The amplifier is Miller
compensated (2 pF with a 1 kohm res_high_po in series) and drives the four
dump plates of the withdrawn pump. Every current is a multiple of the pump's
own unit (vbp, vbn) and the cascodes take the pump's vbpc and vbnc, so the
buffer has no bias of its own and is off in power-down with the rest of the
pump.

The table lists vdump - vctrl in mV from buffer decks (operating point,
code 6) and, while switching at 250 MHz, the mean over the last eight cycles
in the offset copies with the withdrawn detector (three fb delays each).

=====================  ==========  ==========  ==========
Run                    0.4 V       0.85 V      1.3 V
=====================  ==========  ==========  ==========
Operating point, tt    +0.24       +0.13       +0.13
Operating point, ss    +0.36       +0.21       +0.24
Operating point, ff    +0.30       +0.14       +0.13
Switching, tt          +0.14/+0.33 +0.04/+0.16 +0.09/+0.14
Switching, ss          -0.45/+0.52 +0.13/+0.26 -0.22/+0.31
=====================  ==========  ==========  ==========

The second attempt found +52, +3 and -36 mV at tt with the followers. A
20 mV step of vctrl (buffer deck) overshoots by 1.0 to 2.3 mV at tt, ss and
ff and by up to 3.0 mV at the fast crossing, and comes within 2 mV in 13 to
36 ns. A 100 uA, 400 ps pulse into the dump node (40 fC) moves it by 7 to
10 mV, of which 2.4 to 5.3 mV are left 4 ns later and under 1.9 mV 40 ns
later. The loop gain at tt is 76 to 85 dB with a crossover of 16 to 22 MHz
and a phase margin of 59 to 66 degrees. The same analysis at ss and ff gave
no usable answer (the ac solution jumps between points), so stability there
rests on the step responses, which ring by no more than the tt ones. The
supply current over 0.4 to 1.3 V is 104 to 117 uA at tt, 84 to 94 uA at ss
and 132 to 147 uA at ff (buffer decks), and vdump - vctrl stays between +0.1
and +0.4 mV at every corner over that range. The buffer adds 92 um2 of gate area and
1000 um2 of MIM capacitor, about 1400 um2 in all with wiring (an estimate,
not drawn).

2. Static offset with the new buffer
------------------------------------

The offset copies gave the offsets below (fb late positive), each the zero
of the net charge per cycle, interpolated between the two fb delays that
bracket it. The first three rows have the withdrawn pump's drivers and the
new buffer. The row named "last row" is the detector and pump of the last
row of the table in entry 3.

=========  ======  =======  =======  =======
Detector   Corner  0.4 V    0.85 V   1.3 V
=========  ======  =======  =======  =======
withdrawn  tt      +2.6     +10.6    +4.3
withdrawn  ss      +12.3    +24.3    +13.3
in use     tt      -27.1    -21.9    -23.5
last row   tt      -7.3     -7.6     -11.6
=========  ======  =======  =======  =======

With the buffer the offset of the withdrawn detector moves by 8 ps at tt and
12 ps at ss over 0.4 to 1.3 V, against 70 and 92 ps with the followers, and
that of the detector in use by 5 ps at tt, so the dump node is no longer the
cause of the spread. What is left is a common part of +10 to +24 ps at mid
range with the withdrawn detector, which the buffer does not touch and which
depends on the pulse width (entry 3). The dn pulse delivers more
charge than the up pulse at zero phase although it is 14 to 21 ps shorter
at the detector outputs.

3. Gain near zero phase
-----------------------

With the withdrawn detector and the new pump the transfer bench gave the
figures in the first row of the table below. The large-phase slope matches
the pump current (387.5 uA against 387 uA at code 8, ff), so the excess is
near zero. The shortest pulses are the cause: at ff they are 80 ps, and a
lagging pulse that short ends before its switch has settled, so each added
ps of width adds more than one ps of charge. Lengthening every pulse by
27 ps at ff (0.30 um channels in the first stage after rst and in the
flip-flop reset) gave Kpd = 1.045 there, but would take the ss pulses past
200 ps. The second stages of the pump's switch drivers were then swept at
ff: 1.5 times their width gave Kpd = 1.341, 0.7 times 1.069 and 0.5 times
1.109, so 0.7 was kept. With both changes, and 0.21 um channels after rst,
the result is in the last row.

==========================  =====  =====  =====  ===========  ===========  ===========
Detector and pump           Kpd    Kpd    Kpd    Pulses tt    Pulses ss    Pulses ff
                            tt     ss     ff     (ps)         (ps)         (ps)
==========================  =====  =====  =====  ===========  ===========  ===========
withdrawn, new buffer       1.051  1.041  1.112  114.0-130.3  168.5-189.2  80.5-94.0
as above, drivers 0.7       1.052  1.037  1.069  113.5-130.3  168.2-189.1  80.1-94.0
0.21 um after rst, 0.7      1.037  1.026  1.055  126.0-142.9  179.7-200.5  90.9-104.7
==========================  =====  =====  =====  ===========  ===========  ===========

The tt figure of the last row comes from a run before the junction areas of
the eight resized driver devices were brought in line with their widths.
The ss and ff figures are from the final netlists (the earlier areas gave
1.029 and 1.058). The transfer bench's own offset at 0.85 V (bias cell, code
8) went from +9.8, +23.0 and +14.0 ps (first row) to -8.9, +1.5 and +1.6 ps
(last row), so the longer overlap also moves the common part of the offset.

4. Result
---------

The last row misses Kpd at ff (1.055 against 1.05) and the longest pulse at
ss (200.5 against 200 ps). Because the ss pulses sit at the 200 ps limit
while the ff pulses are still too short for the pump to settle, pulse width
alone cannot meet both rows. The pulse width scales with gate delay, about
2.1 times longer at ss than at ff, while the rows leave 1.7 times between
the shortest ff pulse that settles (about 105 ps) and 200 ps less the
difference of 21 ps between up and dn at ss. A design that meets both needs
a pump whose switches settle within about 80 ps at ff, or up and dn pulses
of equal width at ss. The offset bench was not run with the last row's
detector at ss, nor at ff for any pairing, nor with the detector in use at
ss. At tt the last row's offset lies at -7.3 to -11.6 ps, outside 5 ps, and
the detector in use lies at -22 to -27 ps. The crossings of the transfer
bench were not run, because the corners did not pass. The whole transistor
loop was not run.

This is the third recorded attempt at the detector rows (detector_gain,
detector_pulse_min, detector_pulse_max and their crossings) and, through
them, at bandwidth_high and peaking.

19 Relock above 1 us from the divider model's start state
=========================================================

Every figure below comes from the model view. The runs use the logic
bench's testbench (benches/logic/tb_logic.sv) in its corner group
(``+case=corner``, seed 1) around the real-number plant and the logic, on
the committed parameter sets of tt, ss and ff, built as the model bench
builds it. Run relock1 is Icarus 13 on the tree as committed, at tt. Run
relock2 is Verilator 5.046 on the same tree at tt, ss and ff, with display
lines added to a copy of the testbench that trace every relock (state,
hold, pre, codes, vctrl, vz, oscillator frequency and the phase error at
the detector), and its figures equal those of relock1 at tt. Run relock3 is
relock2 with the change to the logic of entry 4, at tt. Run relock4 is
relock2 with the change to the plant of entry 5, and run relock5 is the same
tree under Icarus at the three corners. The model bench itself (fresh fit)
and the transistor loop were not run.

1. Relock above 1 us from the feedback chain's start state
-----------------------------------------------------------

The worst relock of the corner group was 1.123 us at tt (chain case, wake
from standby into 244 MHz), 1.000 us at ss (phases case) and 1.025 us at ff
(chain case, the same wake), against the 1 us of the specification's relock
row. The parts of the worst wake at tt and at ff are given in the following
table (relock2). The pull-in runs from the release of hold and pre to the
last dirty read, and the qualification from there to lock.

==========================================  ===========  ===========
Part                                        tt           ff
==========================================  ===========  ===========
standby pin to WAKE (2 synchroniser flops)  57 ns        57 ns
WAKE to release (WAKE_CYCLES = 10)          180 ns       180 ns
pin to release, in logic cycles             14.5         14.5
oscillator start after pd_vco falls         73 ns        48 ns
precharge within 1 mV before the release    66 ns        98 ns
first phase error after the release         +3741 ps     +3384 ps
vctrl at the pump's upper limit             120 ns       145 ns
error through zero, after the release       172 ns       184 ns
largest undershoot                          −323 ps      −246 ps
pull-in                                     693 ns       594 ns
qualification (LOCK_CYCLES = 8)             193 ns       193 ns
total                                       1.123 us     1.025 us
==========================================  ===========  ===========

The logic's own share is the 14.5 cycles to the release and the 11.75
cycles of the qualification, about 430 ns. The precharge and the oscillator
start both end inside WAKE, and the start transient of the oscillator has
decayed by the release. The pull-in alone exceeds the architecture's
allocation (acquisition 450 ns, architecture section 6), because the loop
starts from a phase error of nearly one reference period. In relock2 every
relock above 0.85 us began with a first error of +2.6 to +3.7 ns, and every
relock that began below +1 ns locked in 0.45 to 0.78 us.

2. Cause
--------

hold stays high through STANDBY and WAKE. The plant's divider clears its
bits 1 to 3 (the three held TSPC stages) only on a rising edge of hold,
and loads its start state when the chain is powered up. On a wake the held
stages therefore come up in bits 1 to 3 of the start state and keep them
under hold, so the first fb edge after the release comes 1 to 16 oscillator
edges later instead of on the next rising CML edge. The detector is powered
in WAKE, and its up flip-flop has been set by a reference edge before the
release, which costs only the first-edge delay for a chain that starts on the
next CML edge. It pairs that edge with the first fb edge and reads fb late by
up to one reference period (3.74 ns at tt). The pump holds vctrl at its
upper limit, the error crosses zero and undershoots, and the error takes
another 260 to 330 ns to fall from 100 ps into the lock window while vz, pulled 0.26 V (tt) and 0.29 V (ff) above its lock value,
returns through R and C1.

The chain as drawn cannot start this way. Only div2_cml has a power-down,
the TSPC stages stay on the supply, and while hold is high their first-stage
and state nodes are pulled high with out low, even with the clock stopped
(Dividers, section 3). The plant's notes give the same rule (Real-number
models, section 1). A cold start powers the chain up with hold low, so the
sweep and trim cases are not affected.

The relock time depends on bits 0 to 3 of the start state. In the corner
group the chain case inherits state 61 from the sweep's random draws, which
gives the worst figure. The logic bench runs each case in its own process,
draws other states and gives 0.6 to 1.0 us for the same cases.

3. Parts that were not changed
------------------------------

LOCK_CYCLES and CLOSE_BLANK were left as they are. Eight clean reads
already let a loop that slips slowly through the lock window qualify lock
at ss (Logic, note 5), and the two blank reads cover the registered
outputs. WAKE_CYCLES was left at 10, because the oscillator starts 110 ns
after pd_vco falls on the ss set and the relock has enough margin once the
chain starts as drawn (entry 5).

4. Detector held in reset until the release (not kept)
------------------------------------------------------

pd_pfd was made to follow the pump (high until CLOSE), so that no
reference edge is stored before the release. In relock3 the worst relock at
tt rose to 1.504 us (refchange case), and the worst figure of every case
lay between 1.240 and 1.504 us. The release edge itself is then missed, the first fb edge comes
0.7 ns after it, and the detector reads fb early by the rest of the
reference period (−2.8 to −3.3 ns). The chain as drawn would give the same
error, so the change was withdrawn.

5. Held stages cleared at power-up (tried in the plant)
-------------------------------------------------------

The divider model now clears bits 1 to 3 when it is powered up with hold
high. The worst relocks in relock5 (Icarus) are given in the following
table, beside relock1 and relock2. The coldstart figures did not change,
and neither did the two failed checks of the ss set (sweep at 248 MHz,
band position −0.351, and chain after the locked change to 256 MHz, band
position −0.381), which fail in relock2 as well.

==========  ======================  ======================
Case        before (tt, ss, ff)     after (tt, ss, ff)
==========  ======================  ======================
chain       1.123, 0.728, 1.025     0.582, 0.598, 0.536
refchange   0.720, 0.784, 0.766     0.720, 0.784, 0.766
drift       0.568, 0.584, 0.776     0.568, 0.584, 0.776
phases      0.872, 1.000, 1.000     0.552, 0.584, 0.520
worst       1.123, 1.000, 1.025     0.720, 0.784, 0.776
==========  ======================  ======================

The first phase error after a release is now +0.39 to +1.04 ns over the
three corners (fb late by the chain's first-edge delay), and the worst wake at tt (chain, 244 MHz) takes
238 ns to the release, 156 ns of pull-in and 189 ns of qualification. The
worst figures now come from cases without a power-up. In the refchange case
the stable write is given 2.0 us after the request, while the prediction
that the request starts takes about 2.2 us, so WAKE waits about 215 ns for
the codes (448 ns from the write to the release at tt and ss). At ff the
drift case, after a 20 °C step in standby, releases at level 2 (0.996 V)
with the lock point at 0.815 V, and the pull-in takes 360 ns.

A unit test (tests/test_hdl.py, divider powered up under hold) checks that
start states 0, 14 and 62 give the same fb edges when the chain is powered
up under hold, and that start state 1 moves them by one oscillator period.
It fails on the plant as committed.

The whole logic bench with this plant (run relock6, benches/logic.py,
Icarus only, committed sets, two simulator processes on one core) failed one
check, the sweep at 248 MHz on the ss set (band position −0.351), which
fails without the change too. The reset test found no unknown output. Its
relock figures were 0.552 to 0.720 us at tt, 0.552 to 0.784 us at ss and
0.520 to 0.808 us at ff (drift case), and its coldstart figures those of the
committed tree's runs. It took 1399 s of CPU. Verilator was not run on the
changed plant beyond the corner group of relock4.

The change was kept. With it, the model bench's own logic cases
(benches/model.py, its logic_figures function, Icarus, on the parameter
sets of this revision, which are the model bench's fits) gave relock_us
0.720 at tt, 0.784 at ss and 0.776 at ff, coldstart_us 52.07, 52.12 and
55.37, and the same two failed checks at ss, and the whole logic bench under
both simulators failed the same 2 checks as before (the ss sweep, one under
each simulator). The loop bench's plant step gave the same model_error_pct
on the transistor trajectories of the CI run of commit 132f5c2 as without
the change. The model bench itself (signoff sim, model bench, tt, ss and ff,
schematic fits) then printed relock 0.72, 0.784 and 0.776 us, met at every
corner, with every other row as in that CI run. These are runs outside CI;
the whole CI run of commit b298dbb, which the README records, was made
before the change.

20 Band position at ss and the refit
====================================

Every figure below comes from the model view: the logic bench's testbench
(benches/logic/tb_logic.sv) under Icarus 13, in its corner group
(``+case=corner``, seed 1) and its sweep case, on the parameter sets of tt,
ss and ff then committed (fits on the first-loop detector), with display lines added to a copy of the testbench
that print the band position of every lock and the anchor registers. The
whole logic bench was then run on the final tree under both simulators.

1. Target 0.351 band from the centre in the ss sweep
----------------------------------------------------

On the ss set the sweep at 248 MHz locked on code 3 with the target 0.351
band below its centre, against 0.35, where code 4 would have placed it
0.262 band above. The band is centred on a fixed 0.85 V, while the logic's
centre is a number of precharge levels, which follow vdd. With
PRESEL_CENTRE_Q8 = 393 (0.85 V at 1.8 V) the logic's centre lies 0.035 V
low at 1.71 V, which moves its view of the position by 0.039 band. A unit
step is also larger at ss, 0.613 of a band against 0.538 at tt and 0.476 at
ff, so the nearest code can be 0.307 band off at ss before any error. The
centre was moved to 427 (1.668 levels), which balances the worst position
of the two supply ends on the step sizes.

2. Locked change 0.381 band from the centre
-------------------------------------------

In the corner group on the ss set, the chain case's locked change from 244
to 256 MHz chose code 1 with the target 0.381 band from its centre, where
code 2 was 0.231 band away. The centre move of entry 1 did not change it.
The anchor registers gave C0/Cu = 29.75 against 28.13 in the set, 5.8 %
high. The refit took C0/Cu from one step between adjacent codes counted at
W = 256, about 15 LSB, so one LSB of slip at each end in opposite
directions moves it by about 13 %, and the prediction carries the error
times (f_cal/f)² − 1, 9 % across the range, into the code: 0.15 code here. The pair is now counted again at
W = 1024 before the refit. On the law mirror of the search
(model/banklaw.py) the worst error of the fitted Cu/C0 over slip patterns
fell from 19 % to 4.7 %.

3. Result
---------

The table gives the band position range of every lock in the corner group
(128 locks a set).

================================  ===============  ===============  ===============
Logic                             tt               ss               ff
================================  ===============  ===============  ===============
centre 393, refit at W = 256      −0.254, +0.280   −0.381, +0.274   −0.249, +0.293
centre 427, refit at W = 256      −0.231, +0.321   −0.381, +0.316   −0.151, +0.337
centre 427, refit at W = 1024     −0.232, +0.321   −0.315, +0.287   −0.153, +0.326
================================  ===============  ===============  ===============

The whole logic bench then failed no check under either simulator (Logic,
section 10). The cold start grows by about 33 us, to 86 to 103 us, against
the stretch row's 10 us. With the detector and pump of section 21, the
model bench's own fits and the logic bench on the sets made from them
failed no check either (section 21, entry 6, and Logic, section 10).

21 Detector and pump, fourth attempt
====================================

Every figure below comes from a schematic run. The transfer bench
(benches/pfd.sp) and the offset bench (benches/blocks/pump_offset.sp) are
those described under detector gain, second attempt. The final figures of
the transfer bench come from the sign-off tool, one run per corner (tt, ss
and ff), each of which also ran the rows of the two crossings at that
corner's process. Runs named "probe" are copies of the transfer bench with
added measures of the ref, fb, yu, yd, tu2 and td2 edges and of each output's
width, run on the corner headers of the third attempt. They reproduced
Kpd = 1.0550 at ff, 1.0256 at ss and 1.0339 at tt for the candidate of the
third attempt. Runs named "offset copy" are copies of the offset bench with
a 10 ps step, as in the second attempt. Neither kind is kept in the
repository.

1. Up wider than dn at zero phase
---------------------------------

With the candidate the up pulse was 13.8 ps wider than dn at ff, 16.8 ps at
tt and 20.8 ps at ss (probe), and the longest pulse at ss was 200.5 ps. Both
outputs fell on the same reset edge within 0.6 ps. The difference came from
the rising edges, and those from the inputs. At ff ref rose in 22 ps (20 to
80 %) from refclk and fb in 52 ps from div2_tspc. With equal evaluate stacks
the slow fb edge made yd fall 13.0 ps after yu at ff and 16.5 ps at tt, and
the output chains after yu and yd differ by under 2 ps. The evaluate stack
on yd (the transistors gated by fb and xd) was widened. At 1.5 um it
overshot, with dn wider than up by 2.5 ps at ff, 6.5 ps at tt and 15.2 ps at
ss (probe), so it was set to 1.35 um.

2. Charge zero moved with the wider dn
--------------------------------------

The pump needs up wider than dn for equal charge. With the 1.5 um stack and
the pump unchanged, the transfer bench's own charge zero moved from -8.7,
+1.5 and +1.6 ps to +15.0, +36.9 and +17.7 ps at tt, ss and ff (probe, fb
late positive). The vctrl PMOS switch has its source near vctrl and its body
on vdd, so it conducts only late in the fall of its gate. The NMOS of its
second driver stage (the pull-down that turns the switch on) was widened from
2.1 to 3.2 um, which brought the zero back by 10 to 16 ps. At 4.2 um it moved
another 7.5 ps at tt but raised Kpd there from 1.020 to 1.028, so 3.2 um was
kept.

3. Longer reset stage
---------------------

Channels of 0.23 um in place of 0.21 um in the first stage after rst and in
the flip-flop reset lengthened the pulses by only 2.4 ps at tt, left Kpd at
1.040 and moved the charge zero by -7 ps (probe), so they were not kept.

4. Lock window at ss with equal input edges
-------------------------------------------

pfd_lock drives ref and fb with equal 40 ps edges, so there the wider dn
stack makes yd fall about 10 ps early. At ss an error of +200 ps (fb late)
now reads clean (ld at most 83 mV) and the window-read case, which uses
+200 ps, gives 7 uV in place of 1.71 V, while -200 ps still reads dirty (ld
at least 1.55 V). The candidate read both signs dirty there (1.54 and
1.55 V). The dirty threshold at ss therefore lies just below 200 ps, and the
change moved one side of it past 200 ps. At tt and ff pfd_lock gives what
is intended (clean within 2 mV at 0 and 50 ps, dirty above 1.52 V at 200 ps,
window read and both clears correct). At the slow crossing +200 ps also
reads clean, where the candidate already read it dirty in some windows only
(ld from -0.03 to 1.76 V), and -200 ps reads dirty (ld at least 1.68 V). At
the fast crossing both signs read dirty (ld at least 1.36 V) and the window
read gives 1.71 V. With the real fb edge the window is more symmetric than
before, but the threshold at ss is far above the architecture's 100 ps and
is not mended here.

cp_switching at tt (equal 150 ps pulses, code 6) gave a net charge of
+2.35 fC a cycle and 3.79 mV of ripple, against -0.56 fC and 3.31 mV for the
candidate's pump. The added charge is the intended effect of the wider
pull-down, and the ripple grows by 0.5 mV.

5. Result
---------

The sign-off runs gave the figures below. Every detector row is met at tt, ss
and ff and at both crossings, with Kpd 1.007 to 1.046 and pulses of 94.2 to
191.6 ps. The offset column is the transfer bench's own charge zero (code 8,
bias cell).

======================  ======  ===============  ===========
Corner                  Kpd     Pulses (ps)      Offset (ps)
======================  ======  ===============  ===========
tt                      1.034   129.2-132.7      -0.2
ss                      1.011   181.5-191.6      +13.0
ff                      1.027   94.2-95.2        +5.3
ss, -20 C, 1.71 V       1.046   167.2-169.0      -41.6
ff, 105 C, 1.71 V       1.007   121.9-125.6      +10.8
======================  ======  ===============  ===========

The same runs also gave the crossing settings at other processes, which no
row asks for: Kpd 1.013 at tt, -20 C, 1.71 V (offset -30.2 ps), 1.021 at tt,
105 C, 1.71 V, and 1.057 at ff, -20 C, 1.71 V (offset -17.9 ps). At ss and ff
the cold, low supply settings give the highest gain, and every cold, low
supply setting gives a large negative charge zero.
The candidate gave Kpd = 1.053 and a zero of -51.5 ps at the slow crossing,
and 1.061 and -25.2 ps at ff, -20 C, 1.71 V (probe), so the change improves
both there.

The offset copies gave the charge zeros below (code 6, ideal 100 uA ibias,
fb late positive), interpolated between the two fb delays that bracket each.

======  =======  =======  =======
Corner  0.4 V    0.85 V   1.3 V
======  =======  =======  =======
tt      +0.5     +0.9     -2.8
ss      +11.9    +13.9    +5.7
======  =======  =======  =======

The third attempt's candidate gave -7.3, -7.6 and -11.6 ps at tt. The
charge zero now lies within 3 ps of zero at tt and 6 to 14 ps late at ss.
One offset copy at ff and 0.85 V gave +6.4 ps.

The offset bench was not run at ff at 0.4 and 1.3 V or at either crossing,
and cp_switching was run only at tt. The whole transistor loop was not run,
so the effect of the cold charge zero on the lock rows is not known.

This is the fourth recorded attempt at the detector rows (detector_gain,
detector_pulse_min, detector_pulse_max and their crossings).

6. In the design
----------------

The detector and pump of this attempt, with the lock-window mend of section
22, are now in use. The model bench (signoff sim through ``make params``,
schematic, one run a corner) then gave the least bandwidth 4.281, 4.060 and
4.039 MHz, the greatest 5.396, 5.087 and 5.668 MHz and the peaking 1.047,
1.431 and 1.260 dB at tt, ss and ff, inside every row, against 7.4 to
12.2 MHz and up to 3.9 dB with the first-loop detector. Its relock was
0.917, 0.960 and 0.904 us, and its logic cases failed no check. The loop
bench at tt (outside CI, schematic, run on this attempt's detector before
the lock-window mend, which leaves the up and dn path as it is) locked with
phase_error_ps 14.61 and a final error of −13.4 ps, and drew 24.58 mW. The
loop bench at ss and ff was left to the whole CI run.

22 Lock window of the fourth detector
=====================================

Every figure below comes from a schematic run. The lock bench
(benches/blocks/pfd_lock.sp) was run at the tt, ss and ff headers that the
sign-off tool writes, and at the two crossings, with phases of 0, 20, 60,
100, 140, 180 and 200 ps of either sign in place of its own 0, 50 and
200 ps. Runs named "window probe" are copies of the lock bench that hold
ldclr low, start latch A clean and run 10 ns, and record whether latch A
is set and the lowest level of its qab node. They step the phase by 5 to
40 ps and are not kept in the repository. The transfer figures come from
the sign-off tool, one run per corner.

1. Threshold near 200 ps at ss
------------------------------

With the fourth detector the window probe put the dirty threshold between
140 and 180 ps (fb late) and between 100 and 140 ps (ref late) at tt, above
200 ps and between 140 and 160 ps at ss, and between 100 and 140 ps and
between 60 and 100 ps at ff. At ss and +100 ps w0 peaked at 0.85 V, and at
-100 ps it rose and fell about 105 ps after its inputs crossed mid-supply.
w0 drove the threshold delay and the gates of both latches (4.6 um) from
two 1.68 um PMOS or two 0.42 um NMOS in series. Its slope set the window,
so tying the latch inputs straight to w0, with no threshold delay, left
every probed phase at ss and ff reading as before. With w0 buffered, a
latch at ss still needed about 100 ps of overlap of the buffered w0 and wd2
to flip, with 0.84 um set stacks and minimum threshold delay inverters.

2. Window wider for ref late
----------------------------

The lock bench drives ref and fb with equal 40 ps edges. There the wider
evaluate stack on yd makes yd fall 53 ps after fb against 69 ps from ref to
yu at ss, so a window that opens on one flip-flop node and closes on the
other is about 32 ps longer for ref late than for fb late. With w0
buffered it also rose 16 ps slower when yu opened the window (92 against
76 ps at ss). The thresholds of the two signs differed by about 40 ps at
every corner.

3. Fix
------

w0 now drives only a buffer (wb1, wb), and wb drives the threshold delay
and the latches. The threshold delay inverters were doubled to 0.84/1.68 um
and the latch set stacks widened from 0.84 to 1.26 um. xm76, the PMOS gated
by wu in the pull-up that opens the window for ref late, went from
1.68/0.15 um to 1.12/0.22 um, which weakens it by about half at nearly the
same gate area, so the load on wu hardly moves. Before the threshold
delay and the set stacks were widened, 1.00/0.25 um overshot (about 165 ps
for ref late against 160 ps for fb late at ss). With them, 1.26/0.20 um
left about 25 ps between the signs at ss. The up and dn pulse path,
the reset path and the pump are unchanged.

4. Result
---------

The window probe gave the thresholds below (ps, the last clean and the
first dirty phase).

======  ==================  ==================
Corner  fb late             ref late
======  ==================  ==================
tt      100-105             95-100
ss      130-135             115-120
ff      70-80               75-80
======  ==================  ==================

The lock bench agrees. At ss and at the slow crossing it reads clean at
every phase up to 100 ps of either sign and dirty from 140 ps. At tt it reads clean up to +100 ps and dirty from -100 ps, and at
ff dirty from 100 ps of either sign. At the fast crossing -100 ps reads
dirty and +100 ps dirty in some windows only (ld from -0.01 to 1.75 V).
The window read gives the full supply and both clears give under 0.2 mV
at every corner and crossing. The lowest level of a dirty ld is 1.49 V at
ss, 1.44 V at ff and 1.30 V at the fast crossing, against 1.55, 1.52 and
1.36 V before. At ss the clean ld is still 0.15 V at the start of the
measured span (36.0 ns), which is the end of the clear of the dirty
power-up state at 35.5 ns, against 0.08 V before.

The sign-off runs of the transfer bench gave the figures below. Every
detector row is met. Against the fourth attempt the pulses are 0.4 to
1.1 ps shorter and the gain moves by -0.006 at tt, -0.004 at ss and
+0.001 at the slow crossing. The likely cause is the smaller overlap
capacitance of xm76 on wu, which feeds the reset NAND. The charge zero
moves by under 0.2 ps.

======================  ======  ===============  ===========
Corner                  Kpd     Pulses (ps)      Offset (ps)
======================  ======  ===============  ===========
tt                      1.028   128.5-132.1      -0.2
ss                      1.007   180.3-190.5      +13.1
ff                      1.027   93.8-94.8        +5.4
ss, -20 C, 1.71 V       1.048   166.2-167.9      -41.5
ff, 105 C, 1.71 V       1.007   121.5-125.2      +10.8
======================  ======  ===============  ===========

The gain at the slow crossing is 1.048 against a limit of 1.05, with
0.002 of margin in place of 0.004.

The window is symmetric on the lock bench, where ref and fb have equal
edges. With the real fb edge from div2_tspc, for which the yd stack was
widened, the threshold for ref late is expected to lie up to about 20 ps
above the one for fb late. This estimate comes from the 16 ps skew and was
not run. The model bench, the offset bench and the whole transistor loop
were not run with this change, so the fitted ld_window_s at each corner is
not known.

23 Agreement of the plant with the transistor loop
==================================================

1. Seen
-------

On the loop bench of the last whole CI run (benches/model.py with the loop
option, tt, ss and ff, schematic view) the plant repeated the 100 ps
reference step from the transistor run's presets and gave model_error_pct
65.2, 44.9 and 19.2. The plant settled at +36.3, +23.4 and +11.0 ps while
the transistors settled at −10.6, −7.4 and −0.2 ps. At tt the plant
overshot to +83 ps where the transistors reached +20 ps, and it was still
drifting down at the end of the run.

2. Causes
---------

The plant was rerun in Icarus on each loop folder of that run, with the
folder's presets and step timing and with parameters refitted from its
measurements.json. With the new terms of section 3 set to zero the reruns
give exactly the CI figures (65.18, 44.91, 19.22), so the refit and the
reruns stand for the bench.

The main cause was the plant's oscillator. It followed the exact bank law
with code 0's tuning curve scaled by the cube law, while the measured
centres of code 8 lie 0.18 % to 0.22 % above the law and its gain 5 %
above the cube law. At the preset code and vctrl the plant ran below the
target by the amounts in the following table, while the transistor
oscillator was placed on the target by the bench. The plant then had to
move vz through the slow tail of the filter's zero (R·C1 about 480 ns),
which added a long positive phase error to the step response.

==========================  ========  ========  ========
Plant at the preset (MHz)   tt        ss        ff
==========================  ========  ========  ========
bank law                    −7.9      −5.0      −1.6
law and measured departure  −0.9      −1.0      +3.5
==========================  ========  ========  ========

The detector offset has the right sign. Both the plant and the
detector-and-pump decks count fb late as positive, and the plant settles at
+pfd_offset_s, where the measured charge is zero. The measurement is taken at
pump code 8 and vctrl 0.85 V, however, and the zero moves with both. Runs of
the same kpd deck at the loop's pump code and preset vctrl (schematic, one
run each at two or three phases) gave the zeros in the following table.
Near the zero the charge rises by 2.0 to 2.2 times the pump current per
second of phase, but at tt the slope falls to 1.4 times between −64 and
−34 ps and 1.1 times between −94 and −64 ps. The plant keeps pfd_gain out to
one reset width (158 ps at tt), so a 100 ps error draws about 1.5 times
the transistors' charge from it.

================================  ========  ========  ========
Zero of charge (ps, fb late +)    tt        ss        ff
================================  ========  ========  ========
code 8, 0.85 V (model bench)      +5.97     +0.29     +3.74
loop code, 0.85 V                 +8.2      not run   not run
loop code and preset vctrl        −0.85     +1.0      +4.35
transistor loop, settled          −10.6     −7.4      −0.2
================================  ========  ========  ========

The loop codes are 3 (tt), 4 (ss) and 4 (ff), at 0.5725, 1.0306 and
0.9718 V. The whole loop settles a further 9.7, 8.4 and 4.6 ps early
against the detector and pump alone, and no deck of this work found where
that comes from.

The transistor oscillator also runs slow at the start of the loop run. Over
two fb periods, against the chosen code's measured curve moved onto the
settled frequency, it runs 6.2 MHz (tt), 6.2 MHz (ss) and 4.6 MHz (ff)
below the target at the release and reaches +0.35 to +0.5 MHz only after
about 170 ns. The step falls at 14 ns, inside this transient, and the warm
plant does not have it. At ff it is the largest term.

3. Measured departure from the law (tried, not kept)
----------------------------------------------------

A parameter set was made to carry the measured departure from the law, as
polynomials in code that vanish at code 0: the centre (osc_dev_c1,
osc_dev_c2), the gain over the cube-law scale (osc_k1_c1, osc_k1_c2) and
the curvature (osc_k2_c1, osc_k2_c2). The fit took them from the
parabolas of codes 8 and 16, so the plant's oscillator met the
measured curve at every measured code and vctrl. The oscillator model and
the logic bench's frequency check used them, and the logic kept the exact
law. The stuck-line case of the logic bench took its reference from
that check's frequency of the flat pair instead of the bare law, because
the law no longer put the target on the pair. The parameter sets were
refitted from the CI run's model bench measurements.

4. Result
---------

Plant reruns on the CI run's transistor trajectories (loop bench data,
schematic view, plant in Icarus) gave the figures in the following table.

=====================================  ========  ========  ========
Figure                                 tt        ss        ff
=====================================  ========  ========  ========
model_error_pct, bank law              65.2      44.9      19.2
model_error_pct, measured departure    26.1      17.4      26.2
plant settled (ps), bank law           +36.3     +23.4     +11.0
plant settled (ps), measured departure +12.4     +7.4      −0.8
transistors settled (ps)               −10.6     −7.4      −0.2
=====================================  ========  ========  ========

The row still fails at tt and ff. At tt the largest difference is now the
static offset at the end of the run (plant +11 ps, transistors −13.6 ps at
220 ns). At ff it lies in the first cycles after the step, where the plant
runs 3.5 MHz fast and the transistors about 4 MHz slow. The ff figure of the
bank law passed because the law's error there happened to offset the
transistors' slow start. As diagnostics only, the plant with the offsets of
the loop's code and vctrl gave 19.1 (tt), 18.1 (ss) and 26.0 (ff), and
with the high-gain region of the detector cut to ±45 ps it gave 25.7, 18.1
and 43.1. Neither change was kept. The first needs kpd runs at more than
one vctrl in the model bench, and the second made ff worse.

The logic bench (benches/logic.py, Icarus and Verilator, the three
refitted sets) no longer fails the ss sweep at 248 MHz, which failed before
with band position −0.351. It fails two other checks at ff, each under both
simulators, so 4 checks in all (relock_worst_us 0.880, coldstart_worst_us
64.12, no unknown output). Before the stuck-line stimulus was changed, that
case failed 5 checks at ff as well, under each simulator. In the trim case the pump code of bank code 8 is 3 against an
ideal 2.09 and a tolerance of 0.79. The trim model gives codes 2 and 3 for
this point over the window phases and slips, because the check allows 2 LSB
of the gain count where the count can move by 3. In the timeout case,
with the pump held off, the second search locks. There code 10 at
precharge level 0 and code 11 at level 2 now lie 0.5 and 0.9 MHz from the
4.000 GHz target, against 4.9 and 6.4 MHz on the bank law, so the phase
stays inside the lock window long enough to count as lock without any pump
current. Both are properties of the logic and its bench that the more exact
plant shows, and neither was changed here.

Not run: the transistor loop, the model bench and the sign-off tool. Every
figure above comes from the CI run's stored measurements and trajectories,
apart from the kpd runs named in section 2.

The change was not brought into the design. It moves model_agreement from
failing at tt and ss to failing at tt and ff, and it makes the logic bench
fail four checks at ff that pass today, while the largest remaining terms
(the detector's gain of about 2 near zero, which the detector of the fourth
attempt removes, and the transistor oscillator's slow start after the
release) lie outside the oscillator model. It is to be taken up again with
the detector of the fourth attempt in the loop, with the loop bench's step
moved past the oscillator's settling or the plant started with it. This is
the first recorded attempt at the model_agreement row.

With the detector and pump of section 21 in the loop, the loop bench at tt
(outside CI, schematic) gave model_error_pct 98.3, with the plant settling
at +68.0 ps and the transistors at −13.4 ps, because the lower detector gain
makes the plant's removal of the law's 7.9 MHz error slower still. The plant
with the measured departure of entry 3, rerun on that run's own
measurements and trajectory, gave 28.7 and settled at +13.4 ps, so a static
difference of about 27 ps is left, against a fitted charge zero of −0.5 ps
at code 8 and 0.85 V.

The CI run of commit d04c799, with the plant as it stands, gave
model_error_pct 98.5, 79.1 and 32.1 at tt, ss and ff, with the plant
settling at +68.2, +64.7 and +27.5 ps and the transistors at −13.4, −0.5 and
+1.6 ps (loop bench, schematic).

24 Agreement of the plant, second attempt
=========================================

1. Seen
-------

After the detector and pump of section 21 came into use, the loop bench of
the CI run of commit d04c799 gave model_error_pct 98.5, 79.1 and 32.1 at tt,
ss and ff (schematic). Two things still lay before the step: the transistor
oscillator's slow start after the release, and the plant's oscillator
running several MHz off the target at the preset (section 23).

2. Cause of the slow start
--------------------------

The loop deck preset the varactor bias ladder and gate nodes to their
settled means, but started the oscillator with a kick of ±50 mV about
0.9 V, while the oscillating tank's mean lies near 1.05 V. In the first
nanoseconds tp and tn rose together by about 0.15 V and carried the eight
varactor gates up by about 0.1 V through their coupling capacitors, which
undid the presets and restarted the ladder's settling (time constant about
60 ns). Runs of the tt loop folder's settle deck at code 6 and vctrl
0.5740 V (schematic, tt, ngspice with the settings the sign-off tool writes,
outside CI) gave the following frequencies.

==========================================  =============  ==============
Settle deck at code 6, tt                   first 2 ns     later
==========================================  =============  ==============
no presets, kick about 0.9 V (as in CI)     3.9886 GHz     4.0002 at 240 ns
presets, kick about 0.9 V (the loop deck)   3.9921 GHz     3.9997 at 150 ns
presets, kick about the settled 1.0487 V    4.0002 GHz     4.0004 from 30 ns
==========================================  =============  ==============

Over the fb edges of the CI run's tt loop, the transistor oscillator ran
6.3 MHz below its settled curve at the release and came within 0.5 MHz only
after about 170 ns, so the step at 14 ns fell inside this transient.

The same decks run without those settings (without ngbehavior=hsa) settle
at another amplitude (0.95 V against 0.76 V per side) and 2.4 MHz lower, so
every deck of this section was run with them.

3. Cause of the plant's offset at the preset
--------------------------------------------

The bench moves the transistor run's vctrl onto the settled curve of its own
oscillator, and then preset the plant at that same vctrl. The plant's
oscillator follows the exact bank law and its gain, which at the preset
code and vctrl runs 7.9, 5.0 and 1.6 MHz below the target (tt, ss, ff).
The plant then spent the first few hundred ns removing that error through
the slow tail of the filter's zero, and the comparison measured the model's
static accuracy (about 0.2 % at a preset) more than its loop response.

4. Fix
------

- sim/loopdeck.py: settled_levels also returns the tank's mean common mode
  over the settle deck's last 30 ns, and the probe and loop decks set the
  kick about it (tank_cm). The bench prints it as tank_cm_v.
- sim/looprun.py and model/fit.py: the plant is preset at the vctrl where
  its own oscillator meets the target (fit.plant_vctrl), with the same bank
  and pump codes, reference, step and step time, so that both loops are on
  the target before the step. The plant's static error is printed as
  model_preset_offset_mhz (its frequency at the transistor run's vctrl less
  the target) with model_preset_vctrl_v.

The measured departure from the law (section 23) was tried again with the
plant preset on its own curve, and was not kept. Plant reruns on the CI
run's tt, ss and ff data gave 37.1, 23.0 and 16.2 % with it against 37.6,
23.6 and 17.3 % without it, so it adds little once the plant is on the
target. In the model bench at tt (make params in a copy, schematic, outside
CI) it made the logic's relock 1.184 µs against 1 µs in the reference-change
case: after a move first to 1000 with the loop out of lock, the predicted
code 7 at precharge level 3 put the plant 11 MHz below the target, where the
bare law gives code 6 at level 0 and 0.752 µs. The departure polynomial is
fitted to codes 8 and 16 alone; at ff it put the plant 3.5 MHz fast at code
4 where the bare law put it 1.6 MHz slow (section 23), so it is not known to
be nearer the transistors at every code. The relock figure on a more exact
oscillator model is an open question for the model, and it stands here as a
finding: the row's margin at tt depends on how closely the oscillator
follows the law between the counted codes.

5. Result
---------

Loop bench at tt, ss and ff with the settled start (signoff sim, schematic,
copies of the project side by side, outside CI), and plant reruns on those
runs' trajectories and fits with the plant preset on its own curve (Icarus,
the bench's own functions):

=========================================  ========  ========  ========
Figure                                     tt        ss        ff
=========================================  ========  ========  ========
lock phase_error_ps (was 14.59/3.90/3.14)  4.39      7.30      9.02
transistors settled (ps)                   −1.8      +2.0      +6.5
plant settled (ps)                         +5.9      +20.8     +15.0
model_error_pct                            22.9      22.5      18.7
model_preset_offset_mhz                    −7.90     −5.02     −1.63
transistor loop CPU (s)                    2670      2578      2695
=========================================  ========  ========  ========

The transistor loop now starts within about 1 MHz of its settled curve, and
its run takes about 17 % less CPU than the CI run's (3210 s at tt).

The row is still missed at tt and ss. What is left lies in the first
100 ns: the plant recovers about 1.4 times faster than the transistors
(at tt −68 against −81 ps 38 ns after the step, −30 against −52 ps at
70 ns) and overshoots further (+13.4 against +3.7 ps at tt, +29.8 against
+16.4 ps at ss), and at ss and ff it settles near its fitted detector offset
(+13.4 and +6.2 ps) where the transistors settle at +2.0 and +6.5 ps. As
diagnostics only, the plant with 0.5 pF more on vctrl gave 20.2, 20.9 and
16.4 %, and with the pump current 0.7 times 15.2 % at tt; neither is a
measured figure, and neither was kept. Two causes of a slower transistor
response were then looked for at tt and not found (schematic, outside CI):
the pump's own capacitance on vctrl, from an AC run of the pump with its
pulses off and its bias from the bias cell, is 0.08 to 0.09 pF at 0.57,
0.85 and 1.03 V, against 2.2 pF of C2 and varactor; and the varactor's
capacitance at the loop's 0.5725 V, from the model bench's own varactor
deck, is 0.898 pF, where the model interpolates 0.903 pF. Still open are
the loop gain seen in the run (fb periods against vctrl over the run give
102.5 MHz/V, where the plant's law gives 113 MHz/V at code 6), the
detector and pump's charge for errors near 100 ps with the pump driving the
filter, and the detector's offset at the loop's own pump code and vctrl.

Plant reruns on the same trajectories, as diagnostics only (none kept),
show which term weighs most at each corner:

=======================================  ========  ========  ========
Plant rerun                              tt        ss        ff
=======================================  ========  ========  ========
as fitted                                22.9      22.5      18.7
detector offset set to 0                 23.4      10.6      13.5
oscillator gain 0.9 times                17.0      23.1      13.2
detector gain 0.9                        15.5      23.1      14.0
=======================================  ========  ========  ========

At ss the fitted offset (+13.4 ps, from the charge zero at pump code 8 and
vctrl 0.85 V) is most of the difference, while the loop there runs at pump
code 4 and 1.03 V and settles at +2.0 ps; at tt the plant's loop gain is
about 10 % high.

The model bench's detector-and-pump deck run at the loop's own pump code 4
and vctrl 1.0306 V at ss (three phases, schematic, outside CI) puts the zero
of charge at +10.47 ps, so the pump code and vctrl move it by only about
3 ps, and about 8.5 ps of the transistor loop's offset at ss is not in that
deck. The pump's own DC current into vctrl with its pulses off is 0.24 nA at
ss (0.006 nA at tt, −0.0003 nA at ff), far too small to need a standing
offset. What the deck does not share with the loop is its fb edge (a TSPC
stage clocked by an ideal inverter, against the divider chain), its
250 MHz reference (256 MHz in the ss loop) and the oscillator's ripple on
vctrl; these are what a third attempt would compare, with the 10 % of loop
gain at tt.

The fb load was compared first. In the IP fb carries a 5 fF wire estimate
and the logic's 5 fF port load of the loop deck, while the detector deck
loaded it with the 5 fF wire estimate alone, and the loop's fb edge took
133 to 137 ps from 10 % to 90 % at ss against 106 to 111 ps in the deck.
The same deck with fb loaded by 10 fF (schematic, outside CI) moved the
zero of charge as in the following table.

=======================================  ========  ========  ========
Zero of charge (ps, fb late +)           tt        ss        ff
=======================================  ========  ========  ========
code 8, 0.85 V, fb 5 fF (the fit)        −0.5      +13.4     +6.2
code 8, 0.85 V, fb 10 fF                 −6.45     +5.90     +1.87
loop code and vctrl, fb 5 fF             +1.92     +10.47    +5.60
loop code and vctrl, fb 10 fF            −3.91     +2.91     +1.28
transistor loop, last 32 cycles          −1.8      +2.0      +6.5
=======================================  ========  ========  ========

The transistor loops were still moving at the end of their runs (at tt from
+3.7 ps at 210 ns to −4.3 ps at 390 ns, at ff from +10.1 to +4.5 ps), so
their last-window means are not their static offsets. Plant reruns on the
same trajectories with pfd_offset_s set to the 10 fF zeros at code 8 gave
17.5, 15.7 and 15.0 %, and with the 10 fF zeros at the loop's code and
vctrl 19.7, 13.1 and 14.5 % (diagnostics only, not kept). A detector deck
that loads fb as the IP does would be the third attempt. It changes the
model bench's fit at every corner. make params in a copy with that deck
(schematic, outside CI, not brought into the design) fitted pfd_offset_s at
−6.44, +5.88 and +1.87 ps, but also moved the fitted lock window from 82, 95
and 73 ps to 94, 110 and 54 ps, and the model bench's worst relock to 0.885,
1.088 and 1.016 µs at tt, ss and ff against 1 µs (bandwidth and peaking
moved by less than 0.01). The lock window at ff narrows with the slower fb
edge, so the window and the relock have to be looked at again with fb
loaded as in the IP before the deck can change.

The CI run of commit 1d7ff73 gave the same figures: lock 4.39, 7.30 and
9.02 ps, model_error_pct 22.9, 22.5 and 18.7 at tt, ss and ff (loop bench,
schematic), with the transistor runs taking 2270, 2141 and 2292 s of CPU.

This is the second recorded attempt at the model_agreement row.

25 Agreement of the plant, third attempt
========================================

1. Seen
-------

The CI run of commit 1d7ff73 gave model_error_pct 22.9, 22.5 and 18.7 at
tt, ss and ff (loop bench, schematic). Section 24 left two leads: the
detector deck loaded fb with its 5 fF wire estimate alone, where the IP
adds the logic's 5 fF port, and the plant took its detector figures from
pump code 8 and vctrl 0.85 V, where the loop runs at pump codes 3 and 4
and vctrl 0.57 to 1.03 V.

2. Change
---------

- The detector decks of the model and loop benches and the detector
  transfer bench (benches/pfd.sp) load fb with the logic's 5 fF port as
  well as the tap stage and the 5 fF wire estimate, as in the IP.
- The loop bench no longer repeats the model bench's measurement and fit
  at code 8 and 0.85 V before its transistor run. It measures the blocks
  for its plant beside the transistor run, with the detector and pump at
  the loop's own pump code and preset vctrl ("Loop deck and loop bench",
  section 3).

3. Relock with fb loaded as in the IP
-------------------------------------

With the first change alone, the model bench at ss and ff (signoff sim,
schematic, outside CI) gave a worst relock of 1.088 and 1.016 µs against
1 µs, from a fitted lock window of 110 and 54 ps (95 and 73 ps before).
The logic's cases were rerun one by one in Icarus on those fits, with a
copy of the logic bench that prints every relock (not kept). At ss the
worst was the reference change made with the loop out of lock (move_first,
code 3, pump code 5), and at ff the 20 °C drift in standby (code 10,
1.048 µs in that copy). Both lose one lock qualification of 8 logic
cycles, 128 ns, to a dirty cycle while the loop rings into lock. Reruns of
the same ss case with one parameter changed back gave 0.912 µs with the
charge zero back at +13.4 ps, 1.152 µs with the window back at 95 ps and
1.056 µs with the reset width back, and with wider windows 0.944 µs at
130 ps and 0.896 µs at 150 ps. At ff the drift case gave 0.952 µs at 75 ps
and 0.888 µs at 95 ps. The timeout case (pump held off) still timed out
without lock at 150 ps (ss) and 95 ps (ff), so those windows do not let a
slipping loop qualify.

The window at ff was far below the 100 ps of the plan, so the detector's
window delay was lengthened. Four minimum inverters in place of two gave
the last clean and first dirty phases 114-134, 150-170 and 94-104 ps at
tt, ss and ff on the lock-window deck with fb loaded as in the IP (from
54-64 ps at ff with two). With those windows fitted, the model bench's
worst relock was 0.759, 0.880 and 0.856 µs (make params, schematic, outside
CI), but the logic bench on those sets failed 4 checks, all in the timeout
case at ss under both simulators: with the pump held off the loop
qualified lock inside a 162 ps window, so the wake did not time out to
SEARCH. The pair of delay inverters was kept with 0.21 um channels
instead, which gave 94-104, 135-140 and 84-89 ps, and the detector
transfer bench with fb loaded as in the IP still met every detector row
("PFD and reference buffer", section 4.4).

4. Result
---------

With both changes the model bench at tt, ss and ff (make params, schematic,
outside CI) gave a worst relock of 0.822, 0.928 and 0.904 µs and fitted
windows of 99, 135 and 89 ps, with bandwidth and peaking within 0.001 of
their earlier figures, and the logic bench on those sets failed no check.

The loop bench was run at tt, ss and ff (signoff sim, schematic, outside
CI) with the four-stage window delay, whose up and dn path is the same, and
with the plant's oscillator fitted from three vctrl points. It gave
model_error_pct 18.4 at tt and 15.0 at ff. At ss the plant's detector fit
stopped with two runs within 25 ps of the charge zero, because the five
first runs bracketed the zero at the loop's pump code and vctrl but the
refinement ran only without a bracket. The refinement now also runs while
fewer than three runs lie within 25 ps of the zero (a unit test covers
both). The plant was then refitted on each run's corner with the loop
bench's own functions and the sign-off tool's ngspice settings, with five
vctrl points as kept, and rerun on the same transistor trajectories:

=========================================  ========  ========  ========
Figure                                     tt        ss        ff
=========================================  ========  ========  ========
model_error_pct (was 22.9/22.5/18.7)       19.5      12.4      14.9
plant's charge zero at the loop point (ps) −4.0      +2.9      +1.3
transistors settled (ps)                   +0.4      +5.7      +7.7
plant settled (ps)                         +5.1      +12.3     +12.7
model_preset_offset_mhz                    −7.90     −5.02     −1.63
lock phase_error_ps                        4.52      14.65     10.68
=========================================  ========  ========  ========

The transistor runs of that table stop 208 ns plus 33 cycles after the
step, so their last 32 cycles start earlier in the ringing than before,
which raised the lock figure at ss from 7.30 to 14.65 ps. The plant still
recovers faster than the transistors in the first 100 ns at tt, where the
largest difference lies (−69 against −56 ps twelve cycles after the step, −47 against −29 ps at eighteen).

The whole CI run of commit 07baeb5 (fresh clone, schematic) gave
model_error_pct 19.51 and 12.41 at tt and ss, lock 4.52 and 14.65 ps, and a
model bench relock of 0.822, 0.928 and 0.904 µs with no failed logic case.
Its loop bench at ff gave 14.86 and a lock of 10.68 ps; the run ended with exit 0 in 5269 s.

This is the third recorded attempt at the model_agreement row.
