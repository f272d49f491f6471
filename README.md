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

RESULTS_TABLE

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
| doc/ | block notes, design review, design failures and plots |
