oscillator gain after a 20 mV vctrl step against the static slope

* ----------------------------------------------------------------------------
* osc_step.sp    Tuning gain at the loop's speed
* ----------------------------------------------------------------------------

.include hdr.spice
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/bank.sp
.include circuits/osc.sp
.include circuits/bias.sp

* Five oscillators at code 6 and the tt lock point: one held there and two
* held 20 mV either side of it give the static slope, two stepped there at
* 30 ns give the gain that the loop sees. Each stepped oscillator is timed
* against the held one at the lock point, because the gate bias of every
* oscillator still drifts after start-up.
.param vc=0.5725 dv=0.02 tstep=30n

* ----------------------------------------------------------------------------
* supplies and control voltages
* ----------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vpd    pd     0      0
vhi    hi6    0      {vdd}
vmid   vmid   0      {vc}
vlo    vlo    0      {vc-dv}
vhig   vhi    0      {vc+dv}
vup    vup    0      pwl(0 {vc} {tstep} {vc} {tstep+50p} {vc+dv})
vdn    vdn    0      pwl(0 {vc} {tstep} {vc} {tstep+50p} {vc-dv})

* ----------------------------------------------------------------------------
* oscillators, each with its own bias cell
* ----------------------------------------------------------------------------
xbmd   ibmd   icmd   idmd   iomd   pd vdd 0 bias
xblo   iblo   iclo   idlo   iolo   pd vdd 0 bias
xbhi   ibhi   ichi   idhi   iohi   pd vdd 0 bias
xbup   ibup   icup   idup   ioup   pd vdd 0 bias
xbdn   ibdn   icdn   iddn   iodn   pd vdd 0 bias
xcmd   icmd   icmd   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xclo   iclo   iclo   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xchi   ichi   ichi   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xcup   icup   icup   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xcdn   icdn   icdn   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5

xomd   tpmd tnmd vmid hi6 hi6 hi6 hi6 hi6 hi6 0 0 0 0 0 0 0 0 0 0 ibmd pd vdd 0 osc
xolo   tplo tnlo vlo hi6 hi6 hi6 hi6 hi6 hi6 0 0 0 0 0 0 0 0 0 0 iblo pd vdd 0 osc
xohi   tphi tnhi vhi hi6 hi6 hi6 hi6 hi6 hi6 0 0 0 0 0 0 0 0 0 0 ibhi pd vdd 0 osc
xoup   tpup tnup vup hi6 hi6 hi6 hi6 hi6 hi6 0 0 0 0 0 0 0 0 0 0 ibup pd vdd 0 osc
xodn   tpdn tndn vdn hi6 hi6 hi6 hi6 hi6 hi6 0 0 0 0 0 0 0 0 0 0 ibdn pd vdd 0 osc
cpmd   tpmd   0      40f   $ divider and driver inputs, estimate
cnmd   tnmd   0      40f
cplo   tplo   0      40f
cnlo   tnlo   0      40f
cphi   tphi   0      40f
cnhi   tnhi   0      40f
cpup   tpup   0      40f
cnup   tnup   0      40f
cpdn   tpdn   0      40f
cndn   tndn   0      40f

.ic v(tpmd)=0.91 v(tnmd)=0.89 v(tplo)=0.91 v(tnlo)=0.89 v(tphi)=0.91 v(tnhi)=0.89
.ic v(tpup)=0.91 v(tnup)=0.89 v(tpdn)=0.91 v(tndn)=0.89

* ----------------------------------------------------------------------------
* gain in windows after the step, as a share of the static slope
* ----------------------------------------------------------------------------
* Every oscillator is timed over the same count of cycles from the same
* instant, so the time grid's error is common to all five.
.option method=trap
.control
set num_threads=1
option klu
tran 2p 190n 0 2p
let dmd = v(tpmd) - v(tnmd)
let dlo = v(tplo) - v(tnlo)
let dhi = v(tphi) - v(tnhi)
let dup = v(tpup) - v(tnup)
let ddn = v(tpdn) - v(tndn)

let worst = 1
foreach window 5 10 25 50 100 140
  let start = 30e-9 + $window*1e-9
  let count = 36
  meas tran ma when dmd=0 rise=1 from=$&start
  meas tran mb when dmd=0 rise=37 from=$&start
  meas tran la when dlo=0 rise=1 from=$&start
  meas tran lb when dlo=0 rise=37 from=$&start
  meas tran ha when dhi=0 rise=1 from=$&start
  meas tran hb when dhi=0 rise=37 from=$&start
  meas tran pa when dup=0 rise=1 from=$&start
  meas tran pb when dup=0 rise=37 from=$&start
  meas tran qa when ddn=0 rise=1 from=$&start
  meas tran qb when ddn=0 rise=37 from=$&start
  let fmd = count/(mb - ma)
  let flo = count/(lb - la)
  let fhi = count/(hb - ha)
  let fup = count/(pb - pa)
  let fdn = count/(qb - qa)
  let ratio_up = (fup - fmd)/(fhi - fmd)
  let ratio_dn = (fdn - fmd)/(flo - fmd)
  let slope = (fhi - flo)/(2*0.02)/1e6
  echo "after_ns $window ratio_up = $&ratio_up ratio_dn = $&ratio_dn static_mhz_per_v = $&slope"
  if abs(ratio_up - 1) > abs(worst - 1)
    let worst = ratio_up
  end
  if abs(ratio_dn - 1) > abs(worst - 1)
    let worst = ratio_dn
  end
end
echo "step_gain_worst = $&worst"
.endc
.end
