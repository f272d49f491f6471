* ----------------------------------------------------------------------------
* div2_tspc.sp    behavioural divide-by-2 with hold
* ----------------------------------------------------------------------------

.param tspc_tstate  = 5p        $ latch state settling
.param tspc_tedge   = 18p       $ output RC, about 40 ps 10-90 %
.param tspc_rout    = 300
.param tspc_cin     = 2f
.param tspc_idd     = 40u
.param tspc_width   = 30m       $ input threshold width

.subckt div2_tspc clk hold out outb vdd vss

.func lin(a)  {0.5*(1 + tanh((a - 0.5*v(vdd,vss))/tspc_width))}
.func lst(a)  {0.5*(1 + tanh((a - 0.5)/0.05))}
.param cs = 10f
.param gs = {cs/tspc_tstate}

* ----------------------------------------------------------------------------
* Inputs and supply
* ----------------------------------------------------------------------------

cclk   clk   vss  {tspc_cin}
chold  hold  vss  {tspc_cin}
bidd   vdd   vss  i = {tspc_idd}

* ----------------------------------------------------------------------------
* Toggle flip-flop
* ----------------------------------------------------------------------------

* Both halves are also cleared at time 0. Otherwise the operating point
* settles the inverting loop at mid-level and the divider never starts.
* Hold clears master and slave, so the first rising clk edge after release
* drives out high.
bm     vss  m    i = {gs}*((1 - lin(v(clk,vss)))*(1 - lin(v(hold,vss)))*(1 - lst(v(s,vss)) - v(m,vss))
+                    - (lin(v(hold,vss)) + (1 - min(time/1p, 1)))*v(m,vss))
bs     vss  s    i = {gs}*(lin(v(clk,vss))*(1 - lin(v(hold,vss)))*(lst(v(m,vss)) - v(s,vss))
+                    - (lin(v(hold,vss)) + (1 - min(time/1p, 1)))*v(s,vss))
cmt    m    vss  {cs}
cst    s    vss  {cs}
rm     m    vss  1g
rs     s    vss  1g

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

boi    oi   vss  v = v(vdd,vss)*lst(v(s,vss))
bbi    bi   vss  v = v(vdd,vss)*(1 - lst(v(s,vss)))
roi    oi   of   1k
rbi    bi   bf   1k
cof    of   vss  {tspc_tedge/1k}
cbf    bf   vss  {tspc_tedge/1k}
eout   oo   vss  of   vss  1
eoutb  bo   vss  bf   vss  1
rout   oo   out  {tspc_rout}
routb  bo   outb {tspc_rout}

.ends div2_tspc
