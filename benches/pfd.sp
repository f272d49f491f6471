pfd and cp transfer from refclk and div2_tspc: pulse widths, gain and offset

* ----------------------------------------------------------------------------
* pfd.sp    detector and pump transfer sign-off bench
* ----------------------------------------------------------------------------

.param per=4n t0=1n edge=100p clkedge=60p vc=0.85 off=0
.param p0=0 p1=0 p2=0 p3=-20 p4=-10 p5=0 p6=10 p7=20 p8=100 p9=-100
.param p10=400 p11=-400
.func ck(k) {t0 + 0.5*edge + k*per + off}

* ----------------------------------------------------------------------------
* supplies and controls
* ----------------------------------------------------------------------------
vdd   vdd    0  {vdd}
vpd   pdsrc  0  0
vlc   lcsrc  0  0
* hold is released before the first clock edge, so fb rises on the phase
* edge of every cycle
vhld  hsrc   0  pwl(0 {vdd} {t0-0.5n} {vdd} {t0-0.45n} 0)
rpd   pdsrc  pd     50
rlc   lcsrc  ldclr  50
rhld  hsrc   hold   50

* ----------------------------------------------------------------------------
* reference through refclk, 50 ohm and 100 ps edges
* ----------------------------------------------------------------------------
vrs   rs     0  pulse(0 {vdd} {t0} {edge} {edge} {per/2-edge} {per})
rrs   rs     refin  50
xref  refin  ref  vdd 0  refclk
xlog  ref    0    ref2 ref2b vdd 0  div2_tspc
cwref ref    0    5f   $ wire estimate

* ----------------------------------------------------------------------------
* feedback from the third div2_tspc stage, one phase step per cycle
* ----------------------------------------------------------------------------

* Each cycle k has its own fb phase pk (ps). The clock rises at ck(k)+pk,
* which makes fb rise, and the other three edges of that cycle stay fixed.
vcs   cs     0  pwl(0 0
+ {ck(0)+p0*1p}  0 {ck(0)+p0*1p+clkedge}  {vdd} {ck(0)+1n}  {vdd} {ck(0)+1n+clkedge}  0 {ck(0)+2n}  0 {ck(0)+2n+clkedge}  {vdd} {ck(0)+3n}  {vdd} {ck(0)+3n+clkedge}  0
+ {ck(1)+p1*1p}  0 {ck(1)+p1*1p+clkedge}  {vdd} {ck(1)+1n}  {vdd} {ck(1)+1n+clkedge}  0 {ck(1)+2n}  0 {ck(1)+2n+clkedge}  {vdd} {ck(1)+3n}  {vdd} {ck(1)+3n+clkedge}  0
+ {ck(2)+p2*1p}  0 {ck(2)+p2*1p+clkedge}  {vdd} {ck(2)+1n}  {vdd} {ck(2)+1n+clkedge}  0 {ck(2)+2n}  0 {ck(2)+2n+clkedge}  {vdd} {ck(2)+3n}  {vdd} {ck(2)+3n+clkedge}  0
+ {ck(3)+p3*1p}  0 {ck(3)+p3*1p+clkedge}  {vdd} {ck(3)+1n}  {vdd} {ck(3)+1n+clkedge}  0 {ck(3)+2n}  0 {ck(3)+2n+clkedge}  {vdd} {ck(3)+3n}  {vdd} {ck(3)+3n+clkedge}  0
+ {ck(4)+p4*1p}  0 {ck(4)+p4*1p+clkedge}  {vdd} {ck(4)+1n}  {vdd} {ck(4)+1n+clkedge}  0 {ck(4)+2n}  0 {ck(4)+2n+clkedge}  {vdd} {ck(4)+3n}  {vdd} {ck(4)+3n+clkedge}  0
+ {ck(5)+p5*1p}  0 {ck(5)+p5*1p+clkedge}  {vdd} {ck(5)+1n}  {vdd} {ck(5)+1n+clkedge}  0 {ck(5)+2n}  0 {ck(5)+2n+clkedge}  {vdd} {ck(5)+3n}  {vdd} {ck(5)+3n+clkedge}  0
+ {ck(6)+p6*1p}  0 {ck(6)+p6*1p+clkedge}  {vdd} {ck(6)+1n}  {vdd} {ck(6)+1n+clkedge}  0 {ck(6)+2n}  0 {ck(6)+2n+clkedge}  {vdd} {ck(6)+3n}  {vdd} {ck(6)+3n+clkedge}  0
+ {ck(7)+p7*1p}  0 {ck(7)+p7*1p+clkedge}  {vdd} {ck(7)+1n}  {vdd} {ck(7)+1n+clkedge}  0 {ck(7)+2n}  0 {ck(7)+2n+clkedge}  {vdd} {ck(7)+3n}  {vdd} {ck(7)+3n+clkedge}  0
+ {ck(8)+p8*1p}  0 {ck(8)+p8*1p+clkedge}  {vdd} {ck(8)+1n}  {vdd} {ck(8)+1n+clkedge}  0 {ck(8)+2n}  0 {ck(8)+2n+clkedge}  {vdd} {ck(8)+3n}  {vdd} {ck(8)+3n+clkedge}  0
+ {ck(9)+p9*1p}  0 {ck(9)+p9*1p+clkedge}  {vdd} {ck(9)+1n}  {vdd} {ck(9)+1n+clkedge}  0 {ck(9)+2n}  0 {ck(9)+2n+clkedge}  {vdd} {ck(9)+3n}  {vdd} {ck(9)+3n+clkedge}  0
+ {ck(10)+p10*1p} 0 {ck(10)+p10*1p+clkedge} {vdd} {ck(10)+1n} {vdd} {ck(10)+1n+clkedge} 0 {ck(10)+2n} 0 {ck(10)+2n+clkedge} {vdd} {ck(10)+3n} {vdd} {ck(10)+3n+clkedge} 0
+ {ck(11)+p11*1p} 0 {ck(11)+p11*1p+clkedge} {vdd} {ck(11)+1n} {vdd} {ck(11)+1n+clkedge} 0)
rcs   cs     cin    50
xci1  cinb   cin   vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xci2  cinb   cin   0   0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xci3  clk    cinb  vdd vdd  sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ output stage of the second div2_tspc
xci4  clk    cinb  0   0    sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xfb   clk    hold  fb   fbb   vdd 0  div2_tspc
xtap  fb     0     d32  d32b  vdd 0  div2_tspc
cwfb  fb     0     5f   $ wire estimate
cfbl  fb     0     5f   $ logic port, as in the IP

