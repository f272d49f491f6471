* ----------------------------------------------------------------------------
* pfd.sp          TSPC phase-frequency detector with lock window
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb ld ldclr pd vdd vss

* ----------------------------------------------------------------------------
* up flip-flop
* ----------------------------------------------------------------------------

* pd holds x low and blocks its precharge, so the flip-flop stays reset
* without the reset path.
xm1    xu1     rsx     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2    xu2     pd      xu1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3    xu      ref     xu2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4    xu      rsx     vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm5    xu      pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6    yu      xu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 nf=1 ad=0.7250 as=0.7250 pd=5.58 ps=5.58
xm7    yu      ref     yu1     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm8    yu1     xu      vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* down flip-flop
* ----------------------------------------------------------------------------

* fb comes from a div2_tspc with an edge about twice as slow as ref from
* refclk (52 against 22 ps from 20 to 80 %, ff), and with equal stacks yd fell
* 13 to 17 ps after yu at zero phase (ff, tt), which made up that much
* longer than dn.
* The evaluate stack on yd is therefore 1.35 times wider than the one on yu.
xm9    xd1     rsx     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10   xd2     pd      xd1     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm11   xd      fb      xd2     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12   xd      rsx     vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm13   xd      pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14   yd      xd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 nf=1 ad=0.7250 as=0.7250 pd=5.58 ps=5.58
xm15   yd      fb      yd1     vss  sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28   $ for the slower fb edge
xm16   yd1     xd      vss     vss  sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28

* ----------------------------------------------------------------------------
* outputs
* ----------------------------------------------------------------------------

* Each output is gated by a delayed copy of the reset (ra, rb), so both
* outputs fall on the same edge whatever state their chains are in. When the
* fall came through the chains, a pulse that had just started ended sooner
* than one that had been high for a while.
xm17   tu1     yu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 nf=1 ad=0.8700 as=0.8700 pd=6.58 ps=6.58   $ settles before the reset edge
xm18   tu1     yu      vss     vss  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 nf=1 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
xm19   tu2     tu1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 nf=1 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
xm20   tu2     tu1     vss     vss  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 nf=1 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
xm21   tu3     vdd     tu1     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58   $ stands in for one inverter delay
xm22   tu3     vss     tu1     vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

xm23   up1     ra      vdd     vdd  sky130_fd_pr__pfet_01v8 w=8.00 l=0.15 nf=1 ad=2.3200 as=2.3200 pd=16.58 ps=16.58   $ ra on top keeps it off the output edge
xm24   up      tu2     up1     vdd  sky130_fd_pr__pfet_01v8 w=8.00 l=0.15 nf=1 ad=2.3200 as=2.3200 pd=16.58 ps=16.58
xm25   up      tu2     vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm26   up      ra      vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm27   upb     tu3     upb1    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm28   upb1    rb      vss     vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm29   upb     tu3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm30   upb     rb      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58

xm31   td1     yd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 nf=1 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
xm32   td1     yd      vss     vss  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 nf=1 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
xm33   td2     td1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 nf=1 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
xm34   td2     td1     vss     vss  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 nf=1 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
xm35   td3     vdd     td1     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58   $ stands in for one inverter delay
xm36   td3     vss     td1     vdd  sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58

xm37   dn1     ra      vdd     vdd  sky130_fd_pr__pfet_01v8 w=8.00 l=0.15 nf=1 ad=2.3200 as=2.3200 pd=16.58 ps=16.58
xm38   dn      td2     dn1     vdd  sky130_fd_pr__pfet_01v8 w=8.00 l=0.15 nf=1 ad=2.3200 as=2.3200 pd=16.58 ps=16.58
xm39   dn      td2     vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm40   dn      ra      vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
xm41   dnb     td3     dnb1    vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm42   dnb1    rb      vss     vss  sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm43   dnb     td3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm44   dnb     rb      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* reset path
* ----------------------------------------------------------------------------

* r1 is a NAND of the buffered flip-flop nodes (wu, wd), so the reset gate
* puts no Miller load on yu and yd. Its pull-down is two half stacks with the
* inputs swapped, so its delay is the same whichever side arrives last.
xm45   r1      wu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm46   r1      wd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm47   r1      wu      rn1     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm48   rn1     wd      vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm49   r1      wd      rn2     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm50   rn2     wu      vss     vss  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
xm51   rst     r1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm52   rst     r1      vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
crst   rst     vss  2f   $ wire estimate

