PFD and reference buffer
========================

1 Design
--------

The phase-frequency detector (circuits/pfd.sp) is a pair of true
single-phase flip-flops with a shared reset. Each flip-flop has a precharged
node x (armed while its input is low) and an evaluation node y that falls on
the rising input edge. A NOR of yu and yd, followed by two inverters, drives
the reset net, so both outputs stay high together for 108 to 193 ps over the
corners and the pump switches always turn fully on near zero phase error.
Power-down is built into the flip-flops: pd holds x low and blocks its
precharge, so up and dn stay low and upb and dnb stay high with no activity.

Each output pair is made from the y node by a three-inverter chain (up, dn)
and by an inverter, a transmission gate and an inverter (upb, dnb). The gate
stands in for the missing inverter, so the complementary edges cross within
8 to 21 ps.

The lock window is judged in every reference cycle. An OAI22 of yu, td1, yd
and tu1 gives a signal w0 that is high while exactly one flip-flop is active.
Because yu and yd rise at the end of a reset before tu1 and td1 fall, the
reset leaves no pulse on w0. A dirty cycle sets a sticky latch when w0 and a
copy delayed by two inverters are high together, which happens for phase
errors above about 100 ps at tt. The width test sits in the set stack of the
latch itself.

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

The sizes that set the timing are given below. Every channel is 0.15 um
unless stated.

==========================  ===================================  ==============
Part                        Size (W in um)                       Sets
==========================  ===================================  ==============
flip-flop y pull-up         2.5 PMOS                             reset recovery
reset NOR                   3.5 PMOS in series, 0.42 NMOS        overlap pulse
reset inverters             0.84/1.68, then 2.0/4.0              overlap pulse
output inverters            2.0/4.0                              edges into 20 fF
window OAI22                0.42 NMOS, 1.68 PMOS                 window, gain
window delay                two inverters 0.42/0.84              dirty threshold
clear delay                 three inverters 0.42/0.84, L = 0.3   clear pulse
refclk input inverter       1.0/2.6                              trip point
refclk driver               3.0/8.0                              edges into 25 fF
==========================  ===================================  ==============

The PFD has 108 transistors and the reference buffer 4.

4 Results
---------

The figures below come from schematic runs of the benches in benches/blocks
at the tt, ss and ff headers. The pfd_transfer and pfd_lock rows were rerun
after the dn and dnb drivers were made 1.75 times wider (7/3.5 um), and the
other rows come from the cell before that change. Each output of the PFD carries 10 fF of pump
gate and a 10 fF wire estimate, ld carries 5 fF, and ref and fb come from
sources with 50 ohm and 40 ps edges at 250 MHz.

================================================  =============  =========  =========  =========
Figure                                            Bench          tt         ss         ff
================================================  =============  =========  =========  =========
overlap pulse at zero phase, up (ps)              pfd_transfer   143.1      193.1      108.5
overlap pulse at zero phase, dn (ps)              pfd_transfer   121.5      161.8      86.7
lagging pulse, dn lagging by 1 ns (ps)            pfd_transfer   73.9       105.3      no value
lagging pulse, up lagging by 1 ns (ps)            pfd_transfer   140.6      187.5      105.1
width difference at 0 ps error (ps)               pfd_transfer   20.1       29.8       20.7
width difference at 50 ps error (ps)              pfd_transfer   96.5       104.8      114.5
width difference at -50 ps error (ps)             pfd_transfer   -56.1      -49.7      -56.4
width difference at 2 ns error (ps)               pfd_transfer   2083       2104       2087
up and dn rising skew (ps)                        pfd_transfer   22.3       27.5       20.4
ref to up delay (ps)                              pfd_transfer   220        287        175
supply current at 250 MHz, zero phase (uA)        pfd_transfer   103.1      101.4      106.4
up duty, fb at 240 MHz (%)                        pfd_freq       42.0       42.2       44.8
dn duty, fb at 240 MHz (%)                        pfd_freq       3.3        4.5        2.2
dn duty, fb at 260 MHz (%)                        pfd_freq       42.9       40.8       45.5
ld peak at 0 and 50 ps, either sign (V)           pfd_lock       0.002      0.095      0.002
ld minimum at 200 ps, either sign (V)             pfd_lock       1.57       1.54       1.50
ld in the window read after one dirty window (V)  pfd_lock       1.80       1.71       1.89
ld after latch A, then B, were cleared (V)        pfd_lock       0.000      0.000      0.000
up and dn peak with pd high (uV)                  pfd_pd         6.4        9.7        5.0
supply current with pd high (uA)                  pfd_pd         0.17       0.22       0.16
refclk duty cycle, 244 and 256 MHz (%)            refclk_buffer  50.18      50.07      50.25
refclk delay (ps)                                 refclk_buffer  98         122        80
refclk rise and fall, 10 to 90 % (ps)             refclk_buffer  57, 50     71, 66     47, 41
refclk supply current, 244 to 256 MHz (uA)        refclk_buffer  22.6-23.7  22.0-23.1  23.3-24.4
================================================  =============  =========  =========  =========

