# kouplassist-ldo

kouplassist-ldo is a digital low-dropout regulator hard macro on SKY130 for the always-on domain of a
microcontroller. It turns a 1.5 to 1.95 V rail into 1.2 V for loads of 20 uA to 4 mA from -40 to 85 C.
A clocked loop moves a thermometer code over 64 pfet_01v8 current units, a proportional pair of units
follows the dead-zone comparators directly to damp the loop, and an analog-assisted path fires an
auxiliary power switch (APS) within nanoseconds of a fast load step while the code catches up. The
assist comparator is biased dynamically through a capacitive coupling from vout to its weak-inversion
tail, after the analog-assisted digital LDO of Woo et al. (IEEE Access, vol. 10, 2022, Sections II.B
and III).

```
 vref ──► drive_bias ──► vgl (gate-low rail of every unit driver, APS cascode gate)
   │            └──────► ib_ast ──► assist comparator bias
   └───► soft_start ──► vref_ss ───────────────┬──────────────────────┐
 vout ──► ladder ──► tap_hi, tap_lo ──► dz_comp x2 ──► above, below ──┼──► ldo_ctrl ──► on[63:0] ──► power_array ──► vout
   │        │                                        └──► p_up, p_dn (proportional pair) ─────────────────────────► vout
   │        └── tap_ast (trim[4:0]) ──► assist_comp ──► assist_driver ──► APS ──────────────────────────────────────► vout
   └── CP ──────────────────────────────────┘               └──► flag ──► ldo_ctrl (caught by a latch), flag pin
```

## Results

The figures below are from the `.ci/run` on a clean clone of commit 310476b (2026-12-23, 8 cores,
1403 s), and a second `.ci/run` on commit fc9ffcd, after two refactors of the benches, gave every figure
unchanged (1524 s); that run ends with SIGNOFF PASS for the drawn core (`signoff/assist_core.toml`) and SIGNOFF OPEN
for the macro (`signoff/ldo.toml`): every item that fails there is listed in `signoff/pending`, and the
three planted faults of the macro and the one of the core are each caught. The whole-circuit and block
figures are from schematics (kit devices with junction areas and estimated wire loads), with the
controller co-simulated; only the core_fire row is on the extracted core, and the model rows are from
the real-number model (`doc/model.md`). Corners: tt at 1.8 V and 27 C; ss at 1.5 V and -40 C with high
resistors and capacitors (224 pF of output capacitance); ff at 1.95 V and 85 C with low ones (178 pF).

After the step the APS relaxes around 1.150 V as a train of short firings for about 0.4 us while the
code climbs, and then lets go. The loop does not settle at 4 mA: vout swings between about 1.13 and
1.31 V to the end of the run at every corner, and the assist fires at some of the lows. Because the band
of the last 500 ns is 151 to 164 mV wide, the measurement fails every transient run, so none of its
figures counts; the figures that those runs printed are given in brackets. The swing comes from the
loop's delay against its one-unit proportional pair. Eight recorded trials (`doc/failures.md`) cut the
delay and enlarged the pair. The best settled into steady code cycles of 48.9, 56.3 and 68.9 mV at tt, ss
and ff and met the mean DC error and the quiet assist at every corner, but it broke the dead-zone
comparators' own rows and the controller's setup timing, so it was not kept. The real-number model,
fitted at each corner, shows the same swing, and with its dead-zone lag cut from 20 ns to 2 ns it still
leaves a band of 46 mV at ff, a unit's travel of about 13 mV a clock beyond each edge of the 20 mV dead
zone.

