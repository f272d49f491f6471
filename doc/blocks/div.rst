Dividers
========

1. div2_cml
-----------

div2_cml is a master-slave CML divide-by-2 driven from the tank, followed by
an AC-coupled CMOS converter. Each latch is a res_high_po-loaded track pair
and cross-coupled pair over an LVT clock pair and an nfet tail.

The clock pairs are AC coupled to the tank through 72 fF MIM capacitors and
biased at 0.75 vdd through 30 kOhm, which gives a 60 MHz high-pass. With the
clock gates at the tank common mode (0.8 to 1.1 V), the tails sat in triode at
ss, -20 C (0.10 to 0.13 V across them). At 0.75 vdd they hold 0.38 V at
ss, -20 C, 1.71 V, against a saturation voltage of 0.14 V.

The tail current does not come from the bias cell directly. A swing replica,
a fifth of one latch fully switched into five load resistors in series, is
held at 0.25 vdd below vdd by an amplifier that drives the gates of every
tail. The tails therefore carry 0.25 vdd over the load resistor, about
0.2 mA at tt, and each latch swings 0.25 vdd at every corner. The bias cell
only feeds the amplifier (a quarter of its current). Fed straight from the
bias cell, the tails followed its 69 to 160 uA spread, and at ff, 105 C the
0.4 mA tail left the latches too little gain to regenerate. The loads are
about 2.6 kOhm and the cross-coupled pairs are 1.5 times the track pairs for
the same reason.

The converter couples sp through a 98 fF MIM capacitor into an inverter that
a 50 kOhm res_high_po self-biases at its own trip point, so the duty cycle
does not follow the CML common mode. Two inverters then drive out.

While pd is asserted, a switch in the source of the input diode opens, so a
bias cell that is still on sees an open pin and delivers nothing. The tail
and amplifier gate lines are pulled to vss, the gate-bias divider is cut
from vdd, the converter footer opens and out is held high.

The master loads differ by 0.5 fF on purpose. A noiseless simulation
otherwise holds both latches at their balanced metastable point and out never
toggles.

The ports are listed in the following table.

====== ========= =====================================================
port   direction description
====== ========= =====================================================
inp    input     tank, positive side, AC coupled
inn    input     tank, negative side, AC coupled
out    output    CMOS clock at half the input frequency
ibias  input     bias cell output, sunk by the amplifier's diode
pd     input     power-down, high = off
vdd    supply    1.8 V
vss    supply    ground
====== ========= =====================================================

The sizes that set the figures are given in the following table.

=====================  ==========================================  ==========================================
device                 size                                        reason
=====================  ==========================================  ==========================================
coupling capacitors    cap_mim_m3_1 6 x 6 um                       83 % of the tank swing reaches the gates
clock pairs            nfet_01v8_lvt 4/0.15 um                     tank load
track pairs            nfet_01v8_lvt 4/0.15 um
cross-coupled pairs    nfet_01v8_lvt 6/0.15 um, 2 fingers          regeneration at ff, 105 C
loads                  res_high_po 1.41/10 um                      about 2.6 kOhm
tails                  nfet_01v8 20/0.5 um, 10 fingers             0.2 mA at tt, five times the replica
replica load           res_high_po 1.41/50 um                      five loads in series
converter input        pfet 4/0.15, nfet 2/0.15, footer 4/0.15 um  full swing at ss, -20 C
=====================  ==========================================  ==========================================

2. div2_cml results
-------------------

The sign-off bench (benches/div.sp, bench div) feeds ibias from a bias cell
and drives inp and inn with a sine of 150 mV per side around 0.9 V through
250 ohm per side, the tank's resistance at resonance. It loads out with two
div2_tspc stages and 5 fF per node. The weakest tank swing of an oscillating
tank is 169 mV per side, at code 16 and vctrl 0.4 V at ss, 105 C, 1.71 V, with
the tank loaded as in the IP and biased by the bias cell (benches/blocks/
div_tank.sp, 30 ns, schematic). The bench amplitude lies 1 dB under it.

The bench counts the input frequencies, 3.3 to 4.7 GHz in 0.2 GHz steps, at
which out is not exactly half the input frequency with at least 90 % and at
most 10 % of vdd, or at which the next stage is not a quarter (fails). It
then lowers the amplitude in 1 dB steps at 3.3 and 4.7 GHz, down to 8 dB,
and reports the least drop that still divides at both (margin_db). The
results of every process at both ends of the temperature and supply ranges
are given in the following table (signoff sim, schematic).

