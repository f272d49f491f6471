.. ----------------------------------------------------------------------------
.. crossings.rst    blocks at the crossings of the supply and temperature ranges
.. ----------------------------------------------------------------------------

=====================================
swathclock blocks at the crossings
=====================================

1 Crossings
===========

The sign-off corners pair slow devices with the hot end and fast devices with
the cold end, and move res_high_po and cap_mim_m3_1 with the devices. Before
the corners count as closed, the shortest bench of every block is run once
more at the crossings that the specification's ranges allow, outside CI. The
crossings and the two sign-off corners that stand beside them for comparison
are listed in the following table.

==========  =======  ===========  ==========  ============  ==========================================
name        devices  temperature  supply      res and cap   header
==========  =======  ===========  ==========  ============  ==========================================
ss          ss       105 C        1.71 V      high          signoff sim at corner ss
ff          ff       -20 C        1.89 V      low           signoff sim at corner ff
ss_cold     ss       -20 C        1.71 V      high          signoff sim at ss with --at temp and vdd
ff_hot_low  ff       105 C        1.71 V      low           signoff sim at ff with --at temp and vdd
ss_rc_low   ss       105 C        1.71 V      low           the ss header with the passives swapped
ff_rc_high  ff       -20 C        1.89 V      high          the ff header with the passives swapped
==========  =======  ===========  ==========  ============  ==========================================

signoff writes the model header of a deck bench into the deck it runs, so
each header is taken from a nominal run of the driver's sign-off deck
(benches/drv.sp) at that corner. The passives crossings swap the header's
res and cap parameter files and the two rescap files to the opposite
corner of the kit. The swap fails unless it finds exactly those four lines at
the corner it starts from, and every file that it names exists, so a wrong
substitution can never fall back to another corner's models.

2 Benches and targets
=====================

Each block is judged on its own target in the architecture's table of blocks.
The bench and the criteria of each block are given in the following table.

===========  ====================================  ==============================================================
block        bench                                 works and meets its target when
===========  ====================================  ==============================================================
refclk       benches/blocks/refclk_buffer.sp       duty cycle 40 to 60 % and 10 to 90 % edges of at most 150 ps
                                                   at 244 and 256 MHz, loaded by the detector
div2_tspc    benches/blocks/div_tspc_fmax.sp       toggles at 2.4 GHz or above, loaded by the next stage
bias         benches/blocks/bias_startup.sp        every output at least 10 uA, start-up within 100 ns after the
                                                   supply ramp and after power-down, at most 100 nA in
                                                   power-down, the same current (within 5 %) after wake
lpf          benches/blocks/lpf_values.sp          the plan's loop on the measured R, C1 and C2 gives 4 to 6 MHz
                                                   and at most 1.5 dB of peaking
oscillator   benches/vco.py,                       covers 3.904 to 4.096 GHz, adjacent bands overlap by at least
             crossings/osc_start_margin.sp         30 %, law margin at least 10 %, and at code 16 the tank still
                                                   starts on half of the bias cell's current at that crossing
cp           benches/blocks/cp_currents.sp         up and dn within 5 % of each other over vctrl 0.4 to 1.3 V at
                                                   codes 0, 6 and 15
pfd          benches/pfd.sp                        full-swing up and dn pulses of 80 to 200 ps at zero phase, and
                                                   a gain near zero within 5 % of the large-signal slope
div2_cml     benches/div.sp                        divides by 2 and by 4 at every step from 3.3 to 4.7 GHz
drv          benches/drv.sp                        at least 400 mV peak-to-peak differential, duty cycle 47 to 53 %
===========  ====================================  ==============================================================

The filter is judged on the loop it makes with the plan's sizing, because
the pump current is a fraction of vdd over a resistor built like the filter's,
so Icp·R stays at 3.3 V while R, C1 and C2 follow the kit. The loop equations
use Kvco = 110 MHz/V, N = 16, 0.6 pF of varactor added to C2 and the pump's
sampling delay of half a 250 MHz reference period. On the plan's values
(12 kOhm, 40 pF, 1.9 pF) they give 5.31 MHz and 0.86 dB.

The oscillator's start margin is the bias cell's vco output at that crossing
(bias_startup.sp) over the least ideal bias current in the steps of
crossings/osc_start_margin.sp (the block's former start-up deck, kept here
because the block deck now runs from the bias cell alone)
(100, 60, 40, 30, 20, 15 and 10 uA) from which the tank at code 16 still
reaches 0.1 V differential peak after 18 ns, at vctrl 0.4 and 1.3 V.

The vco bench runs at the four crossings only, because CI runs it at the
corners. It is run directly, on the crossing's header and the schematics of
the cells that the configuration lists for it, because under load it outlasts
the bench's 20-minute limit in signoff and the passives crossings are not
corners of the configuration. The sign-off decks (pfd.sp, div.sp and drv.sp)
run through signoff sim at the corners and the two temperature and supply
crossings. At the passives crossings the same deck is run with the swapped
header and the cells that signoff wrote for it at the corner. The block decks
run in a folder of their own with the crossing's header as hdr.spice and their
other includes made absolute.

