# Real-number model

`model/ldo_model.sv` is a real-number SystemVerilog model of ldo_top. It contains the controller
`rtl/ldo_ctrl.sv` unchanged, and replaces every analog block by the equations below, with
parameters fitted from block runs at one corner. It runs in Icarus with a fixed step of 10 ps; the
transient bench's 5.2 us take about 2 s and 100 us of load steps about 35 s.

## Equations

The output node integrates the currents into the 200 pF capacitor:

    C_out dvout/dt = I_u(h) (n_full + quarter_ratio n_quarter + pair_ratio (p_up + p_dn))
                     + I_aps(h) - i_load - vout / ladder_r_ohm

with h = vin - vout. A unit and the APS are current sources whose current falls in triode:

    I(h) = sat tanh(h / knee) (1 + slope h)

n_full and n_quarter count the register bits 4 to 63 and 0 to 3, each delayed by the driver's on or
off delay. p_up follows below and p_dn follows not above, with the same delays. No unit conducts
while en is low, because vgl then sits at vin.

The dead-zone comparators see vout through a first-order lag dz_lag_s, sample it on the falling
clock edge and set above and below dz_delay_s later. Their edges scale with the soft-started
reference: above is set over dz_hi_v vref_ss / 0.6 V and below under dz_lo_v vref_ss / 0.6 V.

The soft start, with t from en and vref = 0.6 V:

    u = max(t - ss_delay_s, 0)
    r = u - ss_tau_s (1 - exp(-u / ss_tau_s))
    vref_ss = vref - ss_knee_v asinh(sinh(vref / ss_knee_v) exp(-ss_slew_v_per_s r / ss_knee_v))

The assist comparator compares vout with (ast_mid_v - ast_step_v (trim - 16)) vref_ss / 0.6 V. Its
output is inertial: it rises ast_fire_s after vout falls through the threshold and falls
ast_release_s after vout rises back through it, and a crossing shorter than the delay that it
starts leaves no change. A fall within 20 ns of a release fires after ast_refire_s instead, because
the boost part of the comparator's tail is still on then. The APS conducts while the output is high, arm is set, test is low and en
is high. flag is the comparator's output while en is high.

## Parameters

The model bench (`bench/model_bench.py`, the bench `model` of `signoff/ldo.toml`) runs the blocks
through the header and netlist of its corner and fits each parameter:

| Parameter | Block run |
|---|---|
| c_out_f | ac run of the ten output MIM capacitors |
| unit_sat_a, unit_knee_v, unit_slope_per_v | dc sweep of one power_unit with drive_bias, vout from 0.9 V to vin - 0.03 V |
| quarter_ratio, pair_ratio | the same sweep with power_unit_q and power_array's p_up and p_dn |
| unit_on_delay_s, unit_off_delay_s | one unit's current after its on input switches, vout at 1.2 V |
| aps_sat_a, aps_knee_v, aps_slope_per_v | the fired APS with vout falling slowly from 1.14 V |
| ss_delay_s, ss_tau_s, ss_slew_v_per_s, ss_knee_v | vref_ss of drive_bias and soft_start from en |
| ladder_r_ohm | the ladder's current at 1.2 V |
| dz_hi_v, dz_lo_v | both dz_comp instances through the ladder on ramps of 0.125 mV a clock |
| dz_lag_s | the preamplifiers' differential output after 4 mV steps of vout |
| dz_delay_s | falling clock edge to above or below, 5 mV of overdrive |
| ast_mid_v, ast_step_v | test-mode trips at codes 0, 8, 16, 24 and 31 |
| ast_fire_s, ast_release_s | the fixtures of the assist_delay and assist_release benches |
| ast_refire_s | the assist_release fixture with vout turning down again at 20 mV/ns from 1.25 V, about 5 ns after the release |
| spread_mean_*, spread_cov_* | 12 mismatch samples (seeds 101 to 112): test-mode trip at 27 C and 1.8 V, armed trips at -40 and 85 C |

The bench writes `params.txt` (what the SystemVerilog model reads) and `fit.json` (every parameter,
with the fit errors) into its run folder. `model/params_tt.txt`, which the controller's closed-loop
testbench reads, is written by `make model-params` from the same bench at tt.

The model bench then runs the model on the transient bench's stimulus (en at 0.2 us, 20 uA, then
4 mA in 2 ns at 2.2 us, to 5.2 us) and prints undershoot_mv and the other transient figures by the same
measurement code as the transistor bench. It draws 1000 dies from the threshold spread (seed
20261223), trims each by the production procedure in `trim/` on the tester sweep that its test-mode
threshold gives, and prints trim_yield_pct, the share whose armed threshold lies within 3 mV of
1.150 V at both -40 and 85 C.

## Results

