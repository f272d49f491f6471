Oscillator
==========

1 Design
--------

The oscillator (osc) is a complementary cross-coupled LC oscillator made of
three leaf cells: the core (vco), the 16-unit capacitor bank (bank) and the
coil model (coil). An NMOS tail mirrored 26:1 from the 100 uA bias sets about
3 mA. The tank is 1 nH with Q = 10 at 4 GHz, tuned by a fixed MIM capacitor,
the bank and a four-segment MOS varactor on vctrl. Raising vctrl raises the
frequency, and switching a bank unit in lowers it.

The coil's centre tap is left open in osc. The complementary pair sets the
tank common mode, so no current flows through the tap. The bank's port vpb,
the high level of its units' inverted code and so of its off plates, is
fed from vdd in osc. The bank is the drawn block, and its layout is
described in "Bank layout".

The ports of the cells are listed in the following table.

=========  ==========================================================  ================================
cell       ports                                                       notes
=========  ==========================================================  ================================
coil       tp tn ct                                                    substrate returned to ground
vco        tp tn vctrl ibias pd vdd vss                                pd high turns the tail off
bank       tp tn b0 ... b15 vpb vss                                    b_i high puts a unit in
osc        tp tn vctrl b0 ... b15 ibias pd vdd vss                     vco, bank and coil
=========  ==========================================================  ================================

2 Sizes
-------

The key devices are listed in the following table.

=====================  =======================================  ==============================================
element                size                                     reason
=====================  =======================================  ==============================================
NMOS pair              nfet_01v8_lvt 60/0.15 um, 30 fingers     LVT leaves the tail 0.24 V at ss (code 16)
PMOS pair              pfet_01v8 160/0.15 um, 80 fingers        common mode near mid-supply at 3 mA
tail, diode            nfet_01v8 104/0.25 and 4/0.25 um         26:1 mirror, short L for headroom
tail gate filter       res_high_po 0.35 x 17 um                 about 11 ns with xc1, no overshoot at start
fixed capacitor        MIM 19.63 x 19.63 um, tp to tn           brings the centre of the bank to 3.93 GHz
varactor segments      LVT 52 um, nfet_01v8 32, 24, 30 um       gates at vdd and 0.8, 0.62 and 0.4 vdd, L 0.5 um
coupling capacitors    MIM 15.96 to 10.84 um, one per gate      area and gate resistor scaled with the segment
bank unit              2 x MIM 6.85 x 6.85 um, LVT 22/0.15 um   step 0.51 of a band at tt
varactor ladder        res_high_po 1.41 um wide, 100 uA         taps recover in a few ns after a step
ladder decoupling      MIM 22 x 22 um on every tap              holds the taps at the start-up
bank bias resistors    res_high_po 0.35 x 40 um                 off switch reverse biased by vpb
=====================  =======================================  ==============================================

The varactor is split in four segments, each AC coupled to the tank and
biased from a res_high_po ladder, with the sources and drains on vctrl. A
single bias point gives a C-V step about 0.5 V wide, so staggered steps are
needed to tune over vctrl 0.4 to 1.3 V, and the sum of the steps leaves a
ripple in the gain. The loop follows the local gain while the pump trim
counts the secant between precharge levels 0 and 3, so the ripple moves the
loop's bandwidth across every band. The taps and widths were chosen to hold
the local gain over that secant within about ±7 % from 0.45 to 1.22 V at
every corner and swing, with the cube of the frequency counted. The top
segment is LVT, so that its step lies high enough to hold the gain up to
1.2 V at ss, where the supply is lowest and the gate bias follows it. Each
coupling MIM and gate resistor is scaled with its segment, so every gate
takes the same share of the swing and has the same 4 ns bias time constant.

The varactor ladder draws 100 uA (0.18 mW) and carries 1 pF on each tap,
because the tank's common-mode step at start-up couples through the
coupling capacitors into the taps. The former 18 uA ladder with 0.2 pF a
tap took more than 100 ns to recover, so the gates were still moving
while the loop settled, and the loop saw about 0.88 of the gain that the
model's step decks measured at tt and ff. With the stiffer ladder the
transistor loop's bandwidth agrees with the model's within 0.5, 2.3 and
6.9 % at tt, ss and ff (loop bench, signoff sim outside CI on commit
5168e8e, schematic; 8.9, 1.8 and 13.1 % before). The ladder stays on in
power-down.

