Loop swaps, model views to transistors
======================================

1. Method
---------

Each run is the loop deck of model/loopdeck.py at tt (/work/hdr/tt.spice),
250 MHz reference, 100 ps reference step at 20 ns, 0.5 us, 5 ps maximum
step, run by benches/blocks/loop_run.py. The listed cells are transistor
files from circuits/ and every other block is its model view. A run locks
when phase_error_ps, the worst |t_fb - t_ref| over the last 32 reference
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
run transistor cells                         locked   phase_error_ps   power   CPU (s)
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
=== ======================================== ======== ================ ======= ========

Run 0 is the all-model loop. Run 7 was first made with the model pfd
before its reset fix, and then gave vctrl jumps of up to 100 mV and
20.9 ps (the fault lay in the model view, see behav_failures.rst).

3. Transistor pfd
-----------------

The transistor pfd locks the loop in both attempts but holds a static
offset beyond 20 ps. In run 3 fb settled 28 to 31 ps early, because the
fb edge from the first div2_tspc was slow (105 ps from 20 % to 80 %) and the
pfd fires above vdd/2. After the div2_tspc output stage was doubled, the fb
edge is 57 ps, and in run 8 fb settles 27 to 29 ps late instead. On a block
deck of the transistor pfd driving the transistor cp (tt, 275 uA, vctrl
held by a source, inputs aligned at vdd/2, 40 ps edges), the pump delivers
a net -10.5, -15.1, -20.7 and -19.9 fC a cycle at vctrl 0.4, 0.566, 0.845
and 1.3 V, and dn is 8 to 13 ps wider than up. The model pfd on the same
deck gives -0.2 fC at 0.566 V and -2.8 fC at 0.845 V, with up and dn
within 0.6 ps, so most of the offset comes from the transistor pfd's
outputs into the pump. The block deck holds vctrl on an ideal source and
overstates the loop offset, so these figures locate the fault rather than
predict the error.
