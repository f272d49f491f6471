PFD and reference buffer
========================

1 Design
--------

The phase-frequency detector (circuits/pfd.sp) is a pair of true
single-phase flip-flops with a shared reset. Each flip-flop has a precharged
node x (armed while its input is low) and an evaluation node y that falls on
the rising input edge. Power-down is built into the flip-flops: pd holds x
low and blocks its precharge, so up and dn stay low and upb and dnb stay high
with no activity. The up and dn sides are identical, down to their output
drivers, and the pump's balance is made at its own switch drivers.

Each y node drives an inverter (t1), which feeds an inverter (t2) towards the
true output and a transmission gate (t3) towards the complement. The true
output is a NOR of t2 and ra, and the complement a NAND of t3 and rb, so an
output rises through its own chain and falls when the reset taps ra and rb
arrive. Both outputs of a side therefore fall on the same edge whatever state
their chains are in. The transmission gate stands in for one inverter delay,
so the complementary edges cross close together.

The reset starts from r1, a NAND of wu and wd, the inverted y nodes of the
window logic. Its pull-down is two half stacks with the inputs swapped, so
its delay does not depend on which side arrives last, and it puts no Miller
load on the y nodes. An inverter makes rst. Two stages after rst the taps ra
(inverter pair) and rb (transmission gate and inverter) end both outputs,
and the flip-flops are reset through two more inverters (rsx), so the reset
comes back through the chains four stages after the outputs have fallen. The taps are
driven by inverters, because the output gates kick a pass-gate node by up to
0.2 V and that kick made the fall depend on how recently the output had
risen.

The lock window is judged in every reference cycle. An OAI22 of yu, wd, yd
and wu gives a signal w0 that is high while exactly one flip-flop is active.
Because yu and yd rise at the end of a reset before wu and wd fall, the reset
leaves no pulse on w0. A dirty cycle sets a sticky latch when w0 and a copy
delayed by two inverters are high together. The width test sits in the set
stack of the latch itself.

Two set-dominant latches share the window. ldclr selects them: while ldclr is
low latch A records and latch B is presented on ld, and while it is high the
roles swap. The ldclr edge on which a latch starts recording also clears it,
through a NAND of ldclr and a copy delayed by three long-channel inverters,
which makes a clear pulse of about 170 ps at tt. Each latch therefore records
exactly one logic cycle and is read during the next. A dirty cycle that
coincides with the clear still sets the latch.

The reference buffer (circuits/refclk.sp) is two inverters with no
power-down. The first is ratioed for a trip point near half the supply, which
keeps the duty cycle within 0.3 % of 50 % with 100 ps input edges, and the
second drives the PFD, one divider input and the wire.

2 Ports
-------

The PFD ports are listed below in subcircuit order.

=======  =========  ==========================================================
Port     Direction  Description
=======  =========  ==========================================================
ref      input      buffered reference from refclk, rising edge active
fb       input      divided feedback clock, rising edge active
up       output     high while the pump sources current into vctrl
upb      output     complement of up for the differential switch
dn       output     high while the pump sinks current from vctrl
dnb      output     complement of dn
ld       output     dirty flag of the previous logic cycle (high = dirty)
ldclr    input      level from the logic, toggled once every logic cycle
pd       input      power-down, high forces up and dn low
vdd      supply     1.8 V
vss      supply     ground
=======  =========  ==========================================================

The reference buffer ports are listed below in subcircuit order.

=======  =========  ==========================================================
Port     Direction  Description
=======  =========  ==========================================================
refin    input      reference pin, 244 to 256 MHz, 0 V to vdd, through 50 ohm
ref      output     CMOS reference for the PFD and the reference divider
vdd      supply     1.8 V, never switched off
vss      supply     ground
=======  =========  ==========================================================

3 Key sizes
-----------

The sizes that set the timing are given in the following table. Every
channel is 0.15 um unless stated.

==========================  ===================================  ==============
Part                        Size (W in um)                       Sets
==========================  ===================================  ==============
flip-flop y pull-up         2.5 PMOS                             reset recovery
first chain inverter t1     1.5/3.0                              output rise
output NOR (up, dn)         8.0 PMOS in series, 2.0 NMOS         edges into cp
output NAND (upb, dnb)      4.0 NMOS in series, 4.0 PMOS         edges into cp
reset NAND r1               1.0 NMOS half stacks, 1.0 PMOS       reset delay
reset taps rd1, rdt         0.42/0.70 inverter, 0.70 gate        pulse width
tap drivers ra, rb          3.0/6.0                              output fall
window OAI22                0.42 NMOS, 1.68 PMOS                 window
window delay                two inverters 0.42/0.84              dirty threshold
clear delay                 three inverters 0.42/0.84, L = 0.3   clear pulse
refclk input inverter       1.0/2.6                              trip point
refclk driver               3.0/8.0                              edges into 25 fF
==========================  ===================================  ==============

