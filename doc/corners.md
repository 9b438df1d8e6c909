# Corner crossings

The benches of the configuration run at tt, ss and ff, where process, supply, temperature and the
passives move together (ss at 1.5 V and -40 C with high resistors and capacitors, ff at 1.95 V and
85 C with low ones). The specification's ranges also allow the crossings below. Each block's short
benches ran once at each of them with `make crossings`, which calls `signoff sim bench/crossings.toml`
with the corners defined there. These runs are not part of CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.5 V | 85 C | high |
| ff_cold | ff | 1.95 V | -40 C | low |
| ff_low_supply | ff | 1.5 V | 85 C | low |
| ss_low_rc | ss | 1.5 V | -40 C | low |
| ff_high_rc | ff | 1.95 V | 85 C | high |

## Results

Schematic figures from `make crossings` on commit 22e7d21 (the circuits of b7fff78), 2026-12-23.
A figure in bold misses its row.

| Row | Limit | ss_hot | ff_cold | ff_low_supply | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| unit_current | 80 to 130 uA | 88.7 | 122.0 | 114.8 | 125.2 | 86.2 |
| unit_current_mismatch, 30 samples | 80 to 130 uA | 81.2 to 92.5 | 110.6 to 128.7 | 105.8 to 118.9 | **114.3 to 130.8** | **78.4 to 90.7** |
| unit_quarter | 0.24 to 0.26 | 0.250 | 0.250 | 0.250 | 0.250 | 0.250 |
| vgl_settle | 300 ns | 196 | 55 | 190 | 207 | 58 |
| aps_current | 6 to 10.5 mA | 7.10 | 9.63 | 9.24 | 8.19 | 6.84 |
| assist_delay | 2 ns | **6.24** | **3.69** | **3.79** | **5.30** | **3.44** |
| assist_release | 3 ns | 2.39 | 1.62 | 2.99 | 1.46 | 2.64 |
| assist_refire | 0 | 0 | 0 | 0 | 0 | 0 |
| array_climb | 10 mV | 4.98 | 5.16 | 5.58 | 5.81 | 4.48 |
| dz_toggles | 0 | 0 | 0 | 0 | 0 | 0 |
| dz_levels | 0 | 0 | 0 | **1 at all five levels** | 0 | 0 |
| dz_decision | 3 ns | 2.18 | 0.90 | 1.53 | 2.47 | 0.97 |
| bias_off, dz_idle | 0.1 uA | 0.0006, 0.018 | 0.0002, 0.006 | 0.011, 0.028 | 0.0002, 0.010 | 0.012, 0.033 |
| bias_supply (budget row, tt) | 30 uA | 21.4 | 32.8 | 28.8 | 28.0 | 24.7 |
| dz_current (budget row, tt) | 15 uA | 10.3 | 15.7 | 12.7 | 9.7 | 15.7 |

bias_supply and dz_current set the current budget at tt only; their figures here are for reference.

## Blocks that stop working

- Dead-zone comparators at ff_low_supply: with vout held at each of the five levels, one output of the
  pair sits on the wrong side and never changes (dz_levels 1 at every level, no toggles). The deck of
  the 1.183 V level was rerun with the internal nodes saved. At the bench's 0.5 ns step the lower
  comparator's latch reset on the clock read (300 ns) although its preamplifier gave it 24 mV towards
  set. With a 0.02 ns step the same deck set the latch on every clock read (280 to 310 ns) and the
  output went high. The miss therefore points to the solver's resolution of the latch at the coarse
  step, which the whole-circuit benches share, more than to the circuit; the latch needs more margin
  against that step at this crossing.
- Unit current in mismatch follows the resistors: with low resistors at ss two of 30 samples exceed
  130 uA (130.8 uA), and with high resistors at ff one sample falls to 78.4 uA.
- The assist delay misses its 2 ns row at every crossing, as at tt, ss and ff.

These stay open under `crossings` in `signoff/pending`. The whole-circuit benches and the iq bench were
not run at the crossings.