* ----------------------------------------------------------------------------
* detector, pump at code 8 and bias
* ----------------------------------------------------------------------------
xpfd  ref fb up upb dn dnb ld ldclr pd vdd 0  pfd
cld   ld     0  5f
xcp   up upb dn dnb 0 0 0 vdd 0 0 0 ibcp vcp vz 0 vdd 0  cp
xbias ibvco ibcp ibdiv ibdrv 0 vdd 0  bias
xlv   ibvco  ibvco 0 0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xld   ibdiv  ibdiv 0 0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xlr   ibdrv  ibdrv 0 0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5

* vctrl and vz held at mid range, vmeas reads the pump's output current
vmeas vcp    vctrl  0
vctl  vctrl  0  {vc}
vvz   vz     0  {vc}

.option method=trap

.control
set num_threads=1
option klu

* ----------------------------------------------------------------------------
* align fb to ref at this corner
* ----------------------------------------------------------------------------
tran 10p 10n
let half = 0.5*v(vdd)[0]
let tr = -1
let tf = -1
meas tran tr when v(ref)=$&half rise=3
meas tran tf when v(fb)=$&half rise=3
if tr < 0 | tf < 0
  echo "pfd bench: no ref or fb edge in the alignment run"
  quit 1
end
let newoff = -(tf - tr)
alterparam off = $&newoff
reset

* ----------------------------------------------------------------------------
* twelve cycles, one phase each
* ----------------------------------------------------------------------------
tran 10p 49n
let half = 0.5*v(vdd)[0]
let full = 0.9*v(vdd)[0]
let phase = vector(12)
let charge = vector(12)
let k = 0
while k < 12
  let kk = k + 1
  let tref = -1
  let tfb = -1
  meas tran tref when v(ref)=$&half rise=$&kk
  let tfrom = tref - 1.4n
  let tto = tref + 2.6n
  meas tran tfb when v(fb)=$&half rise=1 td=$&tfrom
  let q = 0
  meas tran q integ i(vmeas) from=$&tfrom to=$&tto
  if tref < 0 | tfb < 0
    echo "pfd bench: missing edge in cycle $&k"
    quit 1
  end
  let ph = (tfb - tref)*1e12
  let qf = q*1e15
  let phase[k] = ph
  let charge[k] = qf
  echo "cycle $&k phase_ps $&ph charge_fc $&qf"
  let k = k + 1
end

* ----------------------------------------------------------------------------
* full-swing widths of up and dn in the three zero-phase cycles
* ----------------------------------------------------------------------------
let pulse_min_ps = 1e6
let pulse_max_ps = -1e6
foreach c 1 2 5
  let kk = $c + 1
  let tref = -1
  meas tran tref when v(ref)=$&half rise=$&kk
  let tfrom = tref - 1.4n
  let wup = -1
  let wdn = -1
  meas tran wup trig v(up) val=$&full rise=1 td=$&tfrom targ v(up) val=$&full fall=1 td=$&tfrom
  meas tran wdn trig v(dn) val=$&full rise=1 td=$&tfrom targ v(dn) val=$&full fall=1 td=$&tfrom
  if wup <= 0 | wdn <= 0
    echo "pfd bench: up or dn short of full swing in cycle $c"
    quit 1
  end
  let pulse_min_ps = min(pulse_min_ps, 1e12*min(wup, wdn))
  let pulse_max_ps = max(pulse_max_ps, 1e12*max(wup, wdn))
end

* ----------------------------------------------------------------------------
* gain near zero against the linear slope, and the charge zero
* ----------------------------------------------------------------------------

* least squares over the cycles at -20 to +20 ps
let xs = vector(5)
let ys = vector(5)
let j = 0
while j < 5
  let xs[j] = phase[j+3]
  let ys[j] = charge[j+3]
  let j = j + 1
end
let xm = mean(xs)
let ym = mean(ys)
let slope_small = mean((xs - xm)*(ys - ym)) / mean((xs - xm)*(xs - xm))
let intercept = ym - slope_small*xm

* chords from 100 to 400 ps on either side
let slope_up = (charge[10] - charge[8]) / (phase[10] - phase[8])
let slope_dn = (charge[9] - charge[11]) / (phase[9] - phase[11])
let slope_large = 0.5*(slope_up + slope_dn)

let kpd = slope_small / slope_large
let offset_ps = -intercept / slope_small
let slope_small_ua = slope_small*1e3
let slope_large_ua = slope_large*1e3
echo "pulse_min_ps = $&pulse_min_ps"
echo "pulse_max_ps = $&pulse_max_ps"
echo "kpd = $&kpd"
echo "offset_ps = $&offset_ps"
echo "slope_small_ua = $&slope_small_ua"
echo "slope_large_ua = $&slope_large_ua"
.endc

.end
