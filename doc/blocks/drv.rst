CML output driver (drv)
=======================

1 Design
--------

The driver takes the differential sine of the LC tank and drives the forwarded
clock into a 100 ohm differential termination with 300 fF on each side. It has
two differential CML stages with res_high_po loads and nfet tails. Both halves
are identical from the tank to the pads, and the duty cycle at the
differential crossing depends only on device mismatch.

The input is AC-coupled through 98 fF MIM capacitors. The pre-amplifier gates
are biased at 0.75 vdd through 21 kohm resistors from a gated divider, so the
tail keeps its headroom whatever the tank common mode is. The high-pass corner
is about 70 MHz. A DC-coupled nfet_01v8 pair at 0.9 V left the tail in triode
(see the failure notes).

The tails are mirrored from a reference current of 0.5 vdd over a 9 kohm
res_high_po, about 100 uA at tt. An NMOS-input amplifier, biased from the
bias cell, holds the lower end of that resistor at 0.5 vdd from the divider.
An LVT device with its gate at 0.75 vdd drops the reference device's drain to
about 0.44 V, close to the tails' own drains (0.39 to 0.46 V at tt), so the
mirror ratio holds. The pre-amplifier swing is then a fixed fraction of vdd,
and the output current moves only with the resistor corner and vdd (the
supply current spans -19 % to +23 % of tt). Mirrored from the bias cell
directly, the tails followed its 69 to 160 uA spread, and the swing fell to
427 mV at ss, -20 C, 1.71 V.

The ports are listed in the following table.

======  =========  =====================================================
port    direction  description
======  =========  =====================================================
tp, tn  input      tank nodes, 3.9 to 4.1 GHz, AC coupled
outp    output     follows tp, to the termination
outn    output     follows tn, to the termination
ibias   input      bias cell output, sunk by the amplifier's diode
pd      input      high turns every current off, ibias included
vdd     supply     1.8 V
vss     supply     ground
======  =========  =====================================================

2 Key sizes
-----------

The sizes that set the figures are given in the following table.

===================  ================================  ===============================================
device               size                              reason
===================  ================================  ===============================================
reference resistor   2 x res_high_po 1.41/18.7         9 kohm, 0.5 vdd across it
reference device     nfet_01v8 10/0.3, 2 fingers       100 uA at tt
drain drop device    nfet_01v8_lvt 2/0.15              gate at 0.75 vdd, drain of the reference at 0.44 V
amplifier pair       nfet_01v8_lvt 16/0.5, 4 fingers   input at 0.5 vdd, 0.13 mA tail at tt
pre-amplifier tail   nfet_01v8 150/0.3, 30 fingers     15x, 1.47 mA at tt
output tail          nfet_01v8 750/0.3, 150 fingers    75x, 7.50 mA at tt
pre-amplifier pair   nfet_01v8_lvt 8/0.15, 4 fingers   small tank load, low offset
pre-amplifier load   res_high_po 5.73/8                about 530 ohm
output pair          nfet_01v8_lvt 40/0.15, 8 fingers  switches fully on that swing
output load          2 x res_high_po 5.73/3.65         140 ohm per side
coupling capacitors  cap_mim_m3_1 7 x 7                98 fF, 90 % of the tank swing reaches the gates
gate bias resistors  res_high_po 0.35/20.6             about 21 kohm
bias divider         4 x res_high_po 0.35/10.3         0.75 and 0.5 vdd, 40 uA, off when pd is high
===================  ================================  ===============================================

In power-down the pfet in series with the divider opens, a switch in the
source of the input diode opens and the tail and amplifier gate lines are
pulled to vss. A bias cell that is still on then sees an open pin. The
former driver shorted its mirror diode to vss in power-down and sank the
bias cell's whole output.

3 Results
---------

