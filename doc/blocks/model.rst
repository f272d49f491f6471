Real-number models
==================

1 Design
--------

The plant (model/sv/) is a real-number SystemVerilog model of every analog
block, wired by ``swathclock_model`` to the same digital pins as the analog
IP. It runs under Icarus 13 (``iverilog -g2012``) and Verilator 5.046
(``--binary --timing``) with a time scale of 1 ns and a precision of 1 fs.
Nothing is stepped in time. The filter publishes vctrl as a closed-form
segment, a line plus one decaying exponential, at every change of the pump
current. The oscillator adds its law to that segment, so its phase is an exact
integral, and the divider solves for the time at which the phase reaches the
cycle of its next fb edge. Every pump pulse therefore starts and ends at the
real edge times, to the femtosecond.

The oscillator frequency is

    f(k, v) = (fc + (K1·u + K2·u²)·(fc/f0)³)·(1 + tc·ΔT) + fs·exp(−t/τs)

with fc = f0/√(1 + k·ratio) the exact bank law at code k, u = v − vmid, ΔT the
temperature offset and t the time since power-up. The code is the number of
bank lines that are high. The filter carries the charge of C1 (vz, behind R)
and of C2 plus the varactor capacitance (vctrl), which is interpolated
linearly between the three measured points and taken at the start of each
segment.

The blocks are listed in the following table.

==========  ====================  ==========================================================
block       file                  model
==========  ====================  ==========================================================
bias        model/sv/bias.sv      ready bias_start_s after pd_bias falls, at once off
refclk      model/sv/refclk.sv    ref = refin after ref_delay_s, clk_logic = ref/4
pfd         model/sv/pfd.sv       up on ref, dn on fb, both reset pfd_reset_s after the
                                  second, pfd_gain and pfd_offset_s on the net width, two
                                  lock-window latches selected by ldclr
cp          model/sv/cp.sv        I = i0 + code·iu, up and dn split by the mismatch at the
                                  last filter event, off while pre, pd_cp or no bias
lpf         model/sv/lpf.sv       exact two-state solution for a constant current,
                                  precharge of both nodes to pre_fracN·vdd with pre_tau_s,
                                  vctrl held 0.15 V inside either rail
osc         model/sv/osc.sv       law and gain above, no oscillation until
                                  osc_start_delay_s after pd_vco falls with the bias ready
div         model/sv/div.sv       6-bit down count of oscillator edges, fb = bit 3, tap =
                                  bit 5, outputs div_delay_s after the edge, hold
==========  ====================  ==========================================================

The detector's gain and offset act on the pulse that ends last. Within one
reset width of the offset the net width up − dn is pfd_gain·(error −
pfd_offset_s), and beyond it the slope is 1. A lock-window latch records a
cycle as dirty when one pulse has been alone for more than ld_window_s, so a
missing edge is caught as well as a late one, and an exact tie is clean. While
ldclr is low latch 0 records and latch 1 drives ld, and the latch that starts
recording is cleared (or set again at once if a lone pulse is already past the
window).

The divider's bit 0 is the CML stage and bits 1 to 3 are the held TSPC stages.
Hold clears bits 1 to 3 and leaves bit 0 running, so the first fb edge after
hold falls comes on the next rising CML edge, as in the cell. A chain that is
powered up while hold is high comes up with bits 1 to 3 clear, because the
cell's TSPC stages have no power-down and hold keeps them cleared. Bits 4 and
5 stop with fb during hold.

The filter holds vctrl at a rail while the pump pushes it further, and a
segment that reaches a rail ends there. The timer of a rail crossing lands on
the femtosecond, so when it fires vctrl is set to the rail outright, and a
crossing less than one femtosecond ahead is taken at once instead of armed.
Every timer of the plant therefore lies at least one femtosecond ahead, and
no model waits zero time in a loop.

2 Parameters
------------

