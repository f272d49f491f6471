pfd frequency detection with fb off frequency

.include hdr.spice
.include ../../circuits/pfd.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------

.param phase=0 period=4n edge=40p start=3n fbperiod=4n
vdd     vdd     0  {vdd}
vss     vss     0  0
vref    refsrc  0  pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb     fbsrc   0  pulse(0 {vdd} {start} {edge} {edge} {fbperiod/2-edge} {fbperiod})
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
foreach fbmhz 240 260
  alterparam fbperiod=1/($fbmhz*1e6)
  reset
  tran 2p 105n
  let upavg = -99
  let dnavg = -99
  meas tran upavg avg v(up) from=5n to=105n
  meas tran dnavg avg v(dn) from=5n to=105n
  if upavg > -90 & dnavg > -90
    let up_pct = 100*upavg/v(vdd)[0]
    let dn_pct = 100*dnavg/v(vdd)[0]
    echo "up_duty_pct($fbmhz) = $&up_pct"
    echo "dn_duty_pct($fbmhz) = $&dn_pct"
  else
    echo "measure_failed = $fbmhz"
  end
end
.endc

.end
