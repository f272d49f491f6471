varactor capacitance seen on vctrl

* ----------------------------------------------------------------------------
* osc_vctrl_cap.sp    Capacitance on vctrl, idle and oscillating
* ----------------------------------------------------------------------------

.include hdr.spice
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/bank.sp
.include circuits/osc.sp
.include circuits/bias.sp

.param vc=0.85 dv=0

* ----------------------------------------------------------------------------
* supplies, bias and code 8
* ----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
* bias cell, its other outputs into diodes like their blocks' inputs
xbias  ibias  ibc    ibd    ibo    pd     vdd    0      bias
xdc    ibc    ibc    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdd    ibd    ibd    0      0      sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdo    ibo    ibo    0      0      sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
vpd    pd     0      0
vhi    hi     0      {vdd}
vctl   vctrl  0      dc {vc} ac 1 pwl(0 {vc} 14n {vc} 19n {vc+dv} 24n {vc+dv})

xosc   tp tn vctrl hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0
+      ibias pd vdd 0 osc
cl1    tp     0      20f
cl2    tn     0      20f

.ic v(tp)=0.95 v(tn)=0.85
.option method=trap

.control
set num_threads=1

* small signal at the idle operating point
foreach vc 0.4 0.85 1.3
  alterparam vc=$vc
  reset
  ac lin 1 1meg 1meg
  let cidle_pf = -imag(i(vctl))/(2*pi*1e6)*1e12
  echo "vctrl $vc cidle_pf = $&cidle_pf"
end

* oscillating: charge drawn by a 100 mV ramp, less that of a run without it,
* so that the start-up currents cancel
alterparam vc=0.8
alterparam dv=0
reset
tran 4p 24n 0 4p
let q0 = -1
meas tran q0 integ i(vctl) from=12n to=24n
set charge0 = $&q0
alterparam dv=0.1
reset
tran 4p 24n 0 4p
let q1 = -1
meas tran q1 integ i(vctl) from=12n to=24n
let cosc_pf = -(q1 - $charge0)/0.1*1e12
echo "vctrl 0.8 to 0.9 cosc_pf = $&cosc_pf"
.endc
.end
