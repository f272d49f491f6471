div2_cml division from the tank's weakest swing, 3.3 to 4.7 GHz

* ----------------------------------------------------------------------------
* div.sp    CML divider sign-off bench
* ----------------------------------------------------------------------------

* The tank swings 169 mV per side at its weakest (code 16, vctrl 0.4 V, ss,
* 105 C, 1.71 V, loaded as in the IP), so the bench drives 150 mV per side.
.param fin=4e9 amp=0.15 vcm=0.9 rsrc=250

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vpd   pd    0  0
xbias ibv ibc ibd ibo pd vdd 0 bias

* the other bias outputs end in diodes like their blocks' inputs
xdv   ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdc   ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdo   ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5

* ----------------------------------------------------------------------------
* tank-like source, the tank's resistance at resonance per side
* ----------------------------------------------------------------------------
vsp   sp    0    sin({vcm} {amp}  {fin})
vsn   sn    0    sin({vcm} {-amp} {fin})
rsp   sp    inp  {rsrc}
rsn   sn    inn  {rsrc}

* ----------------------------------------------------------------------------
* divider and the feedback stages after it
* ----------------------------------------------------------------------------
xdut  inp inn div2 ibd pd vdd 0  div2_cml
xfb1  div2 0 div4 div4b vdd 0    div2_tspc
xfb2  div4 0 div8 div8b vdd 0    div2_tspc
cw2   div2  0  5f   $ wire estimate
cw4   div4  0  5f   $ wire estimate

.option method=trap

.control
set num_threads=1
option klu
set abench = 0.15
set fails = 0
set margin = 8

* Vectors made before a tran belong to the previous plot, so every figure
* that a loop carries is a shell variable.

* divides: div2 is f/2 with full swing and div4 is f/4
foreach mhz 3300 3500 3700 3900 4100 4300 4500 4700
  let f = $mhz*1e6
  alterparam fin = $&f
  alterparam amp = $abench
  reset
  let tstep = 1/f/50
  let tstop = 60/f
  tran $&tstep $&tstop 0 $&tstep
  let f = $mhz*1e6
  let tfrom = 15/f
  let tstop = 60/f
  let vmid = 0.5*v(vdd)[0]
  let ta = -1
  let tb = -1
  let tq1 = -1
  let tq2 = -1
  let vhi = -1
  let vlo = 9
  meas tran ta  when v(div2)=$&vmid rise=1  td=$&tfrom
  meas tran tb  when v(div2)=$&vmid rise=21 td=$&tfrom
  meas tran tq1 when v(div4)=$&vmid rise=1  td=$&tfrom
  meas tran tq2 when v(div4)=$&vmid rise=9  td=$&tfrom
  meas tran vhi max v(div2) from=$&tfrom to=$&tstop
  meas tran vlo min v(div2) from=$&tfrom to=$&tstop
  let ratio2 = (tb-ta)*f/40
  let ratio4 = (tq2-tq1)*f/32
  let ok = (ta gt 0)*(tb gt 0)*(tq1 gt 0)*(tq2 gt 0)*(abs(ratio2-1) lt 0.01)*(abs(ratio4-1) lt 0.01)*(vhi gt 1.8*vmid)*(vlo lt 0.2*vmid)
  echo "at $mhz MHz: ratio2 $&ratio2 ratio4 $&ratio4 high $&vhi low $&vlo divides $&ok"
  if ok = 0
    let count = $fails + 1
    set fails = "$&count"
  end
end

* smallest amplitude that still divides, in 1 dB steps below the bench's
* down to 8 dB, at both ends of the range
foreach mhz 3300 4700
  set passing = 1
  set db = 0
  while $passing = 1
    let step = $db + 1
    set db = "$&step"
    if $db > 8
      break
    end
    let f = $mhz*1e6
    let a = $abench*10^(-$db/20)
    alterparam fin = $&f
    alterparam amp = $&a
    reset
    let tstep = 1/f/50
    let tstop = 60/f
    tran $&tstep $&tstop 0 $&tstep
    let f = $mhz*1e6
    let tfrom = 15/f
    let tstop = 60/f
    let vmid = 0.5*v(vdd)[0]
    let ta = -1
    let tb = -1
    let tq1 = -1
    let tq2 = -1
    let vhi = -1
    let vlo = 9
    meas tran ta  when v(div2)=$&vmid rise=1  td=$&tfrom
    meas tran tb  when v(div2)=$&vmid rise=21 td=$&tfrom
    meas tran tq1 when v(div4)=$&vmid rise=1  td=$&tfrom
    meas tran tq2 when v(div4)=$&vmid rise=9  td=$&tfrom
    meas tran vhi max v(div2) from=$&tfrom to=$&tstop
    meas tran vlo min v(div2) from=$&tfrom to=$&tstop
    let ratio2 = (tb-ta)*f/40
    let ratio4 = (tq2-tq1)*f/32
    let ok = (ta gt 0)*(tb gt 0)*(tq1 gt 0)*(tq2 gt 0)*(abs(ratio2-1) lt 0.01)*(abs(ratio4-1) lt 0.01)*(vhi gt 1.8*vmid)*(vlo lt 0.2*vmid)
    set passing = "$&ok"
  end
  let last = $db - 1
  echo "at $mhz MHz: divides down to $&last dB below the bench amplitude"
  if last < $margin
    set margin = "$&last"
  end
end

echo "fails = $fails"
echo "margin_db = $margin"
.endc

.end
