drv input loading of the tank

* ----------------------------------------------------------------------------
* drv_input.sp    driver input capacitance and loss
* ----------------------------------------------------------------------------

.include hdr.spice
.include ../../circuits/bias.sp
.include ../../circuits/drv.sp

.param fin=4g vcm=0.9 vamp=0.6

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vdd  vdd 0  {vdd}
vpd  pd  0  0
xbias ibv ibc ibd ib bpd vdd 0 bias
vbpd  bpd   0  0
xdv   ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdc   ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xdd   ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5

* ----------------------------------------------------------------------------
* tank nodes driven directly
* ----------------------------------------------------------------------------
* The tank is an ideal source here so that the current into tp is exactly the
* driver's own input current.
vtp  tp  0  dc {vcm} ac 0.5   sin({vcm} {vamp} {fin} 0 0 0)
vtn  tn  0  dc {vcm} ac -0.5  sin({vcm} {vamp} {fin} 0 0 180)

xdrv tp tn outp outn ib pd vdd 0 drv

rterm outp outn 100
cldp  outp 0    300f
cldn  outn 0    300f

.option method=trap

.control
set num_threads=1

* small signal at the common mode
ac lin 1 4g 4g
let yin = -i(vtp) / 0.5
let cin_ss_ff = imag(yin) / (2 * pi * 4e9) * 1e15
let rin_ss_kohm = 1 / real(yin) / 1e3
echo "cin_small_ff = $&cin_ss_ff"
echo "rin_small_kohm = $&rin_ss_kohm"

* large signal, fundamental of the input current over 8 cycles
tran 1p 4n 0 1p
let omega = 2 * pi * 4e9
let iq = -i(vtp) * cos(omega * time)
let ip = -i(vtp) * sin(omega * time)
let qsum = 1
let psum = 1
meas tran qsum integ iq from=2n to=4n
meas tran psum integ ip from=2n to=4n
if qsum = 1
  echo "drv input bench: measure failed"
  quit 1
end
let cin_large_ff = 2 * qsum / 2e-9 / (0.6 * omega) * 1e15
let rin_large_kohm = 0.6 / (2 * psum / 2e-9) / 1e3
echo "cin_large_ff = $&cin_large_ff"
echo "rin_large_kohm = $&rin_large_kohm"
.endc

.end
