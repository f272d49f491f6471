.. ----------------------------------------------------------------------------
.. pfd.rst    phase-frequency detector and reference buffer
.. ----------------------------------------------------------------------------

PFD and reference buffer
========================

1 Design
--------

The phase-frequency detector (circuits/pfd.sp) is a pair of true
single-phase flip-flops with a shared reset. Each flip-flop has a precharged
node x (armed while its input is low) and an evaluation node y that falls on
the rising input edge. Power-down is built into the flip-flops. pd holds x
low and blocks its precharge, so up and dn stay low and upb and dnb stay high
with no activity.

The two sides are alike except for the evaluate stack of the dn flip-flop,
which is 1.35 um wide against 1.0 um on the up side. fb comes from
div2_tspc with an edge about twice as slow as ref from refclk (52 against
22 ps from 20 to 80 % at ff), and with equal stacks yd fell 13.0 ps after yu
at ff and 16.5 ps at tt, which made up wider than dn by about as much. These
skews come from copies of benches/pfd.sp with added edge measures
(schematic). The pump balances its own charge at its switch drivers, so the
detector is only asked to deliver equal pulses.

Each y node drives an inverter (t1), which feeds an inverter (t2) towards the
true output and a transmission gate (t3) towards the complement. The true
output is a NOR of t2 and the reset tap ra, and the complement a NAND of t3
and the tap rb. An output therefore rises through its own chain and falls
when the taps arrive, so both outputs of a side fall on the same edge
whatever state their chains are in. The transmission gate stands in for one
inverter delay, so the complementary edges cross close together.

The reset starts from r1, a NAND of wu and wd, the inverted y nodes of the
window logic. Its pull-down is two half stacks with the inputs swapped, so
its delay does not depend on which side arrives last, and it puts no Miller
load on the y nodes. An inverter makes rst. Two stages after rst the taps ra
(inverter pair) and rb (transmission gate and inverter) end both outputs, and
the flip-flops are reset through two more inverters (rsx), so the reset comes
back through the chains four stages after the outputs have fallen. The first
stage after rst and the first flip-flop reset stage have 0.21 um channels.
They stretch the overlap pulse by about 10 ps at ff, where shorter pulses
ended before the pump switches had settled and raised the gain near zero.

The lock window is judged in every reference cycle. An OAI22 of yu, wd, yd
and wu gives a signal w0 that is high while exactly one flip-flop is active.
Because yu and yd rise at the end of a reset before wu and wd fall, the reset
leaves no pulse on w0. w0 drives only a two-inverter buffer (wb), because
with the latches and the delay on it its edges took about 100 ps at ss and
its slope, not the delay, set the window. A dirty cycle sets a sticky latch
when wb and a copy delayed by two 0.21 um inverters (wd2) are high together. The
width test sits in the set stack of the latch itself. The PMOS of the OAI22
gated by wu on the yd branch (xm76) is weaker than the others, so the window
opens later for ref late and the two signs have nearly equal thresholds.

Two set-dominant latches share the window. ldclr selects them. While ldclr is
low latch A records and latch B is presented on ld, and while it is high the
roles swap. The ldclr edge on which a latch starts recording also clears it,
through a NAND of ldclr and a copy delayed by three long-channel inverters.
Each latch therefore records exactly one logic cycle and is read during the
next. A dirty cycle that coincides with the clear still sets the latch.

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
fb       input      divided feedback clock from div2_tspc, rising edge active
up       output     high while the pump sources current into vctrl
upb      output     complement of up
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

The sizes that set the timing are given in the following table. Widths are
NMOS/PMOS in um, and every channel is 0.15 um unless stated.

============================  ====================================  ======================
Part                          Size                                  Sets
============================  ====================================  ======================
flip-flop y pull-up           2.5 PMOS                              reset recovery
up evaluate stack             1.0 NMOS in series                    yu fall
dn evaluate stack             1.35 NMOS in series                   yd fall with slow fb
first chain inverter t1       1.5/3.0                               output rise
output NOR (up, dn)           2.0 NMOS, 8.0 PMOS in series          edges into cp
output NAND (upb, dnb)        4.0 NMOS in series, 4.0 PMOS          edges into cp
reset NAND r1                 1.0 NMOS half stacks, 1.0 PMOS        reset delay
reset taps rd1, rdt           0.42/0.70 inverter, 0.70 gate,        pulse width
                              L = 0.21
