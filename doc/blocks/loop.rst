Loop deck and loop bench
========================

1. Views
--------

Every block of swathclock has a behavioural view in model/behav/<cell>.sp
with the same subcircuit name and ports as its transistor cell, so any one
can be swapped for the other. Digital outputs swing from vss to vdd with
about 40 ps edges (10 % to 90 %) from an internal RC and leave through
200 to 300 ohm. Inputs carry a few fF. Blocks fed by the bias present a
7 kohm diode load on ibias. Each view draws its budgeted supply current
from vdd, so the loop's power figure has a meaning before any swap. The
parameters are nominal values from the plan, fitted to nothing yet, and
stand as ``.param`` lines at the top of each file with the cell's prefix.

The following table lists the views.

========== ==========================================================================
cell       model
========== ==========================================================================
refclk     comparator at vdd/2 into the output RC
pfd        two master-slave flip-flops with D high, 147 ps reset ramp that latches
           until every state is cleared, lock window of 100 ps with a sticky ld
           cleared on either ldclr edge
cp         (165 uA + code x 18.33 uA) x I(ibias)/100 uA, switched by up/upb and
           dn/dnb, soft compliance 0.15 V from either rail, precharge of vctrl
           and vz to 0.55 + 0.2 x presel V through 2 kohm, off in power-down
lpf        12 kohm, 40 pF, 1.3 pF
osc        phase integrator, f = 4.5 GHz/sqrt(1 + 0.0379 k) + 110 MHz/V x
           (f_k/4 GHz)^3 x (vctrl - 0.85), tp and tn = 0.9 +- 0.6 sin, 20 ohm
           out, 0.6 pF on vctrl
div2_cml   master-slave toggle on the sign of inp - inn, output held low in
           power-down
div2_tspc  master-slave toggle on clk rising edges, hold clears it with out low
bias       four 100 uA outputs from vdd with 0.15 V compliance
drv        8 mA tail steered by tanh((tp - tn)/0.1 V) into 50 ohm loads
========== ==========================================================================

2. Loop deck
------------

sim/loopdeck.py writes the closed-loop deck. The IP instance xip runs on
its own supply vdd, and every code line is driven by a kit
sky130_fd_sc_hd__buf_2 on the separate bench supply vbench. The port
orders of the buffer and of swathclock are read from the kit file and
from circuits/swathclock.sp when the deck is written. A port of
swathclock is a node of the deck (fb, with its 5 fF load), so it is
recorded by its own name and never as a node inside xip.

The functions are the following.

==================  ============================================================
function            returns
==================  ============================================================
``loop_deck``       deck text: reference from ref_start_ns on, edges at or after
                    step_ns step_ps late, hold released at release_ns, vctrl, vz
                    and further nodes preset by ``.ic``, wrdata of v(xip.ref),
                    v(fb), i(vdd), v(xip.vctrl)
``probe_deck``      7 ns deck with one reference edge and a late release, wrdata
                    of hold, div2, div4, fb and ref
``align``           (ref_start_ns, release_ns) that put the first fb edge on the
                    first ref edge at the PFD
``settle_deck``     240 ns deck of the oscillator with its loads in the IP, the
                    bias cell and the filter on vctrl
``settled_levels``  settled frequency, its drift over the last 30 ns and the
                    mean of every ladder and varactor gate node
``measure_loop``    phase_error_ps (worst of the last 32 reference cycles) and
                    power_mw (last 100 ns)
``header_vdd``      corner supply
``cpu_seconds``     analysis time printed by ``rusage``
==================  ============================================================

3. Loop bench
-------------

