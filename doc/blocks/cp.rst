.. ----------------------------------------------------------------------------
.. cp.rst    charge pump, loop filter and bias
.. ----------------------------------------------------------------------------

Charge pump, loop filter and bias
=================================

1 Charge pump (cp)
------------------

1.1 Design
~~~~~~~~~~

The pump steers a cascoded PMOS source and a cascoded NMOS sink between
vctrl and a dump node. A two-stage amplifier in unity gain holds the dump
node at vctrl, so the common nodes of the steering pairs do not move when a
pair changes over and charge sharing is small. The current is
I = I0 + code·Iu with I0 = 9·Iu and code = icp[3:0], built from 24 identical
units per side (a base branch of nine units and binary branches of 1, 2, 4
and 8). A disabled branch has its cascode gate railed.

Each switch gate has its own two-stage driver. The small first stages are
ratioed so that each pair makes before it breaks, which keeps the source and
sink from being left open for part of an edge, and they present the PFD with
small loads. The second stages are 0.7 times the size first chosen, because
a faster gate edge couples more charge into vctrl and raised the gain near
zero phase at ff. The pump's charge balance is set at these drivers. The
pull-down that turns the vctrl PMOS switch on is 3.2 um against 2.1 um for
the others. That switch has its source near vctrl and its body on vdd, so it
conducts only late in the fall of its gate, and with the narrower pull-down
equal up and dn pulses left the up side short of charge.

The dump buffer is a folded cascode with an LVT NMOS input pair for the upper
part of the vctrl range and a PMOS pair for the lower part, both summed into
a wide-swing NMOS mirror, followed by a PMOS common-source stage with an
NMOS sink. It is Miller compensated with 2 pF and a 1 kΩ res_high_po in
series. Four MIM plates on the dump node carry the one-sided pulses of
acquisition, which the amplifier cannot follow within a reference cycle.
Every current of the buffer is a multiple of the pump's own unit (vbp, vbn)
and its cascodes take vbpc and vbnc, so it has no bias of its own and is off
in power-down with the rest of the pump.

The unit current is a reference voltage over a resistor. An amplifier forces
vref = 0.484·vdd across rref, eight 3 kΩ res_high_po segments of the same
geometry as the filter resistor, and the reference branch (two units) sets
vbp. Icp·R is then independent of the resistor corner and proportional to
vdd. Every mirror is cascoded in the wide-swing style, with the cascode
gates taken from narrow diodes (vbpc from the ibias input, vbnc from one
pump unit). The 100 µA ibias from the bias block feeds only the amplifier
tails and the vbpc diode.

When pre is high, the output branches are disabled but the reference keeps
running, and a res_high_po ladder (1.2 mA at tt, drawn only while pre is
high) drives both vz and vctrl to one of four levels through transmission
gates selected by presel[1:0]. The n-well of those gates is switched to the
top tap while precharging, because with the well on vdd their body effect
left them almost off between 0.9 and 1.1 V at the slow corner at −20 °C.
pd high clamps ibias, vbp and vbn and switches off the ladder and the
divider.

1.2 Ports
~~~~~~~~~

The pump ports are listed below in subcircuit order.

=================  =========  =================================================
Port               Direction  Description
=================  =========  =================================================
up, upb            input      source current into vctrl while up is high
dn, dnb            input      sink current from vctrl while dn is high
icp0 to icp3       input      pump code, I = (9 + code)·Iu
pre                input      precharge vz and vctrl, pump outputs disabled
presel0, presel1   input      precharge level, 0 to 3
ibias              input      100 µA from the bias block
vctrl              output     control node, R and C2 of the filter
vz                 output     node between R and C1, precharge only
pd                 input      power-down
vdd                supply     1.8 V
vss                supply     ground
=================  =========  =================================================

1.3 Key sizes
~~~~~~~~~~~~~

The key sizes are listed below.

=====================  ==============================  =========================
Device                 Size (µm)                        Reason
=====================  ==============================  =========================
PMOS source unit       16/0.5, 24 units per side       0.22 V across it at tt
PMOS cascode unit      16/0.25                          saturation at vctrl 1.3 V
NMOS source unit       6/0.5                            0.2 V across it at tt
NMOS cascode unit      6/0.25
Steering pair, up      PMOS 20/0.15                    feedthrough against drop
Steering pair, dn      NMOS 5/0.15
Switch drivers, up     first stage 2.0/0.5 (P/N),      make before break, gain
                       second stage 4.2/2.1            near zero at ff
