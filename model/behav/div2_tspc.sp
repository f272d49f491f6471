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
.param cs     = 10f
.param gs     = {cs/tspc_tstate}
.param cedge  = {tspc_tedge/1k}

* ----------------------------------------------------------------------------
* Inputs and supply
* ----------------------------------------------------------------------------

cclk   clk   vss  {tspc_cin}
chold  hold  vss  {tspc_cin}
bidd   vdd   vss  i = {tspc_idd}

* logic levels, 0 to 1
blclk  lclk  vss  v = lin(v(clk,vss))
blhold lhold vss  v = lin(v(hold,vss))
bqm    qm    vss  v = lst(v(m,vss))
bqs    qs    vss  v = lst(v(s,vss))

* Both halves are also cleared while time is below 1 ps. Otherwise the
* operating point settles the inverting loop at mid-level and the divider
* never starts.
bclear clear vss  v = v(lhold,vss) + 1 - min(time/1p, 1)

* ----------------------------------------------------------------------------
* Toggle flip-flop
* ----------------------------------------------------------------------------

* Hold clears master and slave, so the first rising clk edge after release
* drives out high.
bm     vss  m    i = {gs}*((1 - v(lclk,vss))*(1 - v(lhold,vss))*(1 - v(qs,vss) - v(m,vss))
+                    - v(clear,vss)*v(m,vss))
bs     vss  s    i = {gs}*(v(lclk,vss)*(1 - v(lhold,vss))*(v(qm,vss) - v(s,vss))
+                    - v(clear,vss)*v(s,vss))
cmt    m    vss  {cs}
cst    s    vss  {cs}
rm     m    vss  1g
rs     s    vss  1g

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

boi    oi   vss  v = v(vdd,vss)*v(qs,vss)
bbi    bi   vss  v = v(vdd,vss)*(1 - v(qs,vss))
roi    oi   of   1k
rbi    bi   bf   1k
cof    of   vss  {cedge}
cbf    bf   vss  {cedge}
eout   oo   vss  of   vss  1
eoutb  bo   vss  bf   vss  1
rout   oo   out  {tspc_rout}
routb  bo   outb {tspc_rout}

.ends div2_tspc
