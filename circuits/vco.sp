* ----------------------------------------------------------------------------
* vco.sp    Complementary LC oscillator core with MOS varactor
* ----------------------------------------------------------------------------

.subckt vco tp tn vctrl ibias pd vdd vss

* ----------------------------------------------------------------------------
* cross-coupled pair
* ----------------------------------------------------------------------------
xm1   tp     tn     tail   vss  sky130_fd_pr__nfet_01v8_lvt w=100   l=0.15  nf=50  ad=29     as=29     pd=229     ps=229
xm2   tn     tp     tail   vss  sky130_fd_pr__nfet_01v8_lvt w=100   l=0.15  nf=50  ad=29     as=29     pd=229     ps=229
xm3   tp     tn     vdd    vdd  sky130_fd_pr__pfet_01v8  w=260   l=0.15  nf=130 ad=75.4   as=75.4   pd=595.4   ps=595.4
xm4   tn     tp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=260   l=0.15  nf=130 ad=75.4   as=75.4   pd=595.4   ps=595.4

* ----------------------------------------------------------------------------
* tail mirror, 40:1 from ibias, and power-down
* ----------------------------------------------------------------------------
xm5   ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=16    l=0.25  nf=8   ad=4.64   as=4.64   pd=36.64   ps=36.64
xm6   tail   bt     vss    vss  sky130_fd_pr__nfet_01v8  w=640   l=0.25  nf=320 ad=185.6  as=185.6  pd=1465.6  ps=1465.6
xc1   bt     vss    sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1

xm7   ibias  pdb    bt     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xm8   bt     pd     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xm9   pdb    pd     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xm10  pdb    pd     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1   ad=0.2436 as=0.2436 pd=2.26    ps=2.26

* ----------------------------------------------------------------------------
* fixed tank capacitance
* ----------------------------------------------------------------------------
xc2   tp     tn     sky130_fd_pr__cap_mim_m3_1 w=18.35 l=18.35 m=1

* ----------------------------------------------------------------------------
* varactor
* ----------------------------------------------------------------------------

* bias ladder
* The four segments are biased about 0.35 V apart so that their C-V steps
* overlap and the sum tunes near linearly over vctrl 0.4 to 1.3 V. The first
* segment is LVT with its gates at 0.88 vdd, which puts its step where a
* regular device at vdd would have it, and keeps its gates within 1.95 V of
* the channel at the top of the tank swing.
* The ladder is stiff and heavily decoupled because a vctrl step pushes the
* varactor charge into these nodes. A soft ladder gives back the last 15 %
* of the gain over 50 to 100 ns, inside the loop's bandwidth.
xr0   vdd    vb1    vss    sky130_fd_pr__res_high_po w=1.41 l=3.48
xr1   vb1    vb2    vss    sky130_fd_pr__res_high_po w=1.41 l=1.6
xr2   vb2    vb3    vss    sky130_fd_pr__res_high_po w=1.41 l=6.33
xr3   vb3    vb4    vss    sky130_fd_pr__res_high_po w=1.41 l=6.29
xr4   vb4    vlb    vss    sky130_fd_pr__res_high_po w=1.41 l=15.31
xm11  vlb    pdb    vss    vss  sky130_fd_pr__nfet_01v8  w=10    l=0.15  nf=2   ad=1.45   as=2.9    pd=11.16   ps=22.32   $ opens the ladder in power-down
xc6   vb1    vss    sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1
xc3   vb2    vss    sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1
xc4   vb3    vss    sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1
xc5   vb4    vss    sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1

* varactor segment 1
xc1p  tp     g1p    sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
xc1n  tn     g1n    sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
xr1p  g1p    vb1    vss    sky130_fd_pr__res_high_po w=0.35 l=3
xr1n  g1n    vb1    vss    sky130_fd_pr__res_high_po w=0.35 l=3
xv1p  vctrl  g1p    vctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=20  ad=11.6   as=11.6   pd=90      ps=90
xv1n  vctrl  g1n    vctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=20  ad=11.6   as=11.6   pd=90      ps=90

* varactor segment 2
xc2p  tp     g2p    sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
xc2n  tn     g2n    sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
xr2p  g2p    vb2    vss    sky130_fd_pr__res_high_po w=0.35 l=3
xr2n  g2n    vb2    vss    sky130_fd_pr__res_high_po w=0.35 l=3
xv2p  vctrl  g2p    vctrl  vss  sky130_fd_pr__nfet_01v8  w=18    l=0.5   nf=9   ad=5.22   as=5.22   pd=40      ps=40
xv2n  vctrl  g2n    vctrl  vss  sky130_fd_pr__nfet_01v8  w=18    l=0.5   nf=9   ad=5.22   as=5.22   pd=40      ps=40

* varactor segment 3
xc3p  tp     g3p    sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
xc3n  tn     g3n    sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
xr3p  g3p    vb3    vss    sky130_fd_pr__res_high_po w=0.35 l=3
xr3n  g3n    vb3    vss    sky130_fd_pr__res_high_po w=0.35 l=3
xv3p  vctrl  g3p    vctrl  vss  sky130_fd_pr__nfet_01v8  w=18    l=0.5   nf=9   ad=5.22   as=5.22   pd=40      ps=40
xv3n  vctrl  g3n    vctrl  vss  sky130_fd_pr__nfet_01v8  w=18    l=0.5   nf=9   ad=5.22   as=5.22   pd=40      ps=40

* varactor segment 4
xc4p  tp     g4p    sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
xc4n  tn     g4n    sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
xr4p  g4p    vb4    vss    sky130_fd_pr__res_high_po w=0.35 l=3
xr4n  g4n    vb4    vss    sky130_fd_pr__res_high_po w=0.35 l=3
xv4p  vctrl  g4p    vctrl  vss  sky130_fd_pr__nfet_01v8  w=40    l=0.5   nf=20  ad=11.6   as=11.6   pd=90      ps=90
xv4n  vctrl  g4n    vctrl  vss  sky130_fd_pr__nfet_01v8  w=40    l=0.5   nf=20  ad=11.6   as=11.6   pd=90      ps=90

* ----------------------------------------------------------------------------
* wiring
* ----------------------------------------------------------------------------
cwtp   tp     vss    10f   $ wire estimate
cwtn   tn     vss    10f   $ wire estimate
cwtail tail   vss    5f    $ wire estimate
cwvc   vctrl  vss    5f    $ wire estimate

.ends vco
