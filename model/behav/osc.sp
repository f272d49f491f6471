* ----------------------------------------------------------------------------
* osc.sp    behavioural LC oscillator as a phase integrator
* ----------------------------------------------------------------------------

.param osc_f0       = 4.5g      $ code 0 at osc_vc0
.param osc_cunit    = 0.0379    $ bank unit over tank capacitance at code 0
.param osc_kvco     = 110meg    $ Hz/V at osc_fkvco, scaled with f^3
.param osc_fkvco    = 4g
.param osc_vc0      = 0.85
.param osc_vcm      = 0.9
.param osc_amp      = 0.6       $ per side
.param osc_cvar     = 0.6p      $ varactor on vctrl
.param osc_rout     = 20
.param osc_cbit     = 2f
.param osc_idd      = 3m
.param osc_rbias    = 7k        $ diode load seen by the bias current
.param osc_width    = 30m

.subckt osc tp tn vctrl b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 ibias pd vdd vss

.func lin(a)  {0.5*(1 + tanh((a - 0.5*v(vdd,vss))/osc_width))}

* B-source expressions take a parameter by text, so ratios are made here
.param f0     = {osc_f0/1g}
.param kvco   = {osc_kvco/1g}
.param fkvco  = {osc_fkvco/1g}

* ----------------------------------------------------------------------------
* Inputs, bias and supply
* ----------------------------------------------------------------------------

cvar   vctrl  vss  {osc_cvar}
cb0    b0     vss  {osc_cbit}
cb1    b1     vss  {osc_cbit}
cb2    b2     vss  {osc_cbit}
cb3    b3     vss  {osc_cbit}
cb4    b4     vss  {osc_cbit}
cb5    b5     vss  {osc_cbit}
cb6    b6     vss  {osc_cbit}
cb7    b7     vss  {osc_cbit}
cb8    b8     vss  {osc_cbit}
cb9    b9     vss  {osc_cbit}
cb10   b10    vss  {osc_cbit}
cb11   b11    vss  {osc_cbit}
cb12   b12    vss  {osc_cbit}
cb13   b13    vss  {osc_cbit}
cb14   b14    vss  {osc_cbit}
cb15   b15    vss  {osc_cbit}
cpd    pd     vss  2f
rbias  ibias  vss  {osc_rbias}
bidd   vdd    vss  i = {osc_idd}*(1 - lin(v(pd,vss)))

* ----------------------------------------------------------------------------
* Bank law and tuning
* ----------------------------------------------------------------------------

bkode  kode  vss  v = lin(v(b0,vss)) + lin(v(b1,vss)) + lin(v(b2,vss)) + lin(v(b3,vss))
+                   + lin(v(b4,vss)) + lin(v(b5,vss)) + lin(v(b6,vss)) + lin(v(b7,vss))
+                   + lin(v(b8,vss)) + lin(v(b9,vss)) + lin(v(b10,vss)) + lin(v(b11,vss))
+                   + lin(v(b12,vss)) + lin(v(b13,vss)) + lin(v(b14,vss)) + lin(v(b15,vss))
bfk    fk    vss  v = {f0}/sqrt(max(1 + {osc_cunit}*v(kode,vss), 0.1))
bfr    fr    vss  v = v(fk,vss) + {kvco}*(v(fk,vss)/{fkvco})**3*(v(vctrl,vss) - {osc_vc0})

* ----------------------------------------------------------------------------
* Phase integrator
* ----------------------------------------------------------------------------

* The phase node counts cycles (1 V a cycle). Its drive is zero at time 0,
* so the operating point starts it from zero instead of from its leak.
bph    vss   ph   i = 1e-3*v(fr,vss)*min(time/1p, 1)
cph    ph    vss  1p
rph    ph    vss  1t

* ----------------------------------------------------------------------------
* Tank outputs
* ----------------------------------------------------------------------------

btp    tpo   vss  v = {osc_vcm} + {osc_amp}*(1 - lin(v(pd,vss)))*sin(2*pi*v(ph,vss))
btn    tno   vss  v = {osc_vcm} - {osc_amp}*(1 - lin(v(pd,vss)))*sin(2*pi*v(ph,vss))
rtp    tpo   tp   {osc_rout}
rtn    tno   tn   {osc_rout}

.ends osc