3 Results
=========

Every figure below is from the schematic view with junction areas and
estimated wire loads, one nominal sample (no mismatch), made by
``make crossings`` (crossings/run.py) or by that script run for some blocks
at a time. The run of each block, its tree and its times are named in the
tables, which the script generates. The tables below come from one whole
``make crossings`` on a clean clone of commit 1d7ff73, which carries the
detector and pump in use (swathclock design failures, section 21), and the
files each run used are listed by their SHA-1 under each block.

.. include:: ../crossings/results.rst

4 Failures at the crossings
===========================

4.1 Oscillator at ss, -20 C, 1.71 V
-----------------------------------

The oscillator does not keep oscillating at the high bank codes, and at
code 16 it does not start at all. In the vco bench (ss_cold, schematic, fed
by its own bias cell) the tank amplitude from about code 8 up is still
falling at the end of the 13 ns run, so the frequencies that the bench
reads there belong to a dying tank, and its cover, overlap and law margin
at this crossing in the table of section 3 count those codes as
oscillating; they are not figures of the oscillator. In
crossings/osc_start_margin.sp the tank at code 16 starts only from 100 uA
of ideal bias, while the bias cell gives 69.1 uA there, a start margin of
0.69 against 2, so a kick of the tank at code 16 dies out. The band
search's coarse count at code 16, which follows the count at code 0, then
reads no oscillation, the search ends in FAIL, and the PLL does not
calibrate or lock at this crossing.

The cause is the tail's headroom. An operating point of the oscillator at
code 16 and vctrl 0.4 V (crossings/osc_headroom.sp, schematic, on the ss and
ss_cold headers) gives the figures of the following table.

============================  ==================  ==================
quantity                      ss, 105 C, 1.71 V   ss, -20 C, 1.71 V
============================  ==================  ==================
pfet_01v8 pair threshold      0.60 V              0.85 V
nfet_01v8_lvt pair threshold  0.54 V              0.65 V
tail node, 69 uA bias         0.187 V             0.056 V
tail Vdsat, 69 uA bias        0.217 V             0.128 V
tail current, 69 uA bias      1.98 mA             0.88 mA
tail current, 160 uA bias     2.68 mA             1.06 mA
============================  ==================  ==================

At the cold end the two thresholds take 1.50 V of the 1.71 V supply, the
tail mirror falls deep into triode and gives 12.8 times its bias instead of
26 times. More bias current barely helps (160 uA gives 1.06 mA), so the fix
must give the stack headroom, for example a wider pfet_01v8 pair at lower
overdrive, a tail device of lower Vdsat, or the tail moved out of the
stack. The circuit is unchanged here, and the case stands in signoff/pending.

4.2 Oscillator start margin at ff with res and cap high
-------------------------------------------------------

At ff_rc_high the oscillator covers its range (3.335 to 4.319 GHz, 43.9 %
overlap), but at code 16 it starts from 40 uA and not from 30 uA of ideal
bias, while the bias cell gives 68.6 uA, a margin of 1.72 against 2. The
constant-gm current falls with the square of the res_high_po corner, so at
res high and -20 C the bias cell gives its lowest current of all the runs
here. Across the six runs it spreads from 68.6 uA (ff_rc_high) to 167.9 uA
(ss_rc_low), which every biased block sees as well.

4.3 Detector gain near zero
---------------------------

The detector-and-pump gain near zero phase lies within 0.2 to 4.8 % of its
large-signal slope at every point here, against 5 %, the highest at ss,
−20 C, 1.71 V (benches/pfd.sp, schematic). The shortest up or dn pulse is
93.5 ps, on ff devices with res and cap high, and the longest 190.5 ps at
ss. The charge zero moves from −41.5 ps at ss, −20 C, 1.71 V to +13.4 ps at
ss with res and cap low; the loop bench measures its own. No block of the
detector and pump fails at the crossings.

5 Running
=========

``make crossings`` runs every block at the six points above and writes
crossings/results.rst, the tables of section 3. Its runs are kept in
build/crossings, one folder for each point and bench, each with the header,
deck, log and a status file that records the SHA-1 of every project file the
run used. ``crossings/run.py --only BLOCK --reuse`` reruns some blocks and
keeps the finished runs of the others. The script returns an error when any
block fails at any point, after the tables are written.

The run recorded here was one whole ``make crossings`` on a clean clone of
commit 1d7ff73, at the lowest scheduling priority beside a whole CI run on
the same 8 cores, so its 7856 s of wall time are mostly waiting; it took
7481 s of CPU. It returned an error, as it must, for the two oscillator
failures of section 4, which are listed in signoff/pending.
