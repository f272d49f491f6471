* ----------------------------------------------------------------------------
* vco.sp    Complementary LC oscillator core with MOS varactor
* ----------------------------------------------------------------------------

.subckt vco tp tn vctrl ibias pd vdd vss

* ----------------------------------------------------------------------------
* cross-coupled pair
* ----------------------------------------------------------------------------
xm1   tp     tn     tail   vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=0.15  nf=30  ad=17.4   as=17.4   pd=137.4   ps=137.4   $ LVT keeps 0.24 V on the tail at ss
xm2   tn     tp     tail   vss  sky130_fd_pr__nfet_01v8_lvt w=60    l=0.15  nf=30  ad=17.4   as=17.4   pd=137.4   ps=137.4
xm3   tp     tn     vdd    vdd  sky130_fd_pr__pfet_01v8  w=160   l=0.15  nf=80  ad=46.4   as=46.4   pd=366.4   ps=366.4
xm4   tn     tp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=160   l=0.15  nf=80  ad=46.4   as=46.4   pd=366.4   ps=366.4

* ----------------------------------------------------------------------------
* tail mirror, 26:1 from ibias, and power-down
* ----------------------------------------------------------------------------
xm5   ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=4     l=0.25  nf=2   ad=1.16   as=1.16   pd=9.16    ps=9.16
xm6   tail   bt     vss    vss  sky130_fd_pr__nfet_01v8  w=104   l=0.25  nf=52  ad=30.16  as=30.16  pd=238.2   ps=238.2
xc1   bt     vss    sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1

* bt is fed through about 18 kOhm, about 11 ns with xc1, so that the tail
* ramps up at release without the bias cell's start-up overshoot.
xm7   ibias  pdb    bf     vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58
xr0   bf     bt     vss    sky130_fd_pr__res_high_po w=0.35 l=17
xm8   bt     pd     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58
xm9   pdb    pd     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42    ps=1.42
xm10  pdb    pd     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1   ad=0.2436 as=0.2436 pd=2.26    ps=2.26

* ----------------------------------------------------------------------------
* fixed tank capacitance
* ----------------------------------------------------------------------------
xc2   tp     tn     sky130_fd_pr__cap_mim_m3_1 w=19.63 l=19.63 m=1   $ bank wiring and varactor counted

* ----------------------------------------------------------------------------
* varactor
* ----------------------------------------------------------------------------

* bias ladder
* Taps at 0.8, 0.62 and 0.4 vdd, with the top segment on vdd itself. The
* ladder draws 100 uA with 1 pF on every tap, so that the taps recover within
* a few ns from the common-mode step of the tank at start-up.
xr1   vdd    vb2    vss    sky130_fd_pr__res_high_po w=1.41 l=17.81
xr2   vb2    vb3    vss    sky130_fd_pr__res_high_po w=1.41 l=16.03
xr3   vb3    vb4    vss    sky130_fd_pr__res_high_po w=1.41 l=19.59
xr4   vb4    vss    vss    sky130_fd_pr__res_high_po w=1.41 l=35.62
xc3   vb2    vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
xc4   vb3    vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
xc5   vb4    vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1

* Each segment's coupling MIM and gate resistor scale with its width, so that
* every gate sees the same share of the swing and the same 4 ns bias time
* constant. The widths flatten the summed gain to within about 7 % from vctrl
* 0.45 to 1.22 V at every corner and swing.

* varactor segment 1
* LVT so that its C-V step lies high enough to hold the gain up to 1.2 V at ss
xc1p  tp     g1p    sky130_fd_pr__cap_mim_m3_1 w=15.96 l=15.96 m=1
xc1n  tn     g1n    sky130_fd_pr__cap_mim_m3_1 w=15.96 l=15.96 m=1
xr1p  g1p    vdd    vss    sky130_fd_pr__res_high_po w=0.35 l=7.69
xr1n  g1n    vdd    vss    sky130_fd_pr__res_high_po w=0.35 l=7.69
xv1p  vctrl  g1p    vctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=26 ad=15.08 as=15.08 pd=119.08 ps=119.08
xv1n  vctrl  g1n    vctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=52 l=0.5 nf=26 ad=15.08 as=15.08 pd=119.08 ps=119.08

* varactor segment 2
xc2p  tp     g2p    sky130_fd_pr__cap_mim_m3_1 w=12.52 l=12.52 m=1
xc2n  tn     g2n    sky130_fd_pr__cap_mim_m3_1 w=12.52 l=12.52 m=1
xr2p  g2p    vb2    vss    sky130_fd_pr__res_high_po w=0.35 l=12.5
xr2n  g2n    vb2    vss    sky130_fd_pr__res_high_po w=0.35 l=12.5
xv2p  vctrl  g2p    vctrl  vss  sky130_fd_pr__nfet_01v8     w=32 l=0.5 nf=16 ad=9.28  as=9.28  pd=73.28 ps=73.28
xv2n  vctrl  g2n    vctrl  vss  sky130_fd_pr__nfet_01v8     w=32 l=0.5 nf=16 ad=9.28  as=9.28  pd=73.28 ps=73.28

* varactor segment 3
xc3p  tp     g3p    sky130_fd_pr__cap_mim_m3_1 w=10.84 l=10.84 m=1
xc3n  tn     g3n    sky130_fd_pr__cap_mim_m3_1 w=10.84 l=10.84 m=1
xr3p  g3p    vb3    vss    sky130_fd_pr__res_high_po w=0.35 l=16.67
xr3n  g3n    vb3    vss    sky130_fd_pr__res_high_po w=0.35 l=16.67
xv3p  vctrl  g3p    vctrl  vss  sky130_fd_pr__nfet_01v8     w=24 l=0.5 nf=12 ad=6.96  as=6.96  pd=54.96 ps=54.96
xv3n  vctrl  g3n    vctrl  vss  sky130_fd_pr__nfet_01v8     w=24 l=0.5 nf=12 ad=6.96  as=6.96  pd=54.96 ps=54.96

* varactor segment 4
xc4p  tp     g4p    sky130_fd_pr__cap_mim_m3_1 w=12.12 l=12.12 m=1
xc4n  tn     g4n    sky130_fd_pr__cap_mim_m3_1 w=12.12 l=12.12 m=1
xr4p  g4p    vb4    vss    sky130_fd_pr__res_high_po w=0.35 l=13.33
xr4n  g4n    vb4    vss    sky130_fd_pr__res_high_po w=0.35 l=13.33
xv4p  vctrl  g4p    vctrl  vss  sky130_fd_pr__nfet_01v8     w=30 l=0.5 nf=15 ad=8.7   as=8.7   pd=68.7  ps=68.7
xv4n  vctrl  g4n    vctrl  vss  sky130_fd_pr__nfet_01v8     w=30 l=0.5 nf=15 ad=8.7   as=8.7   pd=68.7  ps=68.7

* ----------------------------------------------------------------------------
* wiring
* ----------------------------------------------------------------------------
cwtp   tp     vss    10f   $ wire estimate
cwtn   tn     vss    10f   $ wire estimate
cwtail tail   vss    5f    $ wire estimate
cwvc   vctrl  vss    5f    $ wire estimate

.ends vco