The plant reads one parameter file at time 0, named by ``+params=PATH``, in
the format of ``model/params.py`` (one ``name value`` pair a line in SI units,
``#`` comment lines). A missing file, an unknown, repeated or missing name and
a garbled line each stop the run with ``$fatal``. Generated sets carry their
generator on the first line. ``model/params.py`` reads and writes the same
format with the same number grammar.

3 Environment and faults
------------------------

No pin that the logic drives reaches these. Each is a plusarg read at time 0
and a variable that a bench can change by its hierarchical name, listed in the
following table.

========================  =========================  =========================================
plusarg                   variable                   effect
========================  =========================  =========================================
+temp_offset_c=DEG        osc.temp_offset_c          ΔT of the frequency law, changed at once
+osc_dead                 osc.dead                   no oscillation
+bank_stuck_line=I        osc.stuck_line             bank line I held at bank_stuck_value
+bank_stuck_value=V       osc.stuck_value
+cp_stuck_off             cp.stuck_off               every pump branch off
+standby_vctrl=V          lpf.standby_vctrl          vctrl and vz jump to these values when
+standby_vz=V             lpf.standby_vz             pd_cp rises (both or neither)
+div_start=N              div.start_state            divider count at power-up, 0 to 63
+plant_warm               bias.warm, osc.warm        blocks powered at time 0 count as started
                                                     before it (no delay, no start-up drift)
(none)                    refclk.power_down          stops ref and clk_logic; refclk.stopped
                                                     records that it ever happened
========================  =========================  =========================================

``lpf.preset(vctrl, vz)`` sets both capacitor voltages, and ``lpf.vctrl_now()``,
``lpf.vz_now()``, ``osc.freq_hz`` and ``pfd.phase_error_s`` (t_fb − t_ref of
the last cycle) are there for checks.

4 Runs
------

``sim/hdl.py`` builds a file list once for either simulator and runs it many
times. It reads ``FAIL case=... check=...``, ``CASE name=... failures=N
key=value`` and ``name = number`` lines. A non-zero exit, a ``$fatal``, a
time-out of the process, a garbled line, a CASE whose failure count differs
from its FAIL lines, the value −1, or a missing summary raise ``HdlError``.
Benches stop themselves at a simulated-time limit, and the process time-out
is only the last guard. ``phase_step`` runs ``benches/logic/tb_step.sv`` and
returns the phase error at the pfd for every reference edge. That harness
presets the codes and both filter voltages, releases hold one oscillator
period and one divider delay before the nominal first reference edge, starts
the reference on the fb edge that the divider has planned, and delays every
reference edge due at or after step_ns by step_ps.

5 Results
---------

The figures below come from runs of ``tb_step`` outside CI, on a development
parameter set typed from the block notes (typical corner, not a fit): code 6,
pump code 5 (256.7 µA), vctrl and vz preset to 0.6416 V, 250 MHz reference,
100 ps step at 20 ns. No corner set from the block benches existed, so nothing
here is a fitted figure. The loop equations give 5.12 MHz and 0.82 dB for
these values (Kvco 118.4 MHz/V, C2 1.95 pF).

=====================================================  ==============  ==============
figure                                                 Icarus 13       Verilator 5.046
=====================================================  ==============  ==============
fb edges of a 2 µs open-loop run, largest difference   0 (identical)   0 (identical)
phase-error files of a 5 µs closed-loop run            identical       identical
=====================================================  ==============  ==============

The run times below are CPU times of the same harness (run plant2), taken
while other jobs loaded the machine, so they can spread by a few tens of
percent. The closed loop is the step run above and the open loop has the pump
and detector powered down. The fb edge files of 2 µs and 50 µs open loop and
the phase-error files of 5 µs and 50 µs closed loop are byte-identical
between the two simulators and to those of the models before the timers
were rebuilt.

=====================================================  ==============  ==============
CPU time (s)                                           Icarus 13       Verilator 5.046
=====================================================  ==============  ==============
5 µs closed loop                                       2.0             0.05
50 µs closed loop                                      17 to 22        0.5
50 µs open loop                                        1.7 to 2.3      0.2 to 0.3
=====================================================  ==============  ==============

Every waiting loop of the plant starts a one-shot timer and never disables
it, so the Verilator time grows linearly with the run. The figures above were
taken with the harness's reference source built the same way. With the
reference source of the tree, which still waits in a fork that it disables at
every edge, 50 µs of closed loop takes 19.5 s under Verilator (run plant2).
Under Icarus nearly all of the time goes into reading real variables, which
that simulator does through its VPI layer, and the run time is about 1.4 ms
of CPU per reference cycle of closed loop.

Two changes to the divider were tried in run logic2 and not kept, because
neither made Icarus faster. Solving an edge only when it comes near, with a
look at the earliest time that the plan's largest frequency allows, gave
byte-identical fb edge and phase-error files but took 2.98 s against 1.33 s
for 20 µs of open loop and 11.5 s against 10.0 s for 20 µs of closed loop,
because every edge then costs two wakes. Starting Newton's method from the
last two edges of the same plan also gave identical files, and its run times
(1.54 and 2.06 s open, 11.2 and 10.3 s closed) lie within the spread of the
unchanged divider's (1.23 to 1.41 s and 8.8 to 11.9 s) on the loaded machine.
In the sweep case the divider solves 1.2 million edges with 1.8 Newton steps
each, so its cost lies in the wakes and not in the solve.

Over the first 300 ns after the step, the largest difference between the
plant's phase error and the continuous-time ``loopdyn.phase_step`` on the same
values is 2.5 % of the step with the detector offset and the mismatch slope
set to zero. With the set's 5 ps offset it is 7.2 %, most of it the static
offset that the linear model does not carry. The step settles within 5 ps in
392 ns in the first case.

6 Behavioural SPICE views
-------------------------

The behavioural views of ``model/behav/`` and the loop deck are described in
the notes on the loop. ``sim/measure.py`` turns bench waveforms into figures
and ``model/loopdyn.py`` holds the third-order loop equations (bandwidth,
peaking, crossover, margin and the linear phase and frequency steps).

Two hazards of ngspice are handled in the views themselves (swathclock design
failures, section 7). Every divider and PFD latch is cleared while time is
below 1 ps, because with the clock at its DC level a toggle flip-flop's
inverting loop has a single DC solution at mid-level, where the operating
point would leave every divider. Every ratio in a B-source is a subcircuit
.param used by its single name, because ngspice substitutes an expression in
braces as text inside a B-source expression.

7 History
---------

The plant's oscillator follows the exact bank law. A parameter set that
carried the measured departure from the law, as polynomials in code fitted
to codes 8 and 16, was tried twice and not kept (swathclock design failures,
sections 23 and 24). With the plant preset on its own curve, plant reruns on
the CI run's tt, ss and ff data gave model_error_pct 37.1, 23.0 and 16.2 %
with it against 37.6, 23.6 and 17.3 % without it. In the model bench at tt it
raised the worst relock to 1.184 us in the reference-change case. Fitted to
two codes, it is not known to be nearer the transistors at every code, and
at ff it put the plant 3.5 MHz fast at code 4 where the bare law put it
1.6 MHz slow.
