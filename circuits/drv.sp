* ----------------------------------------------------------------------------
* drv.sp    CML pre-amplifier and output driver
* ----------------------------------------------------------------------------

.subckt drv tp tn outp outn ibias pd vdd vss

* ----------------------------------------------------------------------------
* power-down
* ----------------------------------------------------------------------------
* The diode's source switch opens in power-down, so a bias cell that is
* still on sees an open pin instead of a load.
xmpi  pdb   pd    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15  nf=1    ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmni  pdb   pd    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  nf=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmb   ibias ibias dsw   vss  sky130_fd_pr__nfet_01v8      w=10   l=0.3   nf=2    ad=1.45   as=2.9    pd=11.16  ps=22.32
xmsw  dsw   pdb   vss   vss  sky130_fd_pr__nfet_01v8      w=10   l=0.15  nf=2    ad=1.45   as=2.9    pd=11.16  ps=22.32   $ 5 mV at 100 uA
xmgl  vbo   pdb   ibias vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmob  vbo   pd    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  nf=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmoff vbn   pd    vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* divider: 0.75 and 0.5 vdd
* ----------------------------------------------------------------------------
xmbsw vtop  pd    vdd   vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15  nf=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xrd1  vtop  vcmb  vss   sky130_fd_pr__res_high_po  w=0.35  l=10.3
xrd2  vcmb  vdiv1 vss   sky130_fd_pr__res_high_po  w=0.35  l=10.3
xrd3  vdiv1 vdiv2 vss   sky130_fd_pr__res_high_po  w=0.35  l=10.3
xrd4  vdiv2 vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=10.3
xcdec vcmb  vss         sky130_fd_pr__cap_mim_m3_1 w=16    l=16
xcdv1 vdiv1 vss         sky130_fd_pr__cap_mim_m3_1 w=10    l=10

* ----------------------------------------------------------------------------
* tail reference, 0.5 vdd over a res_high_po
* ----------------------------------------------------------------------------
* The amplifier holds the reference resistor at 0.5 vdd, so the tails carry a
* current that follows vdd over the resistor and not the bias cell's spread.
* The bias cell only feeds the amplifier. xmrc drops the reference device's
* drain to about 0.45 V, near the tails' own drains, so the mirror ratio holds.
xrr1  vdd   xr1   vss   sky130_fd_pr__res_high_po  w=1.41  l=18.7     $ 9 kohm in two
xrr2  xr1   xr    vss   sky130_fd_pr__res_high_po  w=1.41  l=18.7
xmrc  xr    vcmb  xs    vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=1    ad=0.58   as=0.58   pd=4.58   ps=4.58
xmref xs    vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=10   l=0.3   nf=2    ad=1.45   as=2.9    pd=11.16  ps=22.32   $ 100 uA at tt

xmat  atail vbo   vss   vss  sky130_fd_pr__nfet_01v8      w=15   l=0.3   nf=3    ad=2.9    as=2.9    pd=21.16  ps=21.16   $ 150 uA, wake in 30 ns at ss, -20 C
xma1  ad    xr    atail vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5   nf=4    ad=2.32   as=2.32   pd=18.32  ps=18.32
xma2  vbn   vdiv1 atail vss  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5   nf=4    ad=2.32   as=2.32   pd=18.32  ps=18.32
xma3  ad    ad    vdd   vdd  sky130_fd_pr__pfet_01v8      w=16   l=0.5   nf=4    ad=2.32   as=2.32   pd=18.32  ps=18.32
xma4  vbn   ad    vdd   vdd  sky130_fd_pr__pfet_01v8      w=16   l=0.5   nf=4    ad=2.32   as=2.32   pd=18.32  ps=18.32

xmtp  tailp vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=150  l=0.3   nf=30   ad=43.5   as=43.5   pd=317.4  ps=317.4   $ 15x the reference
xmto  tailo vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=750  l=0.3   nf=150  ad=217.5  as=217.5  pd=1587   ps=1587    $ 75x the reference

* ----------------------------------------------------------------------------
* input coupling and gate bias
* ----------------------------------------------------------------------------
* The input is AC-coupled and the pre-amplifier gates sit at 0.75 vdd. At the
* tank common mode of 0.9 V the pre-amplifier tail would drop into triode.
xccp  tp    gp          sky130_fd_pr__cap_mim_m3_1 w=7     l=7
xccn  tn    gn          sky130_fd_pr__cap_mim_m3_1 w=7     l=7
xrbp  vcmb  gp    vss   sky130_fd_pr__res_high_po  w=0.35  l=20.6     $ 70 MHz high-pass with the coupling cap
xrbn  vcmb  gn    vss   sky130_fd_pr__res_high_po  w=0.35  l=20.6

* ----------------------------------------------------------------------------
* pre-amplifier
* ----------------------------------------------------------------------------
xm1   pren  gp    tailp vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15  nf=4    ad=2.32   as=2.32   pd=18.32  ps=18.32
xm2   prep  gn    tailp vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.15  nf=4    ad=2.32   as=2.32   pd=18.32  ps=18.32
xr1   vdd   pren  vss   sky130_fd_pr__res_high_po  w=5.73  l=8        $ about 530 ohm
xr2   vdd   prep  vss   sky130_fd_pr__res_high_po  w=5.73  l=8

* ----------------------------------------------------------------------------
* output stage
* ----------------------------------------------------------------------------
xm3   outn  prep  tailo vss  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.15  nf=8    ad=11.6   as=11.6   pd=84.64  ps=84.64
xm4   outp  pren  tailo vss  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.15  nf=8    ad=11.6   as=11.6   pd=84.64  ps=84.64

* two 280 ohm in parallel per side
xr3   vdd   outn  vss   sky130_fd_pr__res_high_po  w=5.73  l=3.65
xr4   vdd   outn  vss   sky130_fd_pr__res_high_po  w=5.73  l=3.65
xr5   vdd   outp  vss   sky130_fd_pr__res_high_po  w=5.73  l=3.65
xr6   vdd   outp  vss   sky130_fd_pr__res_high_po  w=5.73  l=3.65

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cwtp    tp    vss  5f   $ wire estimate
cwtn    tn    vss  5f   $ wire estimate
cwpren  pren  vss  5f   $ wire estimate
cwprep  prep  vss  5f   $ wire estimate
cwtailp tailp vss  5f   $ wire estimate
cwtailo tailo vss  5f   $ wire estimate
cwxr    xr    vss  2f   $ wire estimate
cwxs    xs    vss  2f   $ wire estimate
cwoutp  outp  vss  20f  $ wire estimate
cwoutn  outn  vss  20f  $ wire estimate

.ends drv
