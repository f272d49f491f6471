Model fit and loop figures
==========================

1 Design
--------

The model bench (``benches/model.py`` with no option) measures every block of
the IP at its corner, fits the parameter set of the real-number models to the
measurements and judges the loop's bandwidth and peaking after the pump trim.
Nothing is cached. Each run measures, fits and writes its own
``params.txt`` into its run folder, with ``measurements.json`` beside it as
the record of what was measured. The corner-dependent cases of the logic
bench then run around the model on that same file.

Every deck is written by ``sim/blocks.py``, includes the corner's header and
the cells' netlist that the sign-off tool supplies, and runs in its own
folder, at most three at a time. Every biased block is fed by its own bias
cell. Clocks come from the IP's own cells (refclk, div2_tspc) or through
50 Ω with 100 ps edges, and code lines through 500 Ω like a buffer's output.
Each oscillator carries the CML divider, its TSPC stage and the output
driver into 100 Ω and 300 fF per side, as in the IP. Waveforms are written
with ``wrdata`` and measured in Python, and a missing file, a dead
oscillator, a measure with no crossing or a figure left out stops the bench
with an error rather than a value.

2 Measurements
--------------

The decks of one corner are listed in the following table.

==================  ======================================================  =================================
deck                circuit and stimulus                                     result
==================  ======================================================  =================================
tune_*              codes 0, 8 and 16 at eleven vctrl points, 0.4 to 1.3 V   frequency from 7 to 12 ns
                    0.1 V apart with 0.85 V added, from a kick on the tank
tune_0850           as above, code 8 with the whole feedback chain           CML and TSPC delays to fb
varactor_*          two code-8 oscillators, one held at vctrl, one ramped     charge of the ramp over 50 mV,
                    50 mV across it from 10 to 12 ns                          averaged over 2 ns at each end
step_gain_*         two code-8 oscillators at vctrl 0.5, 0.85 or 1.2 V,      gain from the difference of
                    moved 20 mV up and 20 mV down at 10 ns (the loop         their frequencies 20 to 60 ns
                    bench uses its own code and preset vctrl)                after the step
drift_*             code 8 at 0.85 V alone, at the corner's temperature      frequency shift over 20 °C
                    and 20 °C towards the middle of the range
startup             code 8 at 0.85 V with its bias cell, both released       swing delay, frequency offset
                    from power-down at 2 ns, run to 250 ns                    and its decay
pump                two pumps (up held on, dn held on) from bias cells       current of every DAC code, and
                                                                             code 8 over vctrl 0.4 to 1.3 V
kpd_*               refclk and a held div2_tspc drive pfd, pump at code 8    charge per reference cycle
                    into the filter and the varactor's capacitance, vctrl    against the measured phase
                    free from 0.85 V, fb late by a set phase, fb loaded
                    by the tap stage, 5 fF of wire and the logic's 5 fF
ld_*                refclk and div2_tspc drive pfd with ldclr toggling,      ld after a logic cycle with a
                    fb loaded as above, fb late by 0 to 200 ps               constant phase error
precharge           four pumps and filters from 0 V, one per level           levels over vdd, settling
lpf                 filter driven at vctrl, ac at 10 kHz, 3 MHz, 300 MHz     R, C1 and C2
bias                bias cell released from power-down into its loads        time to 90 % of its current
==================  ======================================================  =================================

The detector's gain is taken where the loop locks, at the phase of zero
charge. The first five runs lie 30 ps either side of zero phase. If their
charge does not change sign, three more runs are placed about the
extrapolated zero, up to three times, and the gain is the slope of the runs
within 25 ps of it over the mean pump current at code 8. A pump whose up and
down currents differ locks away from zero phase, and there only the pulse of
the weaker side grows, so its gain is that side's current. The detector runs
leave vctrl free on the filter with the varactor's capacitance at that vctrl
(the parabola through the varactor decks), because the steering pairs' common
nodes share charge with a moving vctrl. With vctrl held, the pump at code 3
and 0.5725 V gave 223 µA of charge slope from −136 to +164 ps at tt, and
with vctrl free 197 to 202 µA near zero (scratch decks, schematic).

