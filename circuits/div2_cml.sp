* ----------------------------------------------------------------------------
* div2_cml.sp    CML divide-by-2 with CMOS output
* ----------------------------------------------------------------------------

.subckt div2_cml inp inn out ibias pd vdd vss

* ----------------------------------------------------------------------------
* bias mirror and power-down
* ----------------------------------------------------------------------------
xmpi  pdb   pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmni  pdb   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm0   ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=8.00 l=0.50 nf=4 ad=2.3200 as=2.3200 pd=16.58 ps=16.58   $ 100 uA in, 2.5x into each tail
xmsw  ibias pdb   vbn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff vbn   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* master latch, tracks while inp high
* ----------------------------------------------------------------------------
xrm1  vdd   mn    vss   sky130_fd_pr__res_high_po w=1.41 l=8.0   $ about 2.1 kOhm, 0.5 V swing
xrm2  vdd   mp    vss   sky130_fd_pr__res_high_po w=1.41 l=8.0
xm1   mn    sn    mt    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm2   mp    sp    mt    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm3   mn    mp    mh    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm4   mp    mn    mh    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm5   mt    inp   mtail vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58   $ LVT for tail headroom at 0.9 V input common mode
xm6   mh    inn   mtail vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm7   mtail vbn   vss   vss sky130_fd_pr__nfet_01v8 w=20.00 l=0.50 nf=10 ad=5.8000 as=5.8000 pd=40.58 ps=40.58   $ 0.25 mA

* ----------------------------------------------------------------------------
* slave latch, tracks while inn high
* ----------------------------------------------------------------------------
xrs1  vdd   sn    vss   sky130_fd_pr__res_high_po w=1.41 l=8.0   $ about 2.1 kOhm, 0.5 V swing
xrs2  vdd   sp    vss   sky130_fd_pr__res_high_po w=1.41 l=8.0
xm8   sn    mp    st    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm9   sp    mn    st    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm10  sn    sp    sh    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm11  sp    sn    sh    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm12  st    inn   stail vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58   $ LVT for tail headroom at 0.9 V input common mode
xm13  sh    inp   stail vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm14  stail vbn   vss   vss sky130_fd_pr__nfet_01v8 w=20.00 l=0.50 nf=10 ad=5.8000 as=5.8000 pd=40.58 ps=40.58   $ 0.25 mA

* ----------------------------------------------------------------------------
* CML to CMOS converter
* ----------------------------------------------------------------------------
* The first inverter is AC coupled and self-biased at its own trip point, so
* the duty cycle does not depend on the CML common mode. While pd is asserted
* its footer opens and y1 is pulled up, which leaves out high.
xcc   sp    g1    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrf   y1    g1    vss   sky130_fd_pr__res_high_po w=0.35 l=50   $ about 50 kOhm
xm20  y1    g1    vdd   vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm21  y1    g1    nfoot vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm22  nfoot pdb   vss   vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm23  y1    pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* output buffers
* ----------------------------------------------------------------------------
xm30  z     y1    vdd   vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 nf=1 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
xm31  z     y1    vss   vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm32  out   z     vdd   vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm33  out   z     vss   vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
* The master loads differ by 0.5 fF on purpose. A noiseless simulation
* otherwise keeps both latches balanced at their metastable point forever.
cmn   mn    vss  2.5f   $ wire estimate
cmp   mp    vss  2f     $ wire estimate
csn   sn    vss  2f     $ wire estimate
csp   sp    vss  2f     $ wire estimate
cg1   g1    vss  2f     $ wire estimate
cy1   y1    vss  1f     $ wire estimate
cvbn  vbn   vss  5f     $ wire estimate

.ends div2_cml
