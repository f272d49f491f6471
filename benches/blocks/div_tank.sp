tank swing per side at the ends of the range, with the IP's loads

* ----------------------------------------------------------------------------
* div_tank.sp    tank swing and frequency at codes 0 and 16
* ----------------------------------------------------------------------------

.include hdr.spice
.include ../../circuits/coil.sp
.include ../../circuits/vco.sp
.include ../../circuits/bank.sp
.include ../../circuits/osc.sp
.include ../../circuits/bias.sp
.include ../../circuits/div2_cml.sp
.include ../../circuits/div2_tspc.sp
.include ../../circuits/drv.sp

.param code=16 vc=0.4

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vsup  vdd    0  {vdd}
vctl  vctrl  0  {vc}
vpd   pd     0  0
xbias ibv ibc ibd ibo pd vdd 0 bias
xpump ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5

* ----------------------------------------------------------------------------
* oscillator and its loads
* ----------------------------------------------------------------------------
xosc  tp tn vctrl b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+     ibv pd vdd 0 osc
xdiv  tp tn div ibd pd vdd 0 div2_cml
xtspc div 0 q qb vdd 0 div2_tspc
xdrv  tp tn op on ibo pd vdd 0 drv
rterm op on 100
cop   op 0 300f
con   on 0 300f

* code lines through 500 ohm, like a buffer's output
rb0   b0   bl0   500
rb1   b1   bl1   500
rb2   b2   bl2   500
rb3   b3   bl3   500
rb4   b4   bl4   500
rb5   b5   bl5   500
rb6   b6   bl6   500
rb7   b7   bl7   500
rb8   b8   bl8   500
rb9   b9   bl9   500
rb10  b10  bl10  500
rb11  b11  bl11  500
rb12  b12  bl12  500
rb13  b13  bl13  500
rb14  b14  bl14  500
rb15  b15  bl15  500
vbl0  bl0  0  {code > 0  ? vdd : 0}
vbl1  bl1  0  {code > 1  ? vdd : 0}
vbl2  bl2  0  {code > 2  ? vdd : 0}
vbl3  bl3  0  {code > 3  ? vdd : 0}
vbl4  bl4  0  {code > 4  ? vdd : 0}
vbl5  bl5  0  {code > 5  ? vdd : 0}
vbl6  bl6  0  {code > 6  ? vdd : 0}
vbl7  bl7  0  {code > 7  ? vdd : 0}
vbl8  bl8  0  {code > 8  ? vdd : 0}
vbl9  bl9  0  {code > 9  ? vdd : 0}
vbl10 bl10 0  {code > 10 ? vdd : 0}
vbl11 bl11 0  {code > 11 ? vdd : 0}
vbl12 bl12 0  {code > 12 ? vdd : 0}
vbl13 bl13 0  {code > 13 ? vdd : 0}
vbl14 bl14 0  {code > 14 ? vdd : 0}
vbl15 bl15 0  {code > 15 ? vdd : 0}

.ic v(tp)=0.95 v(tn)=0.85
.option method=trap

.control
set num_threads=1
foreach point 16_0.4 0_1.3
  if $point eq 16_0.4
    alterparam code=16
    alterparam vc=0.4
  else
    alterparam code=0
    alterparam vc=1.3
  end
  reset
  tran 4p 30n 0 4p
  let vd = v(tp) - v(tn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 from=20n
  meas tran t2 when vd=0 rise=21 from=20n
  meas tran tpmax max v(tp) from=24n to=30n
  meas tran tpmin min v(tp) from=24n to=30n
  meas tran tnmax max v(tn) from=24n to=30n
  meas tran tnmin min v(tn) from=24n to=30n
  meas tran tpavg avg v(tp) from=24n to=30n
  if t1 > 0 and t2 > t1
    let freq_ghz = 20/(t2 - t1)/1e9
  else
    let freq_ghz = -1
  end
  let side_mv = 500*min(tpmax - tpmin, tnmax - tnmin)
  let cm_v = tpavg
  echo "point $point freq_ghz = $&freq_ghz"
  echo "point $point side_mv = $&side_mv cm_v = $&cm_v"
end
.endc
.end
