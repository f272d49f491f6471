pfd and cp static phase offset from the net charge per reference cycle

.include hdr.spice
.include ../../circuits/refclk.sp
.include ../../circuits/pfd.sp
.include ../../circuits/cp.sp
.include ../../circuits/div2_tspc.sp

.param dly=0 vc=0.9
.option method=trap

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vdd   vdd    0  {vdd}
vcode icp1   0  {vdd}
ib    vdd    ib 100u

* ----------------------------------------------------------------------------
* reference through refclk, feedback from a div2_tspc at twice its rate
* ----------------------------------------------------------------------------
vrs   rs     0  pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rr    rs     refin 50
xref  refin  ref vdd 0 refclk
xlog  ref    0 ref2 ref2b vdd 0 div2_tspc
cwref ref    0  5f   $ wire estimate

vcs   cs     0  pulse(0 {vdd} {0.55n+dly} 40p 40p 0.96n 2n)
rc    cs     cin 50
xci1  cinb   cin  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci2  cinb   cin  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xci3  clk    cinb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci4  clk    cinb 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb   clk    0 fb fbb vdd 0 div2_tspc
xtap  fb     0 d32 d32b vdd 0 div2_tspc
cwfb  fb     0  5f   $ wire estimate

* ----------------------------------------------------------------------------
* detector and pump, code 6, vctrl and vz held (charge into vctl is the pump output)
* ----------------------------------------------------------------------------
xpfd  ref fb up upb dn dnb ld 0 0 vdd 0 pfd
xcp   up upb dn dnb 0 icp1 icp1 0 0 0 0 ib vctrl vz 0 vdd 0 cp
vctl  vctrl  0  {vc}
vvz   vz     0  {vc}

.control
set num_threads=1
foreach d 400p 420p 440p
  alterparam dly=$d
  reset
  tran 2p 60n
  let half = v(vdd)[0] / 2
  meas tran charge integ i(vctl) from=28n to=60n
  meas tran tref when v(ref)=$&half rise=8
  meas tran tfb when v(fb)=$&half rise=8
  let offset_ps = (tfb - tref) * 1e12
  let charge_fc = charge / 8 * 1e15
  echo "fb_minus_ref_ps $&offset_ps net_fc_per_cycle $&charge_fc"
end
.endc
.end
