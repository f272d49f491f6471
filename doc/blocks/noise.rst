Noise budget
============

1 Design
--------

The model bench prints the loop's rms jitter from 10 kHz to 100 MHz as
jitter_ps at every corner. The figure is an estimate from simulated
sensitivities and device noise, not a simulation of noise in time, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The budget counts the IP's own sources. The reference source is
taken as noiseless and the reference buffer is counted.

The budget is built in the model bench alone, after the fit, at the point
where the fitted plant locks on the corner's lock reference: the bank code
nearest the target, the pump code that the gain-count trim gives and the
vctrl on the fitted law. Each source's spectrum is shaped by the loop at that
point (pump current, filter, C2 with the varactor, step gain of the
oscillator, detector gain and the sampling delay of half a reference
period), integrated at the output frequency 16·fref and added in power to
the others. The supply's pushing is printed beside the budget and is not
part of it.

2 Sources
---------

The sources, how each is measured and how each reaches the output are
listed in the following table.

================  ======================================================  ==================
source            measurement                                             shaping
================  ======================================================  ==================
oscillator tank   impulse sensitivity from 24 kicks of 5 fC from tn to    1 − H
                  tp in one transient, and .noise of the differential
                  short-circuit current of core and bank at eight bias
                  points of one cycle and of the coil alone
bias and tail     frequency change for 100 µA drawn from the tail node,   1 − H
                  times the equivalent noise current at that node from
                  .noise (bias cell, tail mirror and its filter)
varactor ladder   frequency change for each segment's gates raised by     1 − H
                  0.5 µA into each gate, and .noise of the gate voltages
                  summed with those weights (ladder and gate resistors)
pump              .noise of the output current with up and down on,       current into vctrl
                  white part times the duty cycle, flicker part times
                  its square
filter resistor   .noise of the filter's short-circuit current into       current into vctrl
                  vctrl
edge stages       .noise at the trip point of the last stage of the       reference phase
                  reference buffer, the detector's up and dn, div2_cml
                  and each of three div2_tspc, divided by the slew of
                  that edge in the bench's own detector and oscillator
                  runs
================  ======================================================  ==================

The oscillator's sensitivities come from seven copies of the oscillator in
one transient (as it is, with extra tail current, with each segment's gates
raised and on a supply 20 mV higher), the same netlist and loads as the vco
bench, at the operating code and vctrl. Each frequency is read from 8 to
24 ns and compared with the unmoved copy, so the slow settling after start
is common to both and cancels.

The tank's swing and Q are printed with the budget, at its code, vctrl and
corner. The swing (tank_swing_v) is half the peak-to-peak of v(tp) − v(tn),
averaged over the last four whole cycles of the unkicked oscillator of the
kick run, and tank_f0_ghz is the frequency of those cycles. The amplitude
is still falling slowly when the kicks begin, so tank_swing_drift_pct gives
the change to the last four cycles from the four that end one period before
the first kick, where the bias points are taken.

The Q is measured by one .ac deck at the same corner, with the bank alone at
the operating code and the coil alone, each driven differentially by 0.5 V
on each side in antiphase over f0 ± 1 %. The bank's code lines are driven
through 500 Ω as in the other decks, vpb is on vdd and the outer plates are
held at the mean common mode of the bias points. Each part gives a
differential admittance Y = G + jB. At resonance the capacitance across the
coil cancels the coil's susceptance, whatever part of it the core adds, so
the figures are

    C_tank = −B_coil/ω0
    Q_coil = −B_coil/G_coil
    Q_bank = B_bank/G_bank = ω0·C_bank/G_bank
    Q_tank = ω0·C_tank/(G_coil + G_bank)

and 1/Q_tank = 1/Q_coil + (C_bank/C_tank)/Q_bank. Q_coil is ωL/R of the
coil's series branch, lowered slightly by its substrate shunts. The bank's
loss counts in proportion to its share of the tank's capacitance.

Q_tank counts the coil and the bank alone. It leaves out the pair's own
conductance, the varactor with its gate resistors and ladder, the fixed MIM
and the inputs of the divider and driver, because the core cell holds them
with the pair and they can't be driven apart from it.

3 Conversion
------------

The tank's sources are converted with the impulse sensitivity function of
A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical
Oscillators" (IEEE Journal of Solid-State Circuits, 1998). The kicks measure
the function per coulomb, h = Γ/qmax, so a white differential current noise
Si gives

    L(Δf) = h_rms²·Si / (2·(2π·Δf)²)

with the mean of h²·Si taken over the cycle, Si interpolated between the
bias points. The low-frequency excess of Si over its value at the carrier is
carried up by the function's dc term alone. A frequency-modulating source
of spectrum Sf (Hz²/Hz) gives a phase spectrum Sf/f². A current into vctrl
reaches the output phase through (2π·N/(Kpd·Icp))² times the squared
magnitude of H, with H normalised to N at low frequency. White edge jitter σ sampled once a reference period
is a reference phase spectrum of 8π²·fref·σ².

An edge stage held at its trip point has a large static gain that it never
reaches during a real edge, so only the noise above 1/(2π²·t) is counted,
t being the edge's transition time over the whole supply. For a
single-pole output this equals white current noise integrated on the node
for the length of the transition.

4 Figures
---------

The figures from the model bench at each corner are given in the following
table. Each column is one run of signoff sim with the schematic bank, tt
(27 °C, 1.8 V, reference 250 MHz) on commit 5db3e76, ss (105 °C, 1.71 V,
256 MHz) on commit c790878 and ff (-20 °C, 1.89 V, 244 MHz) on commit
17bcb09. The budget's code differs between them only in line wrapping. The
ss run was repeated on commit 9aa5deb with the same figures and 202 CPU-s.

