cp up and dn currents against vctrl at codes 0, 6 and 15

.include hdr.spice
.include ../../circuits/cp.sp

.param hi={vdd}

* ----------------------------------------------------------------------------
* Supplies and sweep
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vss    vss    0      0
vctl   vsw    0      0.9

* ----------------------------------------------------------------------------
* One pump with up on and one with dn on, at each code
* ----------------------------------------------------------------------------

.subckt pair ctl vdd vss b0 b1 b2 b3
vmu    ctl    cu     0
vmd    ctl    cd     0
iba    vdd    iba    100u
ibb    vdd    ibb    100u
xup    vdd vss vss vdd b0 b1 b2 b3 vss vss vss iba cu cu vss vdd vss cp
xdn    vss vdd vdd vss b0 b1 b2 b3 vss vss vss ibb cd cd vss vdd vss cp
.ends pair

x0     vsw    vdd    vss    vss vss vss vss pair
x6     vsw    vdd    vss    vss vdd vdd vss pair
x15    vsw    vdd    vss    vdd vdd vdd vdd pair

.control
set num_threads=1
dc vctl 0.2 1.6 0.01
let iu0 = -i(v.x0.vmu)
let id0 = i(v.x0.vmd)
let iu6 = -i(v.x6.vmu)
let id6 = i(v.x6.vmd)
let iu15 = -i(v.x15.vmu)
let id15 = i(v.x15.vmd)
wrdata cp_currents.dat iu0 id0 iu6 id6 iu15 id15
let mm0 = (iu0-id0)/(0.5*(iu0+id0))
let mm6 = (iu6-id6)/(0.5*(iu6+id6))
let mm15 = (iu15-id15)/(0.5*(iu15+id15))
foreach c 0 6 15
  meas dc iu_$c find iu$c at=0.85
  meas dc id_$c find id$c at=0.85
  meas dc mmax_$c max mm$c from=0.395 to=1.305
  meas dc mmin_$c min mm$c from=0.395 to=1.305
  meas dc iumin_$c min iu$c from=0.395 to=1.305
  meas dc iumax_$c max iu$c from=0.395 to=1.305
  meas dc idmin_$c min id$c from=0.395 to=1.305
  meas dc idmax_$c max id$c from=0.395 to=1.305
end
.endc
.end