vctrl switch pull-     NMOS 3.2/0.15                   earlier turn-on of the
down, up                                               vctrl PMOS switch
Switch drivers, dn     first stage 0.8/1.0 (P/N),      as above, for NMOS
                       second stage 2.1/1.05
Buffer input pairs     LVT NMOS 8/0.5, PMOS 16/0.5,    covers 0.4 to 1.3 V
                       one unit tail each
Buffer output stage    PMOS 24/0.25, NMOS sink of      drives the dump plates
                       three units
Buffer compensation    MIM 31.6 × 31.6 (2 pF),         phase margin at tt
                       res_high_po 1.41/4 (1 kΩ)
Dump capacitor         4 × MIM 22.2 × 22.2 (4 pF)      one-sided pulses
rref                   8 × res_high_po 1.41/11.8       24 kΩ, same segment as R
Level switches, vz     LVT NMOS 40/0.15 (120 on the    5 mV in 150 ns at every
                       top level), PMOS 80/0.15        corner run
=====================  ==============================  =========================

The pump contains 186 MOS instances (278 counting multipliers), 16
res_high_po and 4 cap_mim_m3_1 instances. Each input of the pump is the gate
of one first-stage driver, 2.5 µm of gate on up and upb and 1.8 µm on dn and
dnb. The buffer adds about 92 µm² of gate and 1000 µm² of MIM capacitor,
about 1400 µm² in all with wiring (an estimate, not drawn).

1.4 Results
~~~~~~~~~~~

The buffer figures come from buffer decks, copies of the pump alone at code 6
with an ideal 100 µA ibias and up and dn low, so both switch pairs are
steered to the dump node (schematic, operating point and transient, not kept
in the repository). The switching rows are the mean over the last eight
cycles of offset bench copies (benches/blocks/pump_offset.sp at 250 MHz with
a 10 ps time step, schematic) at three fb delays, with the withdrawn detector
of commit 75d362b in front of a pump that had this buffer. The following
table gives vdump − vctrl in mV.

=====================  ===========  ===========  ===========
Run                    0.4 V        0.85 V       1.3 V
=====================  ===========  ===========  ===========
Operating point, tt    +0.24        +0.13        +0.13
Operating point, ss    +0.36        +0.21        +0.24
Operating point, ff    +0.30        +0.14        +0.13
Switching, tt          +0.14/+0.33  +0.04/+0.16  +0.09/+0.14
Switching, ss          −0.45/+0.52  +0.13/+0.26  −0.22/+0.31
=====================  ===========  ===========  ===========

In the buffer decks a 20 mV step of vctrl overshoots by 1.0 to 2.3 mV at tt,
ss and ff and by up to 3.0 mV at the fast crossing, and settles within 2 mV in
13 to 36 ns. A 100 µA, 400 ps pulse into the dump node (40 fC) moves it by
7 to 10 mV, with under 1.9 mV left 40 ns later. The loop gain at tt is 76 to
85 dB with a crossover of 16 to 22 MHz and a phase margin of 59 to 66
degrees. The ac analysis at ss and ff gave no usable answer, so stability
there rests on the step responses, which ring no more than at tt. The buffer
draws 104 to 117 µA at tt, 84 to 94 µA at ss and 132 to 147 µA at ff over
vctrl 0.4 to 1.3 V.

The DC figures below come from the cp_currents and cp_codes benches
(schematic, ibias an ideal 100 µA) run on the first-loop pump. Its sources,
sinks, mirrors and reference are those of the present pump, but the benches
were not rerun with the present drivers and buffer. Mismatch is
(Iup − Idn) over their mean.

