Design review
=============

The plan was reviewed before any circuit existed. Each finding below names the failing case, its
severity, the fix now in the design, and the test or run that covers it, with its result so far.
Results are from the schematics. For DR-1 to DR-9 they are from the ``signoff run`` of ``.ci/run`` on
commit fc3a27d, unless another run is named; for DR-10 to DR-27 and the review of the new assist
comparator, from the ``signoff run`` of ``.ci/run`` on a clean clone of commit a3163c1.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - DR-1
     - ff, 1.95 V, 85 C, 20 uA: a strong unit held on past 1.21 V lifts vout out of the 2 % band
       every cycle, so wake-up never ends and the mean eats the DC budget.
     - high
     - Unit current set by vref over a res_high_po resistor into a unit replica (80 to 130 uA over
       corners); the first four code positions are quarter-width units.
     - unit_current bench: 82.5, 106.9 and 125.6 uA at ss, tt and ff, spread 1.52:1 (met).
       transient ``wake_us`` at ff: 1.12 us (met). steady ``dc_error_mv``: 126 mV at ff and 1.5 V,
       552 mV at ff and 1.95 V (open, pending).
   * - DR-2
     - ff, 4 mA: current-source units with an integrating register form an undamped double
       integrator, the code swings and the assist fires under a steady load.
     - high
     - Proportional pair p_up and p_dn driven straight from the dead-zone latches.
     - steady ``assist_fires``: 0 and 14 at tt (1.5 and 1.95 V), 3 and 9 at ss, 0 and 35 at ff
       (``.ci/run`` on 057888a; open, pending). The real-number model fitted at ff (``make model``,
       ``doc/model.md``) swings with a band of 128.3 mV at 4 mA after the step and fires 156 times,
       against a band of 151 to 164 mV in the transistor runs, so the model shows the same lack of
       damping; the pair does not settle the loop against a dead-zone lag of
       20 to 26 ns.
   * - DR-3
     - tt, 20 uA: a free-running 64-bit register draws 81 to 85 uA of clock power.
     - high
     - The register clock is gated by sky130_fd_sc_hd__dlclkp and opens only when a shift is due.
     - iq bench with the synthesised controller as kit transistors under the activity of the same
       run: 47.5 uA at tt, of which 16.5 uA is the controller (met; iq bench rerun alone on commit
       9bbcb60 after its replay deck's ground was mended, see ``doc/failures.md``). The routed
       controller (``make flow``) closes setup and hold at the slow and fast Liberty corners; the iq
       bench still uses the synthesised netlist.
   * - DR-4
     - ss, 1.5 V, -40 C: the comparator delay was quoted for a step, and the trim tree adds delay,
       which put the undershoot at 197 mV.
     - medium
     - Delay specified on a 20 mV/ns ramp through the real ladder; capacitor divider at the
       comparator input after the tree; weak-inversion tail boosted through CP.
     - assist_delay bench: 4.68, 5.28 and 4.22 ns at tt, ss and ff against 2 ns (open).
       transient ``undershoot_mv`` at ss: 196.9 mV against 180 mV (open); 157.8 mV at tt (on
       schematics; fails with the drawn core, see the last row).
   * - DR-5
     - ff, 4 mA step: short flag pulses escape a two-flop synchroniser and the code stalls.
     - high
     - Asynchronous catch latch ahead of the synchroniser, two-unit steps and a two-clock hold of
       down-steps; APS current bounded by a cascode from vgl.
     - logic bench (Icarus) with a 1.5 ns pulse and a 20-pulse train: passed. aps_current bench:
       7.7, 10.0 and 11.8 mA at ss, tt and ff (met). transient ``recovery_us`` at ff: 1.73 us
       against 1.5 us (open).
   * - DR-6
     - ss: the tail gate of the assist comparator is pushed off by CP during the soft start and
       nothing pulls it back, so the assist cannot fire at the 3 us step.
     - high
     - Tail gate fed from vbp_a through MRC, held at vbp_a by a switch until arm; arm rises only at
       the first entry into the dead zone from below, and the controller ignores a flag that has
       not been seen low since arming.
     - Superseded by DR-26: the comparator has no hold switch or start-up sink now, and its static
       tail from ib_ast runs from en. transient at every corner, step 2 us after en (DR-27): the
       assist fires after the step at every corner (results under DR-10).
   * - DR-7
     - A whole-circuit quiescent run with the controller as transistors takes 28 to 56 CPU-minutes.
     - medium
     - The iq bench runs the analog circuit with the co-simulated controller once, then the
       synthesised controller alone under the recorded activity.
     - iq bench; its CPU time is printed as ``cpu_whole_s`` and ``cpu_controller_s``:
       181.5 and 645.1 CPU-seconds (13.8 CPU-minutes in all) in the ``.ci/run`` on 057888a, within the
       15 CPU-minutes planned (met there; 142 and 1,013 in an earlier run, with eight runs at once).
   * - DR-8
     - Budgets used 200 pF at every corner, while the MIM is 178 to 223 pF.
     - medium
     - Every budget uses the capacitance of its corner.
     - The corners themselves (cap high at ss, 223 pF; cap low at ff, 178 pF), in every
       whole-circuit run.
   * - DR-9
     - Gates pulled to vss spread the unit and APS currents about 8:1 over corners.
     - medium
     - vgl from a vref-over-resistor replica for the units and the APS cascode; its loop's phase
       margin is a locked row.
     - bias_loop ``phase_margin_deg``: 88.5, 88.3 and 90.3 degrees at ss, tt and ff (met).
       unit_current bench at every corner (met).
   * - DR-10
     - ff, 4 mA step: the rise of vout pushes the comparator's coupled tail gate off, and its output
       holds the APS on (first build: vout held at 1.72 V for about 300 ns at tt).
     - high
     - Static tail from ib_ast beside the coupled one, second stage against a static copy of ib_ast,
       boost tail and ob pull-up from the APS gate, o2 clamped while the APS is on (assist_comp).
     - assist_release (own row, 3 ns): 2.26, 1.35 and 2.53 ns at tt, ss and ff (assist_release bench, ``signoff sim`` on the tree of commit 673e642) (met). transient: the APS lets go after a train of
       short firings within about 0.4 us at every corner; overshoot_mv and recovery_us are void
       because the loop then swings (open, ``doc/failures.md``).
   * - DR-11
     - ss, 1.5 V, -40 C: vgl cannot fall low enough for the units.
     - high
     - Already handled: resistor current mirrored into the unit replica.
     - unit_current: 102.8, 93.9 and 115.0 uA at tt, ss and ff (met).
   * - DR-12
     - recovery_us stopped at the first 1.19 V crossing.
     - high
     - Last exit from the band of the final 500 ns, whose mean and width must pass.
     - transient recovery_us: the runs fail the band check at every corner (open).
   * - DR-13
     - ss: vgl rises 78 mV while the code climbs two units a clock.
     - high
     - 40-finger class-A sink and 20 pF on vgl; vgl_aps a decoupled copy for the APS cascode.
     - array_climb (own row, 10 mV): 5.5, 4.8 and 4.6 mV at ss, tt and ff (met). aps_kick (own row, 10 mV): 5.5, 7.0 and 8.1 mV (met).
   * - DR-14
     - The comparator's mismatch exceeds the trim range.
     - high
     - Pair w=10 l=1 and lvt mirror w=2 l=2.
     - trim, 30 samples at each corner and temperature: the partial ``.ci/run`` on 673e642 finished 48 runs at tt (30 at -40 C, 18 at 85 C) before it was stopped; their untrimmed offsets were 9.8 mV rms and up to 18.9 mV, and the design review measured a sigma of 10 to 13 mV (open, AR-3).
   * - DR-15
     - Threshold drift alone exceeds the trimmed limit.
     - high
     - Current comparison against a single copy of ib_ast; lvt mirror.
     - trim: nominal devices, code chosen at 27 C: 0.2, 4.4 and 7.5 mV after trim at tt, ss (-40 C) and ff (85 C); the 48 tt sample runs stayed within 3.4 mV (open).
   * - DR-16
     - The trim was chosen and judged in test mode.
     - high
     - Code chosen in test mode, threshold measured armed with test low.
     - trim bench as described, with the armed trip read on a slow ramp since the dc sweep was found
       to read up to 4.5 mV low (``doc/failures.md``); own row trim_mode_shift at tt over 30 samples:
       up to 0.95 mV at -40 C and 0.53 mV at 85 C, 6 of 60 runs above 0.5 mV (``.ci/run`` on
       310476b; pending).
   * - DR-17
     - The dead-zone comparators chatter, and dz_offset recorded the chatter.
     - high
     - One ladder and ramp for each edge, from 60 mV outside it; a run with more than one
       transition fails; edge read from the tap over the ladder's dc ratio.
     - dz_offset: nominal edge errors 0.58, 0.56 and 1.03 mV at tt, ss and ff with one transition each (``signoff sim`` on 673e642); 30 samples at tt: one transition each, edge sigma 3.1 mV (upper) and 4.2 mV (lower) at vout (met; stretch rows print the sigma).
   * - DR-18
     - en low leaves bias currents running.
     - medium
     - en stops every bias branch; nothing biasing the assist comparator depends on arm.
     - disabled bench and dz_idle, bias_off rows: dz_idle 0.010 to 0.032 uA at every corner (met); disabled bench at 1.4 uA or less with flag high at ff (AR-8).
   * - DR-19
     - One firing gives two boosts, three edges late.
     - medium
     - One boost per firing, none once vout is back in or above the dead zone.
     - logic bench (Icarus), single pulse and pulse train: 0 failures, 0 unknown outputs (met).
   * - DR-20
     - Unit current spreads out of range in mismatch.
     - medium
     - Larger mirrors and OTA pair, two-finger replica.
     - unit_current_mismatch, 30 samples at ss and ff: 84.6 to 99.3 uA at ss and 105.7 to 120.1 uA at ff (met).
   * - DR-21
     - drive_bias OTA leaves saturation.
     - medium
     - Headroom rework of the OTA.
     - bias_headroom (own row, margin 0 mV or more): 87, 358 and 231 mV at ss, tt and ff (met).
   * - DR-22
     - The set-up commands and figures that a crash can pass.
     - medium
     - ``make typ`` and ``make test`` install what they need; command benches fail on an aborted
       analysis and on a share of zero or less; assist_start and assist_static left the project.
     - ``.ci/run`` on a clean clone with an empty HOME: both attempts in this round were stopped before their end (README, Run time).
   * - DR-23
     - The APS at 12 mA could not meet the overshoot row at ff.
     - high
     - APS cascode of 79 unit fingers.
     - aps_current (own row, 6 to 10.5 mA), averaged while the APS gate is held low: 8.13, 7.52 and
       9.12 mA at tt, ss and ff (met, ``.ci/run`` on 310476b); the gate is held for 79 % of the window
       at ss and switches for the rest (assist_hold, AR-1).
   * - DR-24
     - recovery_us could never read above 1.5 us.
     - high
     - The transient run ends 3 us after the step.
     - transient bench, 5.2 us runs.
   * - DR-25
     - A recovered ff limit cycle could fail the band check.
     - high
     - Band judged by its mean and width.
     - transient recovery_us at ff: width 151 mV (open, the loop swings).
   * - DR-26
     - Test mode and operation biased the comparator differently.
     - high
     - No hold switch or sink; nothing in assist_comp sees arm or test.
     - trim mode_shift_mv at tt: 0.13 mV on nominal devices.
   * - DR-27
     - Nothing proved the comparator's bias awake at the wake-up limit.
     - medium
     - The load steps 2 us after en.
     - transient: the assist fires after the step at every corner; undershoot printed 160.9, 174.1 and 139.8 mV at tt, ss and ff
       (the runs count as void, see DR-12).
   * - Drawn core
     - In the whole circuit the drawn comparator fires later and the drawn ladder's taps lag vout.
     - high
     - none yet
     - undershoot and wake_up fail at every corner (doc/failures.md, drawn core entry); pending.

Review of the new assist comparator
-----------------------------------

The comparator and driver were given to two reviewers, each with the specification and the block
alone, working apart. Their copy is the one in commit a3163c1 less the slow release of the boost tail
(its gate then followed the APS gate directly), which was added after the copy was made. They ran 39 and 29 ngspice runs of the assist core with drive_bias
and the soft start, vout forced by an ideal source, at tt, ss and ff and at ff with 1.5 V. Their decks
are not part of the project. Both found the same faults; the cases that failed, and what now covers
each:

.. list-table::
   :header-rows: 1
   :widths: 8 40 18 34

   * - Case
     - What the block did
     - Result
     - Covered by
   * - AR-1
     - With vout 16 to 40 mV below the threshold, on a slow ramp or held, the APS switches on and off
       instead of staying on (ss: 70 turn-ons in 200 ns at 1.13 V), because the pull-up on ob and the
       o2 clamp, both switched by the APS gate, outweigh the pair at small overdrive.
     - fail, open
     - aps_current holds at 1.10 V at every corner (50 mV below). assist_hold, vout held 300 ns at
       1.130 V and then at 1.110 V (own rows assist_hold and assist_hold_40mv, no rise of the APS gate
       through half of vin while held): 114, 62 and 1 rises at 1.130 V and 1, 52 and 1 at 1.110 V at
       tt, ss and ff; each single rise is a drop-out of 1 ns or less just after the first turn-on
       (missed, pending ``ldo:spec:assist_hold`` and ``ldo:spec:assist_hold_40mv``).
   * - AR-2
     - Delay on the 20 mV/ns ramp 4.1, 4.7 and 2.7 ns at tt, ss and ff against 2 ns.
     - fail, open
     - assist_delay row (pending).
   * - AR-3
     - Untrimmed threshold sigma at vout 12.2, 12.9 and 12.0 mV at tt, ss and ff over 30 samples of
       the whole core, and 10.1 mV at tt over 30 copies of ladder and comparator alone, against 8 mV.
     - fail, open
     - trim, 30 samples at each corner and temperature (offset_untrimmed_mv printed).
   * - AR-4
     - With vtg forced to vina, ib_ast is dragged up through MRC and the static tail dies with it, so
       the comparator never fires (tt, ss); at ff ob floats and the APS pulses with vout at 1.19 V.
     - fail, open
     - assist_failsafe, vtg pulled to vina through 10 kohm (own row assist_failsafe_starved, APS on
       with vout above the threshold, 0 ns): 0 ns at tt, ss and ff (met), so the pulses at 1.19 V
       did not appear. The starved comparator turns the APS on at 1.10 V at ff only (starved_fires
       0, 0 and 1 at tt, ss and ff, printed without a row).
   * - AR-5
     - With vtg forced to vss the tail carries about 200 uA, the pair cannot steer it, and cmp stays
       high up to vout 1.30 V.
     - fail, open
     - assist_failsafe, vtg pulled to vss through 10 kohm (own rows assist_failsafe_fires, APS on at
       1.10 V, and assist_failsafe_release, APS on with vout above the threshold, 0 ns): fires at
       every corner; on for all 138.9 ns of the window at tt and ff and 0 ns at ss (missed at tt and
       ff, pending ``ldo:spec:assist_failsafe_release``).
   * - AR-6
     - The boost tail, the ob pull-up and the o2 clamp follow the APS gate, which en, arm and test gate,
       so the comparator is biased differently while firing in operation than in test mode, where the
       chatter of AR-1 cannot be seen.
     - fail, open
     - own row trim_mode_shift at tt over 30 samples (0.5 mV); missed, up to 0.95 mV with the armed
       trip read on a slow ramp (``.ci/run`` on 310476b; pending ``ldo:spec:trim_mode_shift``).
   * - AR-7
     - A fast fall to 1.16 V fires the APS for 5 ns at tt and pulses at ss, because the divider's fast
       ratio is not matched to its dc ratio with the larger input pair.
     - fail, open
     - assist_divider (own row, APS gate below half of vin after the fall, 0 ns): 0, 0 and 180 ns at
       tt, ss and ff, 295 firings at ff, where tap_ast dips 4.9 mV below its settled level (missed at
       ff, pending ``ldo:spec:assist_divider``). No firing at tt or ss.
   * - AR-8
     - With en low, cmp and flag sit high.
     - minor, open
     - disabled bench (flag is not yet one of its figures).

The assist_hold, assist_failsafe and assist_divider figures are from ``signoff sim`` at tt, ss and ff
on the tree of commit f9242fe with those benches added.

Cases that passed: the release at every corner (2.26, 2.48 and 2.39 ns, and 2.94 ns at ff with 1.5 V);
no refiring with vout at 1.30 V; repeated drops from 50 ns to 1 us apart released cleanly, though the
delay grew by up to 1.1 ns as the drops came closer; en falling while firing (APS off within 0.7 ns); the
resting current at tt (2.20 uA); arm rising with vout already low. Not run: the whole regulator with its
output capacitor, extracted layout, the trimmed offset, mismatch in the transient cases, the ss-hot and
ff-cold crossings, and noise.

Review of the loop trials
-------------------------

The third loop trial of doc/failures.md (the dead-zone taps given their own capacitive dividers, the
dead-zone preamplifier at twice the tail into half the load, p_up of two units) was given to one
reviewer with the specification and those three blocks only. None of the trial was kept, so these
findings stand against the trial and guide the next attempt. The reviewer ran 11 block simulations
(ladder with both comparators, comparator alone) and a Python model of the pair; no whole-circuit
run, no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 8 40 18 34

   * - Case
     - What the block did
     - Result
     - Covered by
   * - LR-1
     - At ngspice's default tolerances the trial comparator decided wrongly on a fixed input 1.5 mV
       past its edge (7 to 36 of 110 clocks, tt); with reltol 1e-4 and a 0.05 ns step it was right on
       every clock at every corner. The landed comparator, run on the same deck at default
       tolerances, was right on 110 of 110 clocks on each side and flipped within about 1.3 mV on a
       slow ramp.
     - high (trial only)
     - trial not kept; the dz_levels miss of the third trial fits this case. dz_hold and dz_levels
       cover the landed comparator.
   * - LR-2
     - After the wake-up step the tap dividers' fast ratio, about 2 % below the dc ratio at ff, left
       both taps 14 mV low (at vout) at 0.36 us and 7 mV low at 2.6 us; with vout held at 1.200 V
       the lower comparator still read below at 1.0 us. 3.3 to 3.6 mV at tt and ss, decaying over
       3 to 4 us.
     - high
     - trial not kept; a capacitive tap divider needs its ratio held to a fraction of a per cent
       against the comparators' input capacitance, or a smaller ladder impedance instead.
   * - LR-3
     - The tap dividers missed their own 1.1 mV target at ff: up to 3.2 mV 50 ns after a 150 mV ramp.
     - medium
     - trial not kept.
   * - LR-4
     - p_dn alone holds vout near 1.214 V at 20 uA and ff in the reviewer's model, so a tap error of a
       few millivolts puts the mean at the 24 mV limit.
     - medium
     - dc_accuracy on the steady bench at every corner (landed design: 13.0 mV at ff and 1.5 V).
   * - LR-5
     - Two units of p_up move vout 29 mV a clock at ff, more than the dead zone.
     - medium
     - recorded in doc/failures.md (loop entry); recovery stays pending.
   * - LR-6
     - The doubled preamplifier tail leaves its mirror 0.16 V at ss and -40 C; gain 6.5 against 8.6
       at tt and ff.
     - low
     - trial not kept.

Cases that passed: dc tap ratios within 0.1 % at every corner; preamplifier gain 8.6 and output common
mode 0.61 to 0.73 V at tt and ff; hysteresis 0.45 to 0.74 mV a side; decision time 0.63 to 1.7 ns;
clock kickback on the taps 0.03 to 0.3 mV and on vref_ss 0.07 to 0.45 mV peak to peak. Not run: the
whole regulator, mismatch, the assist tap with its real load, and the soft start driving vout.

The eighth loop trial (the fourth trial's taps, p_up and halved preamplifier load, with the register
clocked by clk_reg, clk inverted and delayed 3.3, 5.6 and 2.6 ns at tt, ss and ff) was given to one
reviewer with the specification and the changed blocks only, who did not read the failure records.
None of the trial was kept. The reviewer ran whole-circuit transient runs at tt, ss and ff (the
transient bench with more nodes saved, and a copy with a 0.1 ns step), the steady bench at ss and ff
with 1.5 V and 1.95 V, dz_hold and dz_delay at several corners, and block decks of the comparator
with the clk_reg chain, of the taps, and of large inputs, all on nominal devices. Their decks are not
part of the project.

.. list-table::
   :header-rows: 1
   :widths: 8 40 18 34

   * - Case
     - What the block did
     - Result
     - Covered by
   * - LR-7
     - The 4 mA limit cycle over the last 500 ns was 48.7, 55.2 and 68.6 mV wide at tt, ss and ff,
       partly outside 1.2 V +/- 24 mV, and the same with a 0.1 ns step; at ff the cycle was six clocks
       long and never read inside the dead zone. The steady bench met dc_accuracy (10.5 and 8.6 mV at
       ss and ff) with no firing in its windows.
     - high
     - recovery stays pending; recorded in doc/failures.md (loop entry).
   * - LR-8
     - At ff the overshoot after the step was 75.5 mV against the own 60 mV row (59.2 mV from another
       state before the step). The assist fired three times during the wake-up at tt and ff.
     - high
     - overshoot row on the transient bench (pending while the runs are void).
   * - LR-9
     - At ss and -40 C a decision on less than 0.5 mV came after clk_reg (5.3 ns at 0.5 mV, 8.5 ns at
       0.4 mV, against 5.6 ns), and with low resistors and capacitors on less than 0.8 mV. In the whole
       circuit at ss one of 108 transitions came after clk_reg. The co-simulated flops have no setup
       time and clk_reg carried only 20 fF, so the margins are optimistic.
     - high
     - trial not kept; the controller's flow with the decisions arriving 2.6 ns before the edge missed
       setup by 0.06 ns at ss_n40C_1v44 (doc/failures.md).
   * - LR-10
     - About 15 % of the decisions at 4 mA went against the sign of the input at the clock edge by
       more than the hysteresis, by up to 2.3 to 4.0 mV at the comparator input, which fits a
       preamplifier lag of a few nanoseconds.
     - high
     - recorded in doc/failures.md (the preamplifier's load as the remaining lag).
   * - LR-11
     - dz_hold at its 0.5 ns step read wrong levels at tt and toggled 48 and 50 times at ff and at ff
       with 1.5 V; with a 50 ps step the same levels read right with no toggle. dz_current read
       19.9 uA at ff and 16.6 uA at ff with 1.5 V, with the tail unchanged.
     - medium
     - dz_levels and dz_toggles (the bench's step is the crossings' open case too); dz_current is a
       tt row.
   * - LR-12
     - 2 us after en the taps read 3.6, 4.6 and 3.9 mV high (at vout) at ss, tt and ff, decaying over
       3.4 to 4 us, and a 150 mV supply step moved them by about 10 mV, 7 mV a few tenths of a
       microsecond later and 4 mV 3 us later.
     - high
     - trial not kept; as LR-2, the tap dividers need their ratio held far tighter, or a lower
       ladder impedance.

Cases that passed: large inputs of 3 to 30 mV flipped the comparator every time at ss, tt and ff;
dz_delay 2.72 ns at ss with low resistors and capacitors; the register's margin was 1.3 ns or more at
every other corner tried; a 120 mV dip of vout moved the taps by 1 mV or less. Not run: mismatch,
dz_offset, the iq, trim and bias_loop benches, steady at tt, the crossings in the whole circuit, and the
extracted core.
