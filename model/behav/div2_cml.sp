* ----------------------------------------------------------------------------
* div2_cml.sp    behavioural CML divide-by-2 with CMOS output
* ----------------------------------------------------------------------------

.param cml_tstate   = 5p        $ latch state settling
.param cml_tedge    = 18p       $ output RC, about 40 ps 10-90 %
.param cml_rout     = 300
.param cml_cin      = 10f
.param cml_idd      = 2m
.param cml_width    = 30m       $ differential input threshold width
.param cml_rbias    = 7k        $ diode load seen by the bias current

.subckt div2_cml inp inn out ibias pd vdd vss

.func lin(a)  {0.5*(1 + tanh((a - 0.5*v(vdd,vss))/cml_width))}
.func lst(a)  {0.5*(1 + tanh((a - 0.5)/0.05))}
.func ldf(a)  {0.5*(1 + tanh(a/cml_width))}
.param cs = 10f
.param gs = {cs/cml_tstate}

* ----------------------------------------------------------------------------
* Inputs, bias and supply
* ----------------------------------------------------------------------------

cinp   inp    vss  {cml_cin}
cinn   inn    vss  {cml_cin}
cpd    pd     vss  2f
rbias  ibias  vss  {cml_rbias}
bidd   vdd    vss  i = {cml_idd}*(1 - lin(v(pd,vss)))

* ----------------------------------------------------------------------------
* Toggle flip-flop
* ----------------------------------------------------------------------------

* Both halves are also cleared at time 0. Otherwise the operating point
* settles the inverting loop at mid-level and the divider never starts.
* Power-down holds the output low, as a held TSPC stage does.
bm     vss  m    i = {gs}*((1 - ldf(v(inp,inn)))*(1 - lin(v(pd,vss)))*(1 - lst(v(s,vss)) - v(m,vss))
+                    - (lin(v(pd,vss)) + (1 - min(time/1p, 1)))*v(m,vss))
bs     vss  s    i = {gs}*(ldf(v(inp,inn))*(1 - lin(v(pd,vss)))*(lst(v(m,vss)) - v(s,vss))
+                    - (lin(v(pd,vss)) + (1 - min(time/1p, 1)))*v(s,vss))
cmt    m    vss  {cs}
cst    s    vss  {cs}
rm     m    vss  1g
rs     s    vss  1g

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

boi    oi   vss  v = v(vdd,vss)*lst(v(s,vss))
roi    oi   of   1k
cof    of   vss  {cml_tedge/1k}
eout   oo   vss  of   vss  1
rout   oo   out  {cml_rout}

.ends div2_cml
