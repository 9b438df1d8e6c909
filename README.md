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

RESULTS_PLACEHOLDER

## Use

The regulator is simulated with ngspice, the controller is co-simulated through ngspice's d_cosim under
Verilator, and every figure is judged by the sign-off command `signoff`, which the project needs and does
not contain. Only a last line of SIGNOFF PASS from `signoff run signoff/ldo.toml` is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | Builds the co-simulation library, then runs the whole regulator at 27 C and 1.8 V: wake-up, the 20 uA to 4 mA step in 2 ns and steady limit cycling at 20 uA, 1 mA and 4 mA. Prints wake_us, undershoot_mv, recovery_us, dc_error_mv and assist_fires. |
| `make test` | The project's own tests: the trim procedure, the waveform measurements and the gate-netlist writer (pytest). |
| `make corners` | The whole-circuit and block benches at tt, ss and ff, and the dead-zone offset over 30 mismatch samples. |
| `make trim DATA=bench/sweep.csv` | Runs the production trim procedure on a recorded sweep and prints the chosen code. |
| `make sweep` | Records `bench/sweep.csv` from the trim bench's tester sequence at tt (the committed file was made by it). |
| `make logic` | The controller's self-checking testbench in Icarus. |
| `make signoff` | `signoff run signoff/ldo.toml`, as CI runs it. |

`.ci/run` installs the Python packages, builds the co-simulation library and the synthesised controller
from source, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and ends with
`make test`.

The machine must provide ngspice 45 with libngspice and `vlnggen`, Verilator 5, Icarus Verilog 12 or later,
Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, and `signoff`. Python 3 needs numpy and pytest
(`requirements.txt`). The specification names scipy for scripts; nothing here needs it yet, so it is not
installed.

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

At enable, drive_bias settles vgl while the soft start holds vref_ss at zero for about 200 ns, then
vref_ss rises through a two-pole RC, so that the loop, which adds one unit a clock, tracks the target
from code zero. The assist comparator's tail gate is held at its bias until the controller arms the APS,
at the first entry into the dead zone after the loop has been below it, and the controller ignores a flag
that has not been seen low since arming.

## Trim

The trim runs in test mode with the loop held off. The tester forces vout to 1.150 V, steps trim through
the 32 codes, reads flag at each once it has settled, and writes one row a code (`code,vout_v,flag`).
`python3 -m trim FILE` (or `make trim DATA=FILE`) checks that every code 0 to 31 is present once and in
order, that vout was held, and that flag falls exactly once, and picks the first code at which flag reads 0.
That code's threshold lies within one 1.5 mV step below 1.150 V. A skipped code, a garbled or truncated
file, a flag that rises again, or a sweep with no crossing is refused with a message naming the fault.
The trim bench chooses the code this way at 27 C and 1.8 V on each process corner and mismatch sample, and
then measures the threshold at the sample's own temperature and supply.

## Layout

The assist core is not drawn yet. Every figure above comes from schematics with junction areas and
estimated wire loads.

## Documents

- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each.
- `doc/failures.md`: each design failure met, with its cause and fix.