The loop bench (``benches/model.py --loop``, sign-off bench ``loop``)
runs at the reference of each corner's lock rows, 250 MHz at tt, 256 MHz
at ss and 244 MHz at ff, the hardest end of the range for each. The bench
``loop_mid`` runs the same script with ``--reference 250 --code 11`` at ff
alone. At the middle of the range the logic's band search, which counts at
precharge level 2 (about 1.0 V at ff), takes code 11 and the loop locks it
near vctrl 1.09 V, where the former varactor's local gain ran 15 % above the
trim's counted secant, and where the law's nearest code at 0.85 V would be
code 10 (the exact law through codes 0 and 16 of the loop_mid run puts 4 GHz
at code 10.39 at 0.85 V and 10.73 at level 2, 0.996 V). ``--reference`` takes MHz and
refuses a value outside 244 to 256 MHz or off the register's 0.25 MHz step,
and ``--code`` takes the bank code in place of the law's nearest one. The script runs
sim/looprun.py, which sets the presets, starts the transistor loop and,
while that runs, measures the blocks for its plant at the loop's own
operating point and fits the plant's parameters from them. Every step is a
schematic run on the corner's header, and the steps are the following.

==== =========================================== ==============================================
step run                                         result
==== =========================================== ==============================================
1    oscillator decks (sim/oscdeck.py) at codes  bank code from the exact bank law, gain of the
     0 and 16, vctrl 0.85 and 1.05 V, and the    code by the cube law; precharge levels
     precharge deck beside them
2    the chosen code at vctrl 0.4, 0.85, 1.3 V   tuning curve, vctrl where it meets 16 f_ref
3    settle_deck at that vctrl                   ladder and gate presets, vctrl moved by the
                                                 curve's local gain onto the settled frequency
4    the chosen code at the precharge voltages   the two level frequencies, pump code from
     of gain levels 0 and 3                      their counts (below)
5    probe_deck and align()                      reference start and hold release
6    loop_deck                                   phase_error_ps, power_mw, the trajectory
6a   beside step 6, the model bench's block      the plant's parameter file
     decks that a warm step reads, with the
     detector and pump at the loop's pump code
     and preset vctrl
7    the plant in Icarus on the same step        model_error_pct
==== =========================================== ==============================================

The plant's measurements (step 6a) are those of the model bench
(Model fit and loop figures, section 2) that a warm phase step reads: the
tuning law, the varactor, the pump, the detector near zero, the filter and
the dividers' delays. The detector and pump runs are made at the loop's pump
code and preset vctrl, where the loop locks, instead of at code 8 and
0.85 V. The start-up, drift, lock-window and bias-start decks do not run,
and the parameter file holds zero for their six names (the file's first
line lists them). With those six names set to zero, the plant's step on the
loop bench's transistor trajectory of the CI run of commit 07baeb5 at tt gave
a byte-identical trajectory (plant rerun outside CI, Icarus), and a whole
loop bench at tt then gave the same lock, power and model_error_pct figures
as that CI run (4.5211 ps, 24.58 mW, 19.51 %, signoff sim outside CI,
schematic). That run took 1929 s of CPU beside two other benches, where the
CI run's loop bench at tt took 4653 s on a fully loaded machine, so the two
figures show the direction of the saving rather than its size. The
oscillator is fitted from
the model bench's eleven vctrl points, so that the plant's oscillator and
the model's bandwidth at the loop's point are the model bench's. The decks run in
up to three ngspice processes beside the transistor run, so the
bench's wall time is that of steps 1 to 6 and 7, and the loop bench no
longer repeats the model bench's whole measurement before its transistor
run. The bench prints bench_cpu_s (every ngspice and Icarus process it ran)
and bench_wall_s, and loop_cpu_s is the transistor run's own user time from
wait4.

The varactor bias ladder of the vco settles with a time constant of about
60 ns, and the swing on the varactors moves it, so a code's frequency drifts
by up to 7 MHz after start-up (swathclock design failures, section 7,
entry 8).
The 13 ns oscillator decks do not see that drift. The settle deck runs the
chosen code for 240 ns, and the loop deck presets vb2 to vb4 and the eight
varactor gate nodes to their means over the last 30 ns. Because the settled
frequency differs from the short decks', vctrl is then moved by the tuning
curve's gain at that point, so vctrl, vz and the ladder all start where the
loop will hold them.

