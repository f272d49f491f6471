CML output driver (drv)
=======================

1 Design
--------

The driver takes the differential sine of the LC tank and drives the forwarded
clock into a 100 ohm differential termination with 300 fF on each side. It has
two differential CML stages with res_high_po loads and nfet tails mirrored from
the 100 uA bias input. Both halves are identical from the tank to the pads, and
the duty cycle at the differential crossing depends only on device mismatch.

The input is AC-coupled through 98 fF MIM capacitors. The pre-amplifier gates
are biased at 0.75 vdd through 21 kohm resistors from a gated divider, so the
tail keeps its headroom whatever the tank common mode is. The high-pass corner
is about 70 MHz. A DC-coupled nfet_01v8 pair at 0.9 V left the tail in triode
(see the failure notes).

The ports are listed in the following table.

======  =========  =====================================================
port    direction  description
======  =========  =====================================================
tp, tn  input      tank nodes, 3.9 to 4.1 GHz, 0.5 to 0.8 V per side
outp    output     follows tp, to the termination
outn    output     follows tn, to the termination
ibias   input      100 uA sunk by the diode-connected mirror device
pd      input      high turns every current off
vdd     supply     1.8 V
vss     supply     ground
======  =========  =====================================================

2 Key sizes
-----------

The sizes that set the figures are given in the following table.

===================  ================================  ===============================================
device               size                              reason
===================  ================================  ===============================================
mirror diode         nfet_01v8 10/0.3, 2 fingers       100 uA at 0.78 V (tt)
pre-amplifier tail   nfet_01v8 150/0.3, 30 fingers     15x, 1.38 mA at tt
output tail          nfet_01v8 750/0.3, 150 fingers    75x, 7.08 mA at tt
pre-amplifier pair   nfet_01v8_lvt 8/0.15, 4 fingers   small tank load, low offset
pre-amplifier load   res_high_po 5.73/8                about 530 ohm, 0.8 V swing at tt
output pair          nfet_01v8_lvt 40/0.15, 8 fingers  switches fully on that swing
output load          2 x res_high_po 5.73/3.65         140 ohm per side
coupling capacitors  cap_mim_m3_1 7 x 7                98 fF, 90 % of the tank swing reaches the gates
gate bias resistors  res_high_po 0.35/20.6             about 21 kohm
bias divider         4 x res_high_po 0.35/10.3         0.75 vdd, 40 uA, off when pd is high
===================  ================================  ===============================================

In power-down the pfet in series with the divider opens and a small nfet pulls
the mirror gate to vss. The bias block's 100 uA then flows into that nfet, so the
bias block is expected to be powered down with the driver.

3 Results
---------

Every figure below is from the schematic view, with junction areas and
estimated wire loads. The driver bench drives tp and tn with a 4 GHz sine of
0.6 V amplitude per side around 0.9 V through 200 ohm, feeds ibias from an ideal
100 uA source, and measures twelve cycles after 12 ns of settling. The supply
current includes the 100 uA bias input.

The nominal results of the driver bench are given in the following table.

=================  ========  ==========  ========
corner             duty (%)  swing (mV)  idd (mA)
=================  ========  ==========  ========
tt, 1.8 V, 27 C    50.00     586         8.73
ss, 1.71 V, 105 C  49.99     579         8.39
ff, 1.89 V, -20 C  50.00     566         8.99
ss, 1.71 V, -20 C  49.99     602         8.43
ff, 1.71 V, 105 C  50.00     530         8.73
=================  ========  ==========  ========

At tt the power is 15.7 mW. Over input amplitudes of 0.5 to 0.8 V per side the
swing stays within 565 to 589 mV at tt, ss and ff, and the duty cycle within
49.99 to 50.00 %. At tt the figures did not change by more than 1 mV between
3.9 and 4.1 GHz, and not at all between input common modes of 0.7 and 1.1 V.

Mismatch was run with the kit's mismatch switch set and the header's seed
replaced. The spread of the driver bench is given in the following table.

======  =======  =============  ==============  =============
corner  samples  duty (%)       duty sigma (%)  swing (mV)
======  =======  =============  ==============  =============
tt      30       49.30 - 50.56  0.30            552 - 637
ss      10       49.50 - 50.36  0.29            560 - 593
ff      10       49.51 - 50.32  0.27            537 - 585
======  =======  =============  ==============  =============

The driver's own load on the tank and its power-down behaviour were measured
with two block benches (drv_input and drv_pd). The results are given in the
following table.

=========================================  ====  ====  ====
figure                                     tt    ss    ff
=========================================  ====  ====  ====
input capacitance per side, small (fF)     15.6  15.5  15.4
input capacitance per side, 0.6 V (fF)     14.5  14.8  14.2
input loss per side, 0.6 V (kohm)          19.2  19.2  19.0
supply current with pd high (uA)           1.2   1.9   0.6
wake from pd to 90 % swing (ns)            15.5  16.0  15.3
=========================================  ====  ====  ====

The input capacitance includes the 5 fF wire estimate on each tank node. The
wake time is set by the 100 uA bias current charging the gates of the tail
devices.
