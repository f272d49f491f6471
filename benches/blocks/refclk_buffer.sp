refclk duty cycle, delay, edges and supply current

.include hdr.spice
.include ../../circuits/refclk.sp
.include ../../circuits/pfd.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------

.param freq=250e6 edge=100p
vdd     vdd     0  {vdd}
vddbuf  vddb    0  {vdd}
vss     vss     0  0
vin     insrc   0  pulse(0 {vdd} 2n {edge} {edge} {0.5/freq-edge} {1/freq})
rin     insrc   refin  50
vfb     fb      0  0
vpd     pd      0  0
vldclr  ldclr   0  0

* ----------------------------------------------------------------------------
* buffer and its loads
* ----------------------------------------------------------------------------

xbuf    refin ref vddb vss  refclk
xpfd    ref fb up upb dn dnb ld ldclr pd vdd vss  pfd
cdiv    ref  0  10f
cwire   ref  0  15f   $ wire estimate
cup     up   0  20f
cupb    upb  0  20f
cdn     dn   0  20f
cdnb    dnb  0  20f

.option method=trap

.control
set num_threads=1
foreach f 244e6 256e6
  alterparam freq=$f
  reset
  tran 2p 30n
  let vmid = 0.5*v(vdd)[0]
  let vlo = 0.1*v(vdd)[0]
  let vhi = 0.9*v(vdd)[0]
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let tin = -1
  let trise = -1
  let tfall = -1
  meas tran tr1 when v(ref)=$&vmid rise=4
  meas tran tf1 when v(ref)=$&vmid fall=4
  meas tran tr2 when v(ref)=$&vmid rise=5
  meas tran tin when v(insrc)=$&vmid rise=4
  meas tran trise trig v(ref) val=$&vlo rise=4 targ v(ref) val=$&vhi rise=4
  meas tran tfall trig v(ref) val=$&vhi fall=4 targ v(ref) val=$&vlo fall=4
  meas tran ibuf avg i(vddbuf) from=tr1 to=tr2
  let duty_pct = 100*(tf1-tr1)/(tr2-tr1)
  let delay_ps = (tr1-tin)*1e12
  let rise_ps = trise*1e12
  let fall_ps = tfall*1e12
  let supply_ua = -ibuf*1e6
  let mhz = $f/1e6
  if tr1 > 0 & tf1 > 0 & tr2 > 0 & tin > 0 & trise > 0 & tfall > 0
    echo "freq_mhz = $&mhz"
    echo "duty_pct = $&duty_pct"
    echo "delay_ps = $&delay_ps"
    echo "rise_ps = $&rise_ps"
    echo "fall_ps = $&fall_ps"
    echo "supply_ua = $&supply_ua"
  else
    echo "measure_failed = $&mhz"
  end
end
.endc

.end