The presets held only if the tank starts about its own common mode. The
kick that starts the oscillator was set about 0.9 V, while the oscillating
tank's mean is near 1.05 V at tt, so in the first nanoseconds tp and tn
rose by about 0.15 V together and carried the varactor gates up by about
0.1 V through their coupling capacitors. That undid the presets, and the
oscillator again ran about 6 MHz slow at the release and came within
0.5 MHz only after about 170 ns, while the step falls at 14 ns. The settle
deck now also gives the tank's mean common mode over its last 30 ns, and
the probe and loop decks set the kick about it. Two runs of the tt CI run's
settle deck at code 6 with the presets (schematic, tt, outside CI) show the
difference: with the kick about 0.9 V the code ran 3.992 GHz over its first
2 ns and 3.9997 GHz only at 150 ns; with the kick about the settled 1.0487 V
it ran 4.0002 to 4.0010 GHz from the first 2 ns and held 4.0004 GHz from
30 ns on. (Both runs used the ngspice settings that the sign-off tool gives every
simulation, ngbehavior=hsa among them. Without them the same deck settles
at another amplitude, 0.95 V against 0.76 V, and 2.4 MHz lower.)

The pump code is the trim that the logic computes. The chosen code is run
in two more settle decks with vctrl at precharge levels 0 and 3, the
measured fractions of vdd from the precharge deck, and read over their last
30 ns, as the logic counts the settled oscillator 16 us after each
precharge. The 13 ns oscillator decks read the tank before its tail has
settled and can move the count difference by several LSB. Each frequency is
counted over 1024 logic cycles with zero window phase and no slip, and the
count difference gives the code through model/trim.py. The bench prints the
two voltages and frequencies (level0_vctrl_v, level3_vctrl_v, f_level0_mhz,
f_level3_mhz) and the unrounded code as pump_code_real.

4. Alignment
------------

The CML divider runs free while the TSPC stages are held, so where the first
fb edge falls depends on the oscillator's phase at the release. The probe
deck holds the reference low, releases hold 1 ns after the earliest start
and gives one reference edge 1.5 ns later. align() reads the free-running
div2 edges, the hold buffer delay, the refclk delay and the chain delay
from div2 to fb.

The chain delay is measured from the div2 edge that the first TSPC stage
actually took, which is the last div2 rising edge before the first div4
rising edge. A div2 edge that comes just after the release can be missed by
the first stage, so the second edge after the release is accepted as the
trigger when the first came within a quarter of a div2 period of the
release. align() refuses a probe in which a later edge was missed, in which
the first stage took more than half a div2 period, or in which hold, div2,
div4, fb or ref is missing.

The loop deck's first reference edge is then placed one chain delay after a
free-running div2 edge at or after 4 ns, and hold is released midway
between that edge and the one before it, a quarter of the oscillator
period from either, so the first stage never sees a marginal edge.

5. Run length
-------------

The step comes midway between the third and fourth reference edges, so the
fourth edge and every later one are 100 ps late, and the transistor run and
the model delay the same edge. With the settled start, the error comes
within 20 ps of its final value about 60 ns after the step at every corner.
The run stops 208 ns plus 33 reference cycles after the step, about 340 ns,
rounded up to a whole nanosecond, so the last 32 cycles, over which
phase_error_ps is taken, all lie at least 208 ns after it. It stopped
250 ns plus 33 cycles after the step before, which took about 12 % more
CPU. The step time follows the aligned reference start (start plus 2.5
reference periods). The following table gives the times of runs tt3, ss3
and ff3 (section 7), which ran with the longer stop.

======== ============= ========= =========
corner   reference     step      stop
======== ============= ========= =========
tt       250 MHz       14.40 ns  397 ns
ss       256 MHz       13.70 ns  393 ns
ff       244 MHz       14.64 ns  400 ns
======== ============= ========= =========

6. Agreement with the model
---------------------------

