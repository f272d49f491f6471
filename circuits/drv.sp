* ----------------------------------------------------------------------------
* drv.sp    CML pre-amplifier and output driver
* ----------------------------------------------------------------------------

.subckt drv tp tn outp outn ibias pd vdd vss

* ----------------------------------------------------------------------------
* bias mirror
* ----------------------------------------------------------------------------
xmb   ibias ibias vss   vss  sky130_fd_pr__nfet_01v8      w=10   l=0.3   nf=2    ad=2.9    as=2.9    pd=21.16  ps=21.16
xmpd  ibias pd    vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  nf=1    ad=0.29   as=0.29   pd=2.58   ps=2.58
xmtp  tailp ibias vss   vss  sky130_fd_pr__nfet_01v8      w=150  l=0.3   nf=30   ad=43.5   as=43.5   pd=317.4  ps=317.4   $ 15x mirror
xmto  tailo ibias vss   vss  sky130_fd_pr__nfet_01v8      w=750  l=0.3   nf=150  ad=217.5  as=217.5  pd=1587   ps=1587    $ 75x mirror

* ----------------------------------------------------------------------------
* input coupling and gate bias
* ----------------------------------------------------------------------------
* The input is AC-coupled and the pre-amplifier gates sit at 0.75 vdd. At the
* tank common mode of 0.9 V the pre-amplifier tail would drop into triode.
xmsw  vtop  pd    vdd   vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15  nf=1    ad=1.16   as=1.16   pd=8.58   ps=8.58
xrd1  vtop  vcmb  vss   sky130_fd_pr__res_high_po  w=0.35  l=10.3
xrd2  vcmb  vdiv1 vss   sky130_fd_pr__res_high_po  w=0.35  l=10.3
xrd3  vdiv1 vdiv2 vss   sky130_fd_pr__res_high_po  w=0.35  l=10.3
xrd4  vdiv2 vss   vss   sky130_fd_pr__res_high_po  w=0.35  l=10.3
xcdec vcmb  vss         sky130_fd_pr__cap_mim_m3_1 w=16    l=16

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
cwoutp  outp  vss  20f  $ wire estimate
cwoutn  outn  vss  20f  $ wire estimate

.ends drv
