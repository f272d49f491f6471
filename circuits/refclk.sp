* ----------------------------------------------------------------------------
* refclk.sp       reference clock input buffer
* ----------------------------------------------------------------------------

.subckt refclk refin ref vdd vss

* ----------------------------------------------------------------------------
* input stage
* ----------------------------------------------------------------------------

xm1    mid     refin   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.60 l=0.15 nf=1 ad=0.7540 as=0.7540 pd=5.78 ps=5.78   $ trip point near vdd/2 for duty cycle
xm2    mid     refin   vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* driver
* ----------------------------------------------------------------------------

xm3    ref     mid     vdd     vdd  sky130_fd_pr__pfet_01v8 w=8.00 l=0.15 nf=1 ad=2.3200 as=2.3200 pd=16.58 ps=16.58
xm4    ref     mid     vss     vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 nf=1 ad=0.8700 as=0.8700 pd=6.58 ps=6.58

.ends refclk
