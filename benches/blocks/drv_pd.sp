drv power-down current and wake

* ----------------------------------------------------------------------------
* drv_pd.sp    driver power-down current and wake time
* ----------------------------------------------------------------------------

.include hdr.spice
.include ../../circuits/drv.sp

.param fin=4g vcm=0.9 vamp=0.6 rsrc=200 twake=5n

* ----------------------------------------------------------------------------
* supplies, bias and power-down
* ----------------------------------------------------------------------------
vdd  vdd  0   {vdd}
iib  vdd  ib  100u
vpds pds  0   pwl(0 {vdd} {twake} {vdd} {twake+50p} 0)
rpd  pds  pd  50

* ----------------------------------------------------------------------------
* tank-like source
* ----------------------------------------------------------------------------
vsp  sp  0  sin({vcm} {vamp} {fin} 0 0 0)
vsn  sn  0  sin({vcm} {vamp} {fin} 0 0 180)
rsp  sp  tp {rsrc}
rsn  sn  tn {rsrc}

xdrv tp tn outp outn ib pd vdd 0 drv

rterm outp outn 100
cldp  outp 0    300f
cldn  outn 0    300f

.option method=trap

.control
set num_threads=1
tran 1p 40n 0 1p
let vd = v(outp) - v(outn)

* current while powered down, bias current excluded
let ipd = 1
meas tran ipd avg i(vdd) from=3n to=4n
if ipd = 1
  echo "drv pd bench: measure failed"
  quit 1
end
let idd_pd_ua = -1e6 * ipd - 100

* wake: first cycle whose peak reaches 90 % of the settled peak
let vfinal = -1
meas tran vfinal max vd from=36n to=40n
let twake = 5n
let k = 0
let tready = -1
while k < 120
  let tcycle = twake + k * 250p
  let tnext = tcycle + 250p
  let vpeak = -1
  meas tran vpeak max vd from=$&tcycle to=$&tnext
  if vpeak >= 0.9 * vfinal
    let tready = tcycle - twake
    break
  end
  let k = k + 1
end
if tready < 0
  echo "drv pd bench: no wake within 30 ns"
  quit 1
end
let wake_ns = tready * 1e9
echo "idd_pd_ua = $&idd_pd_ua"
echo "wake_ns = $&wake_ns"
.endc

.end
