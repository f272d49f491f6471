Oscillator
==========

1 Design
--------

The oscillator (osc) is a complementary cross-coupled LC oscillator made of
three leaf cells: the core (vco), the 16-unit capacitor bank (bank) and the
coil model (coil). An NMOS tail mirrored 40:1 from ibias sets about 4 mA at
tt. The tank is 1 nH with Q = 10 at 4 GHz, tuned by a fixed MIM capacitor,
the bank and a four-segment MOS varactor on vctrl. Raising vctrl raises the
frequency, and switching a bank unit in lowers it.

The current into ibias comes from the bias cell's vco output, which is 0.5 vdd
over an 18 kOhm res_high_po resistor and not a copy of the constant-gm core.
An amplifier biased by the core holds the resistor at 0.5 vdd, and a cascoded
PMOS mirror delivers twice the resistor current. The current therefore moves
with vdd and the resistor's corner (80 to 123 uA) instead of the core's 69 to
168 uA.

The coil's centre tap is left open in osc. The complementary pair sets the
tank common mode, so no current flows through the tap.

The ports of the cells are listed in the following table.

=========  ==========================================================  ================================
cell       ports                                                       notes
=========  ==========================================================  ================================
coil       tp tn ct                                                    substrate returned to ground
vco        tp tn vctrl ibias pd vdd vss                                pd high turns the tail off
bank       tp tn b0 ... b15 vdd vss                                    b_i high puts a unit in
osc        tp tn vctrl b0 ... b15 ibias pd vdd vss                     vco, bank and coil
=========  ==========================================================  ================================

2 Sizes
-------

The key devices are listed in the following table.

=====================  =======================================  ==============================================
element                size                                     reason
=====================  =======================================  ==============================================
NMOS pair              nfet_01v8_lvt 100/0.15 um, 50 fingers    headroom for the tail at ss, -20 C, 1.71 V
PMOS pair              pfet_01v8 260/0.15 um, 130 fingers       common mode near mid-supply
tail, diode            nfet_01v8 640/0.25 and 16/0.25 um        40:1 mirror, low Vdsat
fixed capacitor        MIM 18.35 x 18.35 um, tp to tn           trimmed back for the wider pair
varactor segments      40, 18, 18, 40 um, L 0.5 um              first segment LVT, the others nfet_01v8
varactor gate bias     taps at 0.88, 0.81, 0.62 and 0.42 vdd    ladder of about 9 kOhm, 2 pF on every tap
coupling capacitors    MIM 14 x 14 um, one per gate             gate bias restored through about 3.9 kOhm
bank unit              2 x MIM 6.85 x 6.85 um, LVT 22/0.15 um   step about 0.5 of a band
bank bias resistors    res_high_po 0.35 x 40 um                 off plates held at 0.55 vdd
=====================  =======================================  ==============================================

The varactor is split in four segments, each AC coupled to the tank and
biased about 0.35 V apart from a res_high_po ladder, with the sources and
drains on vctrl. A single bias point gives a C-V step a few hundred
millivolts wide, so the sum of four staggered steps is needed to tune near
linearly over vctrl 0.4 to 1.3 V. The first segment is LVT at 0.88 vdd,
which puts its step where a regular device at vdd would have it and keeps
its gates within 1.95 V of the channel.

The ladder and the gate resistors are low in impedance because a vctrl step
pushes the varactor's charge through the gate resistors into the taps. With
the former 19 uA ladder, 0.2 pF taps and 10 kOhm gate resistors the taps and
gates took 50 to 100 ns to return, and the tank moved by 0.95 of the held
static slope 5 ns after a step (section 3.3). The stiff ladder draws 200 uA from vdd (0.36 mW), is opened in
power-down, and holds about 8 pF of MIM (four 32 x 32 um capacitors). The
shorter gate resistors load the tank with an estimated 1.9 kOhm
differential through the coupling capacitors, against about 250 Ohm of the
coil alone.