The cell contains 66 transistors: 18 in the core and 48 in the bank.

3 Measured figures
------------------

Every figure below is from a schematic simulation. The sign-off bench is
benches/vco.py, which loads the tank with div2_cml and drv (100 Ohm and
300 fF per side). The block benches in benches/blocks/ load each side with
20 fF as an estimate of the same cells.

The tuning table at ss from benches/vco.py follows, from the vco bench of
the unfinished CI run of commit 9bd0d64 (schematic with the bank extracted;
a signoff sim run at ss on the same circuits gave the same figures). The vco
bench at tt and ff had not finished on the present varactor when this was
written.

======  ==============  ===============  ==============
code    vctrl 0.4 V     vctrl 0.85 V     vctrl 1.3 V
======  ==============  ===============  ==============
0       4.1480 GHz      4.2093 GHz       4.2711 GHz
8       3.6863 GHz      3.7318 GHz       3.7771 GHz
16      3.3409 GHz      3.3751 GHz       3.4086 GHz
======  ==============  ===============  ==============

The bench figures at ss from the same run follow.

==============================  ========
figure (benches/vco.py)         ss
==============================  ========
cover_low_ghz                   3.3409
cover_high_ghz                  4.2711
overlap_min_pct                 43.90
law_margin_pct                  16.65
band / 0.9 V at code 0, MHz/V   136.8
band / 0.9 V at code 8, MHz/V   100.9
band / 0.9 V at code 16, MHz/V  75.3
==============================  ========

law_margin_pct covers every reference from 244 to 256 MHz in 0.25 MHz
steps, four count phases and five patterns of synchroniser read slips.
The bench took 4.0 to 4.5 minutes a corner with two ngspice runs at once
in the oscillator's own design runs.

The gain at band centre (0.85 V) and its spread within ±0.4 band, from
the measured tuning curves of the model bench (eleven vctrl points, codes 0,
8 and 16, as splines, in the runs of ``make params`` behind the committed
parameter sets; signoff sim, schematic with the bank extracted), are given
in the following table.

======  ====================================  ====================================  ====================================
code    tt                                    ss                                    ff
======  ====================================  ====================================  ====================================
0       145.9 MHz/V, −9.4 % to +7.2 %         143.0 MHz/V, −9.0 % to +0.6 %         144.3 MHz/V, −9.5 % to +15.3 %
8       110.2 MHz/V, −10.6 % to +5.5 %        104.8 MHz/V, −8.6 % to +1.9 %         113.6 MHz/V, −12.0 % to +11.4 %
16      85.6 MHz/V, −12.6 % to +6.2 %         78.4 MHz/V, −8.7 % to +3.0 %          92.5 MHz/V, −16.1 % to +5.6 %
======  ====================================  ====================================  ====================================

At no code and corner does the gain stay within ±8 % of its centre value
over the whole ±0.4 band. The spread is the ripple of the four segments'
steps, which the taps and widths hold within about ±7 % of the secant
between precharge levels 0 and 3, the gain that the pump trim counts, from
0.45 to 1.22 V (settled tuning runs of the varactor's design, outside the
benches).

The supply current from benches/blocks/osc_tune.sp is 3.09 mA at tt
(code 8, vctrl 0.85 V), 3.30 mA at ss and 2.97 mA at ff. The tank swing at
code 16 falls to 0.57 V peak differential at ss, against 0.73 V at tt.

Start-up was checked by benches/blocks/osc_startup.sp at ss (105 C, 1.71 V)
at code 16, the lowest tank resistance, with a 20 mV kick. The tank holds
0.30 V peak differential at 60 uA bias (2.0 mA supply) and decays at 30 uA.
At 40 uA it still swings 0.12 V after 20 ns but is slowly falling, so
the start-up margin in tail current is about 1.7 to 2.5.

