# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

## drive_bias: no headroom for the reference resistor at ss
The first cut forced vref across a resistor directly below vgl. At ss and -40 C the pfet_01v8 replica needs about 1.29 V of gate drive, so vgl sits near 0.21 V, below the 0.6 V resistor node, and the loop cannot close. The resistor current is now mirrored up through an lvt pfet mirror and down through an nfet mirror that sinks eight times the reference into the replica.

## drive_bias: unit current tracked badly across corners
A w=24 unit against a w=2.2 replica, and a w=6 sink against a w=1 diode, gave 93.6 uA at ss and 81.3 uA at ff against 87.9 uA at tt (unit_current bench, first cut). Every ratio is now built from identical fingers (w=2, l=0.5 for the unit and its replica).

## drive_bias: channel-length modulation at ff
An lvt pfet mirror at l=1 raised the ff unit current to 140.8 uA. The mirror went back to l=2.

## drive_bias: vgl settled too slowly
The first cut settled vgl in 416 ns at ss, and up to 698 ns at ss once the assist switch's cascode gate was attached, against 300 ns. Holding the OTA output at vin while disabled, resizing the mirrors and decoupling, and an nfet that sinks vgl only while the replica is starved brought it to 207 ns (268 ns with the assist driver attached).

## drive_bias: ib_ast too small at ss
A minimum-width sink gave 0.157 to 0.19 uA at ss. It is now w=1, l=3.

## soft_start: time constant short by a third
The first resistor had 256 squares instead of 390, which gave 164 ns at tt. The two bodies are now 195 um long (249 ns at tt, 311 ns at ss, 196 ns at ff).

## Controller co-simulation: outputs wider than 64 bits
The stock Verilator shim of ngspice does not compile for an output port wider than 64 bits, and reads bits above 31 wrongly. The controller's single output vector has 65 bits, so `mk/cosim.mk` builds a patched copy of the shim in build/cosim and fails if the patch does not apply. `ngspice vlnggen` exits 0 when it fails, so the rule also checks that the library exists.

## Controller co-simulation: library path in a listed cell
signoff replaces $ROOT in a deck and in the files that it includes, but not in the file of a listed cell. With the co-simulation subcircuit listed as a cell, d_cosim could not load its library. The subcircuit is now included by ldo_top and is not a listed cell.

## Whole-circuit run: load pulled vout to -4.3 V before enable
With a 20 uA current-source load from time zero and every unit off, the operating point put vout at -4.3 V. The bench load now starts with en.

## Whole-circuit run: bond-wire ringing held the time step at 20 ps
The 1 nH supply inductance and the macro's small capacitance on vin rang near 2 GHz with a Q near 70, and every clock edge excited it again, so the simulator took about 600 points for every 10 ns. A 20 pF MIM on vin in series with about 7 ohm of poly, near the characteristic impedance of the bond wire, damps it and cut the points to about 145 for every 10 ns.

## Controller: the assist armed at enable
At enable both dead-zone comparators compare zero with zero and read as inside the dead zone, so the first cut armed the APS on the first clock. The hold switch then released the assist comparator's tail gate during the soft start, CP pushed it off with the rising vout, and the dead comparator's high output ran the code to 64 through two-unit boosts (whole-circuit run at tt, vout at 1.8 V). The dead zone now counts as entered only after the loop has been below it, and the controller boosts only when armed and after the flag has been seen low since arming. The logic bench checks both.

## Ladder: taps lagged vout by hundreds of nanoseconds
The compensation capacitors sat at the two ends of the 44 kohm middle section, which with 2 pF formed a pole near 2 MHz, and the dead-zone comparators' input capacitance detuned the divider. During wake-up tap_lo lagged the resistive ratio by 7 %, and at 10 MHz tap_hi carried only 0.13 of vout against 0.50 (AC run of the ladder with its loads). Both capacitors now meet at t16, sized for the 0.6/1.15 ratio with the comparators' load counted, which gives 0.487 at 1 MHz against 0.496 at DC.

## Soft start: overshoot at wake-up
With a one-pole 250 ns soft start, the ramp's initial slope needs about ten units at once, and the code also counted up while vgl was still settling, so vout overshot to 1.6 V at tt and a 20 uA load took microseconds to bring it back. The soft start now waits about 200 ns for vgl and rises through two poles, so that it starts with zero slope. Its capacitors are 4 pF each, because the dead-zone comparators kick vref_ss at every clock edge.

## Dead-zone comparators: kickback moved the trip points by tens of millivolts
The pmos StrongARM's tail swings about 1 V when evaluation starts, which kicked tap_lo by up to 90 mV and vref_ss by 20 mV in the whole-circuit run at tt, and corrupted the decisions. Equal RC filters at the inputs made the kick common-mode at the gates but still left trip errors of 10 to 30 mV, because the ladder taps and vref_ss relax differently. An nmos-input version kicked the taps by 200 mV through the drains' swing and was dropped. The comparator now has a static pmos preamplifier with resistor loads, so the kick lands on two equal nodes, and small latch input devices.

## Dead-zone comparators: preamplifier resistors a third of their value
The load and bias resistors were drawn 100 and 330 um long at 0.35 um width, about 91 kohm and 300 kohm instead of 300 kohm and 1 megohm, so the preamplifier's gain was near 1.3 and it drew about 4.5 uA. They are now 330 and 1100 um long.