After the transistor run the bench runs the plant's phase-step testbench
(benches/logic/tb_step.sv through sim/hdl.py, Icarus) with the parameters
fitted beside the transistor run and the same bank code, pump code, reference,
step size and step time. The plant starts warm, without its start-up
frequency offset, because the transistor run starts from the settled ladder
and tank. Its vctrl and vz are preset where its own oscillator meets the
target (fit.plant_vctrl), as the transistor run's vctrl is placed on the
settled curve of its own oscillator, so that both loops are on the target
frequency before the step and the comparison is of the two responses to the
step. The plant's oscillator follows the exact bank law and its gain, which
puts it a few MHz off the transistors at the same vctrl; the bench prints
that difference as model_preset_offset_mhz (the plant's frequency at the
transistor run's vctrl less the target) and the plant's vctrl as
model_preset_vctrl_v, so the model's static error stays in view. Both runs start with the first fb edge on the first
reference edge, and the static phase offset of the detector and pump then
builds up in each (the plant carries it as pfd_offset_s). The bench prints
the mean error of the last 32 cycles of both as final_error_ps and
model_final_error_ps.

model_error_pct (``trajectory_error_pct`` in sim/measure.py) takes the
error t_fb − t_ref at every reference edge of each run from its step on,
pairs the k-th edge of one with the k-th of the other,
and gives the largest difference as a share of the step. Each trajectory
must hold one edge per reference period from its step on, with the first
within three quarters of a period after the step, and the model must cover
every cycle of the transistor run. Otherwise the measurement fails.

7. Results
----------

The runs of the loop bench below are schematic runs with junction areas and
estimated wire loads, one ngspice thread each, started with ``signoff sim``
from copies of the project on a machine shared with other runs (8 to 13
runnable processes), so their CPU times are high. Runs ss1 and ss2 used the
circuits as they stood before the detector, pump and divider revisions of
this round, and runs tt3, ss3 and ff3 used the revised circuits, side by
side. No run measured the blocks, fitted the model or ran the plant, so the
pump code is the trim from frequency alone of model/presets.py and no run
printed model_error_pct.

Run ss1 had the step at 20 ns and the stop at 0.5 us. Its probe passed the
alignment at ss with the 256 MHz reference, but the transistor run had not
finished after 39 min of CPU when the bench's 45 minute limit stopped it.
Run ss2 had the run length of section 5. Its first div2 edge came 229 ps
after the probe's release, the first stage took it after 102 ps, and the
chain delay was 353 ps. The settle deck gave 4094.15 MHz at vctrl 1.0175 V
with 17 kHz of drift over its last 30 ns, so vctrl was preset 15.7 mV
higher, at 1.0332 V, and the loop ended at 1.031 V. The error stood at
+14.7 ps before the step (swathclock design failures, Loop bench, entry 5),
went to -82.7 ps on the first late edge, crossed zero at about 75 ns,
overshot to +14.6 ps at about 107 ns, swung back to -14.5 ps at about
205 ns and settled near -9 ps. The bench then stopped on the power window
(same section, entry 4), and its figures were taken from its data with the
bench's own functions.

In runs tt3, ss3 and ff3 every corner locked after the step and held a
constant error over its last 32 cycles (within 1.2 ps at tt and 0.2 ps at
ss), but at tt and ss that error is the static offset of the revised
detector and pump, -28.5 ps (fb early) at tt and +21.4 ps at ss, against
-8.8 ps at ss in run ss2. The lock rows are therefore missed at tt and ss
by the offset and not by settling. The error is within 20 ps of its final
value about 60 ns after the step at every corner.

The following table gives the runs. Final error is the mean over the last
32 cycles (final_error_ps), and CPU is the transistor run alone.

====== ====== ========= ==== ==== ========= ============== ======== ======== =========
run    corner reference code pump vctrl (V) phase_error_ps final    power_mw loop CPU
                                                           error ps          (s)
====== ====== ========= ==== ==== ========= ============== ======== ======== =========
ss2    ss     256 MHz   2    5    1.0332    10.26          -8.8     21.11    2265
tt3    tt     250 MHz   6    6    0.5725    29.53          -28.5    24.62    2915
ss3    ss     256 MHz   2    5    1.0306    23.86          +21.4    20.11    2724
ff3    ff     244 MHz   13   7    0.9718    13.32          +12.2    31.17    2948
====== ====== ========= ==== ==== ========= ============== ======== ======== =========

The whole bench took 3351, 3139 and 3401 s of CPU at tt, ss and ff in runs
tt3, ss3 and ff3, of which the settle decks took 217, 214 and 229 s and the
probes 155, 121 and 143 s. Each transistor run took more than the 30
minutes of CPU beyond which the specification's two-run substitute applies.

The plant was run afterwards on the steps of runs tt3, ss3 and ff3 with the
same presets and the committed parameter sets generated at the end of this
round, not with a fit made by the loop bench. It gave 108, 64 and 20.3 %
of the step as the largest difference, and settled at +60, +68 and +26 ps
against -28.5, +21.4 and +12.2 ps. At the transistors' vctrl presets those
parameter sets place the chosen codes 7.9, 5.0 and 1.6 MHz below the
target, so the plant must move vz through the slow tail of the loop's zero.
These figures only show where the model stands and are not the row's.

The loop bench of the CI run of commit b298dbb ran the circuits in use
(the first-loop detector and pump with the revised divider and driver) at
every corner, with the pump code from the logic's trim on the model bench's
own fit. Every corner locked, with the results in the following table
(schematic). The plant on the same presets and step gave 65.2, 44.9 and
19.2 % of the step as the largest difference, and settled at +36.3, +23.4
and +11.0 ps where the transistors settled at -10.6, -7.4 and -0.2 ps, so
the model_agreement row is missed at tt and ss. The CI run of commit
132f5c2 gave the same transistor figures, but its plant step stopped
before it began (swathclock design failures, Benches and configuration,
entry 3).

====== ========= ==== ==== ========= ============== ======== ======== =========
corner reference code pump vctrl (V) phase_error_ps final    power_mw loop CPU
                                                    error ps          (s)
====== ========= ==== ==== ========= ============== ======== ======== =========
tt     250 MHz   6    3    0.5725    12.23          -10.6    24.31    2416
ss     256 MHz   2    4    1.0306    8.83           -7.4     19.88    2353
ff     244 MHz   13   4    0.9718    0.82           -0.2     30.82    2428
====== ========= ==== ==== ========= ============== ======== ======== =========

The loop bench of the CI run of commit d04c799 ran the detector and pump of
the fourth attempt with the lock-window mend (swathclock design failures,
sections 21 and 22), with the same presets. Every corner locked with the
results in the following table (schematic). The plant on the same presets
and step gave 98.5, 79.1 and 32.1 % of the step as the largest difference,
and settled at +68.2, +64.7 and +27.5 ps, so the model_agreement row is
missed at every corner (same section 23).

====== ========= ==== ==== ========= ============== ======== ======== =========
corner reference code pump vctrl (V) phase_error_ps final    power_mw loop CPU
                                                    error ps          (s)
====== ========= ==== ==== ========= ============== ======== ======== =========
tt     250 MHz   6    3    0.5725    14.59          -13.4    24.58    3210
ss     256 MHz   2    4    1.0306    3.90           -0.5     20.06    3104
ff     244 MHz   13   4    0.9718    3.14           +1.6     31.01    3502
====== ========= ==== ==== ========= ============== ======== ======== =========

The loop bench of the CI run of commit 1d7ff73 started the oscillator about
its settled tank common mode and preset the plant on its own curve (sections
3 and 6; swathclock design failures, section 24), with the same presets.
Every corner locked with the results in the following table (schematic).
The plant gave 22.9, 22.5 and 18.7 % of the step as the largest difference,
with its preset vctrl at 0.6421, 1.0747 and 0.9882 V (its oscillator 7.90,
5.02 and 1.63 MHz below the target at the transistors' vctrl), and settled
at +7.1, +21.7 and +16.9 ps, so the model_agreement row is missed at tt and
ss.

====== ========= ==== ==== ========= ============== ======== ======== =========
corner reference code pump vctrl (V) phase_error_ps final    power_mw loop CPU
                                                    error ps          (s)
====== ========= ==== ==== ========= ============== ======== ======== =========
tt     250 MHz   6    3    0.5725    4.39           -1.8     24.58    2270
ss     256 MHz   2    4    1.0306    7.30           +2.0     20.06    2141
ff     244 MHz   13   4    0.9718    9.02           +6.5     31.01    2292
====== ========= ==== ==== ========= ============== ======== ======== =========

Earlier runs
~~~~~~~~~~~~

The runs below are the loop deck at tt before the loop bench existed, 250
MHz reference, 100 ps step at 20 ns, 0.5 us, 5 ps maximum step, with the
listed cells as transistors and the rest as model views.

The all-behavioural loop (bank code 7 and vctrl 0.8453 V from the osc
view's law, pump code 6) starts 3.5 ps from alignment, reaches -96 ps after
the step, overshoots to +15 ps at 184 ns and holds +5.5 ps from 264 ns on.
phase_error_ps is 10.2 ps (one cycle at 10.2 ps, the rest at 5.5 ps),
power_mw is 30.0 mW, and the run takes 239 s of CPU. The vctrl trajectory
is the following, each value the mean over the reference cycle that ends
at the time given.

====== ====== ====== ====== ====== ====== ====== ====== ======
t (ns) 4      25     40     60     100    150    200    300    500
vctrl  0.8453 0.8299 0.8012 0.7912 0.8144 0.8403 0.8483 0.8447 0.8460
====== ====== ====== ====== ====== ====== ====== ====== ======

The residual +5.5 ps is the slow tail of the loop's zero (R C1 = 480 ns).
The linear third-order model (model/loopdyn.py, same R, C1, C2 + varactor,
275 uA, 110 MHz/V) leaves +5.2 to +6 ps at 300 to 400 ns after a 100 ps
step, on the side of the overshoot.

With every block a transistor cell (bank code 6, vctrl 0.5575 V and the
ladder presets from a 240 ns oscillator deck, pump code 6), the loop
reaches +38 ps 85 ns after the step, settles within 2.4 ps from 184 ns,
and ends with phase_error_ps of 0.85 ps and power_mw of 24.1 mW, in
1365 s of CPU. The swaps that led there are recorded in the loop swaps, model views to transistors.

The search for the slower transistor response after the step (swathclock
design failures, section 24) ruled out two causes at tt (schematic, outside
CI). The pump's own capacitance on vctrl, from an AC run of the pump with its
pulses off, is 0.08 to 0.09 pF at 0.57, 0.85 and 1.03 V, against 2.2 pF of
C2 and varactor. The varactor's capacitance at the loop's 0.5725 V is
0.898 pF, where the model interpolates 0.903 pF. The pump's DC current into
vctrl with its pulses off is 0.24 nA at ss, far too small to need a standing
offset. The loop gain seen in the run (fb periods against vctrl give
102.5 MHz/V, where the plant's law gives 113 MHz/V at code 6) was left open.

8. Transistor loop bandwidth and settling
-----------------------------------------

The bandwidth rows of the specification are judged on the model, so the loop
bench also measures the bandwidth of the transistor loop from its own phase
step (model/stepfit.py). The trajectory of the transistor run is fitted with
the third-order loop on the figures of the parameter file fitted in the same
run, with the loop gain Kpd·Icp·Kvco scaled by one factor g. The figures are
taken at the loop's bank code, pump code and preset vctrl: the pump current
I0 + code·Iu, R, C1, C2 with the varactor's capacitance at vctrl, the law's
oscillator gain at vctrl, N = 16 and the detector gain. The bandwidth of the
transistor loop is then the -3 dB bandwidth of that loop at g, with the half
reference period of sampling delay that the model's bandwidth figures carry.

The loop is modelled as sampled. At every reference edge the pump puts
Kpd·Icp·e of charge on vctrl for the error e = t_fb − t_ref, and between
edges the filter and the oscillator run freely, so each edge's error is
given exactly by a 3 × 3 matrix exponential over one period. The error of
the k-th edge from the first after the step is fitted as
offset + amplitude·h_k(g), where h is the response to a unit error with the
filter at rest. The offset is free because the detector and pump leave a
static phase offset, and the error settles towards it and not towards zero.
The amplitude is free because the step comes three edges after the run
starts, before either loop has settled, so the first late edge alone is not
a clean measure of the step. Both enter linearly and are solved at every
trial of g.

The fit has a fixed number of evaluations and fails rather than return a
figure in the cases listed below.

============================== ================================================
item                           value
============================== ================================================
edges fitted                   60 from the first edge after the step (234 to
                               246 ns)
search of g                    81-point log grid over 0.1 to 10, then 60
                               golden-section steps about the best point
fails when                     fewer than 60 edges, an edge missing, a
                               parameter missing, g at either end of the grid,
                               a fitted step under 20 ps, or an rms residual
                               above 5 % of the fitted step
============================== ================================================

The model's bandwidth at the same bank code, pump code and vctrl is taken
as the model bench takes its bandwidth figures (Model fit and loop figures,
section 5). The oscillator gain comes from the measured tuning curves of
codes 0, 8 and 16 carried to the code, and the pump current from the
measured current of the code with its vctrl factor. The filter, varactor,
detector gain and sampling delay are those above. Because the measured
curves give 3 to 8 % more gain than the law of the parameter file, this
bandwidth lies above that of the fitted figures at g = 1.

The same fit runs on the plant's trajectory, with the figures taken at the
plant's own vctrl. The plant is a sampled loop of exactly these figures, so
its factor must come out near 1, which checks the fit on every run. A
trajectory of the sampled loop at g = 0.7 is fitted back within 2 %, twice
that gain gives twice the factor, a step of the opposite sign gives the same
factor because the equations are linear, and 3 ps rms of noise moves the
factor by less than 7 % (tests/test_stepfit.py).

The loop bench prints the figures in the following table. A figure that
cannot be had is left out with its reason on stderr, so its row fails.

===================== ==========================================================
figure                meaning
===================== ==========================================================
loop_bw_mhz           bandwidth of the transistor loop at its fitted g
loop_gain_factor      g of the transistor trajectory
loop_fit_rms_ps       rms residual of that fit
model_bw_mhz          bandwidth of the model at the same codes and vctrl
bw_agreement_pct      ``100·|model_bw − loop_bw| / loop_bw``
plant_gain_factor     g of the plant's trajectory, a check of the fit
===================== ==========================================================

The fit was run on the trajectories and parameter files of loop bench runs
of commit 8bbf661 at tt, ss and ff (signoff sim outside CI, schematic),
whose folders were read after the runs and not simulated again. The results
are in the following table.

====== ==== ==== ======== ========= ======== ====== ========= ======== ============
corner code pump vctrl    g loop    rms (ps) loop   model bw  agree-   g plant
                                             bw     (MHz)     ment (%)
                                             (MHz)
====== ==== ==== ======== ========= ======== ====== ========= ======== ============
tt     6    3    0.5725   0.739     2.23     3.32   4.60      38.4     0.994
ss     2    4    1.0306   0.842     2.73     3.80   4.56      19.8     1.006
ff     13   4    0.9718   0.856     1.94     3.95   5.02      27.2     1.003
====== ==== ==== ======== ========= ======== ====== ========= ======== ============

A loop bench run at tt of commit ac13db5 (signoff sim outside CI,
schematic), which fits inside the bench, gave the same trajectory and
printed the same tt figures. The fit adds about 0.2 s of CPU a corner in the
bench's own Python process, which bench_cpu_s does not count.

The transistor loop is therefore below the 4 MHz of loop_bandwidth_low at
every corner, and the model is 20 to 38 % faster than the loop it stands
for. The fitted figures alone give 4.48, 4.47 and 4.65 MHz at g = 1. The plant fits at 0.994 to 1.006 with a residual of 0.1 to 0.2 ps, so
the difference lies in the transistors and not in the fit. The transistor
trajectory also differs in shape. Its error hardly moves for about 20 ns
after the step and then recovers faster than the fitted loop, so the
residual swings by up to 6 ps about the fit, and the factor depends on the
number of edges fitted (0.58, 0.66 and 0.77 over 40
edges and 0.79, 0.93 and 0.88 over 80 at tt, ss and ff). The 60 edges cover
the first zero crossing and the overshoot at every corner. With fewer than
about 40 the offset and the amplitude are no longer separable from g.

Settling after larger steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench prints settle_100ps_ns, settle_200ps_ns and settle_300ps_ns,
the time from a reference step of that size to the first reference edge
after which the error t_fb − t_ref stays within ±20 ps to the end of the
run. The band is the lock row's, so it includes the static offset. The
plant runs in Icarus (benches/logic/tb_step.sv) on the parameter file of the
same run, warm, at its own lock point: the bank code whose centre is nearest
16·f_ref on the law, the pump code that the trim counts at the two gain
levels, and the vctrl where the law meets the target. The step falls midway
between the third and fourth reference edges and the run stops at 1.6 us,
so at least 32 edges must lie in the band at the end or the figure is left
out. The three runs take under 1 s of CPU a corner.

The figures in the following table come from the committed parameter sets
of the model bench (model/params, make params, schematic) at each corner's
reference, run through the same functions outside the bench. The model
bench itself was not rerun with them.

====== ==== ==== ======== ======= ======= ======= ===============
corner code pump vctrl    100 ps  200 ps  300 ps  final error
                          (ns)    (ns)    (ns)    (ps)
====== ==== ==== ======== ======= ======= ======= ===============
tt     6    4    0.6421   82.1    190.2   250.3   −6.1 to −5.3
ss     2    4    1.0747   201.3   306.8   529.6   +7.8 to +9.3
ff     13   5    0.9882   67.7    305.5   424.5   +3.2 to +3.5
====== ==== ==== ======== ======= ======= ======= ===============

The overshoot after a 300 ps step is +37, +49 and +43 ps, on the side of
the static offset at ss and ff, so a larger step settles later there. These
are figures of the plant at g = 1. The transistor loop, slower by the
factors above, will settle later until its gain is mended.

With the model's oscillator gain taken from a 20 mV step and its detector
and pump measured with vctrl free on the filter, and TRIM_P re-centred at
tt ("Model fit and loop figures"), the loop bench of the CI run of commit
f2cb258 (schematic) gave the figures in the following table. The transistor
loop now lies inside 4 to 6 MHz at every corner, and the model agrees within
10 % at tt and ss but is 13.1 % faster at ff.

====== ==== ==== ======== ========= ====== ========= ======== ============
corner code pump vctrl    g loop    loop   model bw  agree-   model error
                                    bw     (MHz)     ment (%) (% of step)
                                    (MHz)
====== ==== ==== ======== ========= ====== ========= ======== ============
tt     6    6    0.5725   0.913     4.25   4.62      8.9      9.0
ss     2    7    1.0306   0.980     4.73   4.82      1.8      9.4
ff     13   7    0.9718   0.887     4.92   5.57      13.1     13.2
====== ==== ==== ======== ========= ====== ========= ======== ============

The model bench of the same run printed settling times of 78, 178 and 64 ns
after a 100 ps step, 170, 279 and 244 ns after 200 ps, and 218, 459 and
359 ns after 300 ps at tt, ss and ff (model view), so a 200 ps step settles
inside the loop bench's run at every corner. Note that those runs take the
pump code that the plant's own counts give (7, 7 and 9), up to two codes
above the loop bench's, because the parameter file's law now carries the
step gain, so they are those of a slightly faster loop than the chip's.
