* ----------------------------------------------------------------------------
* lpf.sp    Passive second-order loop filter
* ----------------------------------------------------------------------------

.subckt lpf vctrl vz vss

* ----------------------------------------------------------------------------
* Zero resistor, four 3 kohm segments
* ----------------------------------------------------------------------------

* The pump's reference resistor is built from the same segment, so Icp*R
* follows the res_high_po corner.
xr1    vctrl  vr1    vss   sky130_fd_pr__res_high_po w=1.41 l=11.8
xr2    vr1    vr2    vss   sky130_fd_pr__res_high_po w=1.41 l=11.8
xr3    vr2    vr3    vss   sky130_fd_pr__res_high_po w=1.41 l=11.8
xr4    vr3    vz     vss   sky130_fd_pr__res_high_po w=1.41 l=11.8

* ----------------------------------------------------------------------------
* Capacitors, bottom plate on vss
* ----------------------------------------------------------------------------

* C1 is an array of 22 plates of 30 x 30 um (40 pF)
xc1    vz     vss          sky130_fd_pr__cap_mim_m3_1 w=30    l=30    m=22

* C2 (1.3 pF), the varactor adds about 0.6 pF on vctrl
xc2    vctrl  vss          sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35

cwz    vz     vss          10f   $ wire estimate
cwc    vctrl  vss          10f   $ wire estimate

.ends lpf
