* ----------------------------------------------------------------------------
* bias.sp    Constant-gm current reference with start-up
* ----------------------------------------------------------------------------

.subckt bias ib_vco ib_cp ib_div ib_drv pd vdd vss

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

xmpdp  pdb     pd      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmpdn  pdb     pd      vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcp   vpb     pdb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcn   vnb     pd      vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcs   start   pd      vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Constant-gm core, 25 uA
* ----------------------------------------------------------------------------

xm1    vnb     vnb     vss    vss  sky130_fd_pr__nfet_01v8  w=8     l=2     nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58
xm2    vpb     vnb     ns2    vss  sky130_fd_pr__nfet_01v8  w=8     l=2     nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  m=4
xrs    ns2     vss     vss        sky130_fd_pr__res_high_po w=1.41 l=14.5   $ sets gm of xm1 to 1/rs
xm3    vpb     vpb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=16    l=1     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58
xm4    vnb     vpb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=16    l=1     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* start is high only while the core carries no current
xms1   start   pd      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=8     nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42     $ weak pull-up
xms2   start   vnb     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xms3   vpb     start   vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Output cascode bias
* ----------------------------------------------------------------------------

xmgn   vpc     vnb     vss    vss  sky130_fd_pr__nfet_01v8  w=8     l=2     nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmgd   vpc     vpc     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.5   nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Outputs, 100 uA each
* ----------------------------------------------------------------------------

xmvcos svco    vpb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=16    l=1     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4
xmvcoc ib_vco  vpc     svco   vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4
xmcps  scp     vpb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=16    l=1     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4
xmcpc  ib_cp   vpc     scp    vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4
xmdivs sdiv    vpb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=16    l=1     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4
xmdivc ib_div  vpc     sdiv   vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4
xmdrvs sdrv    vpb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=16    l=1     nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4
xmdrvc ib_drv  vpc     sdrv   vdd  sky130_fd_pr__pfet_01v8  w=16    l=0.5   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  m=4

.ends bias
