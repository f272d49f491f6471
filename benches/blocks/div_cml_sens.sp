div2_cml input sensitivity at 4 GHz

.include hdr.spice
.include ../../circuits/bias.sp
.include ../../circuits/div2_cml.sp
.include ../../circuits/div2_tspc.sp

.param fin=4e9 amp=0.5 vcm=0.9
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
xdut  inp inn out ibias 0 vdd 0  div2_cml
xload out 0 q qb vload 0  div2_tspc
cw    out    0  10f  $ wire estimate

.control
set num_threads=1
let f = 4e9
let tstep = 1/f/60
let tstop = 100/f
let tfrom = 40/f
let amp_min_mv = 0
let failed = 0

* amplitudes per side in mV, largest first, stop at the first failure
foreach mv 800 500 400 300 250 200 150 120 100 80 60 50 40 30 20
  if failed eq 0
    let a = $mv*1e-3
    alterparam amp = $&a
    reset
    tran $&tstep $&tstop 0 $&tstep
    let ta = 0
    let tb = 0
    meas tran ta  when v(out)=0.9 rise=1  td=$&tfrom
    meas tran tb  when v(out)=0.9 rise=26 td=$&tfrom
    meas tran vhi max v(out) from=$&tfrom to=$&tstop
    meas tran vlo min v(out) from=$&tfrom to=$&tstop
    let ratio = (tb-ta)*f/50
    let ok = (abs(ratio-1) lt 1e-3)*(vhi gt 1.5)*(vlo lt 0.2)
    echo "amp_mv $mv ratio $&ratio ok $&ok"
    if ok
      let amp_min_mv = $mv
    else
      let failed = 1
    end
  end
end
echo "sensitivity_mv = $&amp_min_mv"
.endc
.end
