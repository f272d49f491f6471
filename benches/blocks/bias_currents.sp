bias output currents against output voltage, from a zero-current guess

.include hdr.spice
.include ../../circuits/bias.sp

* ----------------------------------------------------------------------------
* Supplies and output loads
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vss    vss    0      0
vpd    pd     0      0
vout   out    0      0.7
vmvco  out    ovco   0
vmcp   out    ocp    0
vmdiv  out    odiv   0
vmdrv  out    odrv   0
xb     ovco   ocp    odiv   odrv   pd     vdd    vss    bias

* second copy held in power-down, on its own supply
vddpd  vddpd  0      {vdd}
xbpd   out    out    out    out    vddpd  vddpd  vss    bias

* Start the operating point in the zero-current state, so it only converges
* to the working point if the start-up circuit leaves that state.
.nodeset v(xb.vpb)={vdd} v(xb.vnb)=0 v(xb.vpc)={vdd}

.control
set num_threads=1
op
let ivco = -i(vmvco)*1e6
let icp = -i(vmcp)*1e6
let idiv = -i(vmdiv)*1e6
let idrv = -i(vmdrv)*1e6
let idd = -i(vdd)*1e6
let icore = @m.xb.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "ib_vco_ua = $&ivco"
echo "ib_cp_ua = $&icp"
echo "ib_div_ua = $&idiv"
echo "ib_drv_ua = $&idrv"
echo "core_ua = $&icore"
echo "idd_ua = $&idd"
let idd_pd = -i(vddpd)*1e9
echo "idd_pd_na = $&idd_pd"
dc vout 0.5 0.9 0.01
let icpv = -i(vmcp)
meas dc icp_min min icpv
meas dc icp_max max icpv
let span_pct = (icp_max-icp_min)/icp_min*100
echo "ib_cp_variation_0v5_0v9_pct = $&span_pct"
.endc
.end