The off inner plates of the bank are pulled to 0.55 vdd through the unit's
inverter, whose PMOS source sits on a decoupled res_high_po divider (6.7 uA)
instead of vdd. An off switch then sees its gate at 0 V and its plates at
about 1.0 V with the tank swing on top, which stays below 1.95 V.

The cell contains 67 transistors: 19 in the core and 48 in the bank.

3 Measured figures
------------------

Every figure below is from a schematic simulation of commit 5039ca0 or of
its circuits, unless it names commit 36dc0b5. Commit 36dc0b5 differs only in
the fixed capacitor (18.35 um against 17.8 um, about 40 fF more), which moved
the law margin at ss off a low point of its cycle. The sign-off benches are benches/vco.py and
benches/osc_start.py, which load the tank with div2_cml and drv (100 Ohm and
300 fF per side). The block decks in benches/blocks/ and the hand runs load
each side with 20 to 40 fF as an estimate of the same cells.

3.1 Range and band search
~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench figures per corner on commit 5039ca0 follow (signoff sim vco,
schematic, outside CI).

==============================  ========  ========  ========
figure (benches/vco.py)         tt        ss        ff
==============================  ========  ========  ========
cover_low_ghz                   3.598     3.422     3.762
cover_high_ghz                  4.526     4.371     4.658
overlap_min_pct                 46.46     39.01     51.24
law_margin_pct                  14.15     8.90      18.78
band / 0.9 V at code 0, MHz/V   141.2     132.6     145.0
band / 0.9 V at code 8, MHz/V   104.2     96.7      109.3
band / 0.9 V at code 16, MHz/V  80.6      73.3      86.2
bench CPU                       633 s     609 s     581 s
==============================  ========  ========  ========

The law margin moves by 1 to 3 points as the whole table moves by a few
femtofarads, because the worst reference lands on a different part of a band.
Moving the three measured tables by 40 fF predicts 14.6, 11.6 and 17.9 % at
tt, ss and ff, and commit 36dc0b5 adds that capacitance. On commit 36dc0b5
the vco bench gives 3.562 to 4.457 GHz, 46.45 % overlap and a law margin of
16.00 % at tt, and 3.386 to 4.302 GHz, 38.91 % and 10.26 % at ss. The vco
bench at ff was not run on 36dc0b5.

law_margin_pct covers every reference from 244 to 256 MHz in 0.25 MHz
steps, four count phases and five patterns of synchroniser read slips.

3.2 Start margin
~~~~~~~~~~~~~~~~

The start margin is the current that the bias cell delivers into ibias over
the least bench current into ibias with which the oscillator still starts.
The oscillator has started when its differential peak over the last 2 ns of
a 20 ns run from a 20 mV kick is at least 0.1 V. The least current is found
by geometric bisection between 2 and 200 uA in 8 steps (1.8 % resolution),
for every code at vctrl 0.4 and 1.3 V, and a code that starts at the worst
current found so far is not searched further. The results of
benches/osc_start.py on commit 5039ca0 (50 runs and 350 to 390 s of CPU a
point) are given in the following table. The bench was run outside signoff
on the header that signoff writes for each point.

=====================  =========  ========  ============  ===========================
point                  delivered  least     start margin  worst
=====================  =========  ========  ============  ===========================
tt                     98.9 uA    23.9 uA   4.13          code 16, vctrl 0.4 V
ss                     79.8 uA    33.1 uA   2.41          code 16, vctrl 0.4 V
ss, -20 C, 1.71 V      84.8 uA    28.7 uA   2.96          code 16, vctrl 0.4 V
ff, 105 C, 1.71 V      105.0 uA   25.7 uA   4.08          code 16, vctrl 0.4 V
ff                     123.1 uA   19.0 uA   6.49          code 16, vctrl 0.4 V
ff, res and cap high   92.2 uA    23.5 uA   3.92          code 16, vctrl 0.4 V
ss, res and cap low    106.8 uA   26.2 uA   4.08          code 16, vctrl 0.4 V
=====================  =========  ========  ============  ===========================

