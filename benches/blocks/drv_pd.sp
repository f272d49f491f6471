drv power-down currents and wake, with the bias cell left on

* ----------------------------------------------------------------------------
* drv_pd.sp    driver power-down currents and wake time
* ----------------------------------------------------------------------------

.include hdr.spice
.include ../../circuits/bias.sp
.include ../../circuits/drv.sp

.param fin=4g vcm=0.9 vamp=0.6 rsrc=200 twake=5n

* ----------------------------------------------------------------------------
* supplies, bias and power-down
* ----------------------------------------------------------------------------
vdd   vdd   0   {vdd}
vddd  vddd  0   {vdd}
vbpd  bpd   0   0
xbias ibv ibc ibd ibo bpd vdd 0 bias
vmib  ibo   ib  0
xdv   ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdc   ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdd   ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5

vpds  pds   0   pwl(0 {vdd} {twake} {vdd} {twake+50p} 0)
rpd   pds   pd  50

* ----------------------------------------------------------------------------
* tank-like source
* ----------------------------------------------------------------------------
vsp   sp    0   sin({vcm} {vamp} {fin} 0 0 0)
vsn   sn    0   sin({vcm} {vamp} {fin} 0 0 180)
rsp   sp    tp  {rsrc}
rsn   sn    tn  {rsrc}

xdrv  tp tn outp outn ib pd vddd 0 drv

rterm outp  outn  100
cldp  outp  0     300f
cldn  outn  0     300f

.option method=trap

.control
set num_threads=1
tran 1p 100n 0 1p
let vd = v(outp) - v(outn)

* currents while powered down
let ipd = 1
let ibpd = 1
meas tran ipd avg i(vddd) from=3n to=4n
meas tran ibpd avg i(vmib) from=3n to=4n
if ipd = 1
  echo "drv pd bench: measure failed"
  quit 1
end
let idd_pd_ua = -1e6 * ipd
let ibias_pd_ua = 1e6 * ibpd

* bias current drawn once awake
let ibon = 1
meas tran ibon avg i(vmib) from=90n to=100n
let ibias_on_ua = 1e6 * ibon

* wake: first cycle whose peak reaches 90 % of the settled peak
let vfinal = -1
meas tran vfinal max vd from=90n to=100n
let k = 0
let tready = -1
while k < 340
  let tcycle = 5n + k * 250p
  let tnext = tcycle + 250p
  let vpeak = -1
  meas tran vpeak max vd from=$&tcycle to=$&tnext
  if vpeak >= 0.9 * vfinal
    let tready = tcycle - 5n
    break
  end
  let k = k + 1
end
if tready < 0
  echo "drv pd bench: no wake within 85 ns"
  quit 1
end
let wake_ns = tready * 1e9
echo "idd_pd_ua = $&idd_pd_ua"
echo "ibias_pd_ua = $&ibias_pd_ua"
echo "ibias_on_ua = $&ibias_on_ua"
echo "wake_ns = $&wake_ns"
.endc

.end
