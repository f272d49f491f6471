* ----------------------------------------------------------------------------
* cp.sp    behavioural charge pump with current DAC and precharge
* ----------------------------------------------------------------------------

.param cp_ibase     = 165u      $ code 0, nine units
.param cp_iunit     = 18.33u
.param cp_ibias     = 100u      $ bias current the pump currents are scaled to
.param cp_rbias     = 7k        $ diode load seen by the bias current
.param cp_vsat      = 0.15      $ output compliance at either rail
.param cp_vpre      = 0.55      $ precharge level at presel 0
.param cp_vstep     = 0.2       $ precharge level step
.param cp_rpre      = 2k        $ precharge switch
.param cp_cout      = 30f
.param cp_cin       = 3f
.param cp_idd       = 600u
.param cp_width     = 30m

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 pre presel0 presel1 ibias vctrl vz pd vdd vss

.func lin(a)  {0.5*(1 + tanh((a - 0.5*v(vdd,vss))/cp_width))}
.func sat(a)  {tanh(max(a, 0)/cp_vsat)}
.param scale = {1/(cp_rbias*cp_ibias)}

* ----------------------------------------------------------------------------
* Inputs, bias and supply
* ----------------------------------------------------------------------------

cup    up      vss  {cp_cin}
cupb   upb     vss  {cp_cin}
cdn    dn      vss  {cp_cin}
cdnb   dnb     vss  {cp_cin}
cicp0  icp0    vss  {cp_cin}
cicp1  icp1    vss  {cp_cin}
cicp2  icp2    vss  {cp_cin}
cicp3  icp3    vss  {cp_cin}
cpre   pre     vss  {cp_cin}
csel0  presel0 vss  {cp_cin}
csel1  presel1 vss  {cp_cin}
cpd    pd      vss  {cp_cin}
cout   vctrl   vss  {cp_cout}
rbias  ibias   vss  {cp_rbias}
bidd   vdd     vss  i = {cp_idd}*(1 - lin(v(pd,vss)))

* ----------------------------------------------------------------------------
* Pump current
* ----------------------------------------------------------------------------

* The current follows the bias current, read from the diode load.
bipump ipump  vss  v = ({cp_ibase} + {cp_iunit}*(lin(v(icp0,vss)) + 2*lin(v(icp1,vss))
+                     + 4*lin(v(icp2,vss)) + 8*lin(v(icp3,vss))))*v(ibias,vss)*{scale}
+                     *(1 - lin(v(pd,vss)))*(1 - lin(v(pre,vss)))
bup    vdd    vctrl  i = v(ipump,vss)*0.5*(lin(v(up,vss)) + 1 - lin(v(upb,vss)))*sat(v(vdd,vctrl))
bdn    vctrl  vss    i = v(ipump,vss)*0.5*(lin(v(dn,vss)) + 1 - lin(v(dnb,vss)))*sat(v(vctrl,vss))

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

blevel level  vss    v = {cp_vpre} + {cp_vstep}*(lin(v(presel0,vss)) + 2*lin(v(presel1,vss)))
bprec  vss    vctrl  i = lin(v(pre,vss))*(v(level,vss) - v(vctrl,vss))/{cp_rpre}
bprez  vss    vz     i = lin(v(pre,vss))*(v(level,vss) - v(vz,vss))/{cp_rpre}

.ends cp
