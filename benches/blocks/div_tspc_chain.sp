div2_tspc feedback chain, three stages from a 2 GHz clock with hold

.include hdr.spice
.include ../../circuits/div2_tspc.sp

.param fclk=2e9 tclk={1/fclk} trel=5.13n
.option method=trap

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vdd   vdd    0  {vdd}
vdrv  vdrv   0  {vdd}

* ----------------------------------------------------------------------------
* clock and hold stimulus
* ----------------------------------------------------------------------------
vclk  src    0  pulse(0 {vdd} 0.1n 30p 30p {tclk/2-30p} {tclk})
rclk  src    clkin  50
xdp   clk    clkin  vdrv vdrv sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xdn   clk    clkin  0    0    sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

vhold hsrc   0  pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rhold hsrc   hold  50

* ----------------------------------------------------------------------------
* chain and load stage
* ----------------------------------------------------------------------------
x1    clk    hold  out1  outb1  vdd 0  div2_tspc
x2    out1   hold  out2  outb2  vdd 0  div2_tspc
x3    out2   hold  out3  outb3  vdd 0  div2_tspc
x4    out3   0     out4  outb4  vdd 0  div2_tspc
cw1   out1   0  5f   $ wire estimate
cw2   out2   0  5f   $ wire estimate
cw3   out3   0  5f   $ wire estimate

.control
set num_threads=1
tran 2p 30n 0 5p

* hold state
meas tran out1_hold max v(out1) from=2n to=5n
meas tran out3_hold max v(out3) from=2n to=5n

* first edges after release
meas tran t_clk1 when v(clk)=0.9  rise=1 td=5.13n
meas tran t_out1 when v(out1)=0.9 rise=1 td=5.13n
meas tran t_out2 when v(out2)=0.9 rise=1 td=5.13n
meas tran t_out3 when v(out3)=0.9 rise=1 td=5.13n
let first_edge_ps       = (t_out1 - t_clk1)*1e12
let fb_after_release_ns = (t_out3 - 5.13e-9)*1e9

* stage delays along one edge of out3
meas tran t_o3r when v(out3)=0.9 rise=1 td=21n
let t_back = t_o3r - 0.4e-9
meas tran t_o2r when v(out2)=0.9 rise=1 td=$&t_back
let t_back = t_o2r - 0.4e-9
meas tran t_o1r when v(out1)=0.9 rise=1 td=$&t_back
let t_back = t_o1r - 0.4e-9
meas tran t_c   when v(clk)=0.9  rise=1 td=$&t_back
meas tran t_o1f when v(out1)=0.9 fall=1 td=$&t_o1r
let t_back = t_o1f - 0.4e-9
meas tran t_cf  when v(clk)=0.9  rise=1 td=$&t_back
let d1_rise_ps = (t_o1r - t_c)*1e12
let d2_rise_ps = (t_o2r - t_o1r)*1e12
let d3_rise_ps = (t_o3r - t_o2r)*1e12
let d1_fall_ps = (t_o1f - t_cf)*1e12
let chain_ps   = (t_o3r - t_c)*1e12

* output frequency and duty
meas tran p3a when v(out3)=0.9 rise=2 td=5.13n
meas tran p3b when v(out3)=0.9 rise=6 td=5.13n
let f3_mhz = 4/(p3b-p3a)/1e6
meas tran p1a when v(out1)=0.9 rise=5 td=5.13n
meas tran p1b when v(out1)=0.9 rise=21 td=5.13n
let f1_mhz = 16/(p1b-p1a)/1e6
meas tran h1 when v(out1)=0.9 fall=1 td=$&p1a
let duty1_pct = 100*(h1-p1a)*f1_mhz*1e6

* chain supply current
meas tran ivdd avg i(vdd) from=13.13n to=29.13n
let i_chain_ua = -ivdd*1e6

echo "out1_hold_v = $&out1_hold"
echo "out3_hold_v = $&out3_hold"
echo "first_edge_ps = $&first_edge_ps"
echo "fb_after_release_ns = $&fb_after_release_ns"
echo "d1_rise_ps = $&d1_rise_ps"
echo "d2_rise_ps = $&d2_rise_ps"
echo "d3_rise_ps = $&d3_rise_ps"
echo "d1_fall_ps = $&d1_fall_ps"
echo "chain_ps = $&chain_ps"
echo "f1_mhz = $&f1_mhz"
echo "f3_mhz = $&f3_mhz"
echo "duty1_pct = $&duty1_pct"
echo "i_chain_ua = $&i_chain_ua"
.endc
.end