The last two points swap the passives to the opposite corner of the kit.
On commit 36dc0b5 the bench at ss gives 2.37 (33.7 uA against 79.8 uA,
code 16). The other points were not run on 36dc0b5.

3.3 Tuning gain at the loop's speed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/blocks/osc_step.sp holds five oscillators at code 6 and vctrl
0.5725 V (the lock point at tt). Two are held 20 mV either side for the
static slope, and two are stepped by +20 and -20 mV at 30 ns. Each stepped
oscillator's frequency change from the held one at the lock point, over 36
cycles from each instant, is divided by the static change. The deck's own
noise is about 2 %, from the timing of zero crossings on a 2 ps step. The
results at tt are given in the following table, for the former circuits
(commit 8bbf661) and for commit 5039ca0.

==============  =================  =================
after the step  former circuits    commit 5039ca0
==============  =================  =================
5 ns            0.950 and 0.947    0.980 and 0.982
10 ns           0.956 and 0.954    0.985 and 0.985
25 ns           0.969 and 0.966    0.994 and 0.994
50 ns           0.980 and 0.977    1.000 and 0.998
100 ns          0.980 and 0.980    1.000 and 1.000
140 ns          1.000 and 0.980    1.019 and 1.019
==============  =================  =================

Each cell gives the +20 and -20 mV steps. The static slope at the lock point
is 124.3 MHz/V on commit 5039ca0 and 116.1 MHz/V on the former circuits. The
former circuits lose 5 % of the held slope in the first 10 ns, so about half of the
0.82 to 0.87 once read against a parabola through three vctrl points came
from the parabola and not from the tuning path. The deck takes about 5
minutes of CPU.

3.4 Device voltages
~~~~~~~~~~~~~~~~~~~

The largest voltages at ff, -20 C, 1.89 V over the last 6 ns of a 20 ns run
(hand runs of the oscillator fed by its bias cell, 20 fF a side, codes 0, 8
and 16, vctrl 0.4 and 1.3 V) are given in the following table. A varactor
gate over an inverted channel is judged against the channel.

=======================================  ==========  ======================
device and terminals                     largest     where
=======================================  ==========  ======================
off bank switch, gate to drain           1.84 V      code 0, vctrl 1.3 V
on bank switch, gate to drain            1.92 V      code 16
varactor segment 1, gate to channel      1.78 V      code 0, vctrl 0.4 V
pair, tp to tn                           1.47 V      code 0
PMOS pair, source to drain               1.48 V      code 0
tank node to substrate                   1.88 V      code 0
=======================================  ==========  ======================

The on switch sits with its gate at vdd and its channel near 0 V, so its
margin is set by the supply alone.

3.5 Drift of a fixed code
~~~~~~~~~~~~~~~~~~~~~~~~~

The frequency at code 8 and vctrl 0.85 V, fed by its bias cell, was taken at
the corner and 20 C inward (hand runs, 20 fF a side). The former circuits
were run the same way. The results are given in the following table.

==========  ======================  ======================
corner      former circuits         commit 5039ca0
==========  ======================  ======================
tt          -117 ppm/C              -92 ppm/C
ss          -69 ppm/C               -68 ppm/C
ff          -180 ppm/C              -112 ppm/C
==========  ======================  ======================

The model bench's own drift figure (osc_tc), taken with the IP's loads, was
not run on this commit.

3.6 Tail reference
~~~~~~~~~~~~~~~~~~

The bias cell's vco output into a copy of the tail mirror's input device
(benches/blocks/bias_startup.sp in make crossings, schematic) is given in the
following table, with the time to 90 % after power-down is released.

==========  ============  ==============
point       ib_vco        90 % after pd
==========  ============  ==============
ss          79.8 uA       46.2 ns
ff          123.1 uA      23.1 ns
ss_cold     84.8 uA       45.1 ns
ff_hot_low  105.0 uA      34.0 ns
ss_rc_low   106.8 uA      43.0 ns
ff_rc_high  92.2 uA       24.4 ns
==========  ============  ==============