* The outputs fall from ra and rb two stages after rst, four stages before
* the flip-flop reset has come through the chains, so the output edge never
* waits on a chain. ra and rb are driven by inverters because the output
* gates kick a pass-gate node by up to 0.2 V.
* The first stage after rst has 0.21 um channels to lengthen the pulses by
* about 10 ps at ff, where 80 ps pulses left the pump switches unsettled and
* the gain near zero phase 6 % high. The flip-flop reset is slowed alike so
* that it still comes after ra and rb.
xm53   rd1     rst     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.70 l=0.21 nf=1 ad=0.2030 as=0.2030 pd=1.98 ps=1.98
xm54   rd1     rst     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm55   rdt     vdd     rst     vss  sky130_fd_pr__nfet_01v8 w=0.70 l=0.21 nf=1 ad=0.2030 as=0.2030 pd=1.98 ps=1.98   $ stands in for one inverter delay
xm56   rdt     vss     rst     vdd  sky130_fd_pr__pfet_01v8 w=0.70 l=0.21 nf=1 ad=0.2030 as=0.2030 pd=1.98 ps=1.98
xm57   ra      rd1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 nf=1 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
xm58   ra      rd1     vss     vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 nf=1 ad=0.8700 as=0.8700 pd=6.58 ps=6.58
xm59   rb      rdt     vdd     vdd  sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 nf=1 ad=1.7400 as=1.7400 pd=12.58 ps=12.58
xm60   rb      rdt     vss     vss  sky130_fd_pr__nfet_01v8 w=3.00 l=0.15 nf=1 ad=0.8700 as=0.8700 pd=6.58 ps=6.58

* flip-flop reset
xm61   rsx1    rst     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.70 l=0.21 nf=1 ad=0.2030 as=0.2030 pd=1.98 ps=1.98
xm62   rsx1    rst     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm63   rsx     rsx1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58
xm64   rsx     rsx1    vss     vss  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58
crsx   rsx     vss  2f   $ wire estimate

* ----------------------------------------------------------------------------
* lock window
* ----------------------------------------------------------------------------

* w0 is high while exactly one side is active. Taking it from the flip-flop
* nodes rather than the outputs keeps the reset edges from leaving a glitch.
* Its inverted inputs (wu, wd) have their own inverters, which also feed the
* reset NAND, because loading tu1 and td1 made each output edge depend on the
* other side.
xm65   wu      yu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm66   wu      yu      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm67   wd      yd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm68   wd      yd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm69   wn      yu      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm70   wn      wd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm71   w0      yd      wn      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm72   w0      wu      wn      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm73   wp1     yu      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm74   w0      wd      wp1     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* With equal edges on ref and fb, yd falls about 16 ps before yu at ss
* because of its wider evaluate stack, and the lock threshold for ref late
* came out about 40 ps below the one for fb late. xm76 is made weaker at about
* the same gate area as xm74, so w0 rises later for ref late without adding
* load on wu.
xm75   wp2     yd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm76   w0      wu      wp2     vdd  sky130_fd_pr__pfet_01v8 w=1.12 l=0.22 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82

* w0 buffer
* w0 drives only this buffer. With the latches and the threshold delay on it,
* its edges took about 100 ps at ss, so its slope rather than the delay set
* the window, near 200 ps there.
xm133  wb1     w0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm134  wb1     w0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm135  wb      wb1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm136  wb      wb1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* threshold delay
* 0.21 um channels, because with fb loaded as in the IP minimum channels left
* the window at about 59 ps at ff, and the relock then took over 1 us. Four
* minimum stages gave 162 ps at ss, where a loop with its pump off then
* qualified lock.
xm77   wd1     wb      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.21 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm78   wd1     wb      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.21 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm79   wd2     wd1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.21 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm80   wd2     wd1     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.21 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* ldclr edge pulses
* ----------------------------------------------------------------------------

* Long channels stretch each clear pulse to about three slow stages,
* because a pulse of about 40 ps did not flip the latch.
xm81   lcb     ldclr   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm82   lcb     ldclr   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm83   lc      lcb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm84   lc      lcb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm85   lcd1    lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm86   lcd1    lc      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm87   lcd2    lcd1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm88   lcd2    lcd1    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm89   lcd3    lcd2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.30 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm90   lcd3    lcd2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm91   clra    lcb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm92   clra    lcd2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm93   clra    lcb     ca      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm94   ca      lcd2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm95   clrb    lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm96   clrb    lcd3    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm97   clrb    lc      cb      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm98   cb      lcd3    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* sticky latches
* ----------------------------------------------------------------------------

* Set wins over clear, so a dirty cycle at an ldclr edge is never lost.
* At 0.84 um a latch needed about 100 ps of overlap of wb and wd2 at ss to
* flip, so the set stacks are 1.26 um wide.
xm99   ap      wb      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm100  ap      wd2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm101  ap      lcb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm102  qab     qa      ap      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm103  qab     clra    ap      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm104  qab     wb      an1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm105  an1     wd2     an2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm106  an2     lcb     vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm107  qab     qa      an3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm108  an3     clra    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm109  qa      qab     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm110  qa      qab     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm111  bp      wb      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm112  bp      wd2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm113  bp      lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm114  qbb     qb      bp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm115  qbb     clrb    bp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm116  qbb     wb      bn1     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm117  bn1     wd2     bn2     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm118  bn2     lc      vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xm119  qbb     qb      bn3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm120  bn3     clrb    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm121  qb      qbb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm122  qb      qbb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* ld select
* ----------------------------------------------------------------------------

* With both latches clean ld stays low whatever the select, so the skew
* between lc and lcb cannot glitch it high.
xm123  sp      lc      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm124  sp      qa      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm125  ldb     lcb     sp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm126  ldb     qb      sp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm127  ldb     lc      sn1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm128  sn1     qa      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm129  ldb     lcb     sn2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm130  sn2     qb      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm131  ld      ldb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm132  ld      ldb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pfd
