* ----------------------------------------------------------------------------
* swathclock.sp    whole PLL IP, analog top level
* ----------------------------------------------------------------------------

.subckt swathclock refin outp outn
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+ icp0 icp1 icp2 icp3 pre presel0 presel1 hold ldclr ld clk_logic fb tap
+ pd_bias pd_vco pd_div pd_cp pd_pfd pd_drv vdd vss

* ----------------------------------------------------------------------------
* Reference and detector
* ----------------------------------------------------------------------------
xref   refin ref vdd vss                                   refclk
xpfd   ref fb up upb dn dnb ld ldclr pd_pfd vdd vss        pfd

* ----------------------------------------------------------------------------
* Pump and filter
* ----------------------------------------------------------------------------
xcp    up upb dn dnb icp0 icp1 icp2 icp3 pre presel0 presel1
+      ib_cp vctrl vz pd_cp vdd vss                        cp
xlpf   vctrl vz vss                                        lpf

* ----------------------------------------------------------------------------
* Oscillator and output
* ----------------------------------------------------------------------------
xosc   tp tn vctrl b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+      ib_vco pd_vco vdd vss                               osc
xdrv   tp tn outp outn ib_drv pd_drv vdd vss               drv

* ----------------------------------------------------------------------------
* Feedback chain, counter tap and logic clock
* ----------------------------------------------------------------------------
xcml   tp tn div2 ib_div pd_div vdd vss                    div2_cml
xfb1   div2 hold div4 div4b vdd vss                        div2_tspc
xfb2   div4 hold div8 div8b vdd vss                        div2_tspc
xfb3   div8 hold fb fbb vdd vss                            div2_tspc
xtap1  fb vss div32 div32b vdd vss                         div2_tspc
xtap2  div32 vss tap tapb vdd vss                          div2_tspc
xlog1  ref vss ref2 ref2b vdd vss                          div2_tspc
xlog2  ref2 vss clk_logic clk_logicb vdd vss               div2_tspc

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias  ib_vco ib_cp ib_div ib_drv pd_bias vdd vss          bias

* ----------------------------------------------------------------------------
* Top-level wiring
* ----------------------------------------------------------------------------
cwtp   tp     vss 10f   $ wire estimate
cwtn   tn     vss 10f   $ wire estimate
cwvc   vctrl  vss 5f    $ wire estimate
cwfb   fb     vss 5f    $ wire estimate
cwref  ref    vss 5f    $ wire estimate

.ends swathclock