The capacitance seen on vctrl while the tank oscillates at code 8, from
the model bench's varactor decks (charge drawn by a ramp across each point,
less that of a held copy), is 1.245, 0.865 and 0.525 pF at vctrl 0.4, 0.85
and 1.3 V at tt, 1.270, 0.865 and 0.530 pF at ss and 1.234, 0.876 and 0.534
pF at ff (runs of ``make params``, signoff sim, schematic with the bank
extracted). It belongs in the filter's C2, and the model adds it there.
benches/blocks/osc_vctrl_cap.sp gives the idle capacitance besides; its
figures for the present varactor were not run.

4 Open points
-------------

The gain spread within ±0.4 band exceeds ±8 % at every corner
(kvco_spread_pct 12.60, 8.97 and 16.15 % at tt, ss and ff). The capacitance on vctrl
depends on vctrl and on whether the tank oscillates, so the filter's C2
should be checked against both.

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
10 um (about 10 kOhm) it settles in about 4 ns, at the cost of a gain ripple
at code 16 of +12.0 % against +9.8 %.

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

The figures of the oscillator follow, from signoff sim on the schematic.
The tt and ff columns are from the circuit before the tail gate filter
and the stiffer ladder, and the last column from the present circuit in the
CI run of commit 1da5837. Only ff is a row, and ss was not run.

=========================  ========  ========  ==============
figure                     tt        ff        ff, present
=========================  ========  ========  ==============
device_voltage_v           2.3704    2.5864    2.4198
oxide_voltage_v            2.3687    2.5864    2.4163
drain_source_voltage_v     1.8529    1.9393    1.9256
junction_voltage_v         2.3704    2.5834    2.4198
mim_voltage_v              1.8732    1.9605    1.9456
largest, kicked copies     2.2500    2.3938    2.4059
bench_cpu_s                191.17    219.39    297.41
=========================  ========  ========  ==============

The devices over the rating at ff before the filter are listed in the
following table.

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

The bank's off plates were also biased from a decoupled res_high_po
divider at 0.6 vdd, with a 2/0.15 um nfet to ground on every inner plate
to hold the plates of on units at release. Every bank transistor then stayed
within 1.919 V at ff (osc_stress, signoff sim, schematic, commit 3a136c2),
but the off junctions' lower reverse bias moved the bands up, and the loop
bench at ss locked on code 1 at vctrl 0.67 V instead of code 2 at 1.03 V.
There the pump leaves a static phase offset of about 9 ps, and the loop
ended 20.2 ps off in its last 32 cycles against the 20 ps of the lock row,
so the bank keeps its plates on vdd (swathclock design failures, section
32, note 8).

The tail's gate (bt) is fed from the mirror's diode through about 18 kOhm,
so that with xc1 it rises with a time constant of about 11 ns. The bias
cell overshoots at its own start-up (366 uA into ibias about 21 ns after
release, 118 uA settled, ff), and without the resistor bt followed it to
1.02 V against 0.906 V settled. bt now peaks at 0.914 V against 0.909 V,
and the tank starts about 25 ns later (scratch runs of the oscillator and
its bias cell with 20 fF loads, ff, codes 0 and 16, vctrl 1.3 V). Its
frequency then settles faster, because the tail current no longer decays
from an overshoot. The model bench at ss (signoff sim, schematic) gives
osc_start_tau_ns 6.4 against 67 and an offset at start of -0.59 MHz, with
osc_tc -33.5 ppm/C, drift_span_c 71.8 C and relock 0.88 us. The vco
bench at ss gives a law margin of 17.28 % against 14.47 % for the circuit
without the filter in the same conditions, with the same cover (3.330 to
4.267 GHz) and 38.9 % overlap (both signoff sim, schematic). The law
margin is known to move by a few points with small shifts of the bands
(swathclock design failures, section 30, note 8). On
osc_stress at ff (signoff sim, schematic, the circuit of this change) the
largest voltage falls from 2.586 to 2.420 V, at an off bank switch (code 0,
vctrl 1.3 V, released, 2.405 V kicked), because the swing no longer
overshoots while the varactor taps recover. The core pair stays at
1.956 V gate to bulk. That peak comes before the tail conducts, when the
tank drifts 65 mV above vdd after release. The same oscillator with 20 fF
loads in place of div2_cml and drv stays at 1.877 V there, so the drift
comes from the released loads.

