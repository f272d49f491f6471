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
.param cs      = 10f
.param gs      = {cs/pfd_tstate}
.param ireset  = {cs*0.5/(pfd_treset - 0.6*pfd_tstate)}
.param iwindow = {cs*0.5/pfd_twindow}
.param cedge   = {pfd_tedge/1k}

* ----------------------------------------------------------------------------
* Inputs and supply
* ----------------------------------------------------------------------------

cref   ref    vss  {pfd_cin}
cfb    fb     vss  {pfd_cin}
cclr   ldclr  vss  {pfd_cin}
cpd    pd     vss  {pfd_cin}
bidd   vdd    vss  i = {pfd_idd}*(1 - v(lpd,vss))

* logic levels, 0 to 1
blref  lref   vss  v = lin(v(ref,vss))
blfb   lfb    vss  v = lin(v(fb,vss))
blpd   lpd    vss  v = lin(v(pd,vss))
blclr  lclr   vss  v = lin(v(ldclr,vss))
bqu    qu     vss  v = lst(v(su,vss))
bqd    qd     vss  v = lst(v(sd,vss))
bqr    qr     vss  v = lst(v(rd,vss))
bqw    qw     vss  v = lst(v(xw,vss))
bql    ql     vss  v = lst(v(lq,vss))
bboth  both   vss  v = v(qu,vss)*v(qd,vss)
bdiff  diff   vss  v = v(qu,vss) + v(qd,vss) - 2*v(both,vss)

* Every state is cleared while time is below 1 ps, so the operating point
* starts from a defined state.
bstart start  vss  v = 1 - min(time/1p, 1)

* ----------------------------------------------------------------------------
* Up and down flip-flops
* ----------------------------------------------------------------------------

* Each is a master-slave pair with D tied high. Reset clears both halves,
* so an edge that arrives during reset is lost as in the real cell.
bmu    vss  mu   i = {gs}*((1 - v(lref,vss))*(1 - v(qr,vss))*(1 - v(mu,vss)) - v(qr,vss)*v(mu,vss))
bsu    vss  su   i = {gs}*(v(lref,vss)*(1 - v(qr,vss))*(v(qu_m,vss) - v(su,vss))
+                    - (v(qr,vss) + v(start,vss))*v(su,vss))
bmd    vss  md   i = {gs}*((1 - v(lfb,vss))*(1 - v(qr,vss))*(1 - v(md,vss)) - v(qr,vss)*v(md,vss))
bsd    vss  sd   i = {gs}*(v(lfb,vss)*(1 - v(qr,vss))*(v(qd_m,vss) - v(sd,vss))
+                    - (v(qr,vss) + v(start,vss))*v(sd,vss))
bqum   qu_m vss  v = lst(v(mu,vss))
bqdm   qd_m vss  v = lst(v(md,vss))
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

* The delay is a ramp. Once past mid-level the reset latches and holds
* until every flip-flop state is below 0.05, so it never releases a master
* half-cleared.
bdone  done vss  v = (1 - lst(10*v(mu,vss)))*(1 - lst(10*v(su,vss)))*(1 - lst(10*v(md,vss)))
+                    *(1 - lst(10*v(sd,vss)))
brd    vss  rd   i = v(both,vss)*{ireset}*(1.2 - v(rd,vss))/1.2
+                    + {gs}*v(qr,vss)*(1 - v(done,vss))*(1 - v(rd,vss))
+                    - (1 - v(both,vss))*v(done,vss)*{gs}*v(rd,vss) + {gs}*v(lpd,vss)*(1 - v(rd,vss))
crd    rd   vss  {cs}
rrd    rd   vss  1g

* ----------------------------------------------------------------------------
* Lock window
* ----------------------------------------------------------------------------

bxw    vss  xw   i = v(diff,vss)*{iwindow}*(1.2 - v(xw,vss))/1.2 - (1 - v(diff,vss))*{gs}*v(xw,vss)
cxw    xw   vss  {cs}
rxw    xw   vss  1g

* clear pulse on either ldclr edge, set wins
rlc    lclr lcd  3k
clc    lcd  vss  10f
bedge  edge vss  v = 0.5*(1 + tanh((abs(v(lclr,vss) - v(lcd,vss)) - 0.25)/0.05))
bld    vss  lq   i = {gs}*(v(qw,vss)*(1 - v(lq,vss))
+                    - ((1 - v(qw,vss))*v(edge,vss) + v(lpd,vss))*v(lq,vss))
clq    lq   vss  {cs}
rlq    lq   vss  1g

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

bupi   upi  vss  v = v(vdd,vss)*v(qu,vss)
bubi   ubi  vss  v = v(vdd,vss)*(1 - v(qu,vss))
bdni   dni  vss  v = v(vdd,vss)*v(qd,vss)
bdbi   dbi  vss  v = v(vdd,vss)*(1 - v(qd,vss))
bldi   ldi  vss  v = v(vdd,vss)*v(ql,vss)
rupi   upi  upf  1k
rubi   ubi  ubf  1k
rdni   dni  dnf  1k
rdbi   dbi  dbf  1k
rldi   ldi  ldf  1k
cupf   upf  vss  {cedge}
cubf   ubf  vss  {cedge}
cdnf   dnf  vss  {cedge}
cdbf   dbf  vss  {cedge}
cldf   ldf  vss  {cedge}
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