| Row | Limit | tt | ss | ff | Kind | State |
|---|---|---|---|---|---|---|
| Undershoot, 20 uA to 4 mA in 2 ns (undershoot_typ, undershoot) | 180 mV | (160.9 mV) | (174.1 mV) | (139.8 mV) | schematic | not met: with the drawn core in the whole circuit the undershoot exceeds 180 mV, because the drawn comparator fires several nanoseconds later than its schematic; the bracketed figures are from schematics |
| Recovery into the dead zone | 1.5 us | not settled | not settled | not settled | schematic | open: loop delay |
| Overshoot after the step (own row) | 60 mV | (113.1 mV) | (92.1 mV) | (108.4 mV) | schematic | open: void runs |
| Wake-up to within 2 % at 20 uA | 2 us | (1.03 us) | (1.68 us) | (1.04 us) | schematic | not met: with the drawn core vout overshoots far above the band after en and is not back within 2 us at any corner, because the drawn ladder's tap wiring makes its taps lag vout; the bracketed figures are from schematics |
| Mean DC error, 20 uA to 4 mA, 1.5 / 1.95 V | 24 mV | 11.4 / 22.3 mV | 15.9 / 28.2 mV | 13.0 / 13.4 mV | schematic | open |
| Assist firings under steady 20 uA and 4 mA, 1.5 / 1.95 V | 0 | 0 / 14 | 3 / 9 | 0 / 35 | schematic | open |
| Phase margin of the drive_bias loop | 60 deg | 77.3 deg | 80.3 deg | 77.9 deg | schematic | met |
| Quiescent current of the assist path, and of the macro beyond 20 uA | 3 uA, 80 uA at tt | 2.19 uA, 55.2 uA | | | schematic | met |
| Assist threshold after trim, 30 samples at -40 / 85 C | 4 mV | 2.72 / 3.38 mV | 4.24 / 1.42 mV | 5.77 / 10.99 mV, no value for sample 26 | schematic | open: drift, spread |
| Armed trip against the test-mode trip, 30 samples at tt (own row) | 0.5 mV | 0.95 mV at -40 C, 0.53 mV at 85 C | | | schematic | open (AR-6) |
| Model undershoot at tt, and its agreement with the transistors | 15 % | 163.3 mV, against 160.9 mV printed by a void run on schematics | | | model | not met: with the drawn core the transistors undershoot far more, so the model is optimistic for the drawn macro |
| Model draws within 3 mV after trim, of 1000 (stretch) | 99 % | 93.4 % | | | model | not met, stretch |
| Controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus | met; the closed-loop bench lists 3 misses of the loop itself |
| Controller flow: setup and hold slack at the slow and fast Liberty corners, 5 % derate; violations | 0 ns, 0 ns, 0 | 0.41 ns, 0.11 ns, 0 | | | routed | met |
| Dead-zone edges, 30 samples at tt, one transition each | 1 | 1 in every sample; sigma 3.1 and 4.2 mV | | | schematic | met (the sigma is a stretch row) |
| Disabled macro's supply current (own row) | 2 uA | 0.38 uA | 0.29 uA | 1.36 uA | schematic | met |
| Assist core alone, flag after vout crosses 1.150 V (own row) | 25 ns | 12.5 ns | 15.7 ns | 8.7 ns | extracted | met; the schematics give 4.9, 5.8 and 3.3 ns |

The mean DC error and the firings list 1.5 V and 1.95 V. The trimmed threshold is the largest error over
the runs that gave a value, from the trim bench's run logs. The undershoot row counts on the extracted
core, which the whole-circuit benches of `signoff/ldo.toml` do not use yet. The closed-loop controller
bench counts the model's loop not settling after the step, its firings under a steady 4 mA and its mean
code at 1 mA as misses of the loop, apart from the controller's failures.

![transient bench at tt](doc/transient_tt.png)
![transient bench at ss](doc/transient_ss.png)
![transient bench at ff](doc/transient_ff.png)

The three pictures are generated by `doc/plot_transient.py` from the transient bench's wrdata files of
the `.ci/run` on 310476b. The script needs matplotlib, which CI does not use or install.

### Block figures the plan depends on

| Figure | Target | tt | ss | ff |
|---|---|---|---|---|
| Unit current, vout at 1.2 V (0.6, 0.3 and 0.75 V across) | 80 uA or more at ss, 130 uA or less at ff | 102.8 uA | 93.9 uA | 115.0 uA |
| Unit current, 30 samples at ss and ff | 80 to 130 uA | | 84.6 uA or more | 120.1 uA or less |
| Quarter-width unit current | a quarter of the unit | 25.7 uA | 23.5 uA | 28.7 uA |
| drive_bias supply current | 30 uA at tt (own row) | 26.9 uA | 21.2 uA | 32.6 uA |
| vgl settled after en | 300 ns | 72 ns | 135 ns | 49 ns |
| APS current, vout held at 1.10 V, averaged while the gate is held low | 6 to 10.5 mA | 8.13 mA | 7.52 mA (gate held 79 % of the window) | 9.12 mA |
| Assist delay, vout crossing 1.150 V on a 20 mV/ns ramp through the ladder, to the comparator output | 2 ns | 4.81 ns | 5.47 ns | 3.35 ns |
| APS release, vout rising back through 1.150 V at 45 mV/ns, to the APS gate within 10 % of vin | 3 ns | 2.26 ns | 1.35 ns | 2.51 ns |
| Assist path quiescent current (vina), block bench | 3 uA at tt | 2.20 uA | 1.40 uA | 3.65 uA |
| APS gate rising again with vout held 20 mV / 40 mV below the threshold | 0 | 114 / 1 | 62 / 52 | 1 / 1 |
| APS on with vout above the threshold, tail gate pulled to vina / to vss | 0 ns | 0 / 138.9 ns | 0 / 0 ns | 0 / 138.9 ns |
| APS on after vout falls to 1.160 V, 10 mV above the threshold | 0 ns | 0 ns | 0 ns | 179.9 ns |
| vgl rise while the code climbs two units a clock | 10 mV | 5.0 mV | 5.5 mV | 4.6 mV |
| Dead-zone comparators' supply current | 15 uA at tt (own row) | 13.6 uA | | |
| Dead-zone decision time | 3 ns | | 2.44 ns | 0.99 ns |