7 Start margin
--------------

The start margin is the bias cell's own current into the tail mirror's
input (ibias) over the least current into that input with which the
oscillator still starts. The sign-off bench benches/osc_start.py reads the
delivered current from an operating point of the bias cell into the
oscillator at code 16, and searches every code from 0 to 16 at vctrl 0.4 and
1.3 V with div2_cml, the first div2_tspc and drv on the tank. A run starts
from a 20 mV differential kick and counts as started when the differential
peak over its last 2 ns, 18 to 20 ns after the kick, reaches 0.1 V. The rows
osc_start_margin (tt, ss and ff), osc_start_margin_slow_crossing (ss, -20 C,
1.71 V) and osc_start_margin_fast_crossing (ff, 105 C, 1.71 V) require at
least 2.

The search runs once over all 34 points, starting at code 16 and vctrl
0.4 V. The first point is bisected geometrically between 2 and 200 uA to
1.9 %. A later point that starts at the worst current found so far cannot
be worse and costs one run, and one that does not start there is bisected
from that current upwards. A bisection whose bracket lies more than 10 %
clear of the current for a margin of 2 stops one step early, so a printed
margin is then at most 3.7 % low. A point takes 41 runs and about 250 CPU-s,
against about 380 CPU-s for the former search of eight steps at every code
and vctrl point, which gave the same worst currents to within 0.1 uA at all
five points.

The figures of the present oscillator (signoff sim outside CI, schematic,
commit 017cf84) are given in the following table. The worst case is code 16
at vctrl 0.4 V everywhere.

=====================  ==============  ==============  ============  ======  ========
point                  least start     delivered       margin        runs    CPU
=====================  ==============  ==============  ============  ======  ========
tt                     44.13 uA        100.1 uA        2.269         41      253 s
ss                     65.56 uA        99.74 uA        1.521         41      250 s
ff                     34.31 uA        110.5 uA        3.222         41      259 s
ss, -20 C, 1.71 V      129.9 uA        69.16 uA        0.5325        41      248 s
ff, 105 C, 1.71 V      47.43 uA        159.8 uA        3.369         41      251 s
=====================  ==============  ==============  ============  ======  ========

The margin misses at ss and at the slow crossing. At ss the tail is in
triode at the delivered current (0.19 V across it against a Vdsat of
0.22 V, 1.98 mA) and code 16 needs about 1.5 mA. At ss, -20 C, 1.71 V the
gate-source voltages of the 60/160 um pair take all but about 0.05 V of the
supply. Code 16 needs about 0.92 mA there, and the pair carries at most
about 1.1 mA even with the tail nearly shorted, so a stiffer tail adds
little. A 35:1 tail meets the margin at ss (2.065) but not at the slow
crossing (0.763), and its larger swing costs drift and gain spread at ss
(swathclock design failures, section 31). A redesign with its tail current
from 0.5 vdd over a res_high_po resistor and a wider pair met every start
margin (2.37 to 6.49) but was withdrawn for its varactor's linearity and
drift (swathclock design failures, section 30).

8 Tuning speed
--------------

benches/blocks/osc_step.sp runs five oscillators at code 6 and the tt lock
point (vctrl 0.5725 V). Two held 20 mV either side of the lock point give
the static slope, and two stepped there by 20 mV at 30 ns give the gain that
the loop sees, each timed against one held at the lock point. On the present
oscillator the stepped gain is 0.947 to 0.955 of the static slope 5 to 10 ns
after the step and reaches 0.98 only after about 50 ns (hand run at tt,
schematic), because the varactor gates follow vctrl through the varactor's
own capacitance and bleed back through their gate resistors while the
ladder taps move with them. The model takes its oscillator gain from a
20 mV step averaged 20 to 60 ns after it ("Model fit and loop figures").