## Dead-zone comparators: both outputs set and reset the latch at once
The pmos core resets both outputs low, and both rise together before the latch splits them. Inverters that tripped at half of vin saw both rise, set and reset the latch at once, and left its state to whichever released last, so at 1.95 V both comparators read inp above inn with 5 mV the other way (dz_offset bench at ff). The first inverters now trip near three quarters of vin. At tt the edges then sit within 0.03 mV of 1.21 and 1.19 V, while ss and ff still show -8 and +9 to +30 mV (dz_offset bench, nominal devices), which is open.

## Steady bench: the loop runs away at 1.95 V
In the 1 mA window at 1.95 V vout rose to 1.8 V and later fell below zero (steady bench at tt). A fast rise of vout pushed the assist comparator's tail gate off through CP, its output then sat high, and the armed APS and the boosted code drove vout further up. A controller change that disarmed the assist when the flag read high at four clock edges in a row above the dead zone was tried and taken out again: in the transient bench at tt the APS relaxation after the step read as a stuck flag, the assist was disarmed mid-recovery and vout fell to -3.6 V (undershoot_mv 4833). The comparator was rebuilt to fail safe (next entries); the steady bench no longer runs away, and the loop's own swings are an open entry below.
## Dead-zone comparators: the latch's state biased the next decision
A latch driven straight from the StrongARM's outputs loads them differently according to its state, which gave 1 to 10 mV of hysteresis (1 mV and 3 mV steps at tt and ff). Each output now drives an inverter of its own, and the latch sits behind them.

## Assist switch: the cascode's kick on vgl starved the switch
With the switch on the vin side, the cascode's source jumped by 1.2 V at each firing and its 2,880 um of gate kicked vgl up by 0.28 V, so the APS delivered almost nothing and vout fell to -4.8 V after the step (whole-circuit run at tt). The cascode now sits on the vin side with its source fixed, and the switch on the vout side. Without the switch's degeneration the current rose to 13.8 mA at tt, so the cascode went from 120 to 90 unit fingers (7.7, 10.0 and 11.8 mA at ss, tt and ff).

## Assist comparator: tail at a fifth of its current at ss
MRC at l=20 was several megohms at ss and -40 C, so the tail gate was still settling 0.4 us after arm and the tail ran at about a fifth of its current on the ramp. MRC is now l=4.

## Assist comparator: hold switch nearly off at ss
A single pfet is near threshold once vbp_a falls below 0.9 V, which left the tail gate 76 to 100 mV from vbp_a. The hold switch is now an lvt transmission gate.

## Assist comparator: tail dead 1 us after enable (DR-6)
The soft start pushes about 0.24 pC through CP into vbp_a, which ib_ast alone took microseconds to remove (tail current 0 at ss and 0.027 uA at tt, 1 us after en). A weak sink of about one ib_ast now pulls on vbp_a while arm is low (1.21 uA at ss, 2.98 uA at tt, 4.48 uA at ff). A stronger sink moved the test-mode trip point by 10 to 21 mV.

## Assist comparator: false firing while its bias starts
While the tail is still dead, the output node floats and can sit high, so the APS fired as soon as arm rose. A latch in assist_driver now enables firing only after the comparator output has been low once since arming.

## Assist comparator: current mirrors of unequal widths in weak inversion
At ss and -40 C a w=1 against w=0.5 pfet mirror gave 1.08 times instead of 2, so the comparator never fired at ss. Every ratio is now built from whole copies of one device.

## Assist comparator: delay above 2 ns
On the 20 mV/ns ramp through the ladder the comparator fires 4.7, 5.3 and 4.2 ns after vout crosses 1.150 V at tt, ss and ff (assist_delay bench), against 2 ns. Five recorded attempts changed the topology and sizes. The delay follows the static tail current: a tail of six units reaches 2.2 and 1.9 ns at ss and ff but draws 3.0 uA at tt, which breaks the 3 uA row for the whole assist path. This stays open.

## iq bench: the controller's ground was left floating
The replay deck tied the synthesised controller's vgnd port to a node of that name and not to ground, so its supply current read -0.011 uA in the CI run of fc3a27d, and iq_macro_ua (30.97 uA) counted the analog share alone. The instance now ties vgnd to ground. The iq bench run again alone on 9bbcb60 gave 16.5 uA for the controller and 47.5 uA for the macro.

## Controller: one firing gave two boosts
The catch flop cleared only on the edge after the synchroniser had taken it, so a single 1.5 ns flag pulse stayed in the synchroniser for two clocks and shifted four units, and a firing that arrived after vout had recovered still boosted. The catch now clears on every rising edge (it stays set while flag is high), so a clock period with a firing in it passes exactly one pulse, and a boost is taken only while below is latched. Down-steps are held for two clocks after any firing, because each firing lifts vout into or above the dead zone for a few nanoseconds (logic bench, single pulse, late firing and pulse-train cases).

