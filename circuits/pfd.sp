* ----------------------------------------------------------------------------
* pfd.sp          TSPC phase-frequency detector with lock window
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb ld ldclr pd vdd vss

* ----------------------------------------------------------------------------
* up flip-flop
* ----------------------------------------------------------------------------

xm1    xu1     rst     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2    xu2     pd      xu1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3    xu      ref     xu2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4    xu      rst     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm5    xu      pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6    yu      xu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm7    yu      ref     yu1     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm8    yu1     xu      vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* down flip-flop
* ----------------------------------------------------------------------------

xm9    xd1     rst     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10   xd2     pd      xd1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11   xd      fb      xd2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12   xd      rst     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm13   xd      pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14   yd      xd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm15   yd      fb      yd1     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm16   yd1     xd      vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* outputs
* ----------------------------------------------------------------------------

xm17   tu1     yu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm18   tu1     yu      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm19   tu2     tu1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm20   tu2     tu1     vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm21   up      tu2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm22   up      tu2     vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm23   tu3     vdd     tu1     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58   $ stands in for one inverter delay
xm24   tu3     vss     tu1     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm25   upb     tu3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm26   upb     tu3     vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm27   td1     yd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm28   td1     yd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm29   td2     td1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm30   td2     td1     vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm31   dn      td2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm32   dn      td2     vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm33   td3     vdd     td1     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58   $ stands in for one inverter delay
xm34   td3     vss     td1     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm35   dnb     td3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm36   dnb     td3     vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* reset path
* ----------------------------------------------------------------------------

xm37   rm      yu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm38   rst     yd      rm      vdd  sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm39   rst     yu      vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm40   rst     yd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
crst   rst     vss  2f   $ wire estimate

* ----------------------------------------------------------------------------
* lock window
* ----------------------------------------------------------------------------

* w0 is high while exactly one side is active. Taking it from the flip-flop
* nodes rather than the outputs keeps the reset edges from leaving a glitch.
xm41   wn      yu      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm42   wn      td1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm43   w0      yd      wn      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm44   w0      tu1     wn      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm45   wp1     yu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 nf=1 ad=0.7250 as=0.7250 pd=5.58 ps=5.58
xm46   w0      td1     wp1     vdd  sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 nf=1 ad=0.7250 as=0.7250 pd=5.58 ps=5.58
xm47   wp2     yd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 nf=1 ad=0.7250 as=0.7250 pd=5.58 ps=5.58
xm48   w0      tu1     wp2     vdd  sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 nf=1 ad=0.7250 as=0.7250 pd=5.58 ps=5.58
xm49   wd1     w0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm50   wd1     w0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm51   wd2     wd1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm52   wd2     wd1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* ldclr edge pulses
* ----------------------------------------------------------------------------

xm53   lcb     ldclr   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm54   lcb     ldclr   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm55   lc      lcb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm56   lc      lcb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm57   lcd1    lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm58   lcd1    lc      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm59   lcd2    lcd1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm60   lcd2    lcd1    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm61   lcd3    lcd2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm62   lcd3    lcd2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm63   clra    lcb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm64   clra    lcd2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm65   clra    lcb     ca      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm66   ca      lcd2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm67   clrb    lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm68   clrb    lcd3    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm69   clrb    lc      cb      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm70   cb      lcd3    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* sticky latches
* ----------------------------------------------------------------------------

* Set wins over clear, so a dirty cycle at an ldclr edge is never lost.
xm71   ap      w0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm72   ap      wd2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm73   ap      lcb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm74   qab     qa      ap      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm75   qab     clra    ap      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm76   qab     w0      an1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm77   an1     wd2     an2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm78   an2     lcb     vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm79   qab     qa      an3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm80   an3     clra    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm81   qa      qab     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm82   qa      qab     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm83   bp      w0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm84   bp      wd2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm85   bp      lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm86   qbb     qb      bp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm87   qbb     clrb    bp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm88   qbb     w0      bn1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm89   bn1     wd2     bn2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm90   bn2     lc      vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm91   qbb     qb      bn3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm92   bn3     clrb    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm93   qb      qbb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm94   qb      qbb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* ld select
* ----------------------------------------------------------------------------

xm95   sp      lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm96   sp      qab     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm97   ld      lcb     sp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm98   ld      qbb     sp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm99   ld      lc      sn1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm100  sn1     qab     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm101  ld      lcb     sn2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm102  sn2     qbb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pfd