The crossings are those of the crossings record (ss_cold is ss at -20 C and
1.71 V, ff_hot_low is ff at 105 C and 1.71 V, and the rc points swap the
passives). Most of the wake time is the constant-gm core's own start, which
the same bench prints as startup_after_pd_ns. At ss and ss_cold the output
reaches 90 % 45 to 46 ns after power-down is released, later than the 40 ns
aimed at.

4 Open points
-------------

The gain spread over +-0.4 band (benches/blocks/osc_kvco.sp), the supply
current and the capacitance on vctrl (benches/blocks/osc_vctrl_cap.sp) were
not run again on this core. The model bench measures the gain it uses from
the oscillator decks at every corner, and was not run on this commit.

The bias cell's vco output reaches 90 % 45 to 46 ns after power-down at ss
and ss_cold, against about 40 ns aimed at.

At ss, -20 C, 1.71 V the law margin is 4.06 % against 10 % (make crossings on
commit 5039ca0), because the bands are lopsided about the centre curve there
(swathclock blocks at the crossings, section 4.1).

The band search once found no bracket in three steps when read slips of
alternating sign met a code centre within a count of the target (246 MHz at
tt). The search now takes a count within one LSB of the window as a bracket,
and law_margin_pct covers count phases and read slips together.

5 History
---------

The varactor gates are AC coupled and biased from a ladder because the two
plain forms failed (swathclock design failures, section 1). With the gates on
the tank common mode the C-V step sat near vctrl 0.3 V, and nearly all of the
tuning fell between vctrl 0.4 and 0.85 V. With the gates on vctrl and the
sources and drains AC coupled, the gain was -92 to -127 MHz/V at code 8 (tt),
while the pump and detector assume a positive gain. One bias point gave 7 to
82 MHz/V over the range, and two or three segments left a hump in the middle
(93 to 156 MHz/V), which is why four segments are used.

The gate bias resistors are short on purpose. At 40 um (about 37 kOhm) the
gate bias settled in about 15 ns with the 0.4 pF coupling capacitors, which
put a pole near 10 MHz in the tuning path, close to the loop bandwidth. At
10 um (about 10 kOhm) the gates settled in about 4 ns, but the charge they
gave back moved the soft ladder's taps for 50 to 100 ns (swathclock design
failures, section 30). The gates now use 3 um (about 3.9 kOhm) on a stiff
ladder.

The tail current came from the constant-gm cell through a 26:1 mirror until
the oscillator failed to start at ss, -20 C, 1.71 V, and the pair was
150/400 um for a while, until its drift with temperature showed (swathclock
design failures, section 30).

6 Device voltages
-----------------

The 1.8 V devices of the kit are rated for 1.95 V across any two terminals.
The sign-off bench benches/osc_stress.py judges every transistor of vco and
bank against that rating. It finds the devices by walking the subcircuits
of the netlist it is given from osc downwards, so a device added to either
cell is judged with no change to the bench. Any element other than a kit
1.8 V transistor, a MIM capacitor, a res_high_po or a plain R, C or L fails
the run.

The oscillator is simulated as in the vco bench, with its own bias cell and
the tank loaded by div2_cml and drv, at bank codes 0, 8 and 16 and at vctrl
0.4 and 1.3 V. Each case runs in two copies, as listed in the following
table.

========  =====================================================  ==============
copy      start                                                  judged
========  =====================================================  ==============
released  powered down, pd falls at 2 ns through 500 Ohm         0 to 80 ns
kicked    at its operating point with pd low, 2 mA for 100 ps    14 to 22 ns
========  =====================================================  ==============