The PFD has 132 transistors and the reference buffer 4.

4 Results
---------

The transfer figures come from benches/pfd.sp, the project's sign-off bench
for the detector (rows detector_*), run with signoff sim on the schematic
view. ref comes from refclk, fed from 50 ohm with 100 ps edges, and fb from a
div2_tspc clocked through 50 ohm and two inverters, each loaded by its next
divider stage. The pfd drives the cp at code 8, fed by the bias cell, with
vctrl and vz held at 0.85 V. Each of twelve reference cycles has its own fb
phase (three at zero, then -20, -10, 0, 10, 20, 100, -100, 400 and -400 ps),
after a short run that aligns fb with ref at that corner. Widths are taken
where up and dn cross 90 % of vdd in the zero-phase cycles. The gain near
zero is the least-squares slope of the charge per cycle over -20 to 20 ps,
the linear slope is the mean of the chords from 100 to 400 ps on either side,
and Kpd is their ratio. The charge zero (fb late positive) is the static
phase offset of the detector and pump.

The following table gives the figures at each corner and at the crossings of
the supply and temperature ranges.

================================  ========  ========  ========  =============  =============
Figure                            tt        ss        ff        ss, -20 C,     ff, 105 C,
                                                                1.71 V         1.71 V
================================  ========  ========  ========  =============  =============
Shortest full-swing pulse (ps)    114.0     168.5     81.0      158.0          99.8
Longest full-swing pulse (ps)     130.3     188.9     94.2      181.9          116.0
Slope near zero (uA)              332.1     267.5     433.9     281.6          373.1
Linear slope (uA)                 312.2     252.6     386.0     266.8          331.2
Kpd                               1.064     1.059     1.124     1.056          1.127
Charge zero (ps)                  8.6       21.6      11.0      -10.4          10.2
================================  ========  ========  ========  =============  =============

Kpd misses its limit of 0.95 to 1.05 at every corner (section 5). One run
takes about 75 s of CPU. In waveform copies of the same deck the lagging pulse
at 100 and 400 ps of error, on either side, stayed above 90 % of vdd for 116
to 123 ps at tt and 83 to 88 ps at ff.

The lock window figures come from benches/blocks/pfd_lock.sp (ref and fb
from sources with 50 ohm and 40 ps edges, 20 fF on each output, ldclr
toggled every 16 ns) with the cell of this revision.

================================================  =========  =========  =========
Figure                                            tt         ss         ff
================================================  =========  =========  =========
ld peak at 0 and 50 ps, either sign (V)           0.002      0.002      0.002
ld minimum at 200 ps, either sign (V)             1.60       1.54       1.52
ld in the window read after one dirty window (V)  1.80       1.71       1.89
ld after latch A, then B, were cleared (V)        0.000      0.000      0.000
================================================  =========  =========  =========

The reference buffer figures below come from benches/blocks/refclk_buffer.sp
for the unchanged refclk cell.

================================================  =========  =========  =========
Figure                                            tt         ss         ff
================================================  =========  =========  =========
refclk duty cycle, 244 and 256 MHz (%)            50.18      50.07      50.25
refclk delay (ps)                                 98         122        80
refclk rise and fall, 10 to 90 % (ps)             57, 50     71, 66     47, 41
refclk supply current, 244 to 256 MHz (uA)        22.6-23.7  22.0-23.1  23.3-24.4
================================================  =========  =========  =========

pfd_freq and pfd_pd were not rerun with this cell, and pfd_transfer (ideal
input pulses and fixed loads) is superseded by benches/pfd.sp. No mismatch
run has been made.

5 Known issues
--------------

The gain near zero phase is 6 % above the linear slope at tt and ss and 12 to
13 % above it at ff, so the detector_gain rows are not met. The pump alone is
within 2 % of linear for clean pulses of 160 to 260 ps. The excess comes from
the edges that the pfd delivers to the switch drivers, about 2 ps of
cross-talk between the two rising chains and 2 ps of pulse-length dependence
in the turn-off of the up switch over the 40 ps span. Longer pulses lower it,
but the shortest pulse at ff is only 1 ps above the 80 ps limit while the
longest at ss is 11 ps below the 200 ps limit.

The charge zero lies between -10 and 22 ps. Part of it is the slower edge of
fb from div2_tspc, which reaches the flip-flop node 15 ps after ref at tt.
