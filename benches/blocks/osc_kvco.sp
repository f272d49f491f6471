oscillator gain over vctrl at three bank codes

* ----------------------------------------------------------------------------
* osc_kvco.sp    Oscillator gain linearity over vctrl
* ----------------------------------------------------------------------------

.include hdr.spice
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/bank.sp
.include circuits/osc.sp
.include circuits/bias.sp

.param code=8 vc=0.85

* supplies
vsup   vdd    0      {vdd}
vctl   vctrl  0      {vc}
* bias cell, its other outputs into diodes like their blocks' inputs
xbias  ibias  ibc    ibd    ibo    pd     vdd    0      bias
xdc    ibc    ibc    0      0      sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdd    ibd    ibd    0      0      sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdo    ibo    ibo    0      0      sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
vpd    pd     0      0

* oscillator with estimated divider and driver loads
xosc   tp tn vctrl b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+      ibias pd vdd 0 osc
cl1    tp     0      20f
cl2    tn     0      20f

* thermometer code
vb0    b0     0      {code > 0  ? vdd : 0}
vb1    b1     0      {code > 1  ? vdd : 0}
vb2    b2     0      {code > 2  ? vdd : 0}
vb3    b3     0      {code > 3  ? vdd : 0}
vb4    b4     0      {code > 4  ? vdd : 0}
vb5    b5     0      {code > 5  ? vdd : 0}
vb6    b6     0      {code > 6  ? vdd : 0}
vb7    b7     0      {code > 7  ? vdd : 0}
vb8    b8     0      {code > 8  ? vdd : 0}
vb9    b9     0      {code > 9  ? vdd : 0}
vb10   b10    0      {code > 10 ? vdd : 0}
vb11   b11    0      {code > 11 ? vdd : 0}
vb12   b12    0      {code > 12 ? vdd : 0}
vb13   b13    0      {code > 13 ? vdd : 0}
vb14   b14    0      {code > 14 ? vdd : 0}
vb15   b15    0      {code > 15 ? vdd : 0}

* start-up kick, released after the operating point
.ic v(tp)=0.95 v(tn)=0.85

.option method=trap
.control
set num_threads=1
foreach code 0 8 16
  foreach vc 0.4 0.49 0.58 0.67 0.76 0.85 0.94 1.03 1.12 1.21 1.3
    alterparam code=$code
    alterparam vc=$vc
    reset
    tran 4p 16n 0 4p
    let vd = v(tp) - v(tn)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 rise=1 from=9n
    meas tran t2 when vd=0 rise=21 from=9n
    meas tran isup avg i(vsup) from=9n to=16n
    meas tran swing max vd from=9n to=16n
    if t2 > t1 and t1 > 0
      let freq_ghz = 20/(t2 - t1)/1e9
    else
      let freq_ghz = -1
    end
    let idd_ma = -isup*1e3
    echo "code $code vctrl $vc freq_ghz = $&freq_ghz"
  end
end
.endc
.end