The released copy holds the power-down state and the start-up, and the
kicked copy holds the settled swing. The varactor ladder recovers from the
start-up over more than 100 ns, which is too long to simulate in every run.
A run fails if a copy swings less than 0.1 V peak differential at its end,
if any terminal waveform is missing, or if a voltage still rises by more
than 10 mV over the last window (10 ns released, 3 ns kicked). For a
released copy this applies to its worst device, and for a kicked copy to
every device.

Each transistor is judged on the largest magnitude of the voltages in the
following table over its record.

==============  ==============================================================
group           terminal pairs
==============  ==============================================================
oxide           gate-source, gate-drain, gate-bulk (channel not inverted)
drain-source    drain-source
junction        source-bulk, drain-bulk
==============  ==============================================================

Gate to bulk is counted only at the samples where the channel is not
inverted. The channel counts as inverted where the gate passes the lower of
source and drain (NMOS) or the higher (PMOS) by more than the threshold that
the kit model reports for that device at that sample (the vth of its BSIM4
instance, recorded in the transient). An inverted channel carries the
gate's field to source and drain, so a varactor with its sources and drains
on vctrl is then judged gate to channel. Below threshold the whole gate to
bulk voltage is charged to the oxide, which ignores the depletion layer's
share and errs high. A varactor near its threshold is therefore judged at
about vctrl plus its threshold.

The largest of all is printed as device_voltage_v, which the row
osc_device_voltage holds to 1.95 V at ff (-20 C, 1.89 V). The bench also
prints the largest of each group, the largest voltage across a MIM
capacitor (mim_voltage_v, not judged because the MIM capacitors are rated
far higher) and a line naming the worst device, its terminal pair, code,
vctrl and time after release.

The figures of the present oscillator follow, from signoff sim on the
schematic at tt and ff. Only the ff column is a row, and ss was not run.

=========================  ========  ========
figure                     tt        ff
=========================  ========  ========
device_voltage_v           2.3704    2.5864
oxide_voltage_v            2.3687    2.5864
drain_source_voltage_v     1.8529    1.9393
junction_voltage_v         2.3704    2.5834
mim_voltage_v              1.8732    1.9605
largest, kicked copies     2.2500    2.3938
bench_cpu_s                191.17    219.39
=========================  ========  ========

The devices over the rating at ff are listed in the following table.

=======================  =============  ========  ==================================
device                   pair           voltage   case
=======================  =============  ========  ==================================
off bank switches        gate-source    2.586 V   code 0, vctrl 1.3 V, 35.5 ns after
                                                  release (2.394 V kicked)
off bank switches        drain-bulk     2.519 V   code 8, vctrl 1.3 V, 34.2 ns after
                                                  release (2.301 V kicked)
on bank switches         gate-drain     2.456 V   code 16, vctrl 0.4 V, 22.2 ns after
                                                  release (1.907 V kicked)
varactor segment 1       gate-bulk      2.195 V   every code, vctrl 1.3 V, kicked
varactor segment 2       gate-bulk      2.123 V   code 0, vctrl 1.3 V, kicked
                                                  (2.019 V at code 8)
core pair (xm1, xm2)     gate-bulk      1.957 V   every code, 20.2 ns after release
=======================  =============  ========  ==================================

An off bank switch is over the rating because its inner plates are pulled
to vdd and carry the tank's swing on top of it. With the gate at ground,
the gate, source and drain junctions all see the same peak. The peak comes
in the start-up, when the tank's common mode falls from about 1.9 V in
power-down to about 1.0 V, the varactor ladder taps are pulled down by about
0.4 V, and the swing overshoots to about 1.7 V peak differential while they
recover. The same fall pushes the plates of the on units, held at ground
through their bias resistors, to about -0.5 V, where the junctions clamp
them (tt, code 16), so an on switch sees its gate at vdd over a negative
plate. The first two varactor segments exceed the rating gate to bulk at
vctrl 1.3 V, where their channels are not inverted at the gate's peak. The
core pair's 1.957 V comes from the tank rising above vdd just after
release, judged gate to bulk under the conservative rule.