flip-flop reset stage rsx1    0.42/0.70, L = 0.21                   reset after the taps
tap drivers ra, rb            3.0/6.0                               output fall
window OAI22                  0.42 NMOS, 1.68 PMOS                  window
OAI22 PMOS xm76               1.12, L = 0.22                        window symmetry
window buffer wb1, wb         0.42/0.84, 0.84/1.68                  w0 edge
window delay                  two inverters 0.84/1.68, L = 0.21     dirty threshold
latch set stacks              1.26 NMOS in series                   overlap to flip
clear delay                   three inverters 0.42/0.84, L = 0.3    clear pulse
refclk input inverter         1.0/2.6                               trip point
refclk driver                 3.0/8.0                               edges into 25 fF
============================  ====================================  ======================

The PFD has 136 transistors and the reference buffer 4.

4 Results
---------

4.1 Transfer
~~~~~~~~~~~~

The transfer figures come from benches/pfd.sp, the sign-off bench for the
detector rows (detector_*), run with signoff sim on the schematic view, one
run per corner. ref comes from refclk, fed from 50 ohm with 100 ps edges, and
fb from a div2_tspc clocked through 50 ohm and two inverters, each loaded by
its next divider stage. The pfd drives the cp at code 8, fed by the bias
cell, with vctrl and vz held at 0.85 V. Each of twelve reference cycles has
its own fb phase (three at zero, then -20, -10, 0, 10, 20, 100, -100, 400
and -400 ps), after a short run that aligns fb with ref at that corner.
Widths are taken where up and dn cross 90 % of vdd in the zero-phase cycles.
The gain near zero is the least-squares slope of the charge per cycle over
-20 to 20 ps, the linear slope is the mean of the chords from 100 to 400 ps
on either side, and Kpd is their ratio. The charge zero (fb late positive) is
the static phase offset of the detector and pump at this vctrl.

The following table gives the figures at each corner and at the two
crossings. The slow crossing column comes from the ss run and the fast
crossing column from the ff run.

================================  ========  ========  ========  =============  =============
Figure                            tt        ss        ff        ss, -20 C,     ff, 105 C,
                                                                1.71 V         1.71 V
================================  ========  ========  ========  =============  =============
Shortest full-swing pulse (ps)    128.5     180.3     93.8      166.2          121.5
Longest full-swing pulse (ps)     132.1     190.5     94.8      167.9          125.2
Slope near zero (uA)              321.9     255.1     397.6     280.4          333.3
Linear slope (uA)                 313.3     253.3     387.0     267.6          331.0
Kpd                               1.0275    1.0070    1.0274    1.0477         1.0068
Charge zero (ps)                  -0.21     +13.06    +5.35     -41.47         +10.85
================================  ========  ========  ========  =============  =============

Every detector row is met at tt, ss and ff and at both crossings, against 80
to 200 ps for the pulses and 0.95 to 1.05 for Kpd.

4.2 Charge zero over vctrl
~~~~~~~~~~~~~~~~~~~~~~~~~~

The charge zero at other control voltages comes from copies of
benches/blocks/pump_offset.sp (schematic, pump at code 6, ibias an ideal
100 uA, vctrl and vz held) with a 10 ps time step in place of the deck's
2 ps. Each copy gives the net charge per reference cycle at three fb delays,
and the zero is interpolated between the two that bracket it. These runs
were made on the detector before the lock window change of section 4.3,
which leaves the pulse path and the pump as they were and moved the charge
zero of the transfer bench by under 0.2 ps.

The following table gives the charge zero in ps (fb late positive).

======  =======  =======  =======
Corner  0.4 V    0.85 V   1.3 V
======  =======  =======  =======
tt      +0.5     +0.9     -2.8
ss      +11.9    +13.9    +5.7
ff      not run  +6.4     not run
======  =======  =======  =======

The offset bench was not run at ff at 0.4 and 1.3 V or at either crossing.

4.3 Lock window
~~~~~~~~~~~~~~~

