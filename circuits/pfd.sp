* ----------------------------------------------------------------------------
* pfd.sp          TSPC phase-frequency detector with lock window
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb ld ldclr pd vdd vss

* ----------------------------------------------------------------------------
* up flip-flop
* ----------------------------------------------------------------------------

* pd holds x low and blocks its precharge, so the flip-flop stays reset
* without the reset path.
xm1    xu1     rst     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2    xu2     pd      xu1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3    xu      ref     xu2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4    xu      rst     vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm5    xu      pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6    yu      xu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 nf=1 ad=0.7250 as=0.7250 pd=5.58 ps=5.58
xm7    yu      ref     yu1     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm8    yu1     xu      vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* down flip-flop
* ----------------------------------------------------------------------------

xm9    xd1     rst     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10   xd2     pd      xd1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11   xd      fb      xd2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12   xd      rst     vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm13   xd      pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14   yd      xd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 nf=1 ad=0.7250 as=0.7250 pd=5.58 ps=5.58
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
xm31   dn      td2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=7.00 l=0.15 nf=1 ad=2.0300 as=2.0300 pd=14.58 ps=14.58   $ dn side stronger: balances pump charge at zero error
xm32   dn      td2     vss     vss  sky130_fd_pr__nfet_01v8 w=3.50 l=0.15 nf=1 ad=1.0150 as=1.0150 pd=7.58 ps=7.58
xm33   td3     vdd     td1     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58   $ stands in for one inverter delay
xm34   td3     vss     td1     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm35   dnb     td3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=7.00 l=0.15 nf=1 ad=2.0300 as=2.0300 pd=14.58 ps=14.58
xm36   dnb     td3     vss     vss  sky130_fd_pr__nfet_01v8 w=3.50 l=0.15 nf=1 ad=1.0150 as=1.0150 pd=7.58 ps=7.58

* ----------------------------------------------------------------------------
* reset path
* ----------------------------------------------------------------------------

* The two inverters set the overlap pulse. The NOR delay depends on whether
* yu and yd fall together, which raises the gain near zero phase.
xm37   rm      yu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.50 l=0.15 nf=1 ad=1.0150 as=1.0150 pd=7.58 ps=7.58
xm38   r0      yd      rm      vdd  sky130_fd_pr__pfet_01v8 w=3.50 l=0.15 nf=1 ad=1.0150 as=1.0150 pd=7.58 ps=7.58
xm39   r0      yu      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm40   r0      yd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm41   r1      r0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm42   r1      r0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm43   rst     r1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm44   rst     r1      vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
crst   rst     vss  2f   $ wire estimate

* ----------------------------------------------------------------------------
* lock window
* ----------------------------------------------------------------------------

* w0 is high while exactly one side is active. Taking it from the flip-flop
* nodes rather than the outputs keeps the reset edges from leaving a glitch.
xm45   wn      yu      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm46   wn      td1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm47   w0      yd      wn      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm48   w0      tu1     wn      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm49   wp1     yu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm50   w0      td1     wp1     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm51   wp2     yd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm52   w0      tu1     wp2     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* threshold delay
xm53   wd1     w0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm54   wd1     w0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm55   wd2     wd1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm56   wd2     wd1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* ldclr edge pulses
* ----------------------------------------------------------------------------

* Long channels stretch each clear pulse to about three slow stages,
* because a pulse of about 40 ps did not flip the latch.
xm57   lcb     ldclr   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm58   lcb     ldclr   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm59   lc      lcb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm60   lc      lcb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm61   lcd1    lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm62   lcd1    lc      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm63   lcd2    lcd1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm64   lcd2    lcd1    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm65   lcd3    lcd2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm66   lcd3    lcd2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm67   clra    lcb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm68   clra    lcd2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm69   clra    lcb     ca      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm70   ca      lcd2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm71   clrb    lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm72   clrb    lcd3    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm73   clrb    lc      cb      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm74   cb      lcd3    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* sticky latches
* ----------------------------------------------------------------------------

* Set wins over clear, so a dirty cycle at an ldclr edge is never lost.
xm75   ap      w0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm76   ap      wd2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm77   ap      lcb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm78   qab     qa      ap      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm79   qab     clra    ap      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm80   qab     w0      an1     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm81   an1     wd2     an2     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm82   an2     lcb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm83   qab     qa      an3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm84   an3     clra    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm85   qa      qab     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm86   qa      qab     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm87   bp      w0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm88   bp      wd2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm89   bp      lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm90   qbb     qb      bp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm91   qbb     clrb    bp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm92   qbb     w0      bn1     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm93   bn1     wd2     bn2     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm94   bn2     lc      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm95   qbb     qb      bn3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm96   bn3     clrb    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm97   qb      qbb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm98   qb      qbb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* ld select
* ----------------------------------------------------------------------------

* With both latches clean ld stays low whatever the select, so the skew
* between lc and lcb cannot glitch it high.
xm99   sp      lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm100  sp      qa      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm101  ldb     lcb     sp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm102  ldb     qb      sp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm103  ldb     lc      sn1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm104  sn1     qa      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm105  ldb     lcb     sn2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm106  sn2     qb      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm107  ld      ldb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm108  ld      ldb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pfd
