* ----------------------------------------------------------------------------
* div2_cml.sp    CML divide-by-2 with CMOS output
* ----------------------------------------------------------------------------

.subckt div2_cml inp inn out ibias pd vdd vss

* ----------------------------------------------------------------------------
* power-down
* ----------------------------------------------------------------------------
* The diode's source switch opens in power-down, so a bias cell that is
* still on sees an open pin instead of a load. A series switch at the drain
* would sit at 0.8 V and pinch off at ss, -20 C.
xmpi  pdb   pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmni  pdb   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm0   ibias ibias dsw   vss sky130_fd_pr__nfet_01v8 w=8.00 l=0.50 nf=4 ad=2.3200 as=2.3200 pd=16.58 ps=16.58
xmsw  dsw   pdb   vss   vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 nf=2 ad=1.4500 as=2.9000 pd=11.16 ps=22.32   $ 5 mV at 100 uA
xmgl  vbo   pdb   ibias vss sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xmob  vbo   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff vbn   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* input coupling and clock gate bias
* ----------------------------------------------------------------------------
* The clock pairs are AC coupled and biased at 0.75 vdd. At the tank common
* mode their tails sit in triode at ss, -20 C.
xmbsw vtop  pd    vdd   vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xrd1  vtop  vclk  vss   sky130_fd_pr__res_high_po w=0.35 l=20.6
xrd2  vclk  vss   vss   sky130_fd_pr__res_high_po w=0.35 l=61.8
xcdec vclk  vss         sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xccp  inp   cp          sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn  inn   cn          sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrbp  vclk  cp    vss   sky130_fd_pr__res_high_po w=0.35 l=27.5   $ 60 MHz high-pass with the coupling cap
xrbn  vclk  cn    vss   sky130_fd_pr__res_high_po w=0.35 l=27.5

* ----------------------------------------------------------------------------
* swing replica
* ----------------------------------------------------------------------------
* A fifth of one latch, fully switched, is held at 0.25 vdd below vdd by the
* amplifier, so the tails carry 0.25 vdd over the load resistor whatever the
* bias cell's current. The bias cell only feeds the amplifier.
xrr   vdd   xr    vss   sky130_fd_pr__res_high_po w=1.41 l=50.0   $ five loads in series
xmr1  xr    vdd   xt    vss sky130_fd_pr__nfet_01v8_lvt w=0.80 l=0.15 nf=1 ad=0.2320 as=0.2320 pd=2.18 ps=2.18
xmr2  xt    vclk  xrt   vss sky130_fd_pr__nfet_01v8_lvt w=0.80 l=0.15 nf=1 ad=0.2320 as=0.2320 pd=2.18 ps=2.18
xmr3  xrt   vbn   vss   vss sky130_fd_pr__nfet_01v8 w=4.00 l=0.50 nf=2 ad=0.5800 as=1.1600 pd=4.58 ps=9.16

xma0  atail vbo   vss   vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58   $ a quarter of ibias
xma1  ad    xr    atail vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xma2  vbn   vclk  atail vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.50 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xma3  ad    ad    vdd   vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.50 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xma4  vbn   ad    vdd   vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.50 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* master latch, tracks while inp high
* ----------------------------------------------------------------------------
xrm1  vdd   mn    vss   sky130_fd_pr__res_high_po w=1.41 l=10.0   $ about 2.6 kOhm
xrm2  vdd   mp    vss   sky130_fd_pr__res_high_po w=1.41 l=10.0
xm1   mn    sn    mt    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm2   mp    sp    mt    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm3   mn    mp    mh    vss sky130_fd_pr__nfet_01v8_lvt w=6.00 l=0.15 nf=2 ad=0.8700 as=1.7400 pd=7.16 ps=14.32
xm4   mp    mn    mh    vss sky130_fd_pr__nfet_01v8_lvt w=6.00 l=0.15 nf=2 ad=0.8700 as=1.7400 pd=7.16 ps=14.32
xm5   mt    cp    mtail vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm6   mh    cn    mtail vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm7   mtail vbn   vss   vss sky130_fd_pr__nfet_01v8 w=20.00 l=0.50 nf=10 ad=5.8000 as=5.8000 pd=40.58 ps=40.58   $ 0.2 mA at tt

* ----------------------------------------------------------------------------
* slave latch, tracks while inn high
* ----------------------------------------------------------------------------
xrs1  vdd   sn    vss   sky130_fd_pr__res_high_po w=1.41 l=10.0   $ about 2.6 kOhm
xrs2  vdd   sp    vss   sky130_fd_pr__res_high_po w=1.41 l=10.0
xm8   sn    mp    st    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm9   sp    mn    st    vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm10  sn    sp    sh    vss sky130_fd_pr__nfet_01v8_lvt w=6.00 l=0.15 nf=2 ad=0.8700 as=1.7400 pd=7.16 ps=14.32
xm11  sp    sn    sh    vss sky130_fd_pr__nfet_01v8_lvt w=6.00 l=0.15 nf=2 ad=0.8700 as=1.7400 pd=7.16 ps=14.32
xm12  st    cn    stail vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm13  sh    cp    stail vss sky130_fd_pr__nfet_01v8_lvt w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm14  stail vbn   vss   vss sky130_fd_pr__nfet_01v8 w=20.00 l=0.50 nf=10 ad=5.8000 as=5.8000 pd=40.58 ps=40.58   $ 0.2 mA at tt

* ----------------------------------------------------------------------------
* CML to CMOS converter
* ----------------------------------------------------------------------------
* The first inverter is AC coupled and self-biased at its own trip point, so
* the duty cycle does not depend on the CML common mode. While pd is asserted
* its footer opens and y1 is pulled up, which leaves out high.
xcc   sp    g1    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrf   y1    g1    vss   sky130_fd_pr__res_high_po w=0.35 l=50   $ about 50 kOhm
xm20  y1    g1    vdd   vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=2 ad=0.5800 as=1.1600 pd=4.58 ps=9.16
xm21  y1    g1    nfoot vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm22  nfoot pdb   vss   vss sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 nf=2 ad=0.5800 as=1.1600 pd=4.58 ps=9.16
xm23  y1    pdb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* output buffers
* ----------------------------------------------------------------------------
xm30  z     y1    vdd   vdd sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 nf=1 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
xm31  z     y1    vss   vss sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 nf=1 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
xm32  out   z     vdd   vdd sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 nf=1 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
xm33  out   z     vss   vss sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 nf=1 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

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
cxr   xr    vss  2f     $ wire estimate
cinp  inp   vss  2f     $ wire estimate
cinn  inn   vss  2f     $ wire estimate
cgp   cp    vss  2f     $ wire estimate
cgn   cn    vss  2f     $ wire estimate

.ends div2_cml
