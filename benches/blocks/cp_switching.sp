cp switching in lock with equal up and dn pulses into the filter

.include hdr.spice
.include ../../circuits/cp.sp
.include ../../circuits/lpf.sp

.param hi={vdd}
.param tref=4n tpulse=150p tedge=40p tstart=200n

* ----------------------------------------------------------------------------
* Supplies, bias and codes
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vss    vss    0      0
ibias  vdd    ibias  100u
vb0    b0     0      0
vb1    b1     0      {hi}
vb2    b2     0      {hi}
vb3    b3     0      0
vps0   ps0    0      0
vps1   ps1    0      {hi}
vpd    pdn    0      0

* precharge to 0.95 V, released before the first pulse
vpre   pre    0      pwl(0 {hi} 180n {hi} 180.05n 0)

* ----------------------------------------------------------------------------
* PFD-like pulses through 50 ohm, up and dn equal
* ----------------------------------------------------------------------------

vup    sup    0      pulse(0 {hi} {tstart} {tedge} {tedge} {tpulse} {tref})
vupb   supb   0      pulse({hi} 0 {tstart} {tedge} {tedge} {tpulse} {tref})
vdn    sdn    0      pulse(0 {hi} {tstart} {tedge} {tedge} {tpulse} {tref})
vdnb   sdnb   0      pulse({hi} 0 {tstart} {tedge} {tedge} {tpulse} {tref})
rup    sup    up     50
rupb   supb   upb    50
rdn    sdn    dn     50
rdnb   sdnb   dnb    50

* ----------------------------------------------------------------------------
* Pump, filter and varactor load
* ----------------------------------------------------------------------------

xcp    up upb dn dnb b0 b1 b2 b3 pre ps0 ps1 ibias vcp vz pdn vdd vss cp
vmeas  vcp    vctrl  0
xlpf   vctrl  vz     vss   lpf
cvar   vctrl  vss    0.6p

.option method=trap
.control
set num_threads=1
tran 10p 400n
let icp = i(vmeas)
let t1 = 320n
let t2 = 400n
meas tran qnet integ icp from=320n to=400n
let qcycle_fc = qnet/20*1e15
meas tran vavg avg v(vctrl) from=320n to=400n
meas tran vmax max v(vctrl) from=384n to=388n
meas tran vmin min v(vctrl) from=384n to=388n
meas tran vstart find v(vctrl) at=384n
meas tran vend find v(vctrl) at=388n
let ripple_mv = (vmax-vmin)*1e3
let drift_mv = (vend-vstart)*1e3
meas tran idd avg i(vdd) from=320n to=400n
meas tran iddpre avg i(vdd) from=100n to=170n
let idd_ua = -idd*1e6
let iddpre_ua = -iddpre*1e6
meas tran vzpre find v(vz) at=170n
meas tran vcpre find v(vctrl) at=170n
echo "qnet_fc_per_cycle = $&qcycle_fc"
echo "vctrl_ripple_mv = $&ripple_mv"
echo "vctrl_drift_mv_per_cycle = $&drift_mv"
echo "vctrl_avg = $&vavg"
echo "idd_lock_ua = $&idd_ua"
echo "idd_precharge_ua = $&iddpre_ua"
wrdata cp_switching.dat v(vctrl) v(vz) v(xcp.vdump) v(xcp.nup) v(xcp.ndn) icp
.endc
.end