Every figure below is from the schematic view, with junction areas and
estimated wire loads. The driver bench (benches/drv.sp, bench drv) feeds
ibias from a bias cell, drives tp and tn with a 4 GHz sine of 0.6 V amplitude
per side around 0.9 V through 200 ohm, and measures twelve cycles after 12 ns
of settling. The swing is the peak-to-peak differential voltage of
outp - outn. The supply current is the driver's alone, without the bias cell.

The nominal results of the driver bench are given in the following table
(signoff sim, no mismatch).

=======  ===========  ========  ========  ==========  ========
process  temperature  supply    duty (%)  swing (mV)  idd (mA)
=======  ===========  ========  ========  ==========  ========
tt       27 C         1.8 V     50.00     621         9.39
tt       -20 C        1.71 V    50.00     610         9.13
tt       -20 C        1.89 V    50.00     674         10.07
tt       105 C        1.71 V    50.00     550         8.53
tt       105 C        1.89 V    50.00     609         9.43
ss       -20 C        1.71 V    49.99     576         8.19
ss       -20 C        1.89 V    50.00     636         9.02
ss       105 C        1.71 V    49.99     517         7.64
ss       105 C        1.89 V    49.99     572         8.43
ff       -20 C        1.71 V    50.00     653         10.46
ff       -20 C        1.89 V    50.00     723         11.57
ff       105 C        1.71 V    50.00     589         9.82
ff       105 C        1.89 V    50.00     653         10.88
=======  ===========  ========  ========  ==========  ========

The least swing is 517 mV at ss, 105 C, 1.71 V. At tt, 27 C the driver draws
9.39 mA (16.9 mW), 0.8 mA more than the former driver, whose tails sat at a
lower drain voltage than their mirror diode and carried less than the ratio.

Mismatch was run by signoff sim with 30 samples at tt, 27 C, 1.8 V, which
draws the mismatch of the driver and of the bias cell that feeds it. The
spread of the driver bench is given in the following table.

======  =======  =============  ==============  =============  ==============  =============
corner  samples  duty (%)       duty sigma (%)  swing (mV)     swing sigma     idd (mA)
======  =======  =============  ==============  =============  ==============  =============
tt      30       49.49 - 50.41  0.26            580 - 644      16.3 mV         8.82 - 9.75
======  =======  =============  ==============  =============  ==============  =============

With the same sigma, the least nominal swing (517 mV at ss, 105 C, 1.71 V)
keeps 7.2 sigma above 400 mV. Mismatch was not run at ss or ff.

The configuration holds the driver to three rows: the specification's
duty_cycle (47 to 53 % over the 30 samples), driver_swing (at least 400 mV at
every process with both temperature ends and both supply ends) and
driver_swing_mismatch (at least 400 mV over the 30 samples).

The power-down block bench (drv_pd) leaves the bias cell on, holds pd high
for 5 ns and then releases it. Its results are given in the following table.

==================  =================  ================  ================  ============
condition           supply, pd (uA)    ibias, pd (uA)    ibias, on (uA)    wake (ns)
==================  =================  ================  ================  ============
tt, 27 C, 1.8 V     0.52               0.00002           100.4             8.5
ss, 105 C, 1.71 V   1.38               0.0003            100.1             11.3
ff, -20 C, 1.89 V   0.36               0.00001           110.7             7.8
ss, -20 C, 1.71 V   0.21               0.00001           69.4              13.0
ff, 105 C, 1.71 V   1.61               0.002             160.2             5.8
==================  =================  ================  ================  ============

The wake time runs from the fall of pd to the first output cycle that reaches
90 % of the settled peak. It is set by the amplifier's tail current charging
the 3 pF of tail gates, and is longest at ss, -20 C, where the bias cell
delivers 69 uA.

The driver's input stage is unchanged, so its load on the tank (drv_input:
15.6 fF per side small signal and 19.2 kohm loss per side at 0.6 V, tt) is
as before. drv_input now takes its bias from a bias cell and was not rerun.
