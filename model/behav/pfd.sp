* ----------------------------------------------------------------------------
* pfd.sp    behavioural phase-frequency detector with lock window
* ----------------------------------------------------------------------------

.param pfd_tstate   = 5p        $ flip-flop state settling
.param pfd_treset   = 150p      $ up and dn overlap
.param pfd_twindow  = 100p      $ up and dn difference that marks a dirty cycle
.param pfd_tedge    = 18p       $ output RC, about 40 ps 10-90 %
.param pfd_rout     = 200
.param pfd_cin      = 3f
.param pfd_idd      = 220u
.param pfd_width    = 30m       $ input threshold width

.subckt pfd ref fb up upb dn dnb ld ldclr pd vdd vss

.func lin(a)  {0.5*(1 + tanh((a - 0.5*v(vdd,vss))/pfd_width))}
.func lst(a)  {0.5*(1 + tanh((a - 0.5)/0.05))}
.param cs = 10f
.param gs = {cs/pfd_tstate}
.param ireset  = {cs*0.5/(pfd_treset - 6*pfd_tstate)}
.param iwindow = {cs*0.5/pfd_twindow}

* ----------------------------------------------------------------------------
* Inputs and supply
* ----------------------------------------------------------------------------

cref   ref    vss  {pfd_cin}
cfb    fb     vss  {pfd_cin}
cclr   ldclr  vss  {pfd_cin}
cpd    pd     vss  {pfd_cin}
bidd   vdd    vss  i = {pfd_idd}*(1 - lin(v(pd,vss)))

* ----------------------------------------------------------------------------
* Up and down flip-flops
* ----------------------------------------------------------------------------

* Each is a master-slave pair with D tied high. Reset clears both halves,
* so an edge that arrives during reset is lost as in the real cell.
bmu    vss  mu   i = {gs}*((1 - lin(v(ref,vss)))*(1 - lst(v(rd,vss)))*(1 - v(mu,vss)) - lst(v(rd,vss))*v(mu,vss))
bsu    vss  su   i = {gs}*(lin(v(ref,vss))*(1 - lst(v(rd,vss)))*(lst(v(mu,vss)) - v(su,vss)) - (lst(v(rd,vss)) + 1 - min(time/1p, 1))*v(su,vss))
bmd    vss  md   i = {gs}*((1 - lin(v(fb,vss)))*(1 - lst(v(rd,vss)))*(1 - v(md,vss)) - lst(v(rd,vss))*v(md,vss))
bsd    vss  sd   i = {gs}*(lin(v(fb,vss))*(1 - lst(v(rd,vss)))*(lst(v(md,vss)) - v(sd,vss)) - (lst(v(rd,vss)) + 1 - min(time/1p, 1))*v(sd,vss))
cmu    mu   vss  {cs}
csu    su   vss  {cs}
cmd    md   vss  {cs}
csd    sd   vss  {cs}
rmu    mu   vss  1g
rsu    su   vss  1g
rmd    md   vss  1g
rsd    sd   vss  1g

* ----------------------------------------------------------------------------
* Reset delay
* ----------------------------------------------------------------------------

* A ramp rather than an RC, so reset releases within a few ps of clearing.
brd    vss  rd   i = lst(v(su,vss))*lst(v(sd,vss))*{ireset}*(1.2 - v(rd,vss))/1.2
+                    - (1 - lst(v(su,vss))*lst(v(sd,vss)))*{gs}*v(rd,vss) + {gs}*lin(v(pd,vss))*(1 - v(rd,vss))
crd    rd   vss  {cs}
rrd    rd   vss  1g

* ----------------------------------------------------------------------------
* Lock window
* ----------------------------------------------------------------------------

bxw    vss  xw   i = (lst(v(su,vss)) + lst(v(sd,vss)) - 2*lst(v(su,vss))*lst(v(sd,vss)))*{iwindow}*(1.2 - v(xw,vss))/1.2
+                    - (1 - lst(v(su,vss)) - lst(v(sd,vss)) + 2*lst(v(su,vss))*lst(v(sd,vss)))*{gs}*v(xw,vss)
cxw    xw   vss  {cs}
rxw    xw   vss  1g

* clear pulse on either ldclr edge
blc    lci  vss  v = lin(v(ldclr,vss))
rlc    lci  lcd  3k
clc    lcd  vss  10f
bld    vss  lq   i = {gs}*(lst(v(xw,vss))*(1 - v(lq,vss))
+                    - (1 - lst(v(xw,vss)))*0.5*(1 + tanh((abs(v(lci,vss) - v(lcd,vss)) - 0.25)/0.05))*v(lq,vss)
+                    - lin(v(pd,vss))*v(lq,vss))
clq    lq   vss  {cs}
rlq    lq   vss  1g

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

bupi   upi  vss  v = v(vdd,vss)*lst(v(su,vss))
bubi   ubi  vss  v = v(vdd,vss)*(1 - lst(v(su,vss)))
bdni   dni  vss  v = v(vdd,vss)*lst(v(sd,vss))
bdbi   dbi  vss  v = v(vdd,vss)*(1 - lst(v(sd,vss)))
bldi   ldi  vss  v = v(vdd,vss)*lst(v(lq,vss))
rupi   upi  upf  1k
rubi   ubi  ubf  1k
rdni   dni  dnf  1k
rdbi   dbi  dbf  1k
rldi   ldi  ldf  1k
cupf   upf  vss  {pfd_tedge/1k}
cubf   ubf  vss  {pfd_tedge/1k}
cdnf   dnf  vss  {pfd_tedge/1k}
cdbf   dbf  vss  {pfd_tedge/1k}
cldf   ldf  vss  {pfd_tedge/1k}
eup    upo  vss  upf  vss  1
eub    ubo  vss  ubf  vss  1
edn    dno  vss  dnf  vss  1
edb    dbo  vss  dbf  vss  1
eld    ldo  vss  ldf  vss  1
rup    upo  up   {pfd_rout}
rub    ubo  upb  {pfd_rout}
rdn    dno  dn   {pfd_rout}
rdb    dbo  dnb  {pfd_rout}
rld    ldo  ld   {pfd_rout}

.ends pfd
