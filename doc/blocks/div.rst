Dividers
========

1. div2_cml
-----------

div2_cml is a master-slave CML divide-by-2 clocked straight from the tank,
followed by an AC-coupled CMOS converter. Each latch is a resistor-loaded
track pair and cross-coupled pair on an LVT clock pair, over an 0.25 mA tail
mirrored 2.5:1 from the diode that receives the 100 uA bias. The LVT devices
keep the tail in saturation with the tank common mode at 0.9 V. The loads are
res_high_po of about 2.1 kOhm, giving about 0.5 V single-ended swing.

The converter couples sp through a 50 fF MIM capacitor into an inverter that a
50 kOhm res_high_po self-biases at its own trip point, so the duty cycle does
not follow the CML common mode. Two inverters then drive out. While pd is
asserted, the mirror gate is grounded, the converter footer opens and out is
held high. Supply current in power-down is below 0.1 uA.

The master loads differ by 0.5 fF on purpose. A noiseless simulation
otherwise holds both latches at their balanced metastable point and out never
toggles.

The block contains 27 MOS devices, 5 resistors and 1 MIM capacitor.

The ports are listed in the following table.

====== ========= =====================================================
port   direction description
====== ========= =====================================================
inp    input     tank, positive side
inn    input     tank, negative side
out    output    CMOS clock at half the input frequency
ibias  input     100 uA sunk by the internal diode
pd     input     power-down, high = off
vdd    supply    1.8 V
vss    supply    ground
====== ========= =====================================================

The following results come from the schematic view, with a 50 ohm source per
side at 0.9 V common mode, an ideal 100 uA bias and one div2_tspc plus 10 fF
as the load. Current is from vdd of the block alone, with 500 mV per side.

====== ============ ============ ============ ============ ===============
corner 3.4 GHz      4.0 GHz      4.8 GHz      duty range   sensitivity
====== ============ ============ ============ ============ ===============
tt     0.562 mA     0.577 mA     0.595 mA     48.4-50.5 %  60 mV
ss     0.577 mA     0.593 mA     0.610 mA     49.5-50.8 %  60 mV
ff     0.583 mA     0.597 mA     0.615 mA     49.5-50.6 %  60 mV
====== ============ ============ ============ ============ ===============

Every case in the table divides by exactly 2 at 500 mV and at 800 mV per side
(div_cml_freq). The duty range covers both amplitudes. Sensitivity is the
smallest amplitude per side that still divides at 4 GHz, on a grid of 800 to
20 mV (div_cml_sens). At 50 mV per side it fails at every corner. At tt the
block draws 1.04 mW at 4 GHz.

A sweep at ss with 500 mV per side, run from a scratch deck that is not kept,
showed full-swing division up to 6.0 GHz input and a 0.19 V low level at
6.5 GHz. An AC analysis at the 0.9 V crossing, also from a scratch deck, gives
an input capacitance of about 11 fF per side at tt.

2. div2_tspc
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
