lpf resistor and capacitors from a small-signal sweep

.include hdr.spice
.include ../../circuits/lpf.sp

* ----------------------------------------------------------------------------
* Filter driven by a current at vctrl
* ----------------------------------------------------------------------------

vss    vss    0      0
iin    0      vctrl  dc 0 ac 1
rdc    vctrl  0      1g
xf     vctrl  vz     vss   lpf

* ----------------------------------------------------------------------------
* Resistor alone
* ----------------------------------------------------------------------------

vr     ra     0      1
vrm    rb     0      0
xr1    ra     r1     0     sky130_fd_pr__res_high_po w=1.41 l=11.8
xr2    r1     r2     0     sky130_fd_pr__res_high_po w=1.41 l=11.8
xr3    r2     r3     0     sky130_fd_pr__res_high_po w=1.41 l=11.8
xr4    r3     rb     0     sky130_fd_pr__res_high_po w=1.41 l=11.8

.control
set num_threads=1
op
let r_kohm = 1/i(vrm)/1000
echo "r_kohm = $&r_kohm"

* C1 + C2 from the low-frequency impedance, C2 from the high-frequency one
ac dec 20 1k 10g
let z = v(vctrl)
let ctot = -1/(2*pi*frequency*imag(z))
meas ac ctot_pf find ctot at=10k
meas ac c2_pf find ctot at=1g
let c1_pf = (ctot_pf - c2_pf)*1e12
let c2 = c2_pf*1e12
let ct = ctot_pf*1e12
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2"
echo "ctot_pf = $&ct"
.endc
.end
