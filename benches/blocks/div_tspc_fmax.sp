div2_tspc highest toggle frequency, one stage loaded by the next

.include hdr.spice
.include ../../circuits/div2_tspc.sp

.param fclk=2e9 tclk={1/fclk}
.option method=trap

* ----------------------------------------------------------------------------
* supplies and clock
* ----------------------------------------------------------------------------
vdd   vdd    0  {vdd}
vdrv  vdrv   0  {vdd}
vclk  src    0  pulse(0 {vdd} 0.1n 30p 30p {tclk/2-30p} {tclk})
rclk  src    clkin  50
xdp   clk    clkin  vdrv vdrv sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xdn   clk    clkin  0    0    sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* stage under test and its load
* ----------------------------------------------------------------------------
x1    clk    0  out1  outb1  vdd 0  div2_tspc
x2    out1   0  out2  outb2  vdd 0  div2_tspc
cw1   out1   0  5f   $ wire estimate

.control
set num_threads=1
let fmax_ghz = 0
let fstart = 2e9
let fstep  = 0.25e9
let k = 0
let last_ok = 1
while k lt 25
  let f = fstart + k*fstep
  alterparam fclk = $&f
  reset
  let tstop = 48/f
  let tstep = 1/f/60
  tran $&tstep $&tstop 0 $&tstep
  let tfrom = 16/f
  let ta = 0
  let tb = 0
  meas tran ta when v(out1)=0.9 rise=1 td=$&tfrom
  meas tran tb when v(out1)=0.9 rise=9 td=$&tfrom
  meas tran vmax max v(out1) from=$&tfrom to=$&tstop
  meas tran vmin min v(out1) from=$&tfrom to=$&tstop
  let ratio = (tb-ta)*f/16
  let ok = (abs(ratio-1) lt 0.005) * (vmax gt 1.5) * (vmin lt 0.2)
  if ok
    let fmax_ghz = f/1e9
  else
    let k = 100
  end
  echo "fclk_ghz $&f ratio $&ratio vmax $&vmax vmin $&vmin"
  let k = k + 1
end
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