## recovery_us passed an unsettled run
The figure stopped at the first crossing of 1.19 V after the last firing, so a run whose vout still swung between 1.28 and 1.49 V at its end read 1.27 us. It now runs from the step to the last time vout leaves the band of its final 500 ns, and fails when that band's mean is more than 24 mV from 1.2 V or the band is wider than 40 mV. On the old comparator the tt run now reports `vout has not settled: its mean over the last 500 ns is 1.5761 V` (transient bench at tt, commit 2e0ac52).

## Controller: 45 uA with en low
With en low the register's clock gate stayed open whenever below read high, so the 64 register flops were clocked in reset and the controller drew 45.1 uA (disabled bench at tt, synthesised cells). Every flop now takes its clock through a second clock gate enabled by en, and the register's gate is closed until the reset synchroniser releases; the controller then draws 0.37 uA with en low.

## drive_bias: unit current spread in mismatch
The first cut of the replica loop had one replica finger and an 8 by 1 um lvt pair, and each unit was one m=12 device. Over 30 samples at ss the unit current ran 76.9 to 104.5 uA, two of them below 80 uA (unit_current with --samples 30). Copies made with m share one mismatch draw, so the unit carried the spread of a single 1 um2 finger, and the replica added as much again. Every multi-finger device of the unit and of drive_bias now sets mult equal to m, the replica has two fingers and the pair is 16 by 2 um.

## power_unit: twelve finger instances slowed the array eightfold
Writing the unit's fingers as twelve instances, so that each drew its own mismatch, took array_climb at tt from 1 min 19 s to 10 min 42 s. The unit is one m=12 device again, with mult=12.

## drive_bias: the bias woke too slowly at ss
With the bias mirrors at w=4 l=2 the bp node held about 0.5 pF and took some 100 ns to fall through its 1 Mohm resistor. Later the y mirror's 58 um2 of gate kept x at its limit for 50 ns after the tap had crossed vref. vgl fell 12 mV below its target and took 377 ns to settle at ss (start-up run of drive_bias with the unit drivers and the assist driver, outside the benches). The bias diode now runs from a 650 um resistor with w=2 l=1 mirrors, and the y mirror uses w=0.5 l=1 fingers.

## drive_bias: tail kick and rail tie during the boost
Pulling bp down while the boost ran woke the amplifier sooner, but xsink then pulled vgl ahead of vgl_aps and vgl fell to 0.16 V at ss before it recovered (settling 552 ns, same start-up run). A transmission gate between vgl and vgl_aps during the boost was too weak to hold them together. Both were taken out.

## drive_bias: slow tail behind vgl_aps
With 1 kohm between vgl and vgl_aps, the 95 pF behind it put a slow pole and zero near 1.7 MHz into the loop. vgl crept back over several hundred nanoseconds after the boost, and one of 30 samples at ss settled in 329 ns (unit_current with --samples 30). The resistor is now about 300 ohm. The assist cascode's gate kick reaches vgl through it more strongly, by up to 6.4 mV at ff (aps_kick).

## drive_bias: leakage with en low at ff
The boost inverter's pfet at w=1 l=0.15 leaked 53 nA at ff, 85 C with en low, and lvt mirror fingers of l=0.5, tried for a faster bias start, leaked 248 nA. The inverter's pfet is now w=0.42 l=0.5 and the mirrors stay at l=1.

## aps_kick: supply ringing read as a kick
Measured against ground, vgl_aps moved 282 mV when the assist switch fired (aps_kick at tt), because vin rang on the bench's 1 nH and every capacitor on vgl_aps returns to vin. The bench now reads the cascode's gate drive, vin less vgl_aps. That moved 10.5 mV at tt with 70 pF on vgl_aps, so the capacitor went to 95 pF.

## Soft start: vout overshot the ramp at wake-up
Once vgl held its level while units switched, the two-pole soft start (poles near 230 and 35 ns) overshot vout to 1.50 V at tt, and a 20 uA load takes microseconds to bring it back (transient bench at tt on commit c444c05; a discrete-time model of the loop gave the same 1.50 V). The target's acceleration at the start of the ramp was several times what the loop can give by adding one unit a clock. Two further RC ladders were tried: two poles near 270 and 90 ns, and three impedance-scaled stages (32, 8 and 2 pF). Both tracked better, but their slow tails left vout outside the 2 % band at 2 us at ss (1.15 and 1.14 V, wake-up runs of the whole circuit with the assist switch disconnected). The soft start is now a follower whose output slews at a tail current taken from vgl into a MIM capacitor, so its ramp needs about three units at every corner, followed by a 100 ns RC that rounds both corners; vref is switched onto the ramp node once the ramp is over. In the same wake-up runs, vout entered the band at 1.47, 1.80 and 1.15 us after en at tt, ss and ff, before the tail current and end delay were raised to their present values.

## Dead-zone comparators: the chatter at ff was the solver's error on a 12 mV latch input (DR-17)
With vout fixed at 1.2000 V at ff on nominal devices, the first cut's above output toggled 36 times in 1.6 us in a scratch deck, while its preamplifier held a steady 12.5 mV at the latch (gain 2.7 for the 4.5 mV input). The latch decided within 0.5 ns of the falling edge, while its own kick slewed both of its gates by 90 mV, and the same deck gave no toggle with reltol at 1e-5 or with a 5 ps step. The preamplifier's load time constant was not the cause, because its output before each decision was the same to 0.01 mV in every cycle. The preamplifier now has a gain of 7 to 10, which puts some tens of millivolts on the latch, and dz_hold finds no toggle at any level or corner with a 0.5 ns step.

