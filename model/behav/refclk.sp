* ----------------------------------------------------------------------------
* refclk.sp    behavioural reference input buffer
* ----------------------------------------------------------------------------

.param refclk_tedge  = 18p      $ output RC, about 40 ps 10-90 %
.param refclk_rout   = 200
.param refclk_cin    = 10f
.param refclk_idd    = 50u
.param refclk_width  = 30m      $ input threshold width

.subckt refclk refin ref vdd vss

cin    refin  vss  {refclk_cin}
bidd   vdd    vss  i = {refclk_idd}

bri    ri     vss  v = v(vdd,vss)*0.5*(1 + tanh((v(refin,vss) - 0.5*v(vdd,vss))/refclk_width))
rri    ri     rf   1k
crf    rf     vss  {refclk_tedge/1k}
eref   ro     vss  rf   vss  1
rout   ro     ref  {refclk_rout}

.ends refclk