The block figures are from the same `.ci/run`. The assist delay misses its 2 ns at every corner; six
recorded attempts, in `doc/failures.md`, show that it follows the tail current on the falling ramp, which
the 3 uA row for the whole assist path bounds. The design review of the new comparator
(`doc/design_review.rst`) found the APS switching on and off with vout 16 to 40 mV below the threshold,
no release with the coupled tail gate forced to vss, a fast fall that fires the APS at ff, an untrimmed
threshold sigma of 10 to 13 mV at vout against 8 mV, and a boost that follows the APS gate, which arm
and test gate. The block benches assist_hold, assist_failsafe and assist_divider now hold those cases as
own rows. These are open items in `signoff/pending`.

### Run time

The `.ci/run` on 310476b took 1403 s on 8 cores and the one on fc9ffcd 1524 s, both within the 30
minutes that the plan aims at. The
trim bench's 180 runs, which had taken 1.5 to 2 minutes each with a dc sweep for the armed trip, now
read the armed trip on a slow ramp in a few seconds (`doc/failures.md`), and the whole-circuit transient
and steady runs (8 to 12 minutes each) are the largest share. The model bench takes about 7 minutes at
tt, the flow about 2 minutes and the drawn core's configuration about 2 minutes. After the run on
fc9ffcd only documents changed, and a `.ci/run` on a clean clone of 7149aa8 gave the same figures but
took 3201 s, above the 30 minutes; its trim and dz_offset benches took about 20 and 23 minutes against
the 11 minutes recorded for the trim bench alone. The cause of the longer time was not traced.

## Use

The regulator is simulated with ngspice, the controller is co-simulated through ngspice's d_cosim under
Verilator, and every figure is judged by the sign-off command `signoff`, which the project needs and does
not contain. Only a last line of SIGNOFF PASS from `signoff run signoff/ldo.toml` is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | Builds the co-simulation library, then runs the whole regulator at 27 C and 1.8 V: wake-up, the 20 uA to 4 mA step in 2 ns and steady limit cycling at 20 uA, 1 mA and 4 mA. Prints wake_us, undershoot_mv, recovery_us, dc_error_mv and assist_fires. |
| `make test` | The project's own tests: the trim procedure, the waveform measurements, the model's fits, trim draws and load sequences, and the gate-netlist writer (pytest). |
| `make corners` | The whole-circuit and block benches at tt, ss and ff, and the dead-zone offset over 30 mismatch samples. |
| `make crossings` | Each block's short benches at the five crossings of `bench/crossings.toml` (outside CI); results in `doc/corners.md`. |
| `make trim DATA=bench/sweep.csv` | Runs the production trim procedure on a recorded sweep and prints the chosen code. |
| `make sweep` | Records `bench/sweep.csv` from the trim bench's tester sequence at tt (the committed file was made by it). |
| `make logic` | The controller's two self-checking testbenches in Icarus: open loop against a reference model of the register, and closed loop around the real-number model with its typical fit (`model/params_tt.txt`). |
| `make model` | Fits the real-number model at tt, ss and ff (the model bench), runs the load step and the 1000 trim draws at each, then 100 us of load steps on each fit. Results in `doc/model.md`. |
| `make model-params` | Rewrites `model/params_tt.txt` from the model bench at tt. |
| `make flow` | The controller through the stock OpenROAD flow for sky130hd in `build/flow`, about 2 minutes on 2 cores. Prints setup_slack_ns, hold_slack_ns and violations. |
| `make signoff` | `signoff run signoff/ldo.toml`, as CI runs it. |
| `make core` | Draws the assist core in Magic (`build/layout/`), with its schematics without wire loads. |

