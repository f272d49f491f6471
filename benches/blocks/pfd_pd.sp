pfd power-down and release

.include hdr.spice
.include ../../circuits/pfd.sp

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------

.param phase=500 period=4n edge=40p start=3n
vdd     vdd     0  {vdd}
vss     vss     0  0
vref    refsrc  0  pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfb     fbsrc   0  pulse(0 {vdd} {start+phase*1e-12} {edge} {edge} {period/2-edge} {period})
vpd     pdsrc   0  pwl(0 {vdd} 20n {vdd} 20.05n 0)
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
tran 2p 32n
let vmid = 0.5*v(vdd)[0]
meas tran upmax max v(up) from=1n to=19.5n
meas tran dnmax max v(dn) from=1n to=19.5n
meas tran upbmin min v(upb) from=1n to=19.5n
meas tran dnbmin min v(dnb) from=1n to=19.5n
meas tran ipd avg i(vdd) from=3n to=19n
let upw = -1
meas tran upw trig v(up) val=$&vmid rise=1 targ v(up) val=$&vmid fall=1
let supply_pd_ua = -ipd*1e6
let up_after_release_ps = upw*1e12
echo "up_max_pd = $&upmax"
echo "dn_max_pd = $&dnmax"
echo "upb_min_pd = $&upbmin"
echo "dnb_min_pd = $&dnbmin"
echo "supply_pd_ua = $&supply_pd_ua"
echo "up_after_release_ps = $&up_after_release_ps"
.endc

.end
