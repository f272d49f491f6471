* ----------------------------------------------------------------------------
* cp.sp    Cascoded charge pump with current DAC and precharge
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 pre presel0 presel1 ibias vctrl vz
+ pd vdd vss

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------

* power-down, pump enable and precharge enable
xmpdp  pdb     pd      vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpdn  pdb     pd      vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmenp1 enx     pd      vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmenp2 en      pre     enx    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmenn1 en      pd      vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmenn2 en      pre     vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmebp  enb     en      vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmebn  enb     en      vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmprp  preb    pre     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmprn  preb    pre     vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpep1 pex     pd      vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmpep2 preen   preb    pex    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmpen1 preen   pd      vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpen2 preen   preb    vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmpbp  preenb  preen   vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmpbn  preenb  preen   vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58

* code and level select inverters
xmi0p  icpb0   icp0    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmi0n  icpb0   icp0    vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmi1p  icpb1   icp1    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmi1n  icpb1   icp1    vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmi2p  icpb2   icp2    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmi2n  icpb2   icp2    vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmi3p  icpb3   icp3    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmi3n  icpb3   icp3    vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xms0p  pselb0  presel0 vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xms0n  pselb0  presel0 vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xms1p  pselb1  presel1 vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xms1n  pselb1  presel1 vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Bias input and power-down clamps
* ----------------------------------------------------------------------------

* In power-down ibias is clamped to vss, so a bias block that is still on
* sinks its 100 uA here instead of into the mirrors.
xmbd   ibias   ibias   vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   m=5   $ 20 uA a unit
xmbpd  ibias   pd      vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmvbpd vbp     pdb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmvnpd vbn     pd      vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------

* vref is 0.484 of vdd and rref is built like the filter resistor, so Icp*R
* follows vdd and ignores the res_high_po corner.
xrd1   vdd    vref   vss         sky130_fd_pr__res_high_po w=0.69 l=41.33
xrd2   vref   vdiv   vss         sky130_fd_pr__res_high_po w=0.69 l=38.67
xmdiv  vdiv    pdb     vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xcref  vref   vss                sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* rref, eight 3 kohm segments
xrr1   xref   xr1    vss         sky130_fd_pr__res_high_po w=1.41 l=11.8
xrr2   xr1    xr2    vss         sky130_fd_pr__res_high_po w=1.41 l=11.8
xrr3   xr2    xr3    vss         sky130_fd_pr__res_high_po w=1.41 l=11.8
xrr4   xr3    xr4    vss         sky130_fd_pr__res_high_po w=1.41 l=11.8
xrr5   xr4    xr5    vss         sky130_fd_pr__res_high_po w=1.41 l=11.8
xrr6   xr5    xr6    vss         sky130_fd_pr__res_high_po w=1.41 l=11.8
xrr7   xr6    xr7    vss         sky130_fd_pr__res_high_po w=1.41 l=11.8
xrr8   xr7    vss    vss         sky130_fd_pr__res_high_po w=1.41 l=11.8

* regulation amplifier, output vbp
xmat   atail   ibias   vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xma1   ad1     xref    atail  vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xma2   vbp     vref    atail  vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xma3   ad1     ad1     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xma4   vbp     ad1     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xcvbp  vbp    vdd                sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2   $ dominant pole of the regulation loop

* reference branch, two units
xmrs   rs      vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=2
xmrc   xref    vbpc    rs     vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.25  nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=2

* ----------------------------------------------------------------------------
* Cascode and sink bias
* ----------------------------------------------------------------------------

* vbpc from a narrow diode on the ibias mirror
xmgs1  vbpc    ibias   vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmgd1  vbpc    vbpc    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.25  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* vbnc from a narrow diode on one pump unit
xmgs2  vbnc    vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmgd2  vbnc    vbnc    vss    vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.25  nf=1 ad=0.174  as=0.174  pd=1.78   ps=1.78

* copy of the reference into the sink mirror
xmds   ds      vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=2
xmdc   vbn     vbpc    ds     vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.25  nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=2
xmnc   vbn     vbnc    ns     vss  sky130_fd_pr__nfet_01v8     w=6     l=0.25  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2
xmns   ns      vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2

