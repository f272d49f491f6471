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
