* ----------------------------------------------------------------------------
* coil.sp    Differential tank coil, pi model
* ----------------------------------------------------------------------------

.subckt coil tp tn ct

* series branch, 1 nH and Q = 10 at 4 GHz
l1  tp  mp  0.5n
r1  mp  ct  1.257
l2  ct  mn  0.5n
r2  mn  tn  1.257

* oxide and substrate at each end
* The substrate is returned to global ground because the cell has no body pin.
c1  tp  sp  15f
r3  sp  0   400
c2  tn  sn  15f
r4  sn  0   400

.ends coil
