pfd transfer characteristic, reset pulse and output skew

.include hdr.spice
.include ../../circuits/pfd.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------

.param phase=0 period=4n edge=40p start=3n
vdd     vdd     0  {vdd}
vss     vss     0  0
vref    refsrc  0  pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb     fbsrc   0  pulse(0 {vdd} {start+phase*1e-12} {edge} {edge} {period/2-edge} {period})
vpd     pdsrc   0  0
vldclr  lcsrc   0  0
rref    refsrc  ref    50
rfb     fbsrc   fb     50
rpd     pdsrc   pd     50
rldclr  lcsrc   ldclr  50

* ----------------------------------------------------------------------------
* pfd and loads
* ----------------------------------------------------------------------------

xpfd    ref fb up upb dn dnb ld ldclr pd vdd vss  pfd
cup     up   0  10f
cupb    upb  0  10f
cdn     dn   0  10f
cdnb    dnb  0  10f
cupw    up   0  10f   $ wire estimate
cupbw   upb  0  10f   $ wire estimate
cdnw    dn   0  10f   $ wire estimate
cdnbw   dnb  0  10f   $ wire estimate
cld     ld   0  5f

.option method=trap

.control
set num_threads=1
let tfrom = 3n + 2*4n
let tto = tfrom + 3*4n

* overlap pulse and skew at zero phase
alterparam phase=0
reset
tran 2p 23n
let vmid = 0.5*v(vdd)[0]
let up_w = -1
let dn_w = -1
let t_uprise = -1
let t_upbfall = -1
let t_dnrise = -1
let t_upfall = -1
let t_upbrise = -1
let t_refrise = -1
meas tran up_w trig v(up) val=$&vmid rise=3 targ v(up) val=$&vmid fall=3
meas tran dn_w trig v(dn) val=$&vmid rise=3 targ v(dn) val=$&vmid fall=3
meas tran t_uprise when v(up)=$&vmid rise=3
meas tran t_upbfall when v(upb)=$&vmid fall=3
meas tran t_dnrise when v(dn)=$&vmid rise=3
meas tran t_upfall when v(up)=$&vmid fall=3
meas tran t_upbrise when v(upb)=$&vmid rise=3
meas tran t_refrise when v(ref)=$&vmid rise=3
meas tran iavg avg i(vdd) from=tfrom to=tto
if up_w < 0 | dn_w < 0 | t_uprise < 0 | t_upbfall < 0 | t_dnrise < 0 | t_upfall < 0 | t_upbrise < 0 | t_refrise < 0
  echo "measure_failed = zero_phase"
end
let reset_up_ps = up_w*1e12
let reset_dn_ps = dn_w*1e12
let skew_up_rise_ps = (t_upbfall - t_uprise)*1e12
let skew_up_fall_ps = (t_upbrise - t_upfall)*1e12
let skew_updn_ps = (t_dnrise - t_uprise)*1e12
let delay_ref_up_ps = (t_uprise - t_refrise)*1e12
let supply_ua = -iavg*1e6
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "skew_up_rise_ps = $&skew_up_rise_ps"
echo "skew_up_fall_ps = $&skew_up_fall_ps"
echo "skew_updn_ps = $&skew_updn_ps"
echo "delay_ref_up_ps = $&delay_ref_up_ps"
echo "supply_ua = $&supply_ua"

* lagging pulse at a 1 ns error on either side
foreach ph 1000 -1000
  alterparam phase=$ph
  reset
  tran 2p 15n
  let vmid = 0.5*v(vdd)[0]
  let upw = -1
  let dnw = -1
  meas tran upw trig v(up) val=$&vmid rise=2 targ v(up) val=$&vmid fall=2
  meas tran dnw trig v(dn) val=$&vmid rise=2 targ v(dn) val=$&vmid fall=2
  if upw > 0 & dnw > 0
    let lag_ps = 1e12*min(upw, dnw)
    echo "lagging_pulse_ps($ph) = $&lag_ps"
  else
    echo "measure_failed = $ph"
  end
end

* average up minus down width per cycle against phase
foreach ph -2000 -1500 -1000 -500 -200 -100 -50 -20 -10 0 10 20 50 100 200 500 1000 1500 2000
  alterparam phase=$ph
  reset
  tran 2p 23n
  let diff = (v(up)-v(dn))/v(vdd)[0]
  let diffavg = -99
  meas tran diffavg avg diff from=tfrom to=tto
  if diffavg > -90
    let dw = diffavg*4n*1e12
    echo "dwidth_ps($ph) = $&dw"
  else
    echo "measure_failed = $ph"
  end
end
.endc

.end
