Behavioural views and loop deck
===============================

1. Views
--------

Every block of swathclock has a behavioural view in model/behav/<cell>.sp
with the same subcircuit name and ports as its transistor cell, so any one
can be swapped for the other. Digital outputs swing from vss to vdd with
about 40 ps edges (10 % to 90 %) from an internal RC and leave through
200 to 300 ohm. Inputs carry a few fF. Blocks fed by the bias present a
7 kohm diode load on ibias. Each view draws its budgeted supply current
from vdd, so the loop's power figure has a meaning before any swap. The
parameters are nominal values from the plan, fitted to nothing yet, and
stand as ``.param`` lines at the top of each file with the cell's prefix.

The following table lists the views.

========== ==========================================================================
cell       model
========== ==========================================================================
refclk     comparator at vdd/2 into the output RC
pfd        two master-slave flip-flops with D high, 147 ps reset ramp that latches
           until every state is cleared, lock window of 100 ps with a sticky ld
           cleared on either ldclr edge
cp         (165 uA + code x 18.33 uA) x I(ibias)/100 uA, switched by up/upb and
           dn/dnb, soft compliance 0.15 V from either rail, precharge of vctrl
           and vz to 0.55 + 0.2 x presel V through 2 kohm, off in power-down
lpf        12 kohm, 40 pF, 1.3 pF
osc        phase integrator, f = 4.5 GHz/sqrt(1 + 0.0379 k) + 110 MHz/V x
           (f_k/4 GHz)^3 x (vctrl - 0.85), tp and tn = 0.9 +- 0.6 sin, 20 ohm
           out, 0.6 pF on vctrl
div2_cml   master-slave toggle on the sign of inp - inn, output held low in
           power-down
div2_tspc  master-slave toggle on clk rising edges, hold clears it with out low
bias       four 100 uA outputs from vdd with 0.15 V compliance
drv        8 mA tail steered by tanh((tp - tn)/0.1 V) into 50 ohm loads
========== ==========================================================================

2. Loop deck
------------

sim/loopdeck.py writes the closed-loop deck. The IP instance xip runs on
its own supply vdd, and every code line is driven by a kit
sky130_fd_sc_hd__buf_2 on the separate bench supply vbench. The port
orders of the buffer and of swathclock are read from the kit file and
from circuits/swathclock.sp when the deck is written.

The functions are the following.

============================================= =====================================================
function                                      returns
============================================= =====================================================
``loop_deck(header, netlists, code,           deck text: reference from ref_start_ns on, edges at
icp_code, vctrl0, f_ref, step_ps, stop_ns,    or after step_ns step_ps late, hold released at
tstep_ps, wrdata, ref_start_ns, step_ns,      release_ns, vctrl and vz preset by ``.ic``, wrdata of
release_ns, kick, kit)``                      v(xip.ref), v(xip.fb), i(vdd), v(xip.vctrl)
``probe_deck(header, netlists, code,          7 ns deck with one reference edge and a late release
icp_code, vctrl0, earliest_ns, ...)``
``align(probe_data, vdd, earliest_ns)``       (ref_start_ns, release_ns) that put the first fb edge
                                              on the first ref edge at the PFD
``measure_loop(data, vdd, stop)``             phase_error_ps (worst of the last 32 reference
                                              cycles) and power_mw (last 100 ns)
``header_vdd(header)``, ``cpu_seconds(log)``  corner supply, analysis time printed by ``rusage``
============================================= =====================================================

The CML divider runs free while the TSPC stages are held, so where the
first fb edge falls depends on the oscillator's phase. The probe reads the
free-running div2 edges, the hold buffer delay, the delay from div2 to fb
and the refclk delay, and align() places the first reference edge so that
it reaches the PFD one chain delay after a div2 rising edge. The step then
comes at 20 ns. Further ``.ic`` presets can be given for slow internal
nodes. benches/blocks/loop_run.py runs the probe and the loop for any set
of transistor cells, and benches/blocks/loop_osc.py derives the bank code
and vctrl preset from the oscillator's own frequency, with the loop's
loads and the filter on vctrl. Its ``--settle`` run gives the settled
frequency and the levels of named nodes after 240 ns, because the vco's
varactor bias ladder takes about 200 ns to settle.

3. Results
----------

All runs below are the loop deck at tt (the tt model header that signoff writes for its tt corner), 250 MHz
reference, 100 ps step, 0.5 us, 5 ps maximum step, with the listed cells
as transistors and the rest as model views.

The all-behavioural loop (bank code 7 and vctrl 0.8453 V from the osc
view's law, pump code 6) starts 3.5 ps from alignment, reaches -96 ps after
the step, overshoots to +15 ps at 184 ns and holds +5.5 ps from 264 ns on.
phase_error_ps is 10.2 ps (one cycle at 10.2 ps, the rest at 5.5 ps),
power_mw is 30.0 mW, and the run takes 239 s of CPU. The vctrl trajectory
is the following, each value the mean over the reference cycle that ends
at the time given.

====== ====== ====== ====== ====== ====== ====== ====== ======
t (ns) 4      25     40     60     100    150    200    300    500
vctrl  0.8453 0.8299 0.8012 0.7912 0.8144 0.8403 0.8483 0.8447 0.8460
====== ====== ====== ====== ====== ====== ====== ====== ======

The residual +5.5 ps is the slow tail of the loop's zero (R C1 = 480 ns).
The linear third-order model (model/loopdyn.py, same R, C1, C2 + varactor,
275 uA, 110 MHz/V) leaves +5.2 to +6 ps at 300 to 400 ns after a 100 ps
step, on the side of the overshoot.

With every block a transistor cell (bank code 6, vctrl 0.5575 V and the
ladder presets from a 240 ns oscillator deck, pump code 6), the loop
reaches +38 ps 85 ns after the step, settles within 2.4 ps from 184 ns,
and ends with phase_error_ps of 0.85 ps and power_mw of 24.1 mW, in
1365 s of CPU. The swaps that led there are recorded in behav_swaps.rst.
