* ----------------------------------------------------------------------------
* div2_tspc.sp    TSPC divide-by-2 with hold
* ----------------------------------------------------------------------------

.subckt div2_tspc clk hold out outb vdd vss

* ----------------------------------------------------------------------------
* hold inverter
* ----------------------------------------------------------------------------
xmhp  holdb hold  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhn  holdb hold  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* stage 1, transparent while clk low
* ----------------------------------------------------------------------------
xm1   n1    state vdd   vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm2   a     clk   n1    vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm3   a     state na    vss sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 nf=1 ad=0.1450 as=0.1450 pd=1.58 ps=1.58
xm4   na    holdb vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* stage 2, precharged while clk low
* ----------------------------------------------------------------------------
xm5   b     clk   vdd   vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm6   b     a     nb    vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm7   nb    clk   vss   vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* stage 3, evaluates while clk high
* ----------------------------------------------------------------------------
xm8   state b     vdd   vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm9   state clk   nc    vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm10  nc    b     vss   vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* hold pull-ups
* ----------------------------------------------------------------------------
* Forcing a high stops stage 2 from discharging, and the pull-up on state
* keeps it static when the clock stops in standby.
xm11  a     holdb vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12  state holdb vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* output buffers
* ----------------------------------------------------------------------------
xm13  out   state vdd   vdd sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 nf=1 ad=0.6960 as=0.6960 pd=5.38 ps=5.38   $ fb edge into the pfd
xm14  out   state vss   vss sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 nf=1 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
xm15  outb  out   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm16  outb  out   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
ca    a     vss  0.5f   $ wire estimate
cb    b     vss  0.5f   $ wire estimate
cst   state vss  1.0f   $ wire estimate

.ends div2_tspc