==============================  ===========  ===========  ===========
Figure                          tt           ss           ff
==============================  ===========  ===========  ===========
Iup code 0, vctrl 0.85 V (µA)   165.2        133.7        204.9
Iup code 6 (µA)                 275.2        222.8        341.3
Iup code 15 (µA)                440.0        356.3        545.4
Mismatch 0.4 to 1.3 V, code 0   +0.5/−0.6 %  +0.5/−0.6 %  +0.5/−1.2 %
Mismatch 0.4 to 1.3 V, code 6   +0.5/−0.6 %  +0.6/−0.8 %  +0.5/−1.2 %
Mismatch 0.4 to 1.3 V, code 15  +0.6/−0.6 %  +0.8/−1.1 %  +0.5/−1.1 %
Code step (% of current)        4.3 to 11.1  4.3 to 11.1  4.3 to 11.1
==============================  ===========  ===========  ===========

Outside 0.4 to 1.3 V the sink or source leaves saturation. At code 15 and tt,
Idn is 395.5 µA at 0.2 V and Iup is 378.6 µA at 1.6 V. At ss Iup falls to
207 µA at 1.6 V, and at ff it stays at 525.8 µA. The supply current in
power-down was 4.4 nA at tt, 37 nA at ss and 4.2 nA at ff with the first-loop
pump and has not been measured with the present one.

With the filter resistor measured by lpf_values, Icp·R at code 6 is 3.30 V at
tt, 3.14 V at ss and 3.45 V at ff, which is the ±5 % of the supply.

The switching bench (cp_switching) drives up and dn with equal 150 ps pulses
at 250 MHz through 50 Ω with 40 ps edges, code 6, into lpf plus 0.6 pF for the
varactor, after a precharge to level 2. Net charge and ripple are taken over
the last 20 reference cycles of 400 ns. It was run with the present pump at
tt only (schematic), where it gave the figures below.

==============================  ===========
Figure                          tt
==============================  ===========
Net charge per cycle (fC)       +2.35
vctrl ripple, one cycle (mV)    3.79
Supply current in lock (µA)     701
Supply current in precharge     1.89
(mA)
==============================  ===========

The net charge is 2.9 fC more positive than with the pull-down at 2.1 µm
(−0.56 fC on the same bench at tt), which is the intended effect of the wider
pull-down, and the ripple is 0.5 mV larger (3.31 mV before). With the PFD in front of the
pump, the charge zero of the pair comes from benches/pfd.sp and the offset
bench and is given in "PFD and reference buffer", section 4.

The precharge bench (cp_precharge) starts vctrl and vz at 0 V with lpf and
0.6 pF, raises pre and reads both nodes 150 ns later against their final
value. The figures below come from the first-loop pump and were not rerun
with the present drivers and buffer.

====================  ========  ========  ========
Figure                tt        ss        ff
====================  ========  ========  ========
Level 0 (V)           0.550     0.528     0.570
Level 1 (V)           0.750     0.716     0.783
Level 2 (V)           0.951     0.904     0.996
Level 3 (V)           1.151     1.092     1.209
Worst error (mV)      0.06      0.74      0.002
Supply current (mA)   1.87      1.55      2.30
====================  ========  ========  ========

The levels scale with vdd. At the crossings (ss at −20 °C and 1.71 V, ff at
105 °C and 1.71 V) the worst error was 2.35 mV and 0.004 mV.

1.5 Known issues and history
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cp_switching was run only at tt, and cp_currents, cp_codes and cp_precharge
were not rerun with the present drivers and buffer. The whole transistor loop
with this pump is run in CI, and its results are not in this note. No
mismatch run has been made.

