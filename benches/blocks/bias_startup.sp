bias start-up from supply ramp and from power-down, into nfet diode loads

.include hdr.spice
.include ../../circuits/bias.sp

.param hi={vdd}

* ----------------------------------------------------------------------------
* Supply ramp, power-down pulse from 300 ns to 500 ns
* ----------------------------------------------------------------------------

vdd    vdd    0      pwl(0 0 20n {vdd})
vss    vss    0      0
vpd    pdsrc  0      pwl(0 0 300n 0 300.04n {hi} 500n {hi} 500.04n 0)
rpd    pdsrc  pd     50

* ----------------------------------------------------------------------------
* Bias with a receiving diode on every output
* ----------------------------------------------------------------------------

xb     ovco   ocp    odiv   odrv   pd     vdd    vss    bias
vmvco  ovco   dvco   0
vmcp   ocp    dcp    0
vmdiv  odiv   ddiv   0
vmdrv  odrv   ddrv   0
xdvco  dvco   dvco   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdcp   dcp    dcp    vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xddiv  ddiv   ddiv   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xddrv  ddrv   ddrv   vss    vss    sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
cwvco  ovco   vss    50f    $ wire estimate
cwcp   ocp    vss    50f    $ wire estimate
cwdiv  odiv   vss    50f    $ wire estimate
cwdrv  odrv   vss    50f    $ wire estimate

.option method=trap
.control
set num_threads=1
tran 0.05n 800n 0 0.1n
let ivco = i(vmvco)
let icp = i(vmcp)
let idiv = i(vmdiv)
let idrv = i(vmdrv)
meas tran ivco_on find ivco at=290n
meas tran icp_on find icp at=290n
meas tran idiv_on find idiv at=290n
meas tran idrv_on find idrv at=290n
meas tran icp_pd find icp at=490n
meas tran t_ramp when icp=90u rise=1
meas tran t_wake when icp=90u rise=1 from=500n
meas tran icp_wake find icp at=790n
meas tran vgs_cp find v(dcp) at=290n
let t_ramp_ns = (t_ramp-20n)*1e9
let t_wake_ns = (t_wake-500n)*1e9
let a = ivco_on*1e6
let b = icp_on*1e6
let c = idiv_on*1e6
let d = idrv_on*1e6
let e = icp_pd*1e9
let g = icp_wake*1e6
echo "ib_vco_ua = $&a"
echo "ib_cp_ua = $&b"
echo "ib_div_ua = $&c"
echo "ib_drv_ua = $&d"
echo "load_vgs_v = $&vgs_cp"
echo "startup_after_ramp_ns = $&t_ramp_ns"
echo "ib_cp_in_pd_na = $&e"
echo "startup_after_pd_ns = $&t_wake_ns"
echo "ib_cp_after_wake_ua = $&g"
.endc
.end
