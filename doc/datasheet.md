# kouplassist-ldo datasheet

kouplassist-ldo is a digital low-dropout regulator hard macro on SKY130 for an always-on domain. It
regulates vout to 1.2 V from a 1.5 to 1.95 V rail for loads of 20 uA to 4 mA, from -40 to 85 C. A
clocked loop moves a thermometer code over 64 current units, a proportional pair of units follows the
dead-zone comparators directly, and an analog-assisted path fires an auxiliary power switch (APS)
within nanoseconds of a fast load step. The 200 pF output capacitor is a MIM array inside the macro.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.5 to 1.95 V | Input rail, also the logic and driver supply |
| vina | supply | equal to vin | Assist path supply, joined to vin outside the macro |
| vss | ground | 0 V | Common ground |
| vout | output | 1.2 V, 20 uA to 4 mA | Regulated output |
| vref | input | 0.6 V | Reference from the bandgap buffer |
| clk | input | 50 MHz, vin levels | Loop clock |
| en | input | vin levels | Enable, active high. Low clears the code, disarms the APS and stops every bias current. It must be low while vin ramps. |
| test | input | vin levels | Trim test mode. The code is held at zero and the APS is disarmed, while flag still works. |
| trim[4:0] | input | vin levels | Assist threshold trim code. A higher code lowers the threshold by about 1.5 mV at vout. |
| flag | output | vin levels | Assist comparator output, buffered, for the tester |

## Operation

The dead-zone comparators sample the ladder's taps on the falling clock edge, so that the dead zone
lies between 1.19 and 1.21 V. On each rising edge the controller switches one unit on while vout is
below the dead zone and one off while it is above, and its register clock is gated so that it runs only
when a step is due. The proportional pair adds one unit while below is latched and removes one while
above is latched, within 3 ns of the decision.

A load step drops vout at 18 to 23 mV/ns. When vout crosses the assist threshold, 1.150 V at the middle
code, the assist comparator turns the APS on. Its current is a fixed number of unit currents, set by a
cascode at vgl. The flag sets a latch in the controller, which then steps two units a clock while vout
is still below the dead zone, and holds off down-steps for two clocks after each caught firing. The APS
turns off within 3 ns of vout rising back through the threshold, so after a step it relaxes around
1.150 V as a train of short firings while the code climbs.

## Modes

| Mode | en | test | Behaviour |
|---|---|---|---|
| Off | 0 | x | Code cleared, APS disarmed, every bias branch open |
| Wake-up | rising | 0 | vgl settles within 300 ns, the soft start ramps the reference of the dead zone from zero, and the loop tracks it from code zero |
| Regulation | 1 | 0 | The loop holds vout in the dead zone; the APS is armed at the first entry into the dead zone from below |
| Trim | 1 | 1 | Code held at zero, APS disarmed, comparator biased as in regulation, flag readable |

en must be low while vin ramps, and the load must stay within 20 uA to 4 mA once en is high.

## Real-number model

`model/ldo_model.sv` is a real-number SystemVerilog model of the macro for system simulation. It
contains the controller's RTL unchanged and models the units, the proportional pair, the APS, the
dead-zone and assist comparators, the soft start, the ladder and the output capacitor by equations
whose parameters the model bench fits from block runs at each corner (`doc/model.md`). It reads its
parameters from a file given by `+params=FILE`; `model/params_tt.txt` holds the typical fit. At tt
its undershoot for the 2 ns step is 163.3 mV, against 160.9 mV printed by a void run on schematics;
with the drawn core the transistors undershoot far more, so the model is optimistic for the drawn macro.

## Trim procedure

The assist threshold is trimmed once on the tester, in test mode at 27 C and 1.8 V.

1. Apply vin and vref, hold en low, then raise en and test together.
2. Force vout to 1.15075 V, half a step above the 1.150 V target, which centres the quantisation error.
3. For each code from 0 to 31 in rising order, set trim[4:0] and read flag once it has settled. The
   trim bench reads each code as an operating point, so no settling time has been measured.
4. Write one row a code to a CSV file with the header `code,vout_v,flag`, where vout_v is the forced
   level read back and flag is 0 or 1.
5. Run `python3 -m trim FILE`, which prints the chosen code, and drive trim[4:0] with it in
   operation.

The procedure refuses a sweep with a missing, repeated or out-of-order code, a vout that moved by more
than 0.1 mV, a flag that rises again, a flag that never changes, or a truncated or
garbled file, and names the fault. It picks the first code at which flag reads 0.

## Characteristics

Figures are at tt (1.8 V, 27 C), ss (1.5 V, -40 C, high resistors and capacitors, 224 pF) and ff
(1.95 V, 85 C, low resistors and capacitors, 178 pF), from the `.ci/run` on a clean clone of commit
310476b unless another run is named. Kind says whether a figure comes from schematics, from the
extracted core, from the real-number model, from a logic simulation or from the routed controller.
Every row not met is listed in `signoff/pending` of that commit with its reason.