The transfer characteristic is monotonic from -2 ns to +2 ns with no dead
zone at any corner. Its slope is about 1.5 within 50 ps of zero and 1.0
beyond about 200 ps. The dirty threshold lay between 90 and 125 ps at tt,
125 and 175 ps at ss, and 75 and 90 ps at ff in probe runs made before the
driver change, which were not repeated.

5 Known issues
--------------

The dn and dnb drivers are 1.75 times wider than up and upb, so that the
pump's net charge is zero within 7 ps of zero phase error with the real pump
loads (benches/blocks/pump_offset.sp at tt, ss and ff). With the equal 20 fF
loads of pfd_transfer this shows as a 20 to 30 ps wider up pulse at zero
phase, and the lagging dn pulse falls to 74 ps at tt. At ff the measure of
the lagging dn pulse found no pulse above mid-supply, so it gave no value.
The lagging pulse is shorter when dn lags than when up lags, because yd
drives the PMOS next to the NOR output. The dead-zone target of 100 ps for a
lagging pulse is therefore missed on the dn side, and the transfer is still
monotonic through zero at every corner.

The gain near zero phase is above the ideal at every corner, because the
NOR resets sooner when one input has long been low than when both fall
together. The loop model should take the slope at zero from pfd_transfer
rather than assume unity.

When both latches are dirty, ld dips to about 1.5 V at each ldclr edge
while the select changes. ld is sampled a full logic cycle later, so the
dip is harmless.

The benches drive ldclr 0.5 ns after a reference edge. No mismatch run and no
run at the crossed corners (slow and cold, fast and hot at low supply) has
been made.

6 Withdrawn revision
--------------------

A revision of the detector and the pump (commit 75d362b) made the reset
path symmetric, gave up and dn equal drivers, and balanced the pump at its
switches with make-before-break steering drivers and a four-plate dump
capacitor. On the detector transfer bench (benches/pfd.sp, schematic) it gave
full-swing pulses of 81 to 189 ps and Kpd of 1.056 to 1.127 at tt, ss, ff and
both crossings, still above the 1.05 target. In the whole transistor loop
(loop bench, schematic, lock references) it held a static phase offset of
-28.5 ps at tt (vctrl 0.57 V), +21.4 ps at ss (vctrl 1.03 V) and +12.2 ps at
ff (vctrl 0.97 V), so the lock row, met before at every corner, was missed
at tt and ss (29.5 and 23.9 ps against 20 ps). The offset follows vctrl,
which the transfer bench holds at 0.85 V, so the pump's balance was judged at
one point only. The revision was withdrawn and this page describes the
circuit in use. The detector rows of the transfer bench are listed in
signoff/pending until a revision balances the pump over vctrl 0.4 to 1.3 V
in the loop.
