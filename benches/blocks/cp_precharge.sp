cp precharge of vctrl and vz from 0 V at each of the four levels

.include hdr.spice
.include ../../circuits/cp.sp
.include ../../circuits/lpf.sp

.param hi={vdd}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vss    vss    0      0
vhi    hi     0      {hi}
vpre   pre    0      pulse(0 {hi} 10n 40p 40p 1u 2u)

* ----------------------------------------------------------------------------
* One pump and filter for each level
* ----------------------------------------------------------------------------

.subckt level vctrl vz pre s0 s1 vdd vss
ibias  vdd    ibias  100u
xcp    vss vdd vss vdd vss vdd vdd vss pre s0 s1 ibias vctrl vz vss vdd vss cp
xlpf   vctrl  vz     vss   lpf
cvar   vctrl  vss    0.6p
.ends level

x0     c0     z0     pre    vss    vss    vdd    vss    level
x1     c1     z1     pre    hi     vss    vdd    vss    level
x2     c2     z2     pre    vss    hi     vdd    vss    level
x3     c3     z3     pre    hi     hi     vdd    vss    level

.ic v(c0)=0 v(z0)=0 v(c1)=0 v(z1)=0 v(c2)=0 v(z2)=0 v(c3)=0 v(z3)=0

.option method=trap
.control
set num_threads=1
tran 0.1n 700n 0 0.2n
meas tran zfin_0 find v(z0) at=690n
meas tran cfin_0 find v(c0) at=690n
meas tran z160_0 find v(z0) at=160n
meas tran c160_0 find v(c0) at=160n
let zerr0 = (zfin_0 - z160_0)*1e3
let cerr0 = (cfin_0 - c160_0)*1e3
echo "level0_v = $&zfin_0"
echo "level0_vctrl_v = $&cfin_0"
echo "level0_vz_error_150ns_mv = $&zerr0"
echo "level0_vctrl_error_150ns_mv = $&cerr0"

meas tran zfin_1 find v(z1) at=690n
meas tran cfin_1 find v(c1) at=690n
meas tran z160_1 find v(z1) at=160n
meas tran c160_1 find v(c1) at=160n
let zerr1 = (zfin_1 - z160_1)*1e3
let cerr1 = (cfin_1 - c160_1)*1e3
echo "level1_v = $&zfin_1"
echo "level1_vctrl_v = $&cfin_1"
echo "level1_vz_error_150ns_mv = $&zerr1"
echo "level1_vctrl_error_150ns_mv = $&cerr1"

meas tran zfin_2 find v(z2) at=690n
meas tran cfin_2 find v(c2) at=690n
meas tran z160_2 find v(z2) at=160n
meas tran c160_2 find v(c2) at=160n
let zerr2 = (zfin_2 - z160_2)*1e3
let cerr2 = (cfin_2 - c160_2)*1e3
echo "level2_v = $&zfin_2"
echo "level2_vctrl_v = $&cfin_2"
echo "level2_vz_error_150ns_mv = $&zerr2"
echo "level2_vctrl_error_150ns_mv = $&cerr2"

meas tran zfin_3 find v(z3) at=690n
meas tran cfin_3 find v(c3) at=690n
meas tran z160_3 find v(z3) at=160n
meas tran c160_3 find v(c3) at=160n
let zerr3 = (zfin_3 - z160_3)*1e3
let cerr3 = (cfin_3 - c160_3)*1e3
echo "level3_v = $&zfin_3"
echo "level3_vctrl_v = $&cfin_3"
echo "level3_vz_error_150ns_mv = $&zerr3"
echo "level3_vctrl_error_150ns_mv = $&cerr3"
meas tran idd avg i(vdd) from=600n to=690n
let idd_ma_per_pump = -idd/4*1e3
echo "idd_precharge_ma = $&idd_ma_per_pump"
.endc
.end
