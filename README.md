# swathclock

swathclock is a 4 GHz integer-N charge-pump PLL for the forwarded clock of a die-to-die link on a SKY130 1.8 V chiplet. A reference of 244 to 256 MHz is multiplied by 16 to 3.904 to 4.096 GHz by a complementary cross-coupled LC oscillator with a 16-unit switched MIM bank and a MOS varactor, in a type-II third-order loop of 5 MHz bandwidth. The calibrations rest on the exact bank law, Δf = (1/√(1+ΔC/C0) − 1)·f0, which predicts the bank code of any target from two measured codes without the 1.5·Δf/f0 error of a linear fit.

Every analog block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, nfet_01v8_lvt, cap_mim_m3_1 and res_high_po. The whole loop runs on transistors in ngspice and locks at the typical corner. The logic (sequencer, band search, predictor, pump trim, lock detection, standby and registers) is not written yet, so the loop bench sets the codes that the logic will set.

## 1 Block diagram

```
 refin ► refclk ─┬──────────────────────► pfd ── up/dn ──► cp (base + 4-bit DAC) ──► lpf (R, C1, C2) ──► vctrl
                 │                         ▲  └─ ld (two latches, ldclr)   ▲ pre, presel        │
                 └► ÷2 ► ÷2 ► clk_logic    │                               │                    ▼
                                           fb ◄─ ÷2 ◄─ ÷2 ◄─ ÷2 ◄─ div2_cml ◄─────────── vco (pair, varactor)
                                           │   (div2_tspc, hold)                          ║ coil (pi, Q = 10)
                              tap ◄─ ÷2 ◄─ ÷2                                             ║ bank (16 MIM units)
                                                                                          ▼
 bias (constant gm) ──► vco, cp, div2_cml, drv                               drv ──► outp/outn (100 Ω ∥ 300 fF)
```

The blocks and their files are listed in the following table.

| cell | file | function |
|---|---|---|
| refclk | circuits/refclk.sp | reference buffer, never powered down |
| pfd | circuits/pfd.sp | TSPC detector with reset delay and two lock-window latches |
| cp | circuits/cp.sp | cascoded pump, I = I0 + code·Iu, precharge of vctrl and vz |
| lpf | circuits/lpf.sp | R 12 kΩ, C1 40 pF, C2 1.3 pF (1.9 pF with the varactor) |
| vco | circuits/vco.sp | complementary pair, tail, four-segment MOS varactor |
| bank | circuits/bank.sp | 16 unary MIM pairs with LVT switches |
| coil | circuits/coil.sp | pi model, 1 nH, Q = 10 at 4 GHz |
| div2_cml | circuits/div2_cml.sp | CML divide-by-2 with CMOS output |
| div2_tspc | circuits/div2_tspc.sp | TSPC divide-by-2 with hold, used seven times |
| bias | circuits/bias.sp | constant-gm bias with start-up |
| drv | circuits/drv.sp | CML output driver |
| osc | circuits/osc.sp | level above vco, bank and coil |
| swathclock | circuits/swathclock.sp | the whole IP |

## 2 Results

All figures below come from the CI run of commit 23413d0 (`make test`, which runs `signoff run signoff/swathclock.toml -j 8`), whose circuits, benches and configuration are unchanged in this revision, on the schematic view with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. The verdict of that run was `SIGNOFF OPEN`: 8 of the 20 binding items were met and every other one is listed in `signoff/pending`.

The rows of the specification that are measured so far are given in the following table.

| row | figure (bench) | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| range_low | vco.cover_low_ghz | at most 3.904 GHz | 3.524 | 3.331 | 3.729 | met |
| range_high | vco.cover_high_ghz | at least 4.096 GHz | 4.477 | 4.270 | 4.687 | met |
| band_overlap | vco.overlap_min_pct | at least 30 % | 46.9 | 38.9 | 54.4 | met |
| law_prediction | vco.law_margin_pct | at least 10 % | 16.6 | 15.2 | 16.2 | met |
| duty_cycle | drv.duty_pct, 30 mismatch samples | 47 to 53 % | 49.44 to 50.42 | | | met |
| power | loop.power_mw | at most 50 mW at tt | 22.85 | 20.89 | 27.11 | met |
| lock_typical | loop.phase_error_ps | at most 20 ps at tt | 6.44 | | | met |
| lock | loop.phase_error_ps | at most 20 ps | 6.44 | 9.74 | 10.20 | met |
| model_agreement | loop.model_error_pct | at most 20 % | | | | pending |

The jitter, reference spur, bandwidth, peaking, relock and cold-start rows need the model bench, and the logic and flow rows need the logic. None of them is built yet, and each stands in `signoff/pending`.

The loop bench measures the oscillator at codes 0 and 16, lets the exact bank law pick the bank code, measures that code across its band to preset vctrl, and runs the whole transistor IP for 0.5 µs from a 100 ps reference step. Its run in CI is summarised in the following table.

| loop bench | tt | ss | ff |
|---|---|---|---|
| bank code predicted by the law | 6 | 3 | 11 |
| law's frequency of that code at vctrl 0.85 V (GHz) | 4.0247 | 4.0051 | 3.9810 |
| measured frequency of that code at vctrl 0.85 V (GHz) | 4.0342 | 4.0140 | 3.9866 |
| vctrl preset (V) | 0.555 | 0.731 | 0.967 |
| pump code | 6 | 6 | 6 |
| worst phase error, last 32 cycles (ps) | 6.44 | 9.74 | 10.20 |
| CPU time of the 0.5 µs transistor run (s) | 1403 | 1392 | 1524 |

Before this run, the loop was closed on the behavioural views of `model/behav/` and each block was then swapped for its transistors one at a time, at tt. That record, with the runs that missed and why, is in `doc/swaps.rst`. It was made with `benches/blocks/loop_run.py` outside CI.

The transistor run is one ngspice thread per corner with a 5 ps maximum step. Its CPU time was measured while the three corners and the other benches shared the 8 cores, and stays under the 30 minutes a corner beyond which the specification allows the two-run substitute. The bench's own limit is 45 minutes for the whole script.

The lock transient at tt and the oscillator's tuning curves at tt, both from the same CI run, are shown below. They are made by `doc/plots.py` from the benches' tables (`make plots`).

![lock transient](doc/lock_tt.png)

![tuning curves](doc/tuning_tt.png)

## 3 Commands

`make` runs the transistor loop at the typical corner (`signoff sim signoff/swathclock.toml loop --corner tt`). `make test` runs what CI runs: the unit tests of the model and the measurement code, then `signoff run signoff/swathclock.toml -j 8` at every corner, and prints `signoff/pending`.

The project needs `signoff`, the project's sign-off tool, installed on the machine with ngspice and the SKY130 kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which holds every unmet row and every part of the specification that is not built yet.

## 4 Layout of the project

| folder | contents |
|---|---|
| circuits/ | the blocks, one subcircuit a file |
| benches/ | sign-off benches (vco.py, loop.py, drv.sp) and block benches (blocks/) |
| model/ | the bank law, the loop equations, the measurements, the loop deck and the behavioural views (behav/) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the model and the measurements |
| doc/ | block notes (blocks/), the design review (design_review.rst), design failures (failures.rst), the record of block swaps in the loop (swaps.rst) and plots |

The block benches in `benches/blocks/` are plain ngspice decks that include `hdr.spice`, a corner model header, from the folder they run in. `signoff sim` writes such a header for each corner into its run folder (`header.spice`), and a copy of it serves as `hdr.spice`.
