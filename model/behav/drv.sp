* ----------------------------------------------------------------------------
* drv.sp    behavioural CML output driver
* ----------------------------------------------------------------------------

.param drv_itail    = 8m
.param drv_rload    = 50
.param drv_idd      = 2m        $ pre-amplifier
.param drv_vin      = 0.1       $ tank differential for full steering
.param drv_cin      = 20f
.param drv_cout     = 50f
.param drv_rbias    = 7k        $ diode load seen by the bias current
.param drv_width    = 30m

.subckt drv tp tn outp outn ibias pd vdd vss

.func off(a)  {0.5*(1 + tanh((a - 0.5*v(vdd,vss))/drv_width))}

ctp    tp     vss   {drv_cin}
ctn    tn     vss   {drv_cin}
cpd    pd     vss   2f
rbias  ibias  vss   {drv_rbias}
bidd   vdd    vss   i = {drv_idd}*(1 - off(v(pd,vss)))

* output stage
rlp    vdd    outp  {drv_rload}
rln    vdd    outn  {drv_rload}
coutp  outp   vss   {drv_cout}
coutn  outn   vss   {drv_cout}
bsp    outp   vss   i = {drv_itail}*(1 - off(v(pd,vss)))*0.5*(1 - tanh(v(tp,tn)/{drv_vin}))
bsn    outn   vss   i = {drv_itail}*(1 - off(v(pd,vss)))*0.5*(1 + tanh(v(tp,tn)/{drv_vin}))

.ends drv
