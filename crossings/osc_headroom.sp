oscillator tail headroom at code 16, operating point

* ----------------------------------------------------------------------------
* osc_headroom.sp    Tail voltage and current of the oscillator
* ----------------------------------------------------------------------------

.include hdr.spice
.include ../circuits/coil.sp
.include ../circuits/vco.sp
.include ../circuits/bank.sp
.include ../circuits/osc.sp

.param ib=69u

* supplies, bias and code 16
vsup   vdd    0      {vdd}
vctl   vctrl  0      0.4
ibias  vdd    ibias  {ib}
vpd    pd     0      0
vhi    hi     0      {vdd}
xosc   tp tn vctrl hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi ibias pd vdd 0 osc

.control
set num_threads=1
foreach ib 69u 100u 160u
  alterparam ib=$ib
  reset
  op
  let itail = @m.xosc.xcore.xm6.msky130_fd_pr__nfet_01v8[id]*1e3
  let vdsat = @m.xosc.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let vthn = @m.xosc.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vthp = @m.xosc.xcore.xm3.msky130_fd_pr__pfet_01v8[vth]
  let vtail = v(xosc.xcore.tail)
  let vcm = v(tp)
  let ratio = itail/($ib*1e3)
  echo "ibias $ib tail_v = $&vtail tail_vdsat = $&vdsat itail_ma = $&itail mirror_ratio = $&ratio vcm = $&vcm vthn_lvt = $&vthn vthp = $&vthp"
end
.endc
.end
