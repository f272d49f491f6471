Measurement code and loop equations
===================================

1 Design
--------

``model/measure.py`` turns bench waveforms into figures. Every function takes
the time base that ngspice writes, which is non-uniform, and raises
``ValueError`` on a garbled waveform (lengths that differ, fewer than two
samples, a non-finite sample, time that does not increase) rather than giving a
figure. Crossings are interpolated linearly between the two samples around the
level, and a sample exactly on the level counts as above it.

The functions are listed in the following table.

=========================  ==================================================
function                   result
=========================  ==================================================
``crossings``              crossing times of a level, rise or fall
``frequency``              mean frequency after skipping the first crossings
``duty_cycle``             percent high over whole cycles between rises
``phase_errors``           t_fb - t_ref per reference edge (late is positive)
``worst_phase_error``      largest magnitude over the last 32 edges
``average_power``          mean of vdd times supply current over a window
``band_overlap``           least overlap of adjacent bands, percent
=========================  ==================================================

``average_power`` expects the current drawn from the supply as positive. A
supply source's branch current in ngspice is negative when it delivers power,
so ``-i(vdd)`` is passed. ``phase_errors`` skips reference edges before the
first feedback edge and edges within half a reference period of the end of the
record, where a late feedback edge may be cut off. Any other reference edge
without a feedback edge within half a period raises.

``model/loopdyn.py`` holds the third-order charge-pump loop as written in the
plan: open loop ``open_loop``, closed loop ``closed_loop`` (H/N), the -3 dB
bandwidth, peaking, crossover and phase margin, and the linear phase-error
response to a reference phase step (``phase_step``) or frequency step
(``frequency_step``). The time responses come from a three-state model
(C1 voltage, vctrl, feedback phase) integrated exactly with a matrix exponential
written in numpy (scaling and squaring with a [6/6] Pade approximant). The pump
code is ``pump_code`` (real) and ``pump_code_out`` (rounded half up, 0 to 15).

2 Results
---------

The plan's loop (Kvco 110 MHz/V, N 16, R 12 kohm, C1 40 pF, C2 1.9 pF) was
evaluated with ``loopdyn`` at nominal R and C, moving Icp only, and the figures
are given in the following table. They agree with an independent term-by-term
evaluation in the unit test.

==========  =======  ==============  ==============  ============  ===========
Icp (uA)    Icp*R    bandwidth MHz   crossover MHz   peaking dB    margin deg
==========  =======  ==============  ==============  ============  ===========
220         2.64 V   4.109           2.617           0.901         63.09
247.5       2.97 V   4.618           2.902           0.844         61.83
275         3.30 V   5.107           3.178           0.805         60.55
302.5       3.63 V   5.577           3.446           0.788         59.27
330         3.96 V   6.027           3.705           0.804         58.02
==========  =======  ==============  ==============  ============  ===========

Moving R instead, at 275 uA, gives 4.088 MHz and 1.036 dB at -20 % and
5.858 MHz and 0.973 dB at +20 %, because the zero moves with R. No RC corner
values were applied here.

3 Tests
-------

``tests/test_measure.py`` and ``tests/test_loopdyn.py`` run with
``python3 -m pytest -q tests/``. Twenty hand-made mutations of the two modules
(swapped edge, factor of 2, sign of the error, max for min, wrong window, wrong
rounding and others) were run against the tests, and all but one were caught.
The one missed takes the first instead of the last -3 dB crossing, which gives
the same answer for every loop of this form.