* pre and pd rail the cascode lines of the output branches but leave the
* reference running, so the pump restarts without a current surge.
xmepn  vbpce   en      vbpc   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmepp  vbpce   enb     vbpc   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmepu  vbpce   en      vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmenn  vbnce   en      vbnc   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmenp  vbnce   enb     vbnc   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmend  vbnce   enb     vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* code bits
xmg0a  gp0     icp0    vbpce  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg0b  gp0     icpb0   vbpce  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg0c  gp0     icp0    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg0d  gn0     icp0    vbnce  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg0e  gn0     icpb0   vbnce  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg0f  gn0     icpb0   vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg1a  gp1     icp1    vbpce  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg1b  gp1     icpb1   vbpce  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg1c  gp1     icp1    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg1d  gn1     icp1    vbnce  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg1e  gn1     icpb1   vbnce  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg1f  gn1     icpb1   vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg2a  gp2     icp2    vbpce  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg2b  gp2     icpb2   vbpce  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg2c  gp2     icp2    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg2d  gn2     icp2    vbnce  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg2e  gn2     icpb2   vbnce  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg2f  gn2     icpb2   vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg3a  gp3     icp3    vbpce  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg3b  gp3     icpb3   vbpce  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg3c  gp3     icp3    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg3d  gn3     icp3    vbnce  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg3e  gn3     icpb3   vbnce  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmg3f  gn3     icpb3   vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Source branches, base of nine units and binary bits
* ----------------------------------------------------------------------------

xmus   usb     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=9
xmuc   nup     vbpce   usb    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.25  nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=9
xmus0  us0     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmuc0  nup     gp0     us0    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.25  nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmus1  us1     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=2
xmuc1  nup     gp1     us1    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.25  nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=2
xmus2  us2     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4
xmuc2  nup     gp2     us2    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.25  nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4
xmus3  us3     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=8
xmuc3  nup     gp3     us3    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.25  nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=8

* ----------------------------------------------------------------------------
* Sink branches
* ----------------------------------------------------------------------------

xmds0  dsb     vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=9
xmdc0  ndn     vbnce   dsb    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.25  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=9
xmds0x ds0     vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
xmdc0x ndn     gn0     ds0    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.25  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58
xmds1x ds1     vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2
xmdc1x ndn     gn1     ds1    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.25  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2
xmds2x ds2     vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=4
xmdc2x ndn     gn2     ds2    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.25  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=4
xmds3x ds3     vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=8
xmdc3x ndn     gn3     ds3    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.25  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=8

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------

* Each switch gate has a two-stage driver. The small first stages are
* ratioed so that a switch pair makes before it breaks (the vctrl switch
* turns on before its dump switch turns off, and off after it turns on).
* The second stages were sized by trial. At ff the gain near zero phase was
* 1.34 with them 1.5 times wider, 1.11 at the earlier size and 1.07 at this
* one, because a faster gate edge couples more charge into vctrl.
* The pull-down that turns the vctrl PMOS switch on is wider than the rest.
* That switch has its source near vctrl and its body on vdd, so it conducts
* only late in the fall of its gate. At 2.1 um, with up and dn pulses made
* nearly equal, the charge zero lay up to 37 ps late (ss), and 3.2 um moves
* it back by 10 to 16 ps.
xmgu1p su1x    upb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmgu1n su1x    upb     vss    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58
xmgu2p su2x    up      vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmgu2n su2x    up      vss    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58
xmgd1p sd1x    dn      vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.8   l=0.15  nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18
xmgd1n sd1x    dn      vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmgd2p sd2x    dnb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.8   l=0.15  nf=1 ad=0.232  as=0.232  pd=2.18   ps=2.18
xmgd2n sd2x    dnb     vss    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmhu1p su1     su1x    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4.2    l=0.15  nf=1 ad=1.218  as=1.218  pd=8.98   ps=8.98
xmhu1n su1     su1x    vss    vss  sky130_fd_pr__nfet_01v8     w=3.2    l=0.15  nf=1 ad=0.928  as=0.928  pd=6.98   ps=6.98   $ earlier vctrl switch turn-on
xmhu2p su2     su2x    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4.2    l=0.15  nf=1 ad=1.218  as=1.218  pd=8.98   ps=8.98
xmhu2n su2     su2x    vss    vss  sky130_fd_pr__nfet_01v8     w=2.1    l=0.15  nf=1 ad=0.609  as=0.609  pd=4.78   ps=4.78
xmhd1p sd1     sd1x    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2.1    l=0.15  nf=1 ad=0.609  as=0.609  pd=4.78   ps=4.78
xmhd1n sd1     sd1x    vss    vss  sky130_fd_pr__nfet_01v8     w=1.05   l=0.15  nf=1 ad=0.3045 as=0.3045 pd=2.68   ps=2.68
xmhd2p sd2     sd2x    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2.1    l=0.15  nf=1 ad=0.609  as=0.609  pd=4.78   ps=4.78
xmhd2n sd2     sd2x    vss    vss  sky130_fd_pr__nfet_01v8     w=1.05   l=0.15  nf=1 ad=0.3045 as=0.3045 pd=2.68   ps=2.68
cwsu1  su1    vss                2f   $ wire estimate
cwsu2  su2    vss                2f   $ wire estimate
cwsd1  sd1    vss                2f   $ wire estimate
cwsd2  sd2    vss                2f   $ wire estimate