## Dead-zone comparators: the latch's cross-coupled pair carried as much offset as its input pair
With a preamplifier gain of 7 and the latch inputs at 0.42 V, a 10 mV shift on one cross-coupled pfet moved the trip point by 0.9 mV, against 1.4 mV for the same shift on a latch input device, and the input-referred sigma was 2.5 mV over 60 samples (servo deck with ideal inputs at tt). Six tail copies instead of four raise the gain to 9.5 and the latch's input common mode to 0.6 V, which lowers the latch pair's overdrive, and the cross-coupled pfet's share fell to 0.39 mV.

## Dead-zone comparators: bias took 0.7 us to start
The enable switch at the foot of the bias resistor let the string charge to vin while disabled, and 0.5 pF of mirror gate then slewed down on 0.45 uA, so the preamplifier was unbiased for about 0.7 us after en and both outputs toggled on kickback alone. The switch now sits at the top of the string (an lvt nfet, since pb is near 0.75 V at ss) and the mirror devices are 1 by 2 um, so the bias settles within about 30 ns.

## Dead-zone comparators: leakage with en low at ff
Minimum-length pfet_01v8 leaks about 50 nA per micron at ff and 85 C, so the two comparators drew 0.37 uA with en low. The pfets that are off while disabled (output buffer, set inverter, clock gate, latch tail) are now 0.18 um long, which cuts their leakage about 40 times, and dz_hold reads 0.03 uA at ff.

## dz_hold: toggles that the bench made
The first dz_hold stepped vout through five levels in one run. The taps reached each new level with a tail of about a microsecond, because the ladder's capacitive and resistive ratios differ, so 100 ns after a 14 mV step the input at ff was 1.6 mV against its settled 2.6 mV and the upper comparator toggled. Enabling the comparators inside the run also pushed charge into vref_ss that the soft start took a microsecond to clear. The bench now runs each level from the operating point with the comparators enabled there.

## dz_offset: two crossings from the solver's tolerance
The ramp moves the comparator inputs by 45 uV a clock. With the default reltol the upper edge at ff flipped twice on a 1.6 us stretch of the ramp. With reltol at 1e-4 it flipped once, in the same clock for steps from 20 ps to 0.5 ns, so the bench sets that tolerance.

## Dead-zone comparators: the output alternated near an edge
Even with the tighter tolerance, sample 5 at tt crossed the upper edge three times (dz_offset, 30 samples). On a ramp of 10 uV a clock with ideal inputs the output flipped 21 times over about 0.3 mV of input at tt and at ff, because each decision's kick leaves the next one leaning the other way. The foot of each preamplifier load is now a 3.7 kohm resistor that a switch shorts on the side that won, which gives 0.6 to 0.67 mV of hysteresis at the input at every corner, and the same ramp flips once each way. The edges on the falling ramp move by about 0.3 mV at the input.

## Assist comparator: output held by the coupled gate (DR-10)
The first comparator took the pull-up of its output stage from the tail gate, which CP couples to vout. When the APS lifted vout back through the threshold, the rise pushed that gate off, so the output held its last state and the APS stayed on for about 300 ns with vout near 1.72 V (transient bench at tt). The comparator now has a static tail mirrored from ib_ast beside the coupled one, and its second stage compares o2 against a static copy of ib_ast, so the inputs set the output at any vtg. A tail device and an extra pull-up on ob follow the APS gate, so the comparator runs at tens of microamps while it fires and lets go 1.8 to 2.5 ns after vout rises back through 1.150 V at 45 mV/ns (assist_release bench at tt, ss and ff).

## Assist comparator: a source into d2 let the APS go with vout below the threshold
A current source into d2, switched by the APS gate, sped the release to 0.7 ns at tt, because the mirror already pulled hard when the inputs turned back. With vout held at 1.10 V, 50 mV below the threshold, its current outweighed the pair's share of the boosted tail, the comparator let go, and the APS oscillated (aps_current bench, 0.9 mA at tt instead of 8 mA). It was replaced by a clamp on o2 that is switched by the APS gate.

## Assist comparator: a clamp switched by cmp moved the trip by 21 mV
The o2 clamp, switched by cmp, pulled o2 back below the second stage's trip before the boosted tail had arrived, which formed a loop around the last two stages. The trip measured armed in the trim bench moved 21 mV below 1.150 V at tt and the ss sweep never fired. The clamp is now switched by the APS gate, and is long (l=2) so that the clamp does not outweigh the pair at ss with vout held at 1.10 V; at l=1 the APS let go there.

## Assist comparator: four boost devices put the pair in strong inversion
With four boost devices the tail carried over 200 uA while the APS was on. The pair then needed far more than the 50 mV of input it gets during the release to steer the tail, o2 fell slowly, and the release took 3.2 ns at ff. One device is enough.