`.ci/run` installs the Python packages, builds the co-simulation library, the synthesised controller and
the drawn assist core from source, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and ends with
`make test`.

The machine must provide ngspice 45 with libngspice and `vlnggen`, Verilator 5, Icarus Verilog 12 or later,
Yosys with read_slang, Magic 8.3, the sky130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`
with OpenROAD and KLayout, and `signoff`. Python 3 needs numpy, scipy and pytest
(`requirements.txt`), which `.ci/run`, `make typ` and `make test` install. The plot generators in `doc/`
also need matplotlib, which nothing in CI uses.

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | supply | 1.5 to 1.95 V input rail, also the logic and driver supply |
| vina | supply | Assist path supply, joined to vin outside the macro so that its current can be measured |
| vss | ground | Common ground |
| vout | output | Regulated 1.2 V |
| vref | input | 0.6 V reference |
| clk | input | 50 MHz clock |
| en | input | Enable, active high. Low clears the code, disarms the APS and opens every bias branch. Must be low while vin ramps. |
| test | input | Trim test mode. The code is held at zero and the APS is disarmed, while flag still works. |
| trim[4:0] | input | Assist threshold trim; a higher code lowers the threshold by 1.5 mV at vout |
| flag | output | Assist comparator output, buffered |

## Operation

The dead-zone comparators evaluate on the falling clock edge against tap_hi and tap_lo of the ladder,
which place the dead zone at 1.19 to 1.21 V. The controller shifts one unit on for each rising edge while
below is latched and one off while above is latched, with its clock gated so that the register clocks only
when a shift is due. The proportional pair adds one unit while below and removes one while above.

A load step drops vout at 18 to 23 mV/ns. When vout crosses the assist threshold, 1.150 V at code 16, the
assist comparator fires the APS, a full-swing switch in series with a cascode whose gate sits at vgl, so
that its current is a fixed number of unit currents. The flag sets an asynchronous latch in the
controller, which then shifts two units a clock, and holds off down-steps for two clocks after it.

At enable, drive_bias settles vgl while the soft start holds vref_ss at zero for 50 to 85 ns, then
vref_ss slews up at about 0.9 V/us through a follower and an RC and eases onto vref (the model bench's
fit, `doc/model.md`), so that the loop, which adds one unit a clock, tracks the target
from code zero. The controller arms the APS at the first entry into the dead zone after the loop has been
below it, and the driver ignores a flag that has not been seen low since arming. Nothing that biases the
assist comparator depends on arm or test, so test mode biases it exactly as operation does.

The assist comparator's tail has three parts. A static part mirrored from ib_ast is always on, so the
inputs set the output at any bias of the coupled part. The coupled part's gate follows vout through CP, so
a fast fall of vout raises its current exponentially. A boost part follows the APS gate down at once and
back up over some tens of nanoseconds, so the comparator runs at tens of microamps while it fires and just
after, lets go within about 2.5 ns of vout rising back through the threshold, and fires again quickly if
vout falls once more. After a step the APS therefore relaxes around 1.150 V as a train of short firings.

## Trim

The trim runs in test mode with the loop held off. The tester forces vout to 1.15075 V, half a step above the
1.150 V target, steps trim through the 32 codes, reads flag at each once it has settled, and writes one row a code (`code,vout_v,flag`).
`python3 -m trim FILE` (or `make trim DATA=FILE`) checks that every code 0 to 31 is present once and in
order, that vout was held, and that flag falls exactly once, and picks the first code at which flag reads 0.
That code's threshold lies within half a step (0.75 mV) of 1.150 V. A skipped code, a garbled or truncated
file, a flag that rises again, or a sweep with no crossing is refused with a message naming the fault.
The trim bench chooses the code this way at 27 C and 1.8 V on each process corner and mismatch sample, and
then measures the threshold at the sample's own temperature and supply.

## Controller flow

`make flow` takes `rtl/ldo_ctrl.sv` with `SKY130_CELLS` defined, so that both clock gates are
sky130_fd_sc_hd__dlclkp_1 and the flag catch is a sky130_fd_sc_hd__dfbbp_1, through the stock
OpenROAD-flow-scripts flow for sky130hd (`flow/config.mk`, `flow/ldo_ctrl.sdc`). The flow repairs
timing at two corners, slow (ss_n40C_1v44, below the 1.5 V rail) and fast (ff_n40C_1v95), with a
hold margin of 0.1 ns and OR_SEED fixed. `flow/final.tcl` then times the routed layout with its
extracted parasitics at both corners, and `flow/run_flow.py` prints the worst slack over both and
the sum of three violation counts: the detailed router's last DRC count, the nets that
check_antennas finds, and the items of the platform's KLayout DRC deck on the final GDS. That
deck checks the back end and the grid only.

The clock is 50 MHz with 0.1 ns of uncertainty and a 5 % early and late derate on every cell and
net. The gate pins of both clock gates keep the cell's setup and hold checks, and the flops
released by the enable synchroniser keep their recovery and removal checks.

| Port | Timing | Reason |
|---|---|---|
| above, below | 0.5 to 4 ns after the falling edge at the clk pin | the dead-zone comparators latch on the falling edge and decide within 3 ns at ss |
| on[63:0], arm | within 6 ns of the rising edge at the clk pin | the units must have turned before the next falling-edge sample |
| en | bounded to 20 ns, no hold check | asynchronous clear, released through the run_gate latch and the two enable_sync flops |
| flag | bounded to 20 ns, no hold check | sets the catch through SET_B at any time, with flag_stage and flag_synced as its synchroniser |
| test | bounded to 20 ns, no hold check | set by the tester and held for many clocks |

At the slow corner the code reaches its ports about 5.5 ns after the clock edge, most of it in the
two clock gates and the tree behind them. The co-simulation's output bridges assume about 0.6 ns.

## Layout

The assist core (assist_comp, assist_driver and ladder) is drawn by `layout/assist_core.tcl` in Magic from
the kit's device generators. `make core` writes `build/layout/CELL.mag` and `CELL.gds` for the three blocks
and the core, and copies of their schematics without the wire-load estimates (`cw_*`), which the
extraction replaces. `signoff run signoff/assist_core.toml` checks each block and the core with Magic's
and KLayout's DRC and with netgen, extracts capacitance only, and runs the core alone in
`bench/core_fire.sp`. The whole-circuit benches in `signoff/ldo.toml` still simulate the schematics.

![assist core](doc/assist_core.png)

The picture is drawn by `python3 doc/plot_layout.py build/layout/assist_core.gds doc/assist_core.png`.

Each block is a row of n-channel devices under a routing channel and a row of p-channel devices over it.
Every device has its own guard ring, which carries its body. Drains, sources, gates and bodies leave on
met2 stubs to met3 tracks, one for each net in the part of the channel that faces the row, and a met4
column joins a net's two tracks. The MIM capacitors stand over the p-channel row and drop to their tracks
on met4. In the core the blocks stand side by side (driver, comparator, ladder), and each port is carried
on met4 from its track to a met3 bus below the blocks, where the core's ports are labelled.

| Cell | Area (um2) |
|---|---|
| assist_comp | 4116 |
| assist_driver | 16899 |
| ladder | 81921 |
| assist_core | 176200 |

The input pair of the comparator is drawn as two halves a side in the order A B B A between two
dummies, and the mirror load the same way. The string is one row of its 45 res_high_po segments with a
dummy at each end, spaced 0.9 um apart. Resistor lengths are drawn on the 5 nm grid. The twelve 100 um
switches of the APS are one device of 6 rows of 40 fingers (w = 5 um), and the cascode's 948 fingers are
two devices of 6 rows of 79, so that no p diffusion lies 15 um or more from its ring (LU.3). xctop
(36.2 um) and xcbot (31.6 um) are larger than the 30 um that the MIM generator allows by default, so the
script raises its limit for them; both decks pass them.

On the extracted core the flag rises 12.5, 15.7 and 8.7 ns after vout crosses 1.150 V at tt, ss and ff
(`signoff sim signoff/assist_core.toml core_fire`), against 4.9, 5.8 and 3.3 ns on the same schematics
without their wire loads (`--schematic`). Most of the difference is the wiring of the comparator's o2, d2
and ob: with their extracted capacitors taken out of an earlier extraction, the tt figure fell from
15.2 to 6.3 ns. The row of this configuration (25 ns) only shows that the drawn core fires while vout
is held low. The extracted core has about 1,460 devices, because every
finger is a device, and its run of 0.35 us takes about a minute at a corner with KLU.

## Documents

- `doc/datasheet.md`: the macro's reference manual, with every row of the specification and its figures.
- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `doc/model.md`: the real-number model, its equations, fits and results.