* switch pairs
xmsu1  vctrl   su1     nup    vdd  sky130_fd_pr__pfet_01v8     w=20    l=0.15  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58
xmsu2  vdump   su2     nup    vdd  sky130_fd_pr__pfet_01v8     w=20    l=0.15  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58
xmsd1  vctrl   sd1     ndn    vss  sky130_fd_pr__nfet_01v8     w=5     l=0.15  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xmsd2  vdump   sd2     ndn    vss  sky130_fd_pr__nfet_01v8     w=5     l=0.15  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
cwup   nup    vss                5f   $ wire estimate
cwdn   ndn    vss                5f   $ wire estimate
cwct   vctrl  vss                20f   $ wire estimate

* ----------------------------------------------------------------------------
* Dump buffer, two-stage rail-to-rail unity-gain amplifier
* ----------------------------------------------------------------------------

* Each change-over of a switch pair moves its common node by vdump - vctrl
* and pushes that charge into vctrl, so the buffer holds vdump within
* 0.5 mV of vctrl from 0.4 to 1.3 V. The four plates carry a one-sided
* pulse, which the amplifier cannot follow within a reference cycle.

* input pairs, NMOS for the upper and PMOS for the lower part of the range
xmbn1  bf1     vdump   bnt    vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.5   nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmbn2  bf2     vctrl   bnt    vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.5   nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmbnt  bnt     vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58   $ one unit
xmbp1  bx1     vdump   bpt    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmbp2  bx2     vctrl   bpt    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmbpt  bpt     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58   $ one unit

* folded cascode, top sources and cascodes
xmbt1  bf1     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmbt2  bf2     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmbc1  bl      vbpc    bf1    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.25  nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmbc2  bo      vbpc    bf2    vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.25  nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58

* bottom mirror, wide-swing
xmbk1  bl      vbnc    bx1    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.25  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2
xmbk2  bo      vbnc    bx2    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.25  nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2
xmbm1  bx1     bl      vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2
xmbm2  bx2     bl      vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=2

* output stage, three units
xmbo   vdump   bo      vdd    vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.25  nf=1 ad=6.96   as=6.96   pd=48.58  ps=48.58
xmbs   vdump   vbn     vss    vss  sky130_fd_pr__nfet_01v8     w=6     l=0.5   nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  m=3

* Miller compensation, 1 kohm nulling resistor and 2 pF
xrbz   bo     bz     vss         sky130_fd_pr__res_high_po w=1.41 l=4
xcbc   bz     vdump              sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

xcdump vdump  vss                sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=4
cwdp   vdump  vss                10f   $ wire estimate

* ----------------------------------------------------------------------------
* Precharge ladder and level switches
* ----------------------------------------------------------------------------