## Assist comparator: slow second firing after a release
After each release vout rises by about 100 mV, and CP pushes the tail gate up by nearly as much, which leaves the coupled tail a sixteenth of its rest current until MRC restores it some 50 ns later. During the APS relaxation after the step, each later firing therefore came 6 to 7 ns after vout crossed 1.150 V, and the relaxation minima fell to 1.037 V, below the first dip (transient bench at tt, 201.7 mV of undershoot). The boost tail now follows the APS gate down at once and back up through a slow pull-up, so it stays on for some tens of nanoseconds after each release.

## Ladder: a fast ratio of 0.75 at the comparator input
A larger capacitor from vout to tap_ast than the dc ratio calls for made the overdrive grow 1.4 times faster on a falling ramp (delay 4.1 instead of 4.8 ns at tt). It also pushed current into the string at every change of vout, which the tree carries to the trim taps: 1.9 uA during the soft start, which held vout near 1.1 V until the step, and 85 uA spikes during each 45 mV/ns rise of the APS relaxation, which lifted tap_hi and shed units (transient bench at tt). It also high-passed tap_ast, so the threshold sat low for microseconds after the soft-start ramp. The capacitors again match the dc ratio.

## Assist comparator: untrimmed threshold drift over temperature and supply (open)
With the code chosen at 27 C and 1.8 V, the threshold moves by 6.8 mV at ss, -40 C, 1.5 V and 7.6 mV at ff, 85 C, 1.95 V on nominal devices (trim bench), against 4 mV after trim. This stays open with the assist_offset_trimmed row.

## dz_offset: a shared reference and a fast ramp
To keep the bench within a CI budget, each edge got its own ladder and ramp at 1 mV a clock instead of one 12 us ramp through both edges. With one vref_ss shared by the two comparators, which the bench brings to their edges at the same moment, each kicked the other's reference and both outputs went back for six clocks. With one reference for each edge the outputs still changed five times near the edge at tt and ff until reltol was tightened tenfold, as on the old ramp. The taps also lag vout by about 4 mV on the faster ramp, so an edge is now read as the tap voltage at the decision over that ladder's own dc ratio, from an operating point (0.58, 0.56 and 1.03 mV of edge error at tt, ss and ff on nominal devices).

## Trim bench: the fine sweep missed the trip
The fine sweep spanned 2.5 mV above the interpolated coarse crossing but only 0.5 mV below it, so a trip 1 mV below the interpolated point was never found (ff, code 16). The fine sweep now spans a coarse step on each side.

