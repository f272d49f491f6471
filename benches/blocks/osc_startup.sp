oscillator start-up from the bias cell at code 16

* ----------------------------------------------------------------------------
* osc_startup.sp    Start-up at code 16 fed by the bias cell
* ----------------------------------------------------------------------------

.include hdr.spice
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/bank.sp
.include circuits/osc.sp
.include circuits/bias.sp

.param vc=0.4

* ----------------------------------------------------------------------------
* supplies, bias and code 16, the lowest tank resistance
* ----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vctl   vctrl  0      {vc}
* bias cell, its other outputs into diodes like their blocks' inputs
xbias  ibs    ibc    ibd    ibo    pd     vdd    0      bias
xdc    ibc    ibc    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdd    ibd    ibd    0      0      sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdo    ibo    ibo    0      0      sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
vmib   ibs    ibias  0
vpd    pd     0      0
vhi    hi     0      {vdd}

xosc   tp tn vctrl hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+      ibias pd vdd 0 osc
cl1    tp     0      20f
cl2    tn     0      20f

* small kick, so that a tank that does not start decays visibly
.ic v(tp)=0.91 v(tn)=0.89
.option method=trap

.control
set num_threads=1
foreach vc 0.4 1.3
  alterparam vc=$vc
  reset
  tran 4p 20n 0 4p
  let vd = v(tp) - v(tn)
  let early = -1
  let late = -1
  meas tran early max vd from=4n to=6n
  meas tran late max vd from=18n to=20n
  meas tran isup avg i(vsup) from=18n to=20n
  meas tran ibv avg i(vmib) from=18n to=20n
  let idd_ma = -isup*1e3
  let ib_ua = ibv*1e6
  echo "vctrl $vc early_v = $&early late_v = $&late idd_ma = $&idd_ma ib_ua = $&ib_ua"
end
.endc
.end