The pump's earlier forms are recorded in "swathclock design failures". The
make-before-break drivers and four dump plates came with the revision of
section 11 ("Detector and pump balance"), and the complementary followers
that then held the dump node were found 52 to −36 mV off vctrl over 0.4 to
1.3 V (section 17, "Detector gain, second attempt"). The two-stage buffer
and the drivers at 0.7 times are described in section 18 ("Detector and
pump, third attempt"), and the wider pull-down of the vctrl switch in
section 21 ("Detector and pump, fourth attempt").

2 Loop filter (lpf)
-------------------

R is four res_high_po segments of 1.41 by 11.8 µm in series, the same segment
used in the pump's rref. C1 is an array of 22 MIM plates of 30 by 30 µm and C2
one plate of 25.35 by 25.35 µm. Both capacitors have their bottom plate on
vss, so the bottom-plate parasitic is shorted. The values below come from
lpf_values (schematic). C2 includes 20 fF of wire estimate and the resistor's
own parasitic.

================  ========  ========  ========
Figure            tt        ss        ff
================  ========  ========  ========
R (kΩ)            11.98     14.11     10.11
C1 (pF)           40.0      44.9      35.4
C2 (pF)           1.31      1.47      1.16
================  ========  ========  ========

3 Bias (bias)
-------------

The bias is a beta-multiplier (constant-gm) core with a 4:1 NMOS pair, a
res_high_po source resistor of 1.41 by 14.5 µm and a 25 µA core current. Each
of the four outputs is a cascoded PMOS mirror of four core units. A weak
PMOS (0.42/8 µm, 1.4 µA at tt) pulls a start node high whenever the core
carries no current, which pulls the PMOS gate line down. pd clamps the gate
lines and the start node, so every release of pd starts from zero current.

The figures below come from bias_currents (operating point started in the
zero-current state) and bias_startup (supply ramp of 20 ns, pd high from 300
to 500 ns, outputs into nfet diodes of 5 × 4/1 µm), schematic.

==================================  ========  ========  ========
Figure                              tt        ss        ff
==================================  ========  ========  ========
Each output (µA)                    100.2     99.7      110.7
Output change over 0.5 to 0.9 V     0.03 %    0.04 %    0.03 %
Start-up after supply ramp (ns)     25.1      34.5      18.2
Start-up after pd falls (ns)        24.3      33.8      17.8
Supply current (µA)                 478       474       530
Supply current in pd (nA)           0.46      4.2       0.43
==================================  ========  ========  ========

The output current rises with temperature. At the crossings it was 69.1 µA
(ss, −20 °C, 1.71 V) and 159.9 µA (ff, 105 °C, 1.71 V), with start-up in
32 ns and 27 ns.

4 Dump node tracking
--------------------

The dump node must follow vctrl within a few millivolts over the whole
control range. Every change-over of a steering pair moves the pair's common
node, and the charge of that node is taken from or given to vctrl. With the
complementary followers that first held the dump node, vdump - vctrl was
+52, +3 and -36 mV at vctrl 0.4, 0.85 and 1.3 V (tt, both pairs steered to
the dump node), and the charge zero of the withdrawn detector and pump spread
over 70 ps at tt. With the dump node forced to vctrl by an ideal source the
spread fell to 7 ps. The charge steps put a steering node at roughly 0.1 to
0.3 pF, so 4 mV of tracking error already moves about 1 fC, about 4 ps at
Kpd = 1 and code 6. The two-stage buffer holds vdump - vctrl between +0.1
and +0.4 mV over 0.4 to 1.3 V at every corner (swathclock design failures,
sections 17 and 18).

The buffer holds the dump node only while vctrl stands still. In the loop,
after the 100 ps step at tt, vctrl falls about 7 mV at every pulse and the
dump node takes the complementary charge, so vdump − vctrl reached +11.9 mV
just before a pulse (loop deck rerun with the pump output and vdump
recorded, schematic). A pulse also moves vctrl while one switch of the pair
is still on the dump side. When fb is early, the up switch turns on after
vctrl has fallen, and nup dumps its charge at the old level into vctrl. The
following table gives the charge per reference cycle with fb early by
79.8 ps, pump code 3 and vctrl starting at 0.5725 V (detector decks at tt,
schematic, eight cycles).

=======================================  ==============  =================
Load on vctrl                            charge (fC)     vdump − vctrl
                                                         before a pulse
=======================================  ==============  =================
held at 0.5725 V                         16.3 to 17.3    not recorded
filter and 0.898 pF, free                13.5 to 15.5    1.1 to 11.8 mV
as above, 1 pF dump plate, doubled       14.4 to 15.3    1.4 to 4.9 mV
output stage
=======================================  ==============  =================

In the whole loop the charge slope over the step's cycles is 0.824 of
Icp·Kpd at tt and 0.762 at ss. The faster buffer wins back little, because
most of the loss is the switching node's own capacitance against C2 and the
varactor, so the pump was left as it is and the model measures the detector
and pump with vctrl free (Model fit and loop figures, section 2).