## Trim bench: five CPU-minutes a run with the new comparator
Every dc point of the new comparator needs gmin stepping, and once armed the points past the trip are slower still, so the trim bench took about five minutes a run, and its 180 runs alone would have overrun CI (the first .ci/run on a3163c1 was stopped). Only the middle code is now found in test mode, and the armed trips are swept in a window of 5 mV about the test-mode trip (the chosen code's window placed by the nominal 1.5 mV step), which takes about a minute a run. An armed trip more than 5 mV from its window's centre fails the run. The fine steps grew from 20 uV to 0.2 mV in test mode and 0.25 mV armed, so the trips are now quantised to a quarter of a millivolt against the 4 mV row. Why each dc point needs gmin stepping is not pinned down; moving the clamp's switch to the o2 side, so that ocl no longer floats, did not speed it up and slowed the release at ss to 3.8 ns.

## Loop: vout swings after the load step (open)
With the assist path letting go, vout no longer sticks near vin after the step, but the code does not settle at 4 mA. In the transient bench at tt on b7fff78 (`signoff sim signoff/ldo.toml transient --corner tt`, with the code and the taps saved beside it) the code swung between 37 and 45 about the 40 or 41 units that 4 mA needs, vout between 1.12 and 1.31 V with a period near 430 ns, and the assist fired at most lows. The steady bench shows the same swings in the 1 mA and 4 mA windows.

The cause is the loop's delay against its proportional pair. After vout crosses back over an edge, the code keeps stepping until the register sees the crossing: up to a clock of sampling (half on average), the half clock from the comparators' falling-edge decision to the register's rising edge, and the time that the comparators' inputs lag vout. That lag was about 20 ns. The dead-zone taps are fed from the compensated node t16 through 44 kohm into the preamplifiers' input pairs, which lagged vout by 8 to 11 ns on a 1.5 mV/ns ramp at tt, ss and ff (a ladder with both dead-zone comparators on a forced ramp), and the preamplifier's resistor loads add 8 to 13 ns. The loop's delay is then close to two clocks. Each swing outside the dead zone gains about twice that delay in units, while the pair takes out only its own size at each edge crossing (p_up when vout comes back up through the lower edge, p_dn at the upper edge), so a pair of one unit a side cannot damp the swing. It grows until the assist's firings cap it.

Eight changes were tried on working copies and none was kept, because none settled the loop within a 40 mV band at every corner and each broke another row.

| Trial | Result |
|---|---|
| Each dead-zone tap given its own capacitive divider (2.0 pF from vout, 1.8 pF to vss) | On the forced 150 mV ramp the taps stayed within 1.1 mV (at vout) of their dc ratio at tt, ss and ff at the instants read, against 9 to 17 mV before. The whole circuit still swung at tt by more than 100 mV with firings. A design review of this trial read up to 3.2 mV at ff 50 ns after the ramp, and found that the divider's fast ratio, off by up to 2 % with the comparators' input capacitance, leaves a tap error of 7 to 10 mV at ff for microseconds after the wake-up step. |
| The same, with p_up two units | At tt vout settled into the dead zone 0.45 us after the step, then drifted out of its top and swung again, growing with firings. |
| The same, with the preamplifier at twice the tail into half the load | The loop settled into a code cycle of one unit either side, 42.3 mV wide at tt (band limit 40 mV) with an overshoot of 39.5 mV, and 50.3 mV wide at ss; at ff it grew into swings of 153 mV with firings. dz_current rose to 18.9 uA against its 15 uA row, and dz_levels read one wrong output at tt. |
| The same, with half the load but the tail unchanged | 42.2 mV at tt; dz_levels read one wrong output at tt. With p_dn raised to one and a half units as well: 55.9 mV at ss and 49.3 mV at ff, where the steady bench met dc_accuracy (13.4 mV) with no firing. |
| No tap dividers, the ladder four times wider (4.3 uA, taps re-centred), p_up two units and p_dn one and a half | Tap lag about halved. The whole circuit swung by 121, 98 and 170 mV at tt, ss and ff with firings. |
| A lead on the dead-zone taps: 0.6 pF, then 1.2 pF, from vout to each of tap_hi and tap_lo, so that the comparators see vout a little ahead of time | Worse at tt. The band was 125.5 and 119.4 mV with means of 1.162 and 1.133 V, the undershoot reached 0.952 and 0.879 V against 1.045 V without the lead, and wake-up missed its band. A unit switched on or off changes vout's slope by about 0.5 mV/ns, which the lead turns into a step of several millivolts at the taps, and a discrete-time model of the loop gave bands of 46 to 75 mV with the lead that a 44 kohm tap can have. Not traced further. |
| The register clocked about 3.3, 5.6 and 2.6 ns (tt, ss, ff) after the comparators' falling-edge decision instead of on the next rising edge, from clk through an inverter, a 30 um res_high_po into a 0.13 pF MIM capacitor and two inverters (14 uA at tt) | The swing did not change: a band of 155.1 mV at tt (mean 1.194 V) and 162.0 mV at ss with firings. The ff run did not finish within its time-out with four runs at once. |
| The fourth trial (per-tap dividers, p_up two units, the preamplifier's loads halved at the same tail) with the register clocked as in the row above | The first trial to settle into a steady code cycle at every corner, with no firing after 2.9 us: transient bands of 48.9, 56.3 and 68.9 mV at tt, ss and ff, means of 1.198, 1.200 and 1.198 V. At tt the cycle was two clocks above the dead zone and two below in a period of seven clocks. The steady bench met dc_accuracy (11.0, 10.7 and 10.0 mV at worst) and assist_quiet (no firing in its windows) at every corner and both supplies, with bands of 31 to 72 mV at 1 mA and 4 mA. But the dead-zone comparators chattered (dz_toggles 48 at ff, vout at 1.197 V) and read wrong levels (dz_levels 1 at tt and 2 at ff) at half the gain, their edges' sigma rose to 6.6 and 7.4 mV at tt (30 samples, against 3.1 and 4.2 mV), and the controller's flow missed setup by 0.06 ns at ss_n40C_1v44 with the comparators' decisions arriving 2.6 ns before the register's edge. A design review of the trial (LR-7 to LR-12) also found an overshoot of 75.5 mV at ff, decisions on less than 0.5 mV that came after the register's edge at ss and -40 C, and taps 4 to 5 mV off their ratio for microseconds after wake-up. |

The first two trials ran the transient deck with the code and the taps saved beside it, the next three `signoff sim signoff/ldo.toml transient` (with dz_hold or steady where named) at each corner, all on working copies with those edits. The lead trial ran `signoff sim signoff/ldo.toml transient --corner tt`, and the two register-clock trials `signoff sim signoff/ldo.toml transient` at each corner, on working copies of f9242fe. For the last, steady, dz_hold and dz_delay ran at each corner and dz_offset at tt, and the controller's flow (`make flow`) ran with above and below arriving 2.6 ns before the register's edge.

What remains in the last trial was measured with a scratch deck (not part of the project) that drives vout of the ladder with a 1 mV/ns triangle between 1.167 and 1.233 V into both dead-zone comparators and the soft start, at ff. The taps stayed within 1.7 mV (at vout) of their dc ratio, but the decisions came 6 to 17 mV late when a tap fell through its edge and up to 4 mV late when it rose. The preamplifier's differential output followed its input with a time constant of about 7 ns even at twice the tail into half the load, because the drains of its large input pair and the bodies of its load resistors load that node. A unit moves vout by up to 0.65 mV/ns at ff (115 uA into 178 pF). Beyond each edge vout goes on for that lag, the sampling (up to a clock) and the 3 ns to the register, so each edge is overshot by 6.5 to 20 mV and the band spans 33 to 60 mV, depending on where the crossing falls in the clock. The plan's own discrete-time model, with no lag at all, kept vout between 1.178 and 1.230 V, a band of 52 mV. A band of 40 mV at every corner therefore needs a preamplifier several times faster within the dz_current budget without losing its gain, or a different loop. The resistor loads are what make it slow: the kit's res_high_po model puts half of each resistor's area and sidewall capacitance on each end, about 33 fF on the output node for the 470 um load and 16 fF for the 235 um one, beside some 26 fF of the input pair's drains, so the time constant grows with the square of the load while the gain grows with the load. A load without a resistor (a diode-connected NMOS with a cross-coupled pair beside it, say) sets the time constant by the gain alone, about 3 ns at a gain of 4 and 6 ns at 8 from the pair's transconductance of about 38 uS at the same tail into the 30 fF or so that the pair's drains and the latch's inputs leave, and a narrower, longer pair of the same area would lower that further. These figures are estimates, not runs. That is a change of the comparator's topology, with its own review, and it has not been tried. The last trial is the best so far, and is kept as a record only, because it breaks the dead-zone comparators' own rows and the controller's timing. This stays open with the recovery, dc_accuracy and assist_quiet rows.

The real-number model (`doc/model.md`), fitted at each corner, was then run with its dead-zone lag
set by hand, its other parameters as fitted, on the transient bench's stimulus (a scratch script
around `model/run.py`, not part of the project):

| Dead-zone lag | tt band, recovery | ss band, recovery | ff band, recovery |
|---|---|---|---|
| as fitted (23.6, 26.3, 20.0 ns) | 95.7 mV, not settled | 112.4 mV, not settled | 128.3 mV, not settled |
| 8 ns | 77.6 mV, not settled | 27.8 mV, 1.76 us | 123.8 mV, not settled |
| 4 ns | 44.6 mV, not settled | 25.9 mV, 2.45 us | 46.1 mV, not settled |
| 2 ns | 18.1 mV, 2.50 us | 24.4 mV, 1.78 us | 46.1 mV, not settled |

Even with a comparator ten times faster the model's band at ff stays at 46.1 mV: a unit of 115 uA
moves vout by 0.65 mV/ns into 178 pF, about 13 mV a clock, and the code's cycle of one unit either
side of the balance spans the 20 mV dead zone and a clock's travel beyond each edge. Recovery stays
above 1.5 us at every corner in the model, partly because the model's firing phase after the step
lasts longer than the transistors' (its assist comparator fires again no faster than the first time).
By this model a faster dead-zone comparator alone cannot meet the 40 mV band at ff with one-unit
steps at 50 MHz.

## iq bench: the replay window read as outside the run
The controller's replay ran from 2.1 to 3.0 us of the whole-circuit run, and its window ended at 3e-6 - 2.1e-6, which in floating point lies just beyond the 0.9 us at which the replay stopped, so every iq run failed with "window lies outside the run" (seen in the first `signoff sim` of this round, before any circuit change). The replay now runs 10 ns past the window.

## Co-simulation build: the patched shim lost in a path with capitals
A clean-clone CI run in /tmp/ci.0Bny stopped at `make cosim`: Verilator failed on the stock verilator_shim.cpp (the VL_DATA macro error that the patched copy exists to avoid). The makefile wrote the patched shim's absolute path into build/cosim/.spiceinit, and ngspice lowers the case of the words it reads there, so vlnggen looked in /tmp/ci.0bny/..., found nothing, and fell back to the stock shim. Clones in paths with capitals (/tmp/ci.0Bxx, /tmp/ci.AB) failed and lowercase ones passed, so whether CI passed depended on the name that mktemp drew. Quoting the path did not help (tried in /tmp/ci.AB). The sourcepath is now the relative `./shim` (vlnggen runs in build/cosim and passes headers as `-I../` relative paths), and the build checks that the compile line names the patched shim and not the stock one. `make cosim` then built in /tmp/ci.AB.

## Assist core layout: the comparator three times slower when drawn (open)
The first drawing of the assist core (layout/assist_core.tcl) passes DRC and LVS, but on its capacitance-only extraction the flag rises 12.5, 15.7 and 8.7 ns after vout crosses 1.150 V on a 20 mV/ns fall at tt, ss and ff, against 4.9, 5.8 and 3.3 ns on the schematics without their wire loads (`signoff sim signoff/assist_core.toml core_fire`, with and without `--schematic`). Most of the difference is the wiring of the comparator's o2, d2 and ob, some 20 to 28 fF each, which the weak-inversion tail charges slowly: with those extracted capacitors taken out of an earlier extraction the tt figure fell from 15.2 to 6.3 ns, and reordering the devices and tracks brought it only to 12.5 ns. Every device has its own guard ring and every net its own track in a channel, which makes the wiring long. The comparator must be drawn tighter (shared rings, its output stage beside its load) before the core replaces the schematics in the whole circuit.

## Drawn core in the whole circuit: the undershoot and the wake-up fail (open)
A whole-circuit deck ran ldo_top with the capacitance-only extraction of the drawn assist core (as `make core` draws it and `signoff/assist_core.toml` extracts it) in place of the three schematics, the other blocks as schematics and the controller's RTL co-simulated, with the trim code that the tester sweep and `python3 -m trim` choose at 27 C and 1.8 V on each process corner (17, 16 and 20 at tt, ss and ff). The deck is not part of the project; the figures here are those reported with issue 13 and were not rerun for this record.

- Undershoot: 259 mV at tt by the transient bench's definition (vout 0.989 V, 211 mV below 1.2 V, 14.4 ns after the step), 231 mV at ss and 253 mV at ff. The same deck with the schematic core gave 162 mV at tt (APS on 9.3 ns after the step), in line with the 160.9 mV of the transient bench. Before the step tap_ast read vout as 1.208 V with the drawn core and 1.221 V with the schematic, so the later firing is the drawn comparator's own delay (previous entry). After the step the APS fired about every 24 ns and vout swung between about 1.0 and 1.27 V to the end of the run at tt.
- Wake-up at 20 uA: vout peaked at 1.422, 1.426 and 1.42 V at tt, ss and ff and was still above the band at 3.4 us after en (1.243 V at tt, 1.250 V at ss); the schematic core peaked at 1.255 V at tt and was inside the band from about 1.4 us. At ss the controller armed the APS only 2.9 us after en, because vout stayed above the dead zone until then, so a load step in that time would get no assist.
- Cause of the wake-up: the drawn ladder's tap section (t0 to t31, tap_hi, tap_lo) carries about 0.57 pF of wiring to vss, vin and the trim lines and 0.21 pF to the tap tree, against 0.14 pF to vout, while xctop and xcbot are sized for the schematic's 2 to 3 fF of tap wire load. The fast ratio at t16 falls from about 0.52 to about 0.47, so after vout moves the taps read it low by about a tenth of the move and settle through the 1.2 Mohm string over microseconds. On the ladder alone with both dead-zone comparators, after vout ramps from 0 to 1.2 V at 2 V/us at tt, tap_hi read vout 245 mV low at the end of the ramp and 122 mV low 1.2 us later (schematic: 112 and 48 mV; the extraction with its wiring capacitors removed: 111 and 47 mV, so the layout's resistor models are not the cause). During the soft start the dead-zone comparators see vout too low, the code climbs too far and vout overshoots; at code 0 only the 20 uA load and the ladder discharge the 200 pF.
- Fix: none yet. The comparator needs a tighter drawing (previous entry), and the ladder's fast divider must be sized with the drawn tap wiring, or the tap section drawn with less of it. Until then the undershoot, wake_up and model_agreement_pct rows are listed as failing with the drawn core.

## Logic bench: the planted fault read as a crash
The controller's testbench returned a non-zero status whenever a check failed, so with the planted logic fault the bench's command exited with 2 before the sign-off could read its figures, and the faults check counted no row that went from pass to fail (first `.ci/run` of this round, on 057888a). The testbench now finishes with status 0 once it has printed failures and unknown_outputs, the sign-off's bench runs `make logic-bench`, and `make logic` fails on any failure or unknown output by reading those lines.

## Trim sweep: the recorded file older than its bench
The committed tester sweep (`bench/sweep.csv`) still held vout at 1.1500 V, from before the trim bench forced vout half a step above the target (1.15075 V). It was recorded again with `make sweep`.

## aps_current: the current averaged over a switching gate
At ss the assist switch's gate falls and rises every few nanoseconds while vout is held at 1.10 V (the assist_hold rows), and the bench averaged the current over 50 ns of that switching and read the gate at a single instant. It printed 6.07 mA at ss, while the switch carries about 7.5 mA with its gate held low (found by the model bench's power-path fit). The bench now averages the current only while the gate is within 10 % of vss and prints the share of the window for which it was: 7.52 mA for 79 % of the window at ss, 8.13 and 9.12 mA for all of it at tt and ff (signoff sim aps_current at each corner on this tree).

## Model: the assist output stuck high after a short crossing
The first model scheduled each change of the assist comparator with its own delay, so a crossing shorter than the fire delay less the release delay left the output high, and the APS then held vout at vin. A second fault made the soft start read the time of en one model step late, and vref_ss spiked for that step at each enable. The closed-loop controller testbench found both (six failures with typical parameters). The output is now inertial, as a comparator with its delay behaves, and the model samples en in its own time step. The model's stimulus bench also started en low without an edge, which left the controller unreset until the first en edge; en now starts unknown and falls at time zero.

## Trim bench: the armed trip read from a dc sweep
The trim bench found the armed threshold with a dc sweep of the forced vout within 5 mV of the test-mode trip. Below the threshold the armed comparator turns the assist switch on and off every few nanoseconds, so there is no fired operating point, and the first fired point of a sweep depended on how far the sweep went. For one mismatch sample at tt and 85 C the sweep read 1.1544 V with its own window and 1.15115 V when swept further, while a slow ramp put the trip at 1.1556 V (found while the model bench's threshold-spread runs were built). The bench read up to 4.5 mV low, and runs that gave no value (samples 17, 23 and 28 at tt and 85 C) came from this method, not from the comparator. The armed trip is now read from a fall of vout at 0.5 mV/us from 15 mV above the expected trip to 10 mV below it, with a latch in the bench that lifts vout 40 mV once flag rises, and the fixture arms after its operating point. trim_mode_shift fell from 3.88 to 0.53 mV at tt and 85 C and every tt run gave a value (signoff sim trim at every corner; its 180 runs took 11 minutes on 8 cores).

## make model: the long sequences failed on relative paths
The first `make model` fitted the model at every corner and then failed in its sequence step, because `model/run.py` passed a relative path to vvp while running it in the run folder. The paths are now made absolute, and the sequences were run again on the same fits.
