* ----------------------------------------------------------------------------
* bias.sp    behavioural bias with four 100 uA outputs
* ----------------------------------------------------------------------------

.param bias_iout    = 100u
.param bias_idd     = 100u      $ core current besides the outputs
.param bias_vsat    = 0.15      $ output compliance below vdd
.param bias_width   = 30m

.subckt bias ib_vco ib_cp ib_div ib_drv pd vdd vss

.func off(a)  {0.5*(1 + tanh((a - 0.5*v(vdd,vss))/bias_width))}
.func sat(a)  {tanh(max(a, 0)/bias_vsat)}

cpd    pd     vss  2f
bidd   vdd    vss     i = {bias_idd}*(1 - off(v(pd,vss)))
bvco   vdd    ib_vco  i = {bias_iout}*(1 - off(v(pd,vss)))*sat(v(vdd,ib_vco))
bcp    vdd    ib_cp   i = {bias_iout}*(1 - off(v(pd,vss)))*sat(v(vdd,ib_cp))
bdiv   vdd    ib_div  i = {bias_iout}*(1 - off(v(pd,vss)))*sat(v(vdd,ib_div))
bdrv   vdd    ib_drv  i = {bias_iout}*(1 - off(v(pd,vss)))*sat(v(vdd,ib_drv))

.ends bias