==========================  ========  ========  ========  =================================
figure                      tt        ss        ff        note
==========================  ========  ========  ========  =================================
jitter_ps                   0.249     0.454     0.253     total
jitter_tail_ps              0.165     0.385     0.212     bias cell and tail mirror
jitter_pump_ps              0.165     0.221     0.119     pump
jitter_osc_ps               0.056     0.065     0.050     tank
jitter_filter_ps            0.041     0.051     0.029     filter resistor
jitter_gates_ps             0.044     0.034     0.024     varactor ladder and gates
jitter_div_ps               0.025     0.028     0.024     div2_cml and three div2_tspc
jitter_refbuf_ps            0.018     0.022     0.015     reference buffer
jitter_pfd_ps               0.005     0.006     0.004     detector
supply_pushing_mhz_per_v    -67.7     -93.7     -81.6     beside the budget
tail_pushing_mhz_per_ma     -5.85     -15.5     -6.50
isf_rms_per_pc              0.567     0.585     0.516     h_rms in rad/pC
noise_bank_code             6         2         13        operating point
noise_pump_code             8         7         10
noise_vctrl_v               0.629     1.074     0.971
noise_loop_bw_mhz           5.47      4.30      5.65      loop at the operating point
noise_cpu_s                 177       207       223       CPU of the budget's ngspice runs
==========================  ========  ========  ========  =================================

The budget's decks add 177, 207 and 223 CPU-s to the model bench at tt,
ss and ff, with at most two ngspice processes at a time. The whole model
bench took 745, 869 and 844 CPU-s and 369, 421 and 418 s of wall time at
tt, ss and ff on a shared machine. The loop bench does not run the budget.
No run with the bank extracted exists yet.

The tank figures at ss are given in the following table, from one run of
signoff sim with the schematic bank and its wire estimates and vpb on vdd
(commit 0838bb1 with the bank's vpb port and the tank figures' code).
Its jitter figures and operating point equal those of the ss column above,
and the .ac deck adds under 1 CPU-s to the budget.

==========================  ========  =================================
figure                      ss        note
==========================  ========  =================================
tank_swing_v                0.806     differential peak, last cycles
tank_swing_drift_pct        -3.55     from the bias points' cycles
tank_f0_ghz                 4.112
coil_q                      10.15
bank_q                      16.98     bank alone at code 2
tank_q                      9.35      coil and bank
bank_c_ff                   210.6
tank_c_ff                   1477      across the coil at f0
==========================  ========  =================================

With the bank drawn, every corner's budget runs on its capacitance-only
extraction, and the jitter row is judged there. The figures of the CI run of
commit 5c9b382 (model bench, extracted bank, with the fixed MIM made about
50 fF smaller to hold the bands where the schematic put them) are given in
the following table.

==========================  ========  ========  ========
figure                      tt        ss        ff
==========================  ========  ========  ========
jitter_ps                   0.239     0.465     0.242
jitter_tail_ps              0.150     0.399     0.198
jitter_pump_ps              0.165     0.219     0.120
jitter_osc_ps               0.056     0.065     0.052
jitter_filter_ps            0.041     0.050     0.030
jitter_gates_ps             0.041     0.033     0.024
noise_bank_code             6         2         13
noise_vctrl_v               0.674     1.103     0.989
noise_loop_bw_mhz           5.45      4.19      5.38
tank_swing_v                0.768     0.806     0.800
tank_f0_ghz                 4.015     4.112     3.913
coil_q                      9.92      10.15     9.67
bank_q                      25.1      21.4      35.8
tank_q                      8.98      9.36      8.78
bank_c_ff                   408.5     262.9     614.1
tank_c_ff                   1548      1476      1630
==========================  ========  ========  ========

At ss, against the schematic bank with its wire estimates above, the
extraction left the swing at 0.806 V and the tank's Q at 9.35 to 9.36. The
bank's own Q rose from 16.98 to 21.38, because its capacitance grew from
210.6 to 262.9 fF with the same loss, and the oscillator's share of the
jitter moved from 0.0647 to 0.0651 ps. The whole estimate rose from 0.454 to
0.465 ps, mostly in the tail's share (0.385 to 0.399 ps), while the
budget's operating point moved from vctrl 1.074 to 1.103 V and its loop
bandwidth from 4.30 to 4.19 MHz, which passes more of the oscillator's
own noise.

The phase noise by source at ss on the extracted bank is shown in
noise_ss.png, written by doc/noise_plot.py from the noise_budget.csv of the
model bench at ss in that CI run.

.. image:: ../noise_ss.png

At ss the tail's pushing dominates, as the hand estimate of the design
review expected (0.38 of 0.42 ps). The tail's equivalent noise current is
flicker up to about 10 MHz, and the tail gate's 11 ns filter removes nothing
below the loop's bandwidth. The pushing is 2.4 to 2.6 times weaker at tt and
ff, and there the tail and the pump give 0.12 to 0.21 ps each. The pump's
flicker noise, counted with the square of its duty cycle, is the largest
source below about 100 kHz at every corner.

5 Limits of the estimate
------------------------

The estimate rests on the following approximations and omissions.

- The tank's noise is taken at quasi-static bias points, the tank held by
  sources, and only its differential part is counted.
- The tail's noise current and the gates' noise voltages are taken at the
  dc point of the oscillator, not averaged over its cycle.
- Each edge counts only its cell's last stage. The CML latches, the TSPC
  internal stages and the detector's flip-flops are not counted.
- The bank's plate resistors and the supply are not in the budget.
- Each kick lasts 6 ps, about 9 degrees of the cycle, so the measured
  function is the true one smoothed over that width.
- The bank is the schematic, where the specification's row is judged with
  the bank extracted.
- The extracted bank carries capacitance only, so its wiring adds
  capacitance to the bank but no loss to bank_q.
