div2_cml from a differential sine at 3.4, 4.0 and 4.8 GHz, then powered down with the bias cell on

.include hdr.spice
.include ../../circuits/bias.sp
.include ../../circuits/div2_cml.sp
.include ../../circuits/div2_tspc.sp

.param fin=4e9 amp=0.5 vcm=0.9 pdv=0
.option method=trap

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vdd   vdd    0  {vdd}
vload vload  0  {vdd}
vbsup vbsup  0  {vdd}
vbpd  bpd    0  0
xbias ibv ibc ibdiv ibo bpd vbsup 0 bias
vmib  ibdiv  ibias  0
xdv   ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdc   ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdo   ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
vpd   pd     0  {pdv*vdd}

* ----------------------------------------------------------------------------
* tank-like source, the tank's resistance at resonance per side
* ----------------------------------------------------------------------------
vsp   sp     0  sin({vcm} {amp}  {fin})
vsn   sn     0  sin({vcm} {-amp} {fin})
rsp   sp     inp  250
rsn   sn     inn  250

* ----------------------------------------------------------------------------
* divider and its load
* ----------------------------------------------------------------------------
xdut  inp inn out ibias pd vdd 0  div2_cml
xload out 0 q qb vload 0  div2_tspc
cw    out    0  10f  $ wire estimate

.control
set num_threads=1
foreach mv 500 800
foreach mhz 3400 4000 4800
  let f = $mhz*1e6
  let a = $mv*1e-3
  alterparam fin = $&f
  alterparam amp = $&a
  reset
  let tstep = 1/f/60
  let tstop = 80/f
  tran $&tstep $&tstop 0 $&tstep

  * measures start after the coupling bias has settled
  let tfrom = 30/f
  let ta  = 0
  let tb  = 0
  let tf  = 0
  let tq1 = 0
  let tq2 = 0
  meas tran ta   when v(out)=0.9 rise=1  td=$&tfrom
  meas tran tb   when v(out)=0.9 rise=21 td=$&tfrom
  meas tran tf   when v(out)=0.9 fall=1  td=$&ta
  meas tran tq1  when v(q)=0.9   rise=1  td=$&tfrom
  meas tran tq2  when v(q)=0.9   rise=11 td=$&tfrom
  meas tran vhi  max v(out) from=$&tfrom to=$&tstop
  meas tran vlo  min v(out) from=$&tfrom to=$&tstop
  meas tran ivdd avg i(vdd) from=$&ta to=$&tb

  * both ratios are 1 when out is f/2 and the load stage is f/4
  let ratio    = (tb-ta)*f/40
  let ratio4   = (tq2-tq1)*f/40
  let duty_pct = 100*(tf-ta)*20/(tb-ta)
  let i_ma     = -ivdd*1e3
  let p_mw     = i_ma*v(vdd)[0]
  let ok       = (abs(ratio-1) lt 1e-3)*(abs(ratio4-1) lt 1e-3)*(vhi gt 1.6)*(vlo lt 0.2)
  echo "divides_{$mhz}mhz_{$mv}mv = $&ok"
  echo "period_ratio_{$mhz}mhz_{$mv}mv = $&ratio"
  echo "load_ratio_{$mhz}mhz_{$mv}mv = $&ratio4"
  echo "duty_pct_{$mhz}mhz_{$mv}mv = $&duty_pct"
  echo "idd_ma_{$mhz}mhz_{$mv}mv = $&i_ma"
  echo "power_mw_{$mhz}mhz_{$mv}mv = $&p_mw"
end
end

* power-down
alterparam pdv = 1
alterparam amp = 0.5
reset
tran 10p 5n 0 10p
meas tran ipd  avg i(vdd) from=4n to=5n
meas tran vout avg v(out) from=4n to=5n
meas tran ibpd avg i(vmib) from=4n to=5n
let ipd_ua = -ipd*1e6
let ibias_pd_ua = ibpd*1e6
echo "idd_pd_ua = $&ipd_ua"
echo "ibias_pd_ua = $&ibias_pd_ua"
echo "out_pd_v = $&vout"
.endc
.end