| Row | Limit | tt | ss | ff | Kind | State |
|---|---|---|---|---|---|---|
| Undershoot, 20 uA to 4 mA in 2 ns | 180 mV, extracted core | (160.9 mV) | (174.1 mV) | (139.8 mV) | schematic | not met: with the drawn core in the whole circuit the undershoot exceeds 180 mV, because the drawn comparator fires several nanoseconds later than its schematic; the bracketed figures are from schematics |
| Undershoot, stretch | 120 mV | (160.9 mV) | (174.1 mV) | (139.8 mV) | schematic | not met, stretch |
| Recovery into the dead zone after the step | 1.5 us | not settled | not settled | not settled | schematic | not met: the loop swings 151 to 164 mV at 4 mA |
| Assist firings under steady 20 uA and 4 mA, 1.5 / 1.95 V | 0 | 0 / 14 | 3 / 9 | 0 / 35 | schematic | not met |
| Mean DC error, 20 uA to 4 mA, 1.5 / 1.95 V | 24 mV | 11.4 / 22.3 mV | 15.9 / 28.2 mV | 13.0 / 13.4 mV | schematic | not met at ss and 1.95 V |
| Dead-zone edge offset, untrimmed, sigma of 30 samples (upper / lower) | reported | 3.1 / 4.2 mV | | | schematic | reported |
| Assist threshold after trim, 30 samples at -40 / 85 C | 4 mV | 2.72 / 3.38 mV | 4.24 / 1.42 mV | 5.77 / 10.99 mV | schematic | not met at ss and ff; sample 26 at ff gave no value |
| Assist threshold before trim, largest of the same samples | reported | 22.4 mV | 21.7 mV | 26.5 mV | schematic | reported |
| Quiescent current of the assist path | 3 uA at tt | 2.19 uA | | | schematic | met |
| Quiescent current of the macro beyond a 20 uA load | 80 uA at tt | 55.2 uA | | | schematic | met |
| Wake-up to within 2 % at 20 uA | 2 us | (1.03 us) | (1.68 us) | (1.04 us) | schematic | not met: with the drawn core vout overshoots far above the band after en and is not back within 2 us at any corner, because the drawn ladder's tap wiring makes its taps lag vout; the bracketed figures are from schematics |
| Phase margin of the unit-current bias loop | 60 deg | 77.3 deg | 80.3 deg | 77.9 deg | schematic | met |
| Model undershoot | reported | 163.3 mV | (165.5 mV) | (145.4 mV) | model | reported; ss and ff from `make model` |
| Model undershoot against the transistors' | 15 % | against 160.9 mV printed by a void run on schematics | | | model | not met: with the drawn core the transistors undershoot far more, so the model is optimistic for the drawn macro |
| Model draws within 3 mV after trim, of 1000 (stretch) | 99 % | 93.4 % | (49.8 %) | (0.3 %) | model | not met, stretch; ss and ff from `make model` |
| Controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus | met |
| Controller setup and hold slack, slow and fast Liberty, 5 % derate | 0 ns | 0.41, 0.11 ns | | | routed | met |
| Controller routing, DRC and antenna violations | 0 | 0 | | | routed | met |

Figures in brackets were printed by runs that count as void, because vout had not settled at their end,
or, for the model at ss and ff, by `make model` on the same commit, where no row judges them. The assist
threshold after trim is the largest error over the runs that gave a value. The macro's own rows (unit
current, APS current and release, dead-zone comparators, bias, disabled current and the drawn core) are
in the README's results. The closed-loop controller bench also lists three misses of the loop itself
(no settling after the step, firings under a steady 4 mA, the mean code at 1 mA), which the regulator's
rows above carry.

## Curves

![load step at tt](transient_tt.png)
![load step at ss](transient_ss.png)
![load step at ff](transient_ff.png)

The load step at each corner on schematics: wake-up at 20 uA, then 20 uA to 4 mA in 2 ns, 2 us
after en. The APS relaxes around 1.150 V while the code climbs, and the loop then swings about the dead
zone to the end of the run.

![steady windows at tt](steady_tt.png)

The steady bench at tt and 1.5 V, in its 20 uA, 1 mA and 4 mA windows. At 20 uA vout ramps between
1.20 and 1.22 V, and at 1 mA the loop swings with firings at the lows. At 4 mA and 1.5 V vout stays at
1.20 V for the whole window; why the loop holds still there was not traced.

![trim sweep](trim_sweep.png)

The tester's sweep at tt (`bench/sweep.csv`, written by `make sweep`), with the code that the trim
procedure picks.

![trimmed spread](trim_spread.png)

The armed threshold of the trim bench's 30 mismatch samples at each corner and temperature, at the
middle code and after trim with the code chosen at 27 C and 1.8 V. At ff and 85 C the threshold drifts
up by about 6.6 mV on average from the trim temperature.

![assist core layout](assist_core.png)

The drawn assist core: the driver, the comparator and the ladder side by side, 176,200 um2, DRC and LVS
clean in `signoff/assist_core.toml`.

The pictures are made by `doc/plot_transient.py`, `doc/plot_steady.py`, `doc/plot_trim.py`,
`doc/plot_trim_spread.py` and `doc/plot_layout.py` from the runs named above (the `.ci/run` on 310476b
for the load step, the steady windows and the trimmed spread).