======  ===========  =========  ===========  ===========
corner  temperature  supply     fails        margin_db
======  ===========  =========  ===========  ===========
tt      -20 C        1.71 V     0            8 (limit)
tt      -20 C        1.89 V     0            8 (limit)
tt      105 C        1.71 V     0            8 (limit)
tt      105 C        1.89 V     0            8 (limit)
ss      -20 C        1.71 V     0            8 (limit)
ss      -20 C        1.89 V     0            8 (limit)
ss      105 C        1.71 V     0            8 (limit)
ss      105 C        1.89 V     0            8 (limit)
ff      -20 C        1.71 V     0            8 (limit)
ff      -20 C        1.89 V     0            8 (limit)
ff      105 C        1.71 V     0            6
ff      105 C        1.89 V     0            6
======  ===========  =========  ===========  ===========

Each run took about 100 s of CPU with the machine shared. The bench was not
run at tt, 27 C, 1.8 V, which lies inside these conditions. At ff, 105 C the
least amplitude that divides at 3.3 GHz is 6 dB under the bench's, 75 mV per
side; the other corners divide at 8 dB under it (60 mV), where the search
stops.

The configuration holds the divider to two rows of its own at these twelve
conditions: divider_fails (no failing frequency) and divider_margin (at least
3 dB).

The divider adds load to the tank through the coupling capacitors. The same
oscillator deck (div_tank, code 0, vctrl 1.3 V, 30 ns, bias cell, schematic)
gave 4.2728 GHz at ss, 105 C, 1.71 V with the former DC-coupled divider and
4.2704 GHz with this one, a shift of -2.4 MHz (-0.06 %), about 3 fF more per
side. At tt, 27 C, 1.8 V it moved from 4.4796 to 4.4770 GHz. The highest
frequency at ss keeps about 4.2 % above 4.096 GHz.

The block bench div_cml_freq (bias cell, 250 ohm per side, one div2_tspc and
10 fF as the load) gives the figures of the following table at tt, 1.8 V,
27 C (schematic). Current is from vdd of the block alone, without the bias
cell.

=================  ============  ============  ============
500 and 800 mV     3.4 GHz       4.0 GHz       4.8 GHz
=================  ============  ============  ============
divides by 2       yes           yes           yes
current            0.62 mA       0.64 mA       0.66 mA
out duty cycle     49.6-49.9 %   49.2 %        49.9 %
=================  ============  ============  ============

With pd high and the bias cell left on, the block draws under 0.01 uA from
vdd and under 1 nA from ibias, and out stays at vdd.

Note that the tank at code 16 does not oscillate at ss, -20 C, 1.71 V with the
bias cell's 69 uA (4 mV per side after 30 ns at vctrl 0.4 V, in div_tank),
whichever divider loads it. That corner of the oscillator is outside this
block. Its highest code still swings 304 mV per side there.

3. div2_tspc
------------


div2_tspc is a nine-device TSPC flip-flop with its output state fed back to the
data input, plus a hold input and two output inverters. While hold is high, the
first-stage node is pulled high with its pull-down opened and the state node is
pulled high, so out is low and every node is static even with the clock
stopped. After hold falls, out rises on the first rising clk edge, and the
chain toggles on rising edges from then on. The block contains 18 MOS devices.

The following results come from the schematic view (div_tspc_chain), with three
stages in a chain driven at 2 GHz by an inverter fed through 50 ohm. Stage 3
is loaded by a fourth stage and each output by 5 fF. Hold falls at 5.13 ns.

====== ========== ========== ========== ========== ========== ==========
corner clk to out stage 2    stage 3    chain      first fb   chain
       stage 1                          clk to fb  edge       current
====== ========== ========== ========== ========== ========== ==========
tt     92 ps      103 ps     103 ps     298 ps     0.55 ns    116 uA
ss     121 ps     136 ps     136 ps     393 ps     0.65 ns    113 uA
ff     72 ps      80 ps      80 ps      233 ps     0.49 ns    119 uA
====== ========== ========== ========== ========== ========== ==========

The delays are rising clk to rising out. The table was rerun after the output
inverter was doubled (2.4/1.2 um), which brought the fb edge from 105 ps to
57 ps (20 % to 80 %) for the detector. The first fb edge is counted from the release of hold. The current covers all
four stages.

The highest toggle frequency with a full-swing output (div_tspc_fmax, one
stage loaded by the next) is 3.75 GHz at ss, 4.75 GHz at tt and 5.5 GHz at
ff, with the doubled output inverter.
