Loop swaps, model views to transistors
======================================

1. Method
---------

Each run is the loop deck of sim/loopdeck.py at tt (the tt model header that signoff writes for its tt corner),
250 MHz reference, 100 ps reference step at 20 ns, 0.5 us, 5 ps maximum
step, run by benches/blocks/loop_run.py. The listed cells are transistor
files from circuits/ and every other block is its model view. A run locks
when phase_error_ps, the worst magnitude of t_fb - t_ref over the last 32 reference
cycles at vdd/2, is at most 20 ps. Swaps are cumulative, and a swap that
misses 20 ps is left out of the later runs. CPU is the analysis time that
``rusage`` prints, with two runs sharing the machine.

Runs 1 to 6 used earlier revisions of the model views: runs 1 to 5 came
before the probe alignment (first error 13 to 83 ps), and all six before
the reset fix of the model pfd. Runs 0 and 7 on use the final views, and
run 9 holds every transistor cell of runs 1 to 6.

2. Results
----------

The following table lists the runs in order.

=== ======================================== ======== ================ ======= ========
run transistor cells                         <= 20 ps phase_error_ps   power   CPU (s)
                                                                       (mW)
=== ======================================== ======== ================ ======= ========
0   none                                     yes      10.2             30.0    239
1   lpf                                      yes      10.2             30.0    345
2   lpf, div2_tspc                           yes      11.3             29.7    480
3   lpf, div2_tspc, pfd                      no       31.3             29.4    620
4   lpf, div2_tspc, bias                     yes      11.4             29.6    459
5   + refclk                                 yes      12.6             29.6    382
6   + cp                                     yes      13.7             29.5    751
7   + div2_cml                               yes      13.2             26.9    643
8   run 7 + pfd                              no       28.7             26.7    877
9   run 7 + drv                              yes      13.1             24.5    795
8b  run 9 + pfd                              yes      9.1              24.2    920
10a run 9 + osc, preset 0.6217 V             no       40.8             24.3    819
10b run 9 + osc, preset 0.5980 V             no       24.9             24.3    1047
10c run 9 + osc, preset 0.5575 V and ladder  yes      4.9              24.3    1166
11a every cell, preset 0.6217 V              yes      6.6              24.1    973
11b every cell (run 10c + pfd)               yes      0.85             24.1    1365
=== ======================================== ======== ================ ======= ========

Run 0 is the all-model loop. Run 7 was first made with the model pfd
before its reset fix, and then gave vctrl jumps of up to 100 mV and
20.9 ps (the fault lay in the model view, see the design failures, section 7).

Runs 10 and 11 use bank code 6, which benches/blocks/loop_osc.py chose from
the transistor oscillator with its loop loads (4.1379 GHz at code 4,
3.8231 GHz at code 10, vctrl 0.85 V). Run 10a took its vctrl from a 12 ns
oscillator deck with vctrl on an ideal source, and run 10b from the same
deck with vctrl fed through the loop filter and a check run. Both were
still settling at 0.5 us, because the vco's varactor bias ladder drifts
for about 200 ns after the start. Runs 10c and 11b take vctrl 0.5575 V
from a 240 ns oscillator deck (3.9999 GHz at the end) and preset the
ladder nodes to their settled values (vb2 1.4519 V, vb3 1.1031 V,
vb4 0.7531 V, gate nodes g2 to g4 within 0.3 mV of them). Run 11a had
the preset of run 10a and was still settling (-2 ps and shrinking at the
end). In run 11b,
every block is a transistor cell: it reaches +38 ps at 85 ns after the
step, settles within 2.4 ps from 184 ns, and holds +-0.85 ps with vctrl
at 0.569 V over the last 100 ns.

3. Transistor pfd
-----------------

circuits/pfd.sp changed twice while these runs were made. Run 3 used its
first revision, runs 8 and 11a its second, and runs 8b and 11b its
third, in which up is made wider than dn to balance the pump.

With the first revision, fb settled 28 to 31 ps early (run 3), because
the fb edge from the last div2_tspc was slow (105 ps from 20 % to 80 %)
and the pfd fires above vdd/2. On a block deck of that pfd alone (tt,
inputs aligned at vdd/2) up is 1.4 ps wider than dn with 40 ps edges on
both inputs and 35.4 ps wider when the fb edge alone is 150 ps. After the
div2_tspc output stage was doubled, the fb edge is 57 ps, and with the
second revision fb settled 27 to 29 ps late instead (run 8, vctrl
0.845 V).

A block deck of the transistor pfd driving the transistor cp (tt, 275 uA,
vctrl held by a source, inputs aligned at vdd/2, 40 ps edges) gives the
net charge a reference cycle in the following table. The model pfd on the
same deck gives -0.2 fC at 0.566 V and -2.8 fC at 0.845 V.

============ ================== ==================
vctrl (V)    second revision    third revision
============ ================== ==================
0.4          -10.5 fC           -3.9 fC
0.566        -15.1 fC           -8.7 fC
0.845        -20.7 fC           -13.7 fC
1.3          -19.9 fC           -12.7 fC
============ ================== ==================

With the second revision dn is 8 to 13 ps wider than up, and with the
third up is 15 to 17 ps wider than dn. The charge still depends on vctrl
by 10 fC over 0.4 to 1.3 V, about 35 ps of static offset at 275 uA if the
block deck held in the loop. It does not quite: run 11b holds below 1 ps
at 0.57 V. The pfd and cp cells should be checked together on a deck with
the real filter at several vctrl.