The figures below are from `make model` on commit 310476b (2026-12-23): the model bench at each
corner, then the long sequences on each corner's fit. The transistor figures beside them are from the
transient bench on schematics (`.ci/run` on 057888a), whose runs count as void because vout had not
settled at their end. The model is fitted from block runs on schematics, and with the drawn core the
transistors undershoot far more, so the model is optimistic for the drawn macro (`doc/failures.md`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Undershoot, model | 163.3 mV | 165.5 mV | 145.4 mV |
| Undershoot printed by the transistor runs on schematics | 160.9 mV | 174.1 mV | 139.8 mV |
| Model against those runs | +1.5 % | -4.9 % | +4.0 % |
| Overshoot after the step, model | 67.0 mV | 69.0 mV | 56.1 mV |
| Wake-up, model | 1.08 us | 1.21 us | 1.69 us |
| Band of the last 500 ns at 4 mA, model | 95.7 mV | 125.8 mV | 116.1 mV |
| Assist firings after the step, model | 48 | 39 | 201 |
| Recovery, model | not settled | not settled | not settled |
| Trim yield within 3 mV at -40 and 85 C, of 1000 draws | 93.4 % | 49.8 % | 0.3 % |
| Draws whose offset exceeds the trim range | 26 | 31 | 27 |
| Untrimmed threshold sigma at vout, 12 samples | 10.5 mV | 10.8 mV | 10.3 mV |
| Dead-zone lag, fitted | 23.6 ns | 26.3 ns | 20.0 ns |
| Assist delay from rest, and again 5 ns after a release | 5.2, 3.7 ns | 5.8, 4.8 ns | 4.2, 2.5 ns |
| APS current, fitted saturation | 8.25 mA | 7.39 mA | 8.79 mA |

Like the transistors, the model does not settle after the step: the code swings about the 4 mA
balance with a band of 96 to 126 mV and the assist fires at the lows. The model's swing is narrower
than the transistors' (151 to 164 mV). Its trim yield follows the trim bench: the armed threshold at
ff and 85 C lies 6.6 mV on average above the test-mode threshold at 27 C, so almost no draw stays
within 3 mV at ff, and at ss and -40 C the drift of about 3 mV leaves half of the draws outside.

The long sequences ran 102 us of steps (29 steps, seed 7) at each corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest vout after a rising step | 1.048 V | 1.042 V | 1.069 V |
| Highest vout after a release | 1.799 V | 1.499 V | 1.948 V |
| Releases after which vout was not back within 1.2 V +/- 24 mV by the end of the dwell (of 14) | 14 | 9 | 14 |
| Longest recovery from a release that did recover | | 3.7 us | |
| Dwells whose last 500 ns missed the 40 mV band (of 29) | 29 | 25 | 29 |
| Assist firings later than 1 us after a step | 326 | 101 | 2609 |

At a release from 4 mA to 20 uA the surplus units lift vout to vin within tens of nanoseconds,
because the register can only turn one unit off a clock, and vout then falls at 20 uA into the output
capacitor, about 0.1 mV/ns, so it takes 3 to 6 us to come back. No row of the specification limits the
release; the specification leaves an overshoot assist to later work. The largest undershoot of a
rising step, measured from the mean before it, reaches 598, 339 and 674 mV because the step often
comes while vout is still high from the release before; the lowest vout after a rising step is the
figure that the load sees.

The planted fault aps_cascode_fingers (`tests/faults/aps_cascode_fingers.patch`) was applied to a
clone of commit 5bb4775 and the model bench run at tt on it (`signoff sim signoff/ldo.toml model
--corner tt`). The fitted APS current fell from 8.25 to 4.38 mA, the band at 4 mA after the step widened
from 95.7 to 157 mV and the overshoot rose from 88.7 to 98.7 mV. The undershoot moved only from
165.3 to 163.7 mV, because it is set by the comparator's delay before the APS turns on, and the weaker
APS still carries the 4 mA.

## Limits of the model

- The dead-zone comparators' input lag is first order. The transistors' response has a dead time
  of 3 to 4 ns and a faster tail, and a decision test gives a time constant 17 to 19 % longer than
  the fit (28.2 ns at tt), so the model decides about 3 ns early on steps near an edge.
- The assist comparator fires after one of two fixed delays, from rest or again within 20 ns of a
  release; the 20 ns window is taken from the boost's time constant, not fitted. The model switches
  the APS fully on and off at each firing, and after a step it relaxes between about 1.09 and 1.22 V,
  against 1.13 to 1.17 V in the transistor run at tt, so its firing phase lasts longer. At ff, where
  the second firing comes 2.5 ns after the fall, the model's APS goes on relaxing between about 1.14
  and 1.25 V to the end of the run (201 firings), while in the transistor run the relaxation stops
  after about 0.4 us and the assist then fires in bursts at the lows of the loop's swing.
- The assist comparator fires as soon as vout falls below its threshold after en, while in the circuit
  its tail bias is held until the soft start ends; the model's APS can fire during wake-up once armed.
- The APS current is fitted over the headroom that its block run reaches (0.74 to 1.0 V at tt, 0.51 to
  0.90 V at ss), and is extrapolated below that.
- vgl is ideal: the kick of the APS cascode's gate at each firing and the charge of switching units
  do not move the unit current.
- The threshold spread comes from 12 samples at the code 16 only, and the drift of the step over
  temperature is not modelled.
