drv duty cycle, swing and current into the link termination

* ----------------------------------------------------------------------------
* drv.sp    CML output driver sign-off bench
* ----------------------------------------------------------------------------

.param fin=4g vcm=0.9 vamp=0.6 rsrc=200

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vdd   vdd  0  {vdd}
vddd  vddd 0  {vdd}
vpd   pd   0  0
xbias ibv ibc ibd ib pd vdd 0 bias

* the other bias outputs end in diodes like their blocks' inputs
xdv   ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdc   ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdd   ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5

* ----------------------------------------------------------------------------
* tank-like source
* ----------------------------------------------------------------------------
vsp  sp  0  sin({vcm} {vamp} {fin} 0 0 0)
vsn  sn  0  sin({vcm} {vamp} {fin} 0 0 180)
rsp  sp  tp {rsrc}
rsn  sn  tn {rsrc}

* ----------------------------------------------------------------------------
* driver and termination
* ----------------------------------------------------------------------------
xdrv tp tn outp outn ib pd vddd 0 drv

rterm outp outn 100
cldp  outp 0    300f
cldn  outn 0    300f

.option method=trap

.control
set num_threads=1
option klu
tran 1p 16n 0 1p

* measurement window, after the input coupling has settled
let tstart = 12n
let ncycles = 12
let vd = v(outp) - v(outn)

* first rising crossing after settling
let trise = -1
meas tran trise when vd=0 rise=1 from=$&tstart
if trise < 0
  echo "drv bench: no rising crossing"
  quit 1
end

* high time of each cycle
let hightime = 0
let lastrise = trise
let k = 0
while k < ncycles
  let tfall = -1
  let tnext = -1
  meas tran tfall when vd=0 fall=1 from=$&lastrise
  meas tran tnext when vd=0 rise=1 from=$&tfall
  if tfall < 0
    echo "drv bench: missing falling crossing"
    quit 1
  end
  if tnext < 0
    echo "drv bench: missing rising crossing"
    quit 1
  end
  let hightime = hightime + tfall - lastrise
  let lastrise = tnext
  let k = k + 1
end

let tend = lastrise
let duty_pct = 100 * hightime / (tend - trise)
let freq_ghz = ncycles / (tend - trise) / 1e9

* swing is the peak-to-peak differential voltage of outp - outn, and the
* current is the driver's own supply without the bias cell
let vmax = -10
let vmin = 10
let iavg = 1
meas tran vmax max vd from=$&trise to=$&tend
meas tran vmin min vd from=$&trise to=$&tend
meas tran iavg avg i(vddd) from=$&trise to=$&tend
if vmax < -5
  echo "drv bench: swing measure failed"
  quit 1
end
if iavg > 0.5
  echo "drv bench: current measure failed"
  quit 1
end
let swing_mv = 1000 * (vmax - vmin)
let idd_ma = -1000 * iavg

echo "duty_pct = $&duty_pct"
echo "swing_mv = $&swing_mv"
echo "idd_ma = $&idd_ma"
echo "freq_ghz = $&freq_ghz"
.endc

.end
