cp current at every code with vctrl at 0.85 V, and in power-down

.include hdr.spice
.include ../../circuits/cp.sp

* ----------------------------------------------------------------------------
* Supplies, codes and loads
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vss    vss    0      0
vb0    b0     0      0
vb1    b1     0      0
vb2    b2     0      0
vb3    b3     0      0
vctl   vsw    0      0.85
vmu    vsw    cu     0
vmd    vsw    cd     0
iba    vdd    iba    100u
ibb    vdd    ibb    100u
xup    vdd vss vss vdd b0 b1 b2 b3 vss vss vss iba cu cu vss vdd vss cp
xdn    vss vdd vdd vss b0 b1 b2 b3 vss vss vss ibb cd cd vss vdd vss cp

* a third pump in power-down on its own supply, bias source left on
vddpd  vddpd  0      {vdd}
ibc    vddpd  ibc    100u
xoff   vss vddpd vss vddpd vddpd vddpd vddpd vddpd vss vss vss ibc vsw vsw vddpd vddpd vss cp

.control
set num_threads=1
op
let ipd = -i(vddpd)*1e9 - 100e3
echo "idd_pd_na = $&ipd"

* loop state is kept in shell variables because every op opens a new plot
let hiv = v(vdd)
set hi = "$&hiv"
set code = 0
set last = 0
set stepmin = 1
set stepmax = 0
repeat 16
  let v0 = ($code - 2*floor($code/2))*$hi
  let v1 = (floor($code/2) - 2*floor($code/4))*$hi
  let v2 = (floor($code/4) - 2*floor($code/8))*$hi
  let v3 = floor($code/8)*$hi
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  op
  let iu = -i(vmu)*1e6
  let id = i(vmd)*1e6
  echo "code_$code up_ua = $&iu dn_ua = $&id"
  if $code > 0
    let step = (iu - $last)/$last
    if step < $stepmin
      set stepmin = "$&step"
    end
    if step > $stepmax
      set stepmax = "$&step"
    end
  end
  set last = "$&iu"
  let next = $code + 1
  set code = "$&next"
end
let stepmin_pct = $stepmin*100
let stepmax_pct = $stepmax*100
echo "step_min_pct = $&stepmin_pct"
echo "step_max_pct = $&stepmax_pct"
.endc
.end
