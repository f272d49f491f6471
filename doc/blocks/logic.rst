.. ----------------------------------------------------------------------------
.. logic.rst    sequencer, band search, trim and registers
.. ----------------------------------------------------------------------------

Logic
=====

1 Design
--------

The logic (rtl/) is synthesisable SystemVerilog on clk_logic, the reference
divided by four (about 62.5 MHz). It holds the sequencer, the frequency
counter, the band search, the law predictor, the pump trim, lock and
loss-of-lock detection, standby control and the register block. Every output
to the analog blocks comes straight from a flop. The top module is
swathclock_logic, and it contains three submodules.

========================  ====================================================
Module                    Contents
========================  ====================================================
swathclock_logic          reset and pin synchronisers, sequencer, lock
                          detection, registers, output flops
swathclock_counter        Gray counter clocked by fb, two-flop read, window
swathclock_calc           fit, anchor, prediction and trim programs
swathclock_alu            sequential multiplier (two bits a cycle) and
                          divider (one quotient bit a cycle)
swathclock_pkg            every tunable constant, the state and cause codes
                          and the register addresses
========================  ====================================================

rst_n asserts asynchronously and is released through two flops. enable and
standby pass two-flop synchronisers. The counter's fb domain leaves reset on
two fb edges of its own. Generic synthesis in Yosys
(``read_slang rtl/*.sv; synth -top swathclock_logic``) gives 9175 internal
cells, of which 1262 are flops.

2 Ports
-------

The ports of swathclock_logic are listed below.

================  =========  ===================================================
Port              Direction  Description
================  =========  ===================================================
clk_logic         input      reference divided by 4
rst_n             input      reset, low active
enable            input      pin, low holds the sequencer in RESET
standby           input      pin, high enters STANDBY
fb                input      divide-by-16 output, clocks the Gray counter
ld                input      lock-window latch selected by ldclr, high = dirty
reg_write         input      register write strobe
reg_addr[3:0]     input      register address
reg_wdata[15:0]   input      write data
reg_rdata[15:0]   output     read data, one cycle after reg_addr
bank[15:0]        output     thermometer code, bank[k-1:0] high for code k
icp[3:0]          output     pump DAC code
pre               output     precharge vctrl and vz, pump off
presel[1:0]       output     precharge level 0 to 3
hold              output     holds the three feedback TSPC stages
ldclr             output     toggles every cycle in CLOSE and LOCKED
pd_bias           output     power-down of the bias
pd_vco            output     power-down of the oscillator
pd_div            output     power-down of the dividers
pd_cp             output     power-down of the pump
pd_pfd            output     power-down of the detector
pd_drv            output     power-down of the output driver
lock              output     lock status
================  =========  ===================================================

3 Sequencer
-----------

The sequencer states, their outputs and their exits are given below. A low
enable returns every state to RESET, and a recalibration command sends every
state but RESET to POWER. A reference request (section 7) sends every state
but RESET, FAIL and a powered-down STANDBY to REFCHANGE.

==========  ===============================================  ============================================
State       Action                                           Exit
==========  ===============================================  ============================================
RESET       every block powered down, safe codes             enable set, standby low
POWER       blocks on, precharge to level 2, code 0          16 cycles, to SEARCH
SEARCH      loop open, counts, fits, gain, anchor (4)        codes applied, 10 cycles, to CLOSE;
                                                             FAIL on a failed check or on the fourth
                                                             request in one search
CLOSE       hold and pre released, trimmed pump, ldclr       8 clean reads to LOCKED; 128 cycles to
            toggling                                         SEARCH after a wake, to FAIL after a search
LOCKED      lock asserted, ld read every cycle               two dirty reads: loss of lock, SEARCH if
                                                             auto-recalibration is set; standby pin to
                                                             STANDBY
REFCHANGE   lock low, loop open, precharge to level 2,       stable write: SEARCH if a search or POWER
            hold, counter stopped, prediction for the new    was interrupted, else WAKE; standby pin:
            reference                                        STANDBY once no renewal waits on the write
STANDBY     renewal count at level 2, then every block       standby pin released: WAKE, REFCHANGE while
            powered down, renewal arithmetic                 a request waits, POWER without an anchor
WAKE        blocks on, a renewal if one is due, predicted    10 cycles after the codes are applied,
            codes and level, hold                            to CLOSE
FAIL        every block powered down, safe codes             reset or recalibration
==========  ===============================================  ============================================

The safe codes are bank code 8, pump code 6 and level 2. A standby pin
raised in POWER, SEARCH, CLOSE or WAKE powers down at once with no renewal
unless one is due. LOCKED enters STANDBY through the renewal count, because
there the reference is known to be steady.

hold falls and pre falls on the same clk_logic edge, which is a rising
reference edge. Because the outputs are registered, the first ld read that
covers a closed loop comes three cycles after CLOSE is entered, so the first
two reads in CLOSE are ignored.

4 Counter and band search
-------------------------

The counter is a 14-bit Gray counter clocked by fb. A window of W logic
cycles takes the difference of two reads, each through two flops, so a count
is c = W·f/(4·f_ref) LSB and a code on target counts t = 4W. A read may land
one LSB either side of the edge it was meant for. The windows are W = 64 at
codes 0 and 16, W = 256 for the search and the renewal, W = 1024 for the
refit and W = 2048 for the gain. The gain counts take the longest window
because at the fast corner's high-gain codes the trim drives the fewest DAC
units, where one LSB of dc at W = 1024 moves the pump current by 1.5 %. Every
count waits 16 cycles after a change of code or level.

The checks of the two coarse counts come first, in the order below, and each
ends the search in FAIL with its cause in the status register.

=====  ================  =====================================================
Cause  Name              Condition
=====  ================  =====================================================
1      zero count        c0 or c16 is zero
2      not ordered       c0 ≤ c16 + 8
3      above the bank    c0 < t, the target is above code 0
4      below the bank    c16 > t, the target is below code 16
5      Cu/C0             ((c0/c16)² − 1)/16 outside 0.0168 to 0.0675
6      no step           a counted pair steps by less than 4 LSB
7      no bracket        no bracket in three pairs, or the pair leaves the bank
8      refit             C0/Cu of the refit outside 14 to 60
9      gain              dc ≤ 0, dc > 255, or dc·ref_cal outside GAIN_MIN to
                         GAIN_MAX (section 9)
10     time-out          CLOSE after a search saw no lock in 128 cycles
11     restarts          a fourth reference request in SEARCH after three
                         restarts without a finished search
=====  ================  =====================================================

The first pair is k = ⌊((c0/t)² − 1)/r⌋ and k + 1, with r the coarse Cu/C0.
A pair brackets the target when c_k ≥ t − 1 and c_(k+1) ≤ t + 1. Otherwise
the pair moves by one code towards the target, and the count shared with the
old pair is kept, so each move costs one window. A stuck bank line makes two
adjacent codes equal, and the step check catches it whenever the search
counts that pair.

The bracketing pair is then counted again with W = 1024, and the refit and
the anchor use these two counts. At W = 256 one code step is about 15 LSB, so
a slip of one LSB at each end in opposite directions moves C0/Cu by about
13 %, which the law carries into every prediction far from the anchor (a
locked change from 244 to 256 MHz on an ss set landed 0.38 band from centre
with C0/Cu 5.8 % high). At W = 1024 the same slips move it by about 3 %.


- u = c_(k+1)²/(c_k² − c_(k+1)²), the tank at code k in units of Cu,
- u0 = u − k,
- A2 = (c_k/t)²·u, so that the law at the counted level is
  f(k')/f_t = √(A2/(u0 + k')),
- kt = A2 − u0, the fractional code of the target.

The chosen code is then counted at levels 0 and 3 with W = 2048, and dc is
the count at level 3 less the count at level 0. u0, A2 and kt are Q16 (16
fractional bits) and every quotient keeps at least 16 fractional bits, so the
codes and the level are rounded once, where they are made.

5 Prediction and pump trim
--------------------------

The anchor (ref_cal, u0, A2 and dc) gives every code. For a reference ref in
register units, the code position at the counted level is

    k = A2·(ref_cal/ref)² − u0.

The counted level (2) lies above the band centre (1.668 levels above level
0, section 9), so the code is chosen from the target's place relative to the
centre:

    code = round(k − δ),   δ = (2 − 1.668)·(u0 + round(k))·dc/6144,

clamped to 0 to 16. The pump code is

    icp = round(TRIM_P·ref_cal²/(dc·ref³) − 9),

clamped to 0 to 15, and is exact, because the quotient 2·TRIM_P·ref_cal²
over dc·ref³ is an integer division. The precharge level is the one nearest
the lock point, p = 2 − (k − code)·6144/((u0 + round(k))·dc), in levels.

A prediction runs after the calibration, after a renewal and after every
write of the reference, and takes about 140 cycles (2.3 µs in the clock case
on a development parameter set). A wake or a stable write waits for it if it
has not finished.

6 Lock detection
----------------

ldclr toggles on every cycle of CLOSE and LOCKED, and ld is read on every
cycle. Each read reports the latch that recorded during the previous cycle.
Eight clean reads in a row in CLOSE assert lock. In LOCKED two dirty reads in
a row set the loss-of-lock flag and drop lock, which is asserted again after
eight clean reads. With auto-recalibration set, the loss starts a new SEARCH.

The detector sees the phase error and not the pump, so a loop whose pump is
held off is told from a locked loop only by the drift of its phase. A tank
that runs a fraction δ off its target moves the phase error by δ seconds a
second. A lock asserted with the pump held off therefore falls, and the
loss-of-lock flag is set, no later than

    t_loss = 2·ld_window/δ + 3 reads

after lock is asserted, where a read is one clk_logic cycle (16 ns at
250 MHz). For the detune of the timeout case (section 10) this is 511 to
568 ns on the committed sets. A tank whose crossing of the window takes
fewer than seven reads never qualifies lock, and CLOSE then times out. A tank
closer to its target than 2·ld_window/t is not told from a locked loop within
a time t. The phase keeps slipping, so lock is asserted again whenever it
crosses the window in more than eight reads, while the loss flag stays set
until it is cleared.

7 Standby, wake and reference change
------------------------------------

On entry to STANDBY from LOCKED, lock falls, the loop is opened and
precharged to level 2, and the present code is counted with W = 256. The
count is folded into the anchor as

    s = (c_s/t)·(ref/ref_cal),   u0 := A2/s² − k_s,

where ref is the reference latched when the count started, and a
prediction for the present reference is made with the new u0. Both are
stored together when both are done. ref_cal, A2 and dc are never renewed.
After the count every power-down is asserted. refclk has no power-down, so
clk_logic keeps running.

The renewal is refused, and the anchor kept, when the new u0 lies further
from the old one than the drift a lock can hold plus the slack of the count:

    abs(Δu0) > 0.85/0.48 + (u0 + k_s)/256 codes,

where 0.85 band is the whole drift that a lock holds, 0.48 band the smallest
unit step (ff, 1.89 V) and the second term two LSB of the count. The check
catches gross errors only. A 60 °C drift at ff moves u0 by about half a code.
The count is also read at its middle. When twice the first half differs from
the whole by more than 4 LSB the source or the tank moved during the count,
which is taken again, up to three times, before the anchor is left as it was.

A release of the standby pin during the renewal does not stop it. The count
and the arithmetic go on in WAKE, and the codes are applied from the renewed
anchor, so a short standby after a drift while locked still wakes on the
right code. Such a wake takes the rest of the renewal, up to about 8 µs.

A reference change takes two writes. The request writes the new frequency to
REFERENCE. It is taken only from 976 to 1024 (REF_MIN to REF_MAX, the
specification's range) and only when it differs from the reference in use.
Any other write is ignored and the register keeps its value. A request
parks the loop in every state but RESET and FAIL: lock falls, the loop
opens, vctrl and vz are precharged, the counter stops and loss of lock is
not read (REFCHANGE), while a prediction for the new reference is made. A
powered-down STANDBY stays powered down and only records the request. The
host then retunes its source and writes the stable command (COMMAND bit 1)
once the source has settled. What follows depends on the state that was
interrupted, as listed below.

==========================  ==================================================
Interrupted                 After the stable write
==========================  ==================================================
POWER, SEARCH               a new search on the written reference
LOCKED                      a renewal count at the new reference, then WAKE
CLOSE, WAKE, REFCHANGE      WAKE on the new prediction, with a renewal first
                            if one was due
STANDBY, renewal count      the renewal counted again, then power-down
STANDBY, powered down       nothing until the release, then WAKE
==========================  ==================================================

A request during a search discards its counts, so the counts and ref_cal
always belong to one reference. The fourth request that interrupts a search
after three restarts ends it in FAIL with cause 11, so a host that keeps
writing cannot hold the loop in SEARCH. A write that lands once the codes
are applied parks the loop like any other, and the codes are applied again
from the new prediction at the stable write. The stable write may follow
the request on the next cycle. WAKE then waits for the prediction, about 140
cycles (2.3 µs). After a request from LOCKED the anchor is renewed first,
because the die may have drifted since its last renewal. The count, the
arithmetic and the prediction take about 470 cycles, so a locked change
locks about 8 µs after its stable write (change_us, section 10), against
about 0.6 µs for a wake from standby. A CLOSE entered from WAKE or REFCHANGE
that times out starts one SEARCH.

8 Registers
-----------

The registers are listed below. Writes take effect on the clk_logic edge
that samples reg_write, and reads return the value one cycle after reg_addr.

=======  =========  ======  ======================================================
Address  Name       Access  Fields
=======  =========  ======  ======================================================
0x0      CONTROL    R/W     [0] auto-recalibration
0x1      COMMAND    W       [0] recalibrate, [1] reference stable (one-cycle
                            strobes, read as 0)
0x2      REFERENCE  R/W     [10:0] reference in 0.25 MHz steps (1000 after
                            reset); a write from 976 to 1024 that differs
                            from the reference in use is a request, any
                            other write is ignored
0x3      STATUS     R/W1C   [0] lock, [1] calibration done, [2] calibration
                            failed, [3] loss of lock (write 1 clears),
                            [7:4] state, [11:8] failure cause, [12] request
                            waiting for its stable write
0x4      REF_CAL    R       [10:0] reference at calibration
0x5      U0_LOW     R       u0[15:0], Q16
0x6      U0_HIGH    R       [7:0] u0[23:16]
0x7      A2_LOW     R       A2[15:0], Q16
0x8      A2_HIGH    R       [7:0] A2[23:16]
0x9      KT_LOW     R       kt[15:0], Q16 signed
0xA      KT_HIGH    R       kt[24:16], sign extended
0xB      GAIN       R       [7:0] dc
0xC      CODES      R       [4:0] bank code, [11:8] icp, [13:12] presel
0xD      COUNT      R       [13:0] last count
=======  =========  ======  ======================================================

The state codes are RESET 0, POWER 1, SEARCH 2, CLOSE 3, LOCKED 4,
REFCHANGE 5, STANDBY 6, WAKE 7 and FAIL 8.

9 Constants
-----------

Every tunable constant is in rtl/swathclock_pkg.sv, which is generated by
``make rtl-constants`` (``model/svpackage.py``) and never edited by hand. The
windows, the count fraction, the search steps and the end codes come from
``model/banklaw.py``, and the gain window and levels, TRIM_P, TRIM_BASE, the
pump codes and the reference range come from ``model/constants.py``, so the
model and the logic share one definition. ``tests/test_svpackage.py`` fails
when the committed package differs from a fresh generation. The constants
that verification needs are listed below.

====================  ========  ==============================================
Constant              Value     Meaning
====================  ========  ==============================================
COARSE_WINDOW         64        cycles at codes 0 and 16
FINE_WINDOW           256       cycles of a search or renewal count
GAIN_WINDOW           1024      cycles of a count of the bracketing pair
TRIM_WINDOW           2048      cycles of each gain count at levels 0 and 3
COUNT_FRACTION        4         LSB of a count per tap period
SETTLE_CYCLES         16        code or level change to window start
POWER_CYCLES          16        POWER to SEARCH
WAKE_CYCLES           10        codes applied to CLOSE
LOCK_CYCLES           8         clean reads for lock
CLOSE_TIMEOUT         128       cycles of CLOSE without lock
PRESEL_MID            2         level of every search and renewal count
PRESEL_CENTRE_Q8      427       band centre in levels, times 256
TRIM_P                2060000   pump trim constant
TRIM_BASE             9         I0/Iu
GAIN_MIN              68542     least dc·ref_cal
GAIN_MAX              274167    greatest dc·ref_cal
REF_MIN               976       lowest reference request taken
REF_MAX               1024      highest reference request taken
RESTARTS_MAX          3         search restarts by requests before FAIL
RENEW_DRIFT_Q16       116053    drift a lock holds, 0.85/0.48 codes, Q16
RENEW_SLACK_SHIFT     8         two LSB of a renewal count, (u0 + k) >> 8
RENEW_HALF_SLACK      4         halves of a renewal count, LSB
RENEW_TRIES           3         renewal counts before the anchor is kept
====================  ========  ==============================================

REF_MIN and REF_MAX come from the reference range and step in
``model/constants.py``, and the renewal limits from LOCK_DRIFT_BAND,
UNIT_STEP_BAND_MIN and RENEW_SLACK_LSB there.

TRIM_P is derived in the notes on the model fit (Model fit and loop figures,
section 4). GAIN_MIN and GAIN_MAX are half and twice the dc·ref_cal for
which the trim gives the nominal 275 µA, TRIM_P·Iu/275 µA. The Cu/C0 limits
of cause 5 are half and twice the designed 0.0337, and the C0/Cu limits of
cause 8 are their reciprocals. These belong to the logic alone and are kept
in the generator.

The band is centred on a fixed 0.85 V, while the levels follow vdd. The
fitted sets put 0.85 V at 1.31 levels at ff (1.89 V), 1.50 at tt and 1.72
at ss (1.71 V), and a unit step is 0.48, 0.54 and 0.61 of a band there. With
the centre at 0.85 V at 1.8 V (393, the first value) the ss sweep left the
target 0.351 band from the centre of the chosen code. PRESEL_CENTRE_Q8 = 427
(1.668 levels) gives the nearest code about the same worst position at the
two ends of the supply, 0.31 band from the step sizes alone.

10 Verification
---------------

The logic bench (benches/logic.py, bench logic) builds the testbench
benches/logic/tb_logic.sv around the real-number plant (model/sv/) under
Icarus and Verilator, and runs every case below on each of the committed
parameter sets of tt, ss and ff. A case that prints no summary, crashes or
times out counts as one failure. The testbench stops itself with ``$fatal``
when a case is still running at 20 ms of simulated time. The bench reads the
transistor netlist only to check that refclk has no port besides refin, ref,
vdd and vss. Simulator runs are granted their process slots in the order they
were submitted, longest cases first.

============  ==================================================================
Case          What it checks
============  ==================================================================
sweep         cold start at every reference from 244 to 256 MHz in 0.25 MHz
              steps, at a random count phase and divider state: lock, target
              within ±0.35 band of the code's centre, codes equal to the
              anchor's, coldstart_us
chain         changes across standby and while locked, chained from one
              calibration, each wake from a worst filter voltage (0 or vdd on
              vctrl and vz), and a release during the renewal count, which
              finishes the renewal in WAKE; relock_us for the wakes from
              standby, change_us for the locks after a stable write
refchange     request then move (both directions), move then request without
              and with auto-recalibration
drift         60 °C while locked, then standby, then 20 °C steps in standby,
              relock_us
phases        wake at each of the 64 start states of the divider chain
trim          every code 0 to 16 chosen, and its pump code against the ideal
              trim from the plant's secant gain (tolerance below)
dead          oscillator that never starts, FAIL with cause 1
stuck         bank line stuck low with the target half a code above the flat
              pair on the coarse fit, FAIL with cause 6
outside       target above and below the bank, FAIL with causes 3 and 4
timeout       pump stuck off on a preset 0.25 band off the lock point, CLOSE
              time-out to FAIL after a search and to SEARCH after a wake, and a
              lock asserted with the pump held off lost within t_loss
clock         clk_logic running in reset, in RESET and in STANDBY, and the
              refclk model never powered down
protocol      request, a source that settles over 30 µs, stable write, in
              LOCKED, CLOSE, WAKE, REFCHANGE (a second request), STANDBY during
              the renewal count and powered down, POWER and SEARCH: no count
              and an open loop while the source moves, the renewal counted
              again before power-down, a search after POWER and SEARCH with
              ref_cal equal to the written reference
restarts      four requests during one search, FAIL with cause 11, then a
              recalibration that locks
renewal       60 °C of drift while locked, then a request at every stride-th
              cycle across the 560 cycles of the renewal at standby entry, the
              stable write 2 µs later, and a wake without a search
searchcold    from a cold start, a request in each phase of SEARCH and at every
              stride-th cycle from the codes applied to CLOSE: lock within the
              band limit, ref_cal equal to the written reference when the
              search was interrupted, a wake without a search when CLOSE was
searchloss    as searchcold, in the search started by a loss of lock with
              auto-recalibration after a 2 % move of the source
wakewrite     the source moved in standby, a request at every stride-th cycle
              from 0 to 16 after the release, and a request at every stride-th
              cycle from the codes applied to CLOSE on the REFCHANGE to WAKE
              path: parked, then locked without a search
moved         the source moved by 0.4 % and 2.4 % half way through the renewal
              count without a write: the loop ends locked, and the late
              request and stable write lock within the band limit
shortstandby  60 °C while locked, then a release during the renewal count
              and during its arithmetic, and a request that discards the count:
              every wake within the band limit without a search
register      references outside 976 to 1024 (960, 1040, 975, 1025, 0 and 1000
              with bit 15 set) and the reference in use, written while locked
              and in standby: lock held, register and anchor kept; a stable
              write on the cycle after its request
halfcode      the in-range target nearest a half code of the set's own law, by
              a cold start, and the nearest on another code by a locked change,
              both within the band limit, then a wake
============  ==================================================================

The trim, stuck, timeout and outside cases are built from the figures of the
set they run on, so that they test what they name on any plausible set. The
trim case calibrates codes 1 to 15 with the target at the code's centre at
the logic's band centre (level 1.668). The logic refuses a reference outside
976 to 1024, so the plant's oscillator centre (osc_f0_hz) is moved for each
code until that centre lies at 1000. Codes 0 and 16 are reached by a locked
change from codes 1 and 15, because the coarse checks count the end codes at
level 2 and refuse a target at their centres. The chosen code must equal the
code aimed at, and the pump code must lie within

    0.5 + 2·(icp_ideal + I0/Iu)/dc

of icp_ideal = TRIM_P·10⁶/(TRIM_WINDOW·ΔV·K) − I0/Iu, where K is the plant's
secant gain between levels 0 and 3, ΔV their spacing and dc the gain count
the plant gives, with icp_ideal clamped to 0 to 15. The second term is the
error of a gain count of ±2 LSB.

The timeout case holds the pump off in three ways. After a search and after
a wake, the precharge of the applied code and level is moved, once the codes
are applied, to the voltage at which the tank runs 0.25 band off the lock
point, and the case checks that the phase then crosses the lock window in
fewer than seven reads. A loop locked and settled for 20 us then has its
pump held off and its tank detuned through temperature by
δ = 2·ld_window/(30 reads), a few degrees. Lock must fall with the loss flag
set within t_loss. After the flag is cleared, lock is asserted again once the
phase has slipped a cycle, and it must fall within t_loss at the drift
measured over its first two reads, which must lie within 20 % of δ.

``make logic-variation`` runs the timeout, trim, dead, stuck and outside
cases under Icarus on twelve sets made from the committed ones, with
osc_k1_hz_per_v and osc_k2_hz_per_v2, or osc_f0_hz, scaled by 0.9 and 1.1.
The generated sets name their generator and stay under build/. Its run on
the final cases (two processes) failed no check on any of the twelve sets,
with the worst cold start of the trim case at 110.1 us (centre_low, ss), and
took 889 s of CPU.

The trimrange case is a listed miss and runs only when named
(``make logic-trimrange``). It calibrates at 1000, reaches every reference
from 976 to 1024 by a locked change and applies the trim case's checks. Run
alone on the committed sets it failed no check, but run after the trim
case's calibrations, at another count phase, it gave pump code 4 against an
ideal 3.117 (tolerance 0.836) at ff and 1015. On the twelve varied sets it
failed 12 checks. Pump codes lay up to 0.85 code from the ideal on the
gain_high tt, gain_low ff and centre_low ff sets, and band positions reached
0.362 on gain_low tt and ff. On centre_low tt and ss and centre_high ff the
reference 1000 lies outside the bank. The prediction scales the counted gain
with (ref_cal/ref)³, while the plant's gain follows the centre of the chosen
code, and the gain can be counted on the code next to the one chosen. The
miss stands until the trim uses the chosen code's own gain.

The moved case moves the source from 1000 to 1024 during the renewal count
without a write, then requests and writes 1024. On the committed sets it
ends locked within the band limit at tt, ss and ff (Icarus, benches/logic.py
--cases moved). The logic cannot see an unwritten move, so a wake after such
a move can lock off the band's centre until the host writes the moved
reference, and the case checks that the late writes lock within the limit.

The cases sweep, chain, refchange, drift, phases, shortstandby and halfcode
are the corner group (+case=corner), which the model bench reruns on its own
fit at each corner, so its relock figure covers every divider start phase.
The per-cycle sweeps of the renewal, searchcold and wakewrite cases take
every eighth cycle (``--stride 8``) in CI and every cycle in
``make logic-sweeps``. The renewal, searchcold and searchloss cases run under
Verilator alone, which keeps the bench's CPU time near its former figure.
relock_us is the time from a standby release to lock, and change_us the time
from a stable write to lock, or from a release when the wake finishes a
renewal.
The reset test (benches/logic/tb_reset.sv) holds enable low and counts the
output bits of swathclock_logic that are x or z during reset, after its
release and through a read of every register.

The whole bench ran on commit 2b95f0a (benches/logic.py with two simulator
processes, the cases and stride of CI, model view of the plant around the
committed parameter sets, refclk ports from the schematic). Icarus and
Verilator printed the same figures for every case that both ran, no check
failed, and the reset test found no unknown output. The failed checks and
figures are given below.

============  ====  ====  ====  ==================================================
Case          tt    ss    ff    Figures (tt, ss, ff)
============  ====  ====  ====  ==================================================
sweep         0     0     0     coldstart_us 87.64, 89.52, 86.15
trim          0     0     0     coldstart_us 84.37, 84.31, 88.76
phases        0     0     0     relock_us 0.600, 0.792, 0.488
drift         0     0     0     relock_us 0.600, 0.648, 0.856
refchange     0     0     0     change_us 8.574, 8.475, 8.443
chain         0     0     0     relock_us 0.631, 0.586, 0.492;
                                change_us 8.583, 8.373, 8.356
timeout       0     0     0
protocol      0     0     0     relock_us 0.622, 0.792, 0.591;
                                change_us 8.286, 8.206, 8.268
restarts      0     0     0
renewal       0     0     0     relock_us 0.640, 0.808, 0.719 (Verilator)
searchcold    0     0     0     (Verilator)
searchloss    0     0     0     (Verilator)
wakewrite     0     0     0     change_us 0.933, 0.896, 0.672
moved         0     0     0     change_us 8.272, 8.480, 8.256
shortstandby  0     0     0     relock_us 0.640, 0.609, 0.498;
                                change_us 7.240, 7.384, 7.464
register      0     0     0     relock_us 0.600, 0.776, 0.488;
                                change_us 8.063, 8.219, 8.078
halfcode      0     0     0     relock_us 0.584, 0.531, 0.638;
                                change_us 8.256, 8.214, 8.557
clock         0     0     0
stuck         0     0     0
outside       0     0     0
dead          0     0     0
============  ====  ====  ====  ==================================================

The worst wake is 0.856 us (ff, drift), 14 % under the limit, and the worst
cold start 89.5 us (ss, sweep). A locked change locks at worst 8.583 us after
its stable write (tt, chain), because the anchor is renewed first, and a wake
that finishes a renewal after a short standby 7.464 us after the release
(ff, shortstandby). The bench took 1172 s of CPU and 589 s of wall time,
against 970 s and 487 s before the reference-write cases.

``make logic-sweeps`` ran on the same commit with two simulator processes.
It covers the renewal case at each of its 561 entry cycles and the searchcold
case at each of the 13 cycles from the codes applied to CLOSE, under
Verilator. It also covers the wakewrite case at each of the cycles 0 to 16
and 13 cycles on the REFCHANGE to WAKE path, under Icarus and Verilator. No
check failed. The worst wake was 0.824 us (ss, renewal) and the worst lock
after a stable write 0.992 us (ss, wakewrite). The run took 401 s of CPU and
217 s of wall time.

The halfcode case, run alone under Icarus on the same commit, chose the
targets listed below. The worst lock lies 0.021 band inside the limit.

=======  =========  ======  ====  ==============  ========
Set      Path       Ref     Code  Target, codes   Position
=======  =========  ======  ====  ==============  ========
tt       cold       1014    6     5.507           0.324
tt       change     1000    7     6.508           0.323
ss       cold       993     4     3.503           0.313
ss       change     1009    3     2.508           0.310
ff       cold       1003    10    10.475          −0.159
ff       change     991     12    11.529          0.329
=======  =========  ======  ====  ==============  ========

The timeout case, run alone under Icarus on the same sets, gave the figures
below for the lock asserted again with the pump held off.

=======  ===========  ===========  ============  ===========
Set      Detune, ppm  Drift, ppm   Lock, ns      t_loss, ns
=======  ===========  ===========  ============  ===========
tt       404.6        405.7        375.5         537.5
ss       521.0        521.3        396.1         568.0
ff       381.1        381.2        371.7         510.9
=======  ===========  ===========  ============  ===========

11 Design history
-----------------

A relock above 1 us in the model came from the plant's divider, which
started its held TSPC stages from its start state, and not from the logic
(swathclock design failures, section 19). Holding the detector in reset
until the release, by making pd_pfd follow the pump, misses the release edge
itself. The detector then reads fb early by the rest of the reference period
(−2.8 to −3.3 ns), and the worst relock at tt rose to 1.504 us, so the
detector is powered in WAKE. LOCK_CYCLES stays at 8. Eight clean reads
already let a slow slip through the window qualify lock at ss, but a longer
qualification lengthens every relock, and a lock so qualified is lost within
t_loss (section 6). CLOSE_BLANK stays at two reads,
which cover the registered outputs. WAKE_CYCLES stays at 10, because the
oscillator starts 110 ns after pd_vco falls on the ss set and the relock
keeps enough margin once the chain starts as drawn.