The lock window figures come from benches/blocks/pfd_lock.sp (schematic, ref
and fb from sources with 50 ohm and equal 40 ps edges, 20 fF on each output,
ldclr toggled every 16 ns), run on the tt, ss and ff headers that signoff sim
writes and on the two crossings, with phases of 0, 20, 60, 100, 140, 180 and
200 ps of either sign in place of the bench's own 0, 50 and 200 ps. The
thresholds come from window probes, copies of the same bench that hold ldclr
low, start latch A clean, run 10 ns and step the phase by 5 to 40 ps. The
probes are not kept in the repository.

The following table gives the last clean and the first dirty phase in ps.

======  ==================  ==================
Corner  fb late             ref late
======  ==================  ==================
tt      100-105             95-100
ss      130-135             115-120
ff      70-80               75-80
======  ==================  ==================

The lock bench agrees. At ss and at the slow crossing it reads clean at every
phase up to 100 ps of either sign and dirty from 140 ps. At tt it reads clean
up to +100 ps and dirty from -100 ps, and at ff it reads clean up to 60 ps
and dirty from 100 ps of either sign. At the fast crossing -100 ps reads
dirty and +100 ps reads dirty in some windows only (ld from -0.01 to
1.75 V). The following table gives the levels of ld on the same runs.

=====================================  ======  ======  ======  =============  =============
Figure                                 tt      ss      ff      ss, -20 C,     ff, 105 C,
                                                               1.71 V         1.71 V
=====================================  ======  ======  ======  =============  =============
ld peak in clean windows (V)           0.002   0.153   0.002   0.135          0.002
ld minimum in dirty windows (V)        1.54    1.49    1.44    1.66           1.30
ld in the window read (V)              1.80    1.71    1.89    1.71           1.71
=====================================  ======  ======  ======  =============  =============

Both clears leave ld under 0.2 mV at every corner and crossing. The clean
peak of 0.15 V at ss and 0.13 V at the slow crossing sits at the start of the
measured span (36.0 ns), at the end of the clear of the dirty power-up state
at 35.5 ns, and ld is near 0 V for the rest of the span.

4.4 Lock window with fb loaded as in the IP
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of section 4.3 were made with minimum channels in the window
delay. In the IP fb carries the logic's 5 fF port as well as 5 fF of wire,
and with that load the model bench's lock-window deck (refclk and div2_tspc
into the detector, fb late only) fitted the window at 94, 110 and 54 ps at
tt, ss and ff, and the model bench's relock rose above 1 us at ss and ff
(swathclock design failures, section 25). The two delay inverters now have
0.21 um channels. The following table gives the last clean and the first
dirty measured phase of that deck with fb loaded as in the IP for the
delays that were tried (schematic, signoff sim headers, outside CI).

======  ====================  ====================  ====================
Corner  two inverters,        four inverters,       two inverters,
        L = 0.15 (ps)         L = 0.15 (ps)         L = 0.21 (ps)
======  ====================  ====================  ====================
tt      not probed            114-134               94-104
ss      not probed            150-170               135-140
ff      54-64                 94-104                84-89
======  ====================  ====================  ====================

Four minimum stages let a loop with its pump held off qualify lock at ss in
the logic bench, so the 0.21 um pair is used. The ref-late thresholds were
not probed with the new delay. The up and dn path is unchanged. The
detector transfer bench with fb loaded as in the IP and the four-stage
delay (benches/pfd.sp, signoff sim at each corner and both crossings,
schematic, outside CI) met every detector row: Kpd 1.033, 1.019 and 1.015
at tt, ss and ff, 1.040 at the slow crossing and 1.018 at the fast
crossing, pulses 92.8 to 186.6 ps. The whole CI run of commit 07baeb5, with
the 0.21 um delay, gave the same figures to within 0.0001 in Kpd.

4.5 Reference buffer
~~~~~~~~~~~~~~~~~~~~

The reference buffer figures below come from benches/blocks/refclk_buffer.sp
(schematic) for the refclk cell, which is unchanged.

