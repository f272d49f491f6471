pfd lock window: ld against phase error, and the ldclr hand-over

.include hdr.spice
.include ../../circuits/pfd.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------

.param phase=0 period=4n edge=40p start=3n pdtest=0
vdd     vdd     0  {vdd}
vss     vss     0  0
vref    refsrc  0  pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb     fbsrc   0  pulse(0 {vdd} {start+phase*1e-12} {edge} {edge} {period/2-edge} {period})
vpd     pdsrc   0  pwl(0 {pdtest*vdd} 54n {pdtest*vdd} 54.05n 0 70n 0 70.05n {pdtest*vdd})
vldclr  lcsrc   0  pulse(0 {vdd} {start+16.5n} 50p 50p {16n-50p} 32n)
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

* ld over four presented windows at a fixed phase error
foreach ph 0 50 -50 200 -200
  alterparam pdtest=0
  alterparam phase=$ph
  reset
  tran 10p 100n
  let ldmax = -99
  let ldmin = -99
  meas tran ldmax max v(ld) from=36n to=99n
  meas tran ldmin min v(ld) from=36.5n to=99n
  if ldmax > -90 & ldmin > -90
    echo "ld_max($ph) = $&ldmax"
    echo "ld_min($ph) = $&ldmin"
  else
    echo "measure_failed = $ph"
  end
end

* one dirty window: pd is released only for the reference edges of 55 to 67 ns,
* which latch B records and presents from 67.5 ns
alterparam pdtest=1
alterparam phase=200
reset
tran 10p 116n
let before = -99
let during = -99
let after = -99
let afterb = -99
meas tran before max v(ld) from=52n to=67n
meas tran during min v(ld) from=68.5n to=83n
meas tran after max v(ld) from=84.5n to=99n
meas tran afterb max v(ld) from=100.5n to=115n
if before > -90 & during > -90 & after > -90 & afterb > -90
  echo "ld_window_before = $&before"
  echo "ld_window_read = $&during"
  echo "ld_window_cleared_a = $&after"
  echo "ld_window_cleared_b = $&afterb"
else
  echo "measure_failed = clear"
end
.endc

.end