The oscillator's gain in the loop is that of a small step, not the slope of
the static curve, because the varactor gates follow a vctrl step through the
varactor and bleed back through their gate resistors over 50 to 100 ns. Both
oscillators of the step deck start alike, so their slow settling after the
kick cancels in the difference. The points lie inside the loop's ±0.4 band
points, because a step about 1.3 V runs past the control range. At tt the
gain there was 68.6 MHz/V, 0.62 of the curve's, against 110.8 and
107.2 MHz/V at 0.4 and 0.85 V (model bench, schematic). The drift deck
checks through a ``temper`` probe that the moved temperature took. The
varactor's capacitance is the charge of the ramped oscillator less that of
the held one, so the slow settling currents of both cancel.

3 Fit
-----

``model/fit.py`` turns the measurements into every name of the parameter
file. The rules that are not a plain copy are given in the following table.

=====================  =========================================================
parameter              rule
=====================  =========================================================
osc_f0_hz, k1, k2      least-squares parabola of code 0 over its eleven points, with
                       k1 and k2 then refitted by least squares to the step
                       gains (scaled by their ratio where only one was measured)
osc_ratio              ((fc(0)/fc(16))^2 - 1)/16 from the two parabolas' centres
osc_tc_ppm_per_c       shift of code 8 over the temperature step, signed
osc_start_*            exponential fitted to the frequency in 5 ns windows from
                       its largest offset on the side it settles from (the
                       second half's), and the delay from power-down to it
cp_i0_a, cp_iu_a       straight line through the mean of up and dn at all codes
cp_mismatch            (up - dn)/mean at code 8 and 0.85 V, slope over vctrl
pfd_gain               charge slope near zero charge over the code-8 current
pfd_offset_s           phase of zero charge (fb late is positive)
ld_window_s            midpoint between the largest clean and least dirty phase
pre_tau_s              the slowest level's time to 63 % of its final value
=====================  =========================================================

The parameter file's tuning curve is code 0's parabola scaled to other codes
by the cube of the law's frequency. The loop figures use the measured curves
instead: a not-a-knot cubic spline through each measured code's eleven
points, whose centre offset from the law and whose shape about the centre
over the cube-law scale are interpolated across code. The spline follows
the ripple that the four staggered varactor segments leave in the gain,
which a parabola over 0.4 to 1.3 V smooths away. Through eleven points the
spline's slope agrees within 0.8 % with that of settled 80 ns runs taken
0.05 V apart. The difference
between the parameter file's curve and the measured one is printed as
``tuning_fit_error_mhz`` and ``kvco_law_error_code16_pct``.

4 Pump trim
-----------

``model/trim.py`` computes the pump code as the logic does. The chosen code
is counted at precharge levels 0 and 3 over TRIM_WINDOW = 2048 logic cycles, and with dc
the difference of the two counts and the reference in 0.25 MHz units,

   code = TRIM_P · ref_cal² / (dc · ref_new³) − TRIM_BASE,

rounded half up and clamped to 0 to 15 only at the output. Each count is
floor(W·f/(4·f_ref) + phase) plus a slip of −1, 0 or +1 LSB, so it can take
four values, and the bench evaluates every driven code that the sixteen
combinations give. TRIM_BASE is 9, the measured I0/Iu (9.02 at tt).

TRIM_P fixes Icp·Kvco. With Iu/vdd the unit current over the supply and
Δ the difference of the two levels as a fraction of vdd,

   TRIM_P = (Icp·Kvco) · W · Δ / (4 · 0.25 MHz · Iu/vdd),

where Kvco is the secant gain that the two counts see, and W is
TRIM_WINDOW. TRIM_P is 2060000, the value on a grid of 20000 that leaves
the most room to the bandwidth and peaking rows over every code, band point
and trim outcome at tt, ss and ff together: the least of bw_min/4 MHz,
6 MHz/bw_max and 1.5 dB/peaking, which is 1.013 there, set by the least
bandwidth at ss (the measured figures of the runs of ``make params`` behind
``model/params/*.txt``, typed into ``tests/test_trim.py``, which derives
the constant again). The counts are taken on the settled curve, whose gain
is the step gain (section 2).

5 Loop figures
--------------

Each bank code is evaluated from 0.4 band below its centre (0.85 V) to 0.4
band above it in steps of 0.05 band, the band being the code's span over
vctrl 0.4 to 1.3 V, so that every lock point the band search can leave is
covered and no peak of the gain between points is missed. At each point
the bench takes Kvco from the curve of section 3 times the ratio of the step
gain to that curve's gain, C2 as the filter's C2 plus the varactor's
capacitance at that vctrl (a parabola through the three measured points), Icp
as the measured current of each driven DAC code times the pump's measured
change with vctrl, Kpd, and the pump's sampling delay exp(−sT/2) at the
reference of that point. The ratio is interpolated in vctrl between the step
points and held beyond them, and the bench prints its least and greatest
value (``kvco_step_ratio_min``, ``kvco_step_ratio_max``) and the least step
gain (``kvco_step_mhz_per_v``). The tuning decks read the tank 7 to 12 ns
after its kick, before the tail's filtered gate and the bias have settled,
and their slope runs about 4 % above the settled one at every code (a
tuning deck run to 80 ns at ff, vctrl 0.6, 1.1 and 1.2 V). The step decks
measure the settled gain, so the trim's counts and the band points are
taken on the curve whose gain is the measured curve's times the step ratio,
integrated from the centre (StepCurve), as the logic counts the settled
oscillator 16 us after each precharge. ``model/loopdyn.py`` gives the
closed-loop −3 dB bandwidth and the peaking of the third-order loop.

The fitted parameters of each corner are given in the following table. Each
column comes from the run of ``make params`` behind ``model/params/*.txt``
(model bench, schematic view).

=====================  ========  =========  =========  =========
parameter              unit      tt         ss         ff
=====================  ========  =========  =========  =========
osc_f0_hz              GHz       4.4078     4.2121     4.5972
osc_ratio                        0.03335    0.03555    0.03049
osc_k1_hz_per_v        MHz/V     148.4      132.5      160.2
osc_k2_hz_per_v2       MHz/V²    −1.3       −15.3      13.2
osc_tc_ppm_per_c       ppm/°C    −66.5      −33.6      −129.8
osc_start_hz           MHz       −17.1      3.3        −62.5
osc_start_tau_s        ns        13.1       67.2       19.2
osc_start_delay_s      ns        46.9       73.7       28.5
var_c_lo_f             pF        1.031      1.052      1.024
var_c_mid_f            pF        0.696      0.695      0.711
var_c_hi_f             pF        0.389      0.397      0.401
lpf_r_ohm              kΩ        11.98      14.11      10.11
lpf_c1_f               pF        40.01      44.89      35.39
lpf_c2_f               pF        1.313      1.474      1.161
cp_i0_a                µA        165.5      133.9      205.6
cp_iu_a                µA        18.34      14.84      22.77
cp_mismatch            %         −0.25      −0.09      −0.59
cp_mismatch_per_v      %/V       −1.20      −1.37      −1.70
pre_frac0                        0.3056     0.3087     0.3017
pre_frac1                        0.4169     0.4186     0.4144
pre_frac2                        0.5282     0.5284     0.5271
pre_frac3                        0.6395     0.6383     0.6398
pre_tau_s              ns        14.5       19.6       11.0
pfd_gain                         1.030      1.007      1.053
pfd_offset_s           ps        −6.4       5.9        1.9
pfd_reset_s            ps        188        270        146
ld_window_s            ps        99         135        89
div_delay_s            ps        455        598        342
ref_delay_s            ps        85         107        70
bias_start_s           ns        26.3       35.9       19.2
=====================  ========  =========  =========  =========

The oscillator's start-up after power-down is not the 7 MHz and 60 ns seen
from a kicked tank with its bias already on. Released from power-down with
its bias cell, the frequency first dips while the swing grows and then
settles with 12 to 75 ns, from −62 MHz at ff and −15 MHz at tt. The cube law
scaled from code 0 puts the gain of code 16 4.6 % (ss) to 6.5 % (ff)
under its measured value, and the parameter file's curve misses measured
points by up to 11 MHz, mostly through the law's error at code 8.

The loop figures with TRIM_P = 891000 are given in the following table.
Each column is printed by the model bench in the run of ``make params``
behind ``model/params/*.txt`` (signoff sim, schematic view, the detector and
pump of the fourth attempt with the lock-window mend, swathclock design
failures, sections 21 and 22, and the 0.21 um window delay with fb loaded
as in the IP, section 25). With the first-loop detector, whose gain
near zero was about 2, the same bench gave 7.4 to 12.2 MHz and up to
3.9 dB (CI run of commit b298dbb).

===========================================  ===============  ===============  ===============
figure                                       tt               ss               ff
===========================================  ===============  ===============  ===============
least bandwidth (MHz), code and point        4.284, 10, −0.4  4.062, 16, +0.4  4.042, 13, −0.4
greatest bandwidth (MHz), code and point     5.400, 16, +0.4  5.089, 13, −0.4  5.672, 13, +0.4
greatest peaking (dB), code and point        1.047, 9, −0.4   1.432, 13, −0.4  1.259, 13, −0.4
relock (us)                                  0.822            0.928            0.904
===========================================  ===============  ===============  ===============

With the gain-count trim every code and point stays inside 4 to 6 MHz and
under 1.5 dB at all three corners, with 1 % to spare at the low end at ss
and ff, 6 % at the high end at ff and 0.07 dB on the peaking at ss.

Those figures take the detector and pump on a held vctrl and the static
curve's gain. With both measured as the loop sees them (section 2), the
measured curves as splines, the varactor of the oscillator's notes,
section 3, TRIM_WINDOW = 2048 and TRIM_P = 2060000, the runs of ``make
params`` behind the present ``model/params/*.txt`` (model bench, signoff
sim, schematic with the bank extracted) gave the figures in the following
table. Every code and point stays inside 4 to 6 MHz and under 1.5 dB at
all three corners, with 1.3 % to spare at the low end at ss and 1.5 % at
the high end at ff.

===========================================  ===============  ===============  ===============
figure                                       tt               ss               ff
===========================================  ===============  ===============  ===============
least bandwidth (MHz), code and point        4.247, 0, −0.4   4.050, 7, −0.4   4.218, 0, −0.4
greatest bandwidth (MHz), code and point     5.618, 16, +0.4  4.968, 14, −0.1  5.910, 4, +0.4
greatest peaking (dB), code and point        1.119, 14, −0.15 1.389, 15, −0.2  1.267, 0, −0.4
Kpd, vctrl free                              0.923            0.875            0.956
step gain over the curve's, least to most    0.980 to 1.001   0.986 to 0.994   0.965 to 0.997
relock (us)                                  0.771            0.680            0.792
===========================================  ===============  ===============  ===============

After the fit the bench runs the corner-dependent cases of the logic bench
(``+case=corner``: the reference sweep, chained changes, a reference change,
the drift case and every divider start phase) in Verilator around the model on its own ``params.txt``, and
prints ``relock_us`` and ``coldstart_us`` (worst over the cases that measured
them) and ``logic_failures``. A case that never locks prints no time, so the
relock row then has no value and fails. Each case runs in its own
simulator process, as in the logic bench, so the sweep case sets the bench's
wall time. Verilator was chosen because it printed the same figures as
Icarus for all five cases at tt in 138 CPU-s against 488, build included
(both simulators on one development parameter set at tt, outside CI, with
other runs loading the machine). In the runs of the table every case locked and no check failed at
any corner, and the cold start took 119.8, 120.0 and 121.4 us at tt, ss and
ff. With gain counts of 1024 cycles the same circuits took 86.3 us at tt
(model bench, signoff sim, schematic with the bank extracted), so the
longer counts add about 33 us.

The bench also prints ``drift_span_c``, the least temperature change that a
lock 0.35 band from a code's centre survives before the loop needs vctrl
outside 0.4 to 1.3 V, over every code, both sides of centre and both
directions of the change, from the measured drift (``osc_tc_ppm_per_c``)
and the measured tuning curves. It is a figure for the datasheet and gates
nothing. The code, side and direction of the worst case follow it
(``drift_span_code``, ``drift_span_band``, ``drift_span_direction``). The CI
run of commit ea2a14c gave 44.1, 71.8 and 21.2 °C at tt, ss and ff, each at
code 16, 0.35 band below centre on cooling at tt and ff and above centre on
heating at ss (model bench, schematic), from drifts of −66.5, −33.6 and
−129.8 ppm/°C.

``kvco_spread_pct`` is the largest change of the measured gain at any band
point within 0.4 band of a code's centre against the gain at that centre,
over every code, with its code and point (``kvco_spread_code``,
``kvco_spread_band``). The varactor is meant to hold it within 8 %, the Kvco
term of the trim budget below. In the runs of ``make params`` behind the
present sets it is 12.60, 8.97 and 16.15 % at tt, ss and ff (code 16 at
−0.4 band at tt and ff, code 0 at −0.4 band at ss; model bench, signoff sim,
schematic with the bank extracted), so every corner exceeds that, and
signoff/pending lists it. The trim holds the rows over that spread because
the gain counts see the same curve.

After the fit the bench builds the noise budget at the plant's own lock
point and prints ``jitter_ps`` with each source's share and the supply's
pushing. The note "Noise budget" describes it and gives its figures.

6 Trim budget
-------------

The margin left by the trim is small, and the terms that use it up are
listed below with their size on these runs.

============================  ===========================================================
term                          size on the measured figures
============================  ===========================================================
gain count                    the two levels are 0.33 of vdd apart (0.60 V at tt), so dc
                              is 88 to 194 LSB at W = 2048 and 250 MHz over every code
                              and corner. Each count takes four values (window phase
                              and slip), so dc moves by ±3 LSB, ±1.5 % to ±3.4 %
rounding                      ±2 % (DAC code 14.4, ss code 16) to ±4.7 % (DAC code
                              1.6, ff code 0) of the loop gain
Kvco over ±0.4 band           kvco_spread_pct, 12.60, 8.97 and 16.15 % at tt, ss and ff
Kpd                           0.875 to 0.956 across the corners, vctrl free
clamp                         none: at 250 MHz the trim asks for DAC codes 1.6 (ff,
                              code 0) to 14.4 (ss, code 16)
C2                            the varactor adds 1.24 pF at vctrl 0.4 V and 0.53 pF at
                              1.3 V to the filter's 1.16 to 1.47 pF
============================  ===========================================================

The rows leave little room for TRIM_P: 1.3 % at the low end at ss, where
2040000 gives 3.981 MHz, and 1.5 % at the high end at ff, where 2080000
gives 5.992 MHz (the typed figures of ``tests/test_trim.py``). The gain
count's share was halved by counting over W = 2048 (it was ±3 % to ±6 % at
W = 1024). A shift of the loop gain of a few per cent from the next
revision of any block will break a row, and the largest term left is the
varactor's spread, which the counts follow only as a secant.

7 Tests
-------

``tests/test_blocks.py`` checks every waveform measurement on signals with a
known answer (a sine of known frequency, edges of known delay and sign,
a ramp of known charge with a ripple on it, an exponential of each sign, a
filter of known R, C1 and C2 and the same with C1 and C2 swapped) and checks
that a dead oscillator, a short record and a garbled sweep raise.
``tests/test_fit.py`` fits a synthetic law and tuning curve back to its
parameters and runs the loop figures on it. ``tests/test_loopdyn.py`` adds
the sampling delay to the plan's case (5.108 MHz and 0.805 dB without it, and
about 4 % more bandwidth with it) and checks the delay against a hand
evaluation. ``tests/test_trim.py`` checks the logic's arithmetic (counts,
phase, slips, rounding, clamping, the cube of the reference), runs the trim
through the loop equations on the measured figures of each corner, shows
that the trim from frequency alone leaves points outside the window, and
derives TRIM_P again.

The planted fault ``tests/faults/cp_base_width.patch`` draws the pump's base
source branch 6 µm wide instead of 16 µm. It was run once outside CI at tt on the
schematic by running the pump and detector decks of the model bench on the
patched cells and taking every other measurement from the unpatched tt run
of section 5. Only the pump is patched, so the other measurements do not
change. The up current at code 8 fell from 312 to 215 µA, the loop then
locks with fb 155 ps late where the detector's gain is 0.75, and with
TRIM_P = 891000 the least bandwidth fell from 4.409 to 2.175 MHz (greatest
3.305 MHz), outside the bandwidth_low row. The whole model bench was not run
on the patched copy.

Every sign-off run plants that fault and runs ``make trim-tt``
(``benches/trim_check.py``): the model bench's pump deck at tt on
transistors (schematic), its currents put into the committed tt set's loop
(tuning law, filter, varactor, detector gain) and the trim applied as the
model bench applies it, failing when the least or greatest bandwidth leaves
4 to 6 MHz. It takes about 30 s. On the clean circuits it gave 4.408 to
5.207 MHz (run here on commit 07baeb5's circuits, outside CI); on the patched
copy 3.051 to 4.515 MHz, and it printed ``trim check: bandwidth 3.051 MHz
below 4.0 MHz`` (``signoff run --only faults``, outside CI). It uses the
parameter file's law where the model bench uses the measured curves and the
detector gain of the clean set where the patched loop locks at a lower one, so
its least bandwidth on the patched copy is higher than the model bench's
2.175 MHz; at ss the law alone gives 3.97 MHz on the clean circuits, so the
check is kept to tt. The same fault through the whole model bench at every
corner (``fails = "spec:bandwidth_low"``) runs with ``signoff run
--release`` only. ``tests/test_trim_check.py`` checks the judgement with the
set's own pump law (inside the window), half and twice that pump (below and
above), a weak up side alone, a garbled sweep and a corner it is not meant
for.
