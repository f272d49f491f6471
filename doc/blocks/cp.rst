Charge pump, loop filter and bias
=================================

1 Charge pump (cp)
------------------

The pump steers a cascoded PMOS source and a cascoded NMOS sink between
vctrl and a dump node. A complementary unity-gain buffer holds the dump node
at vctrl, so the common nodes of the steering pairs stay put when a pulse
begins and charge sharing is small. The current is I = I0 + code·Iu with
I0 = 9·Iu and code = icp[3:0], built from 24 identical units per side (a base
branch of nine units and binary branches of 1, 2, 4 and 8). A disabled
branch has its cascode gate railed.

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
Dump buffer            LVT NMOS pair 8/0.25, PMOS      covers 0.2 to 1.6 V
                       pair 20/0.15, 60 µA and 56 µA
                       tails, 1 pF on the dump node
rref                   8 × res_high_po 1.41/11.8       24 kΩ, same segment as R
Level switches, vz     LVT NMOS 40/0.15 (120 on the    5 mV in 150 ns at every
                       top level), PMOS 80/0.15        corner run
=====================  ==============================  =========================

The pump contains 164 MOS instances (254 counting multipliers), 15
res_high_po and 3 cap_mim_m3_1 instances. The inputs load the PFD with about
13 fF on up and upb and 5 fF on dn and dnb (ac at 100 MHz, tt, schematic).

The DC figures below come from the cp_currents and cp_codes benches
(schematic, ibias an ideal 100 µA). Mismatch is (Iup − Idn) over their mean.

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
Supply current in pd (nA)       4.4          37           4.2
==============================  ===========  ===========  ===========

Outside 0.4 to 1.3 V the sink or source leaves saturation. At code 15 and tt,
Idn is 395.5 µA at 0.2 V and Iup is 378.6 µA at 1.6 V. At ss Iup falls to
207 µA at 1.6 V, and at ff it stays at 525.8 µA.

With the filter resistor measured by lpf_values, Icp·R at code 6 is 3.30 V at
tt, 3.14 V at ss and 3.45 V at ff, which is the ±5 % of the supply.

The switching bench (cp_switching) drives up and dn with equal 150 ps pulses
at 250 MHz through 50 Ω with 40 ps edges, code 6, into lpf plus 0.6 pF for the
varactor, after a precharge to level 2. Net charge and ripple are taken over
the last 20 reference cycles of 400 ns.

==============================  ===========  ===========  ===========
Figure                          tt           ss           ff
==============================  ===========  ===========  ===========
Net charge per cycle (fC)       −1.43        −0.86        −2.25
vctrl ripple, one cycle (mV)    2.26         1.83         3.09
Supply current in lock (µA)     663          573          789
==============================  ===========  ===========  ===========

In closed loop the net charge becomes a static phase offset of about 5 ps at
tt (1.43 fC over 275 µA).

The precharge bench (cp_precharge) starts vctrl and vz at 0 V with lpf and
0.6 pF, raises pre and reads both nodes 150 ns later against their final
value.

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
