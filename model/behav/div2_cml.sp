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
.param cs     = 10f
.param gs     = {cs/cml_tstate}
.param cedge  = {cml_tedge/1k}

* ----------------------------------------------------------------------------
* Inputs, bias and supply
* ----------------------------------------------------------------------------

cinp   inp    vss  {cml_cin}
cinn   inn    vss  {cml_cin}
cpd    pd     vss  2f
rbias  ibias  vss  {cml_rbias}
bidd   vdd    vss  i = {cml_idd}*(1 - v(lpd,vss))

* logic levels, 0 to 1
blclk  lclk   vss  v = 0.5*(1 + tanh(v(inp,inn)/{cml_width}))
blpd   lpd    vss  v = lin(v(pd,vss))
bqm    qm     vss  v = lst(v(m,vss))
bqs    qs     vss  v = lst(v(s,vss))

* Both halves are also cleared while time is below 1 ps. Otherwise the
* operating point settles the inverting loop at mid-level and the divider
* never starts. Power-down holds the output low, as a held TSPC stage does.
bclear clear  vss  v = v(lpd,vss) + 1 - min(time/1p, 1)

* ----------------------------------------------------------------------------
* Toggle flip-flop
* ----------------------------------------------------------------------------

bm     vss  m    i = {gs}*((1 - v(lclk,vss))*(1 - v(lpd,vss))*(1 - v(qs,vss) - v(m,vss))
+                    - v(clear,vss)*v(m,vss))
bs     vss  s    i = {gs}*(v(lclk,vss)*(1 - v(lpd,vss))*(v(qm,vss) - v(s,vss))
+                    - v(clear,vss)*v(s,vss))
cmt    m    vss  {cs}
cst    s    vss  {cs}
rm     m    vss  1g
rs     s    vss  1g

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

boi    oi   vss  v = v(vdd,vss)*v(qs,vss)
roi    oi   of   1k
cof    of   vss  {cedge}
eout   oo   vss  of   vss  1
rout   oo   out  {cml_rout}

.ends div2_cml