* the ladder only draws current while precharge is on
xmlt   lt      preenb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=100   l=0.15  nf=1 ad=29     as=29     pd=200.58 ps=200.58
xrl5   lt     t4     vss         sky130_fd_pr__res_high_po w=5.73 l=5.74
xrl4   t4     t3     vss         sky130_fd_pr__res_high_po w=5.73 l=1.067
xrl3   t3     t2     vss         sky130_fd_pr__res_high_po w=5.73 l=1.067
xrl2   t2     t1     vss         sky130_fd_pr__res_high_po w=5.73 l=1.067
xrl1   t1     lb     vss         sky130_fd_pr__res_high_po w=5.73 l=4.9
xmlb   lb      preen   vss    vss  sky130_fd_pr__nfet_01v8     w=50    l=0.15  nf=1 ad=14.5   as=14.5   pd=100.58 ps=100.58

* level decoder
xmd0p1 selb0   preen   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd0p2 selb0   pselb1  vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd0p3 selb0   pselb0  vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd0n1 selb0   preen   d0x1   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd0n2 d0x1    pselb1  d0x2   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd0n3 d0x2    pselb0  vss    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd0ip sel0    selb0   vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmd0in sel0    selb0   vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd1p1 selb1   preen   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd1p2 selb1   pselb1  vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd1p3 selb1   presel0 vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd1n1 selb1   preen   d1x1   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd1n2 d1x1    pselb1  d1x2   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd1n3 d1x2    presel0 vss    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd1ip sel1    selb1   vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmd1in sel1    selb1   vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd2p1 selb2   preen   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd2p2 selb2   presel1 vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd2p3 selb2   pselb0  vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd2n1 selb2   preen   d2x1   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd2n2 d2x1    presel1 d2x2   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd2n3 d2x2    pselb0  vss    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd2ip sel2    selb2   vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmd2in sel2    selb2   vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd3p1 selb3   preen   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd3p2 selb3   presel1 vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd3p3 selb3   presel0 vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmd3n1 selb3   preen   d3x1   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd3n2 d3x1    presel1 d3x2   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd3n3 d3x2    presel0 vss    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
xmd3ip sel3    selb3   vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmd3in sel3    selb3   vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58

* The level switches' n-well follows the top tap while precharging. With the
* well on vdd, body effect left the switches nearly off at 0.9 to 1.1 V in
* the slow corner at -20 C.
xmwu   nwl     preen   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmwt   nwl     preenb  t4     nwl  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58

* level switches, wide on vz for C1 and narrow on vctrl
xmz0n  t1      sel0    vz     vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15  nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xmz0p  t1      selb0   vz     nwl  sky130_fd_pr__pfet_01v8     w=80    l=0.15  nf=1 ad=23.2   as=23.2   pd=160.58 ps=160.58
xmc0n  t1      sel0    vctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmc0p  t1      selb0   vctrl  nwl  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmz1n  t2      sel1    vz     vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15  nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xmz1p  t2      selb1   vz     nwl  sky130_fd_pr__pfet_01v8     w=80    l=0.15  nf=1 ad=23.2   as=23.2   pd=160.58 ps=160.58
xmc1n  t2      sel1    vctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmc1p  t2      selb1   vctrl  nwl  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmz2n  t3      sel2    vz     vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15  nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xmz2p  t3      selb2   vz     nwl  sky130_fd_pr__pfet_01v8     w=80    l=0.15  nf=1 ad=23.2   as=23.2   pd=160.58 ps=160.58
xmc2n  t3      sel2    vctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmc2p  t3      selb2   vctrl  nwl  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xmz3n  t4      sel3    vz     vss  sky130_fd_pr__nfet_01v8_lvt w=40    l=0.15  nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xmz3p  t4      selb3   vz     nwl  sky130_fd_pr__pfet_01v8     w=80    l=0.15  nf=1 ad=23.2   as=23.2   pd=160.58 ps=160.58
xmc3n  t4      sel3    vctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmc3p  t4      selb3   vctrl  nwl  sky130_fd_pr__pfet_01v8     w=4     l=0.15  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

.ends cp
