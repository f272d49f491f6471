oscillator start margin against an ideal bias current

* ----------------------------------------------------------------------------
* osc_start_margin.sp    Smallest bias current that still starts
* ----------------------------------------------------------------------------

.include hdr.spice
.include ../circuits/coil.sp
.include ../circuits/vco.sp
.include ../circuits/bank.sp
.include ../circuits/osc.sp

.param ib=100u vc=0.4

* ----------------------------------------------------------------------------
* supplies, bias and code 16, the lowest tank resistance
* ----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vctl   vctrl  0      {vc}
ibias  vdd    ibias  {ib}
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
  foreach ib 100u 60u 40u 30u 20u 15u 10u
    alterparam ib=$ib
    alterparam vc=$vc
    reset
    tran 4p 20n 0 4p
    let vd = v(tp) - v(tn)
    let early = -1
    let late = -1
    meas tran early max vd from=4n to=6n
    meas tran late max vd from=18n to=20n
    meas tran isup avg i(vsup) from=18n to=20n
    let idd_ma = -isup*1e3
    echo "vctrl $vc ibias $ib early_v = $&early late_v = $&late idd_ma = $&idd_ma"
  end
end
.endc
.end
