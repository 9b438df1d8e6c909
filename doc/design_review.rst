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
     - steady ``assist_fires``: 1 or 2 firings at every corner and supply (open, pending); the loop
       runs away at 1.95 V through the assist comparator (``doc/failures.md``). The real-number
       model's limit cycle is not built yet.
   * - DR-3
     - tt, 20 uA: a free-running 64-bit register draws 81 to 85 uA of clock power.
     - high
     - The register clock is gated by sky130_fd_sc_hd__dlclkp and opens only when a shift is due.
     - iq bench with the synthesised controller as kit transistors under the activity of the same
       run: 47.5 uA at tt, of which 16.5 uA is the controller (met; iq bench rerun alone on commit
       9bbcb60 after its replay deck's ground was mended, see ``doc/failures.md``). The flow run is not built yet.
   * - DR-4
     - ss, 1.5 V, -40 C: the comparator delay was quoted for a step, and the trim tree adds delay,
       which put the undershoot at 197 mV.
     - medium
     - Delay specified on a 20 mV/ns ramp through the real ladder; capacitor divider at the
       comparator input after the tree; weak-inversion tail boosted through CP.
     - assist_delay bench: 4.68, 5.28 and 4.22 ns at tt, ss and ff against 2 ns (open).
       transient ``undershoot_mv`` at ss: 196.9 mV against 180 mV (open); 157.8 mV at tt (met).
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
       142 and 1,013 CPU-seconds, over the 15 CPU-minutes planned (open).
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