================================================  =========  =========  =========
Figure                                            tt         ss         ff
================================================  =========  =========  =========
refclk duty cycle, 244 and 256 MHz (%)            50.18      50.07      50.25
refclk delay (ps)                                 98         122        80
refclk rise and fall, 10 to 90 % (ps)             57, 50     71, 66     47, 41
refclk supply current, 244 to 256 MHz (uA)        22.6-23.7  22.0-23.1  23.3-24.4
================================================  =========  =========  =========

4.6 Not run
~~~~~~~~~~~

pfd_freq and pfd_pd were not rerun with this cell, so its supply current,
its behaviour with fb off frequency and its power-down leakage are not
recorded here. pfd_transfer (ideal input pulses and fixed loads) is
superseded by benches/pfd.sp. The whole transistor loop with this detector
and pump is run in CI, and its results are not in this note. The fitted gain,
offset and ld_window_s of this cell are given in "Model fit and loop
figures". No mismatch run has been made.

5 Known issues
--------------

With fb loaded as in the IP, the transfer bench puts the charge zero at
-6.1, +5.5 and +0.7 ps at tt, ss and ff and at -50.9 ps at the slow
crossing (signoff sim, schematic, outside CI; with fb's wire load alone it
was +13.06 ps at ss and -41.47 ps at the slow crossing). The cold,
low-supply settings give a negative zero at every process (-36.9 ps at tt
and -24.2 ps at ff, -20 C, 1.71 V, from the same runs, which no row asks
for), so the shift follows the cold, low-supply setting rather than the
process. The offset bench over vctrl was not rerun with that load.

Kpd at the slow crossing is 1.040 against a limit of 1.05 with fb loaded as
in the IP (1.0477 with its wire load alone). The two highest gains of those
runs both come from the cold, low-supply setting (1.040 at ss and 1.046 at
ff).

The lock window is symmetric on pfd_lock, where ref and fb have equal edges.
With the real fb edge from div2_tspc, for which the dn stack was widened, the
threshold for ref late is expected to lie up to about 20 ps above the one for
fb late. That figure is an estimate from the 16 ps by which yd falls before
yu at ss with equal input edges, and it was not simulated. The threshold
spreads from about 86 ps at ff to 137 ps at ss with the 0.21 um delay and fb
loaded as in the IP (section 4.4), around the 100 ps that the architecture
asks for.

6 History
---------

The detector and pump took four attempts, each recorded in "swathclock
design failures". The first-loop detector gave a gain near zero of 1.84 to
2.31 and pulses down to 49 ps at ff on the transfer bench. The revision with
the symmetric reset, equal drivers and make-before-break steering (commit 75d362b, section 11,
"Detector and pump balance") reached Kpd 1.056 to 1.127 but held a static
offset of -28.5 ps at tt and +21.4 ps at ss in the loop bench and was
withdrawn (section 15, "Loop bench"). Pairing the two detectors and pumps
traced that offset to a dump buffer 52 to -36 mV off vctrl (section 17,
"Detector gain, second attempt"). The rail-to-rail dump buffer, the pump
drivers at 0.7 times and the 0.21 um reset stages then left Kpd 1.055 at ff
and a 200.5 ps pulse at ss (section 18, "Detector and pump, third attempt").
The 1.35 um dn evaluate stack and the wider switch pull-down in the pump
(section 21, "Detector and pump, fourth attempt") met every detector row,
and the buffered window, the wider window delay and latch stacks and the
weaker xm76 (section 22, "Lock window of the fourth detector") brought the
dirty threshold at ss back from above 200 ps.

Two findings of those attempts set the present form. On the first-loop
detector nearly all of the gain near zero came from the falling edges of the
outputs. The overlap pulse (115 to 157 ps at mid-supply, tt) was barely
longer than the 60 to 70 ps edges of the output chains, so a chain that had
just risen had not settled when the reset reached it and its fall came
early, and a short pulse delivered less charge than its width implies. This
is why both outputs of a side fall on the reset taps. Pulse width alone
cannot then meet both the gain and the pulse rows, because the width scales
with gate delay, about 2.1 times longer at ss than at ff, while the rows
leave 1.7 times between the shortest ff pulse that settles (about 105 ps)
and 200 ps less the up and dn difference at ss. The fourth attempt made the
up and dn pulses equal at ss instead, with the wider dn evaluate stack
(swathclock design failures, sections 17, 18 and 21).
