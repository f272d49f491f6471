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

=========================  ================================================  ==================
source                     measurement                                       shaping
=========================  ================================================  ==================
oscillator tank            impulse sensitivity from 24 kicks of 5 fC from    1 − H
(core, bank, coil)         tn to tp in one transient, and .noise of the
                           differential short-circuit current at eight
                           bias points of one cycle, the coil alone
bias cell and tail         frequency change for 100 µA drawn from the tail   1 − H
                           node, times the equivalent noise current at that
                           node from .noise
varactor ladder and        frequency change for each segment's gates raised  1 − H
gate resistors             by 0.5 µA into each gate, and .noise of the gate
                           voltages summed with those weights
pump                       .noise of the output current with up and down     current into vctrl
                           on, white part times the duty cycle, flicker
                           part times its square
filter resistor            .noise of the filter's short-circuit current      current into vctrl
                           into vctrl
reference buffer           .noise at the trip point of each edge's last      reference phase
detector (up and dn)       stage, divided by the slew of that edge in the
dividers (div2_cml and     bench's own detector and oscillator runs
three div2_tspc)
=========================  ================================================  ==================

The oscillator's sensitivities come from seven copies of the oscillator in
one transient (as it is, with extra tail current, with each segment's gates
raised and on a supply 20 mV higher), the same netlist and loads as the vco
bench, at the operating code and vctrl. Each frequency is read from 8 to
24 ns and compared with the unmoved copy, so the slow settling after start
is common to both and cancels.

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
reaches the output phase through (2π·N/(Kpd·Icp))²·|H|², with H normalised
to N at low frequency. White edge jitter σ sampled once a reference period
is a reference phase spectrum of 8π²·fref·σ².

An edge stage held at its trip point has a large static gain that it never
reaches during a real edge, so only the noise above 1/(2π²·t) is counted,
t being the edge's transition time over the whole supply. For a
single-pole output this equals white current noise integrated on the node
for the length of the transition.

4 Figures
---------

The figures from the model bench at each corner are given in the following
table. Each column is one run of signoff sim with the schematic bank: tt
(27 °C, 1.8 V, reference 250 MHz) and ff (-20 °C, 1.89 V, 244 MHz) on
commit TTFFCOMMIT, ss (105 °C, 1.71 V, 256 MHz) on commit c790878. The
budget's own code is the same on both commits.

==========================  ========  ========  ========  =================================
figure                      tt        ss        ff        note
==========================  ========  ========  ========  =================================
jitter_ps                   TTJIT     0.454     FFJIT     total
jitter_tail_ps              TTTAIL    0.385     FFTAIL    bias cell and tail mirror
jitter_pump_ps              TTPUMP    0.221     FFPUMP    pump
jitter_osc_ps               TTOSC     0.065     FFOSC     tank
jitter_filter_ps            TTFILT    0.051     FFFILT    filter resistor
jitter_gates_ps             TTGATE    0.034     FFGATE    varactor ladder and gates
jitter_div_ps               TTDIV     0.028     FFDIV     div2_cml and three div2_tspc
jitter_refbuf_ps            TTREF     0.022     FFREF     reference buffer
jitter_pfd_ps               TTPFD     0.006     FFPFD     detector
supply_pushing_mhz_per_v    TTSUP     -93.7     FFSUP     beside the budget
tail_pushing_mhz_per_ma     TTTP      -15.5     FFTP
isf_rms_per_pc              TTISF     0.585     FFISF     h_rms in rad/pC
noise_bank_code             TTCODE    2         FFCODE    operating point
noise_pump_code             TTPC      7         FFPC
noise_vctrl_v               TTVC      1.074     FFVC
noise_loop_bw_mhz           TTBW      4.30      FFBW      loop at the operating point
noise_cpu_s                 TTCPU     207       FFCPU     CPU of the budget's ngspice runs
==========================  ========  ========  ========  =================================

The budget's decks add TTCPU, 207 and FFCPU CPU-s to the model bench at tt,
ss and ff, at most two ngspice processes at a time. The whole model bench
took 869 CPU-s and 421 s of wall time at ss on a shared machine. The loop
bench does not run the budget. No run with the bank extracted exists yet.

The phase noise by source at ss is shown in noise_ss.png, written by
doc/noise_plot.py from the noise_budget.csv of the ss run above.

.. image:: ../noise_ss.png

The tail's pushing dominates, as the hand estimate of the design review
expected. The bias cell's and tail mirror's flicker noise moves the tail
current, and the 11 ns filter on the tail gate does not reach down to the
loop's bandwidth. The pump's flicker noise, counted with the square of its
duty cycle, is the largest source below about 100 kHz.

5 Limits of the estimate
------------------------

The following are not modelled, and each is expected to be small against
the tail's share.

- The tank's noise is taken at quasi-static bias points, the tank held by
  sources, and only its differential part is counted.
- The tail's noise current and the gates' noise voltages are taken at the
  dc point of the oscillator, not averaged over its cycle.
- Each edge counts only its cell's last stage. The CML latches, the TSPC
  internal stages and the detector's flip-flops are not counted.
- The bank's plate resistors and the supply are not in the budget.
- The bank is the schematic. The specification's row is judged at ss after
  the bank is extracted.
