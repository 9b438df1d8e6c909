`timescale 1ns / 1ps

module tb_closed_loop;

  logic        clk = 1'b0;
  logic        en;
  logic        test = 1'b0;
  logic [4:0]  trim = 5'd16;
  real         vin = 1.8;
  real         i_load;
  real         vout;
  logic        flag;
  logic        above;
  logic        below;
  logic        arm;
  logic [63:0] on;
  int          code;

  ldo_model dut (.*);

  localparam real PERIOD_NS = 20.0;
  localparam real FIRST_EDGE_NS = 10.0;
  localparam real SAMPLE_NS = 0.5;
  localparam int  SAMPLES = 70000;
  localparam int  EDGES = 1800;

  // the specification's band, 1.2 V +/- 2 %
  localparam real TARGET_V = 1.2;
  localparam real BAND_V = 0.024;

  localparam real LIGHT_A = 20e-6;
  localparam real HEAVY_A = 4e-3;
  localparam real MID_A = 1e-3;
  localparam real OVERLOAD_A = 12e-3;

  // 50 MHz, rising edges at 10 ns + k * 20 ns
  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // load ramps
  real     load_from = LIGHT_A;
  real     load_to = LIGHT_A;
  realtime ramp_start = 0.0;
  realtime ramp_end = 0.0;

  task automatic ramp_load(real target, realtime duration);
    load_from = i_load;
    load_to = target;
    ramp_start = $realtime;
    ramp_end = $realtime + duration;
  endtask

  initial begin
    i_load = LIGHT_A;
    forever begin
      #0.1;
      if ($realtime >= ramp_end) i_load = load_to;
      else i_load = load_from + (load_to - load_from) * ($realtime - ramp_start) / (ramp_end - ramp_start);
    end
  end

  // vout, assist threshold and the comparator's own flag every half nanosecond
  real vout_trace      [SAMPLES];
  real threshold_trace [SAMPLES];
  bit  flag_trace      [SAMPLES];
  int  recorded = 0;
  bit  forcing = 1'b0;

  initial
    for (int index = 0; index < SAMPLES; index++) begin
      vout_trace[index] = vout;
      threshold_trace[index] = dut.threshold;
      flag_trace[index] = flag === 1'b1 && !forcing;
      recorded = index + 1;
      #(SAMPLE_NS);
    end

  function automatic int sample_at(realtime t);
    int index = $rtoi(t / SAMPLE_NS);
    return index < 0 ? 0 : (index >= recorded ? recorded - 1 : index);
  endfunction

  function automatic realtime edge_time(int index);
    return FIRST_EDGE_NS + index * PERIOD_NS;
  endfunction

  function automatic int edge_after(realtime t);
    return $rtoi($ceil((t - FIRST_EDGE_NS) / PERIOD_NS));
  endfunction

  // register, comparators and firings just before each rising edge
  int edge_code      [EDGES];
  bit edge_above     [EDGES];
  bit edge_below     [EDGES];
  bit edge_arm       [EDGES];
  bit edge_fire      [EDGES];
  bit edge_uncertain [EDGES];
  int edges = 0;

  int passed = 0;
  int failures = 0;
  int loop_misses = 0;
  int unknown_outputs = 0;
  bit watch_unknown = 1'b0;

  // the flag path as the controller sees it, to know at which edge a firing acts
  bit caught = 1'b0;
  bit stage = 1'b0;
  bit synced = 1'b0;

  always @(posedge dut.ctrl.flag) caught = 1'b1;

  // A flag edge within 50 ps of a rising clock edge races the catch flop, so the
  // firing that it may cause is not judged.
  always @(dut.ctrl.flag) begin
    int nearest;
    nearest = $rtoi(($realtime - FIRST_EDGE_NS) / PERIOD_NS + 0.5);
    if ($realtime - edge_time(nearest) < 0.05 && edge_time(nearest) - $realtime < 0.05
        && nearest >= 0 && nearest + 3 < EDGES) begin
      edge_uncertain[nearest + 2] = 1'b1;
      edge_uncertain[nearest + 3] = 1'b1;
    end
  end

  always @(posedge clk) begin
    if (edges < EDGES) begin
      edge_code[edges] = $countones(on);
      edge_above[edges] = above === 1'b1;
      edge_below[edges] = below === 1'b1;
      edge_arm[edges] = arm === 1'b1;
      edge_fire[edges] = synced;
    end

    if (en !== 1'b1) begin
      {caught, stage, synced} = 3'b000;
    end else begin
      synced = stage;
      stage = caught;
      caught = dut.ctrl.flag === 1'b1;
    end

    if (watch_unknown) begin
      if ($isunknown(on)) unknown_outputs++;
      if ($isunknown(arm)) unknown_outputs++;
      if ($isunknown(above)) unknown_outputs++;
      if ($isunknown(below)) unknown_outputs++;
      if ($isunknown(flag)) unknown_outputs++;
    end

    edges++;
  end

  task automatic check(string name, bit ok, string detail);
    if (ok) begin
      passed++;
    end else begin
      failures++;
      $display("FAIL %s: %s, checked at %t", name, detail, $realtime);
    end
  endtask

  // The loop's own performance (settling, firings under a steady load, the mean of vout and code)
  // belongs to the regulator's rows, not to the controller, so a miss is listed and counted apart.
  task automatic check_loop(string name, bit ok, string detail);
    if (ok) begin
      passed++;
    end else begin
      loop_misses++;
      $display("MISS %s: %s, checked at %t", name, detail, $realtime);
    end
  endtask

  // stimulus timing
  // Stimulus moves a few ns after a rising edge, clear of both clock edges. A pulse
  // train starts 4.5 ns after the edge so that no pulse edge meets a clock edge.
  task automatic after_edge(realtime offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic after_edges(int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Icarus refuses a force on the model's flag, a variable with a continuous
  // assignment, so the controller's input is forced.
  task automatic flag_pulse();
    forcing = 1'b1;
    force dut.ctrl.flag = 1'b1;
    #1;
    release dut.ctrl.flag;
    forcing = 1'b0;
  endtask

  task automatic flag_train();
    repeat (10) begin
      flag_pulse();
      #2;
    end
  endtask

  localparam int ZONE = 0;
  localparam int BELOW = 1;
  localparam int ABOVE = 2;

  function automatic int zone_at(int index);
    if (edge_below[index] && !edge_above[index]) return BELOW;
    if (edge_above[index] && !edge_below[index]) return ABOVE;
    return ZONE;
  endfunction

  function automatic int step_at(int index);
    return edge_code[index + 1] - edge_code[index];
  endfunction

  // index of the first of count edges at which the comparators read zone, else -1
  task automatic wait_for_zone(int zone, int count, output int found);
    found = -1;
    for (int step = 0; step < count && found < 0; step++) begin
      after_edge(1.0);
      if (zone_at(edges - 1) == zone) found = edges - 1;
    end
  endtask

  task automatic settle_light(string name);
    int quiet = 0;
    for (int step = 0; step < 150 && quiet < 10; step++) begin
      after_edge(1.0);
      if (edge_code[edges - 1] == 0 && vout >= TARGET_V - BAND_V && vout <= TARGET_V + BAND_V) quiet++;
      else quiet = 0;
    end
    check_loop({name, ": settled at 20 uA"}, quiet >= 10, "code not at zero with vout in band within 150 clocks");
  endtask

  // model figures
  function automatic real unit_current_at(real level);
    return dut.source_current(dut.unit_sat_a, dut.unit_knee_v, dut.unit_slope_per_v, vin - level);
  endfunction

  // code at which the array and the pair's one unit in the dead zone carry the load at 1.2 V
  function automatic real balance_code(real load);
    real units = (load + TARGET_V / dut.ladder_r_ohm) / unit_current_at(TARGET_V) - dut.pair_ratio;
    real quarters = 4.0 * dut.quarter_ratio;
    if (units <= 0.0) return 0.0;
    if (units <= quarters) return units / dut.quarter_ratio;
    return 4.0 + units - quarters;
  endfunction

  // The register adds only a quarter unit per clock at the bottom of its range, so a
  // ramp no faster than that leaves the loop in step over the whole range.
  function automatic realtime tracking_ramp(real from, real to);
    return (from > to ? from - to : to - from) / (dut.quarter_ratio * unit_current_at(TARGET_V) / PERIOD_NS);
  endfunction

  task automatic ramp_and_wait(real target, realtime extra);
    realtime duration = tracking_ramp(i_load, target);
    ramp_load(target, duration);
    #(duration + extra);
  endtask

  // waveform figures
  // last entry into [low, high] after which vout stays inside until to, else -1
  function automatic realtime band_entry(realtime from, realtime to, real low, real high);
    realtime entry = -1.0;
    for (int index = sample_at(from); index <= sample_at(to); index++)
      if (vout_trace[index] < low || vout_trace[index] > high) entry = -1.0;
      else if (entry < 0.0) entry = index * SAMPLE_NS;
    return entry;
  endfunction

  function automatic real mean_vout(realtime from, realtime to);
    real sum = 0.0;
    for (int index = sample_at(from); index <= sample_at(to); index++) sum += vout_trace[index];
    return sum / (sample_at(to) - sample_at(from) + 1);
  endfunction

  function automatic real min_vout(realtime from, realtime to);
    real lowest = vin;
    for (int index = sample_at(from); index <= sample_at(to); index++)
      if (vout_trace[index] < lowest) lowest = vout_trace[index];
    return lowest;
  endfunction

  function automatic int flag_rises(realtime from, realtime to);
    int count = 0;
    for (int index = sample_at(from) + 1; index <= sample_at(to); index++)
      count += flag_trace[index] && !flag_trace[index - 1];
    return count;
  endfunction

  function automatic realtime first_flag(realtime from, realtime to);
    for (int index = sample_at(from); index <= sample_at(to); index++)
      if (flag_trace[index]) return index * SAMPLE_NS;
    return -1.0;
  endfunction

  function automatic realtime last_flag(realtime from, realtime to);
    for (int index = sample_at(to); index >= sample_at(from); index--)
      if (flag_trace[index]) return index * SAMPLE_NS;
    return -1.0;
  endfunction

  function automatic real mean_code(int first, int last);
    real sum = 0.0;
    for (int index = first; index <= last; index++) sum += edge_code[index];
    return sum / (last - first + 1);
  endfunction

  // step rule of the armed loop
  // The register steps one unit up while below, or two when a firing acts at that
  // edge, and one down while above unless a firing acted at either of the two edges
  // before. Only windows long after arming, with the flag seen low since, are judged,
  // so that every firing is taken.
  function automatic int rule_step(int index);
    int zone;
    int room;
    bit held;
    zone = zone_at(index);
    room = 64 - edge_code[index];
    held = edge_fire[index - 1] || edge_fire[index - 2];
    if (zone == BELOW && edge_fire[index]) return room < 2 ? room : 2;
    if (zone == BELOW) return room < 1 ? room : 1;
    if (zone == ABOVE && !held && edge_code[index] > 0) return -1;
    return 0;
  endfunction

  task automatic check_steps(string name, realtime from, realtime to);
    int first = edge_after(from);
    int last = edge_after(to) - 2;
    int misses = 0;
    int first_miss = -1;
    for (int index = first; index <= last; index++)
      if (!edge_uncertain[index] && !edge_uncertain[index - 1] && !edge_uncertain[index - 2]
          && step_at(index) != rule_step(index)) begin
        misses++;
        if (first_miss < 0) first_miss = index;
      end
    if (first_miss < 0) first_miss = first;
    check({name, ": every step follows the comparators and firings"}, misses == 0,
          $sformatf("%0d of %0d edges differ, first at %0.1f ns (step %0d, rule %0d)", misses, last - first + 1,
                    edge_time(first_miss), step_at(first_miss), rule_step(first_miss)));
  endtask

  // wake-up
  task automatic check_wake_up(string name, realtime en_time, realtime to);
    realtime entry;
    int first, last, below_edge, zone_edge;
    bit early, dropped;

    // the specification's wake-up row, within the band 2 us after en and staying there
    entry = band_entry(en_time, to, TARGET_V - BAND_V, TARGET_V + BAND_V);
    check_loop({name, ": vout enters 1.2 V +/- 24 mV within 2 us of en and stays"},
          entry >= 0.0 && entry - en_time <= 2000.0,
          $sformatf("entry %0.1f ns after en, never if negative", entry < 0.0 ? -1.0 : entry - en_time));
    if (entry >= 0.0) $display("measured %s wake-up %0.1f ns", name, entry - en_time);

    // the specification's row on steady 20 uA, no firing once vout has settled
    check_loop({name, ": no assist firing at a steady 20 uA"}, flag_rises(en_time + 2000.0, to) == 0,
          $sformatf("%0d firings after %0.1f ns", flag_rises(en_time + 2000.0, to), en_time + 2000.0));

    // Arm follows the first dead-zone reading after a below reading. The two edges
    // of reset release are skipped.
    first = edge_after(en_time) + 2;
    last = edge_after(to) - 1;
    below_edge = -1;
    zone_edge = -1;
    for (int index = first; index <= last && zone_edge < 0; index++)
      if (below_edge < 0 && edge_below[index]) below_edge = index;
      else if (below_edge >= 0 && zone_at(index) == ZONE) zone_edge = index;
    check({name, ": dead zone entered from below"}, zone_edge >= 0, "no dead-zone reading after a below reading");
    if (zone_edge >= 0) begin
      early = 1'b0;
      dropped = 1'b0;
      for (int index = first - 2; index <= zone_edge; index++) early |= edge_arm[index];
      for (int index = zone_edge + 1; index <= last; index++) dropped |= !edge_arm[index];
      check({name, ": arm low until the dead zone is entered"}, !early,
            $sformatf("entry at %0.1f ns", edge_time(zone_edge)));
      check({name, ": arm set at the entry and held"}, !dropped,
            $sformatf("entry at %0.1f ns", edge_time(zone_edge)));
    end
  endtask

  // 1: wake-up at 20 uA
  task automatic run_wake_up();
    realtime en_time;
    #(200.0 - $realtime) en = 1'b1;
    en_time = $realtime;
    #(3000.0 - $realtime);
    check_wake_up("wake", en_time, $realtime);
  endtask

  // 2: 20 uA to 4 mA in 2 ns
  task automatic run_load_step(output realtime step_time);
    realtime fired_at, last_fire, recovered, settled, bound;
    real vout_before, threshold, needed, average, lowest, highest;
    int first, last, boosts;

    step_time = $realtime;
    vout_before = vout;
    threshold = dut.threshold;
    ramp_load(HEAVY_A, 2.0);
    #2500;

    // The step drains at least half of 4 mA from the output capacitor, because the
    // few units on at 20 uA carry far less, so vout reaches the threshold within that
    // time after the 2 ns edge. The comparator adds its own delay.
    bound = 2.0 + dut.c_out_f * (vout_before - threshold) / (0.5 * HEAVY_A) * 1e9 + dut.ast_fire_s * 1e9;
    fired_at = first_flag(step_time, step_time + 200.0);
    check("step: assist fires", fired_at >= 0.0 && fired_at - step_time <= bound,
          $sformatf("first firing at %0.1f ns, bound %0.1f ns after the step", fired_at, bound));
    $display("measured step firing %0.1f ns after the step, vout minimum %0.4f V", fired_at - step_time,
             min_vout(step_time, step_time + 200.0));

    boosts = 0;
    for (int index = edge_after(step_time); index < edge_after(step_time + 1500.0); index++)
      boosts += step_at(index) == 2;
    check("step: code climbs two units a clock while the assist fires", boosts > 0, "no boost after the step");

    // While vout is below the dead zone the register gains at least one unit per clock,
    // so it holds the 4 mA code within that many clocks of the step. Ten more clocks
    // cover the synchroniser, the dead-zone lag and the return of vout.
    needed = balance_code(HEAVY_A);
    bound = (needed + 10.0) * PERIOD_NS;
    last_fire = last_flag(step_time, step_time + 1500.0);
    recovered = -1.0;
    for (int index = sample_at(last_fire < 0.0 ? step_time : last_fire);
         index <= sample_at(step_time + 1500.0) && recovered < 0.0; index++)
      if (vout_trace[index] >= dut.dz_lo_v && vout_trace[index] <= dut.dz_hi_v) recovered = index * SAMPLE_NS;
    check_loop("step: vout back in the dead zone after the last firing", recovered >= 0.0 && recovered - step_time <= bound,
          $sformatf("entry at %0.1f ns, bound %0.1f ns after the step", recovered, bound));
    if (recovered >= 0.0) $display("measured step recovery %0.1f ns", recovered - step_time);

    // settled at 4 mA
    settled = step_time + 1500.0;
    check_loop("step: no assist firing at a steady 4 mA", flag_rises(settled, $realtime) == 0,
          $sformatf("%0d firings after %0.1f ns", flag_rises(settled, $realtime), settled));
    average = mean_vout(settled, $realtime);
    check_loop("step: mean vout within 24 mV of 1.2 V at 4 mA", average >= TARGET_V - BAND_V && average <= TARGET_V + BAND_V,
          $sformatf("mean %0.4f V", average));

    // The mean array current equals the load, and the pair's mean differs from its one
    // unit in the dead zone by less than a unit, so the mean code lies within 1.5 of the
    // balance. The limit cycle moves the code by the pair's unit and about two clocks of
    // loop latency each way, hence 4 for the extremes.
    first = edge_after(settled);
    last = edge_after($realtime) - 1;
    average = mean_code(first, last);
    lowest = 64.0;
    highest = 0.0;
    for (int index = first; index <= last; index++) begin
      if (edge_code[index] < lowest) lowest = edge_code[index];
      if (edge_code[index] > highest) highest = edge_code[index];
    end
    $display("measured step code mean %0.2f, balance %0.2f, range %0.0f to %0.0f", average, needed, lowest, highest);
    check_loop("step: mean code near the 4 mA balance", average >= needed - 1.5 && average <= needed + 1.5,
          $sformatf("mean %0.2f, balance %0.2f", average, needed));
    check_loop("step: code within 4 of the 4 mA balance", lowest >= needed - 4.0 && highest <= needed + 4.0,
          $sformatf("%0.0f to %0.0f, balance %0.2f", lowest, highest, needed));
  endtask

  // 3: single flag pulses
  task automatic run_single_pulses(real light_step);
    int found, fire_edge, boosts, belows;
    bit ok;

    // At 20 uA the pair's one unit alone exceeds the load, so vout rides the top of the
    // dead zone and below is not read.
    wait_for_zone(ZONE, 50, found);
    check("pulse in the zone: dead zone reached", found >= 0, "no dead-zone reading in 50 clocks");
    #4 flag_pulse();
    after_edges(8);
    if (found >= 0) begin
      ok = 1'b1;
      belows = 0;
      for (int index = found + 1; index <= found + 7; index++) begin
        ok &= step_at(index) <= 1 && step_at(index) >= -1;
        belows += zone_at(index) == BELOW;
      end
      check("pulse in the zone: no boost, at most one unit a clock", ok, "a step of two units");
      check("pulse in the zone: loop stayed out of below", belows == 0, "below read after the pulse");
    end

    // The load step keeps vout below the dead zone for some clocks, while the
    // first four quarter units climb, yet above the assist threshold.
    after_edge(1.0);
    ramp_load(LIGHT_A + light_step, 2.0);
    wait_for_zone(BELOW, 10, found);
    check("pulse below: below reached", found >= 0, "no below reading in 10 clocks");
    #4 flag_pulse();
    after_edges(8);
    if (found >= 0) begin
      fire_edge = -1;
      boosts = 0;
      for (int index = found + 1; index <= found + 7; index++) begin
        if (edge_fire[index] && fire_edge < 0) fire_edge = index;
        boosts += step_at(index) == 2;
      end
      check("pulse below: the pulse reaches the register", fire_edge >= 0, "no firing edge");
      if (fire_edge >= 0) begin
        check("pulse below: below held at the firing edge", zone_at(fire_edge) == BELOW,
              $sformatf("firing at %0.1f ns", edge_time(fire_edge)));
        check("pulse below: one boost of two units", step_at(fire_edge) == 2 && boosts == 1,
              $sformatf("%0d boosts, step %0d at the firing", boosts, step_at(fire_edge)));
      end
      check("pulse below: no firing of its own", flag_rises(edge_time(found) - 40.0, $realtime) == 0,
            $sformatf("%0d firings", flag_rises(edge_time(found) - 40.0, $realtime)));
    end
    #400;
  endtask

  // 4: pulse trains of ten 1 ns pulses every 3 ns
  task automatic run_pulse_trains(real light_step);
    int found, fire_edge, fires, boosts, misses;
    bit ok;

    // train while below, from 20 uA as for the single pulse
    ramp_load(LIGHT_A, 2.0);
    settle_light("train below");
    after_edge(1.0);
    ramp_load(LIGHT_A + light_step, 2.0);
    wait_for_zone(BELOW, 10, found);
    check("train below: below reached", found >= 0, "no below reading in 10 clocks");
    #3.5 flag_train();
    after_edges(10);
    if (found >= 0) begin
      ok = 1'b1;
      fires = 0;
      boosts = 0;
      misses = 0;
      for (int index = found + 1; index <= found + 9; index++) begin
        fires += edge_fire[index];
        boosts += step_at(index) == 2;
        ok &= step_at(index) <= 2;
        misses += step_at(index) == 2 && !(edge_fire[index] && zone_at(index) == BELOW);
      end
      check("train below: at least one boost", boosts >= 1, "no boost");
      check("train below: at most one boost per clock with a firing", ok && boosts <= fires,
            $sformatf("%0d boosts from %0d firing edges", boosts, fires));
      check("train below: no boost once vout is in or above the dead zone", misses == 0,
            $sformatf("%0d boosts outside below", misses));
    end

    // train while above
    // A drop of about six unit currents from eight above 20 uA keeps vout above the
    // dead zone for many clocks with units still on, which shows the hold after a firing.
    ramp_and_wait(LIGHT_A + 8.0 * unit_current_at(TARGET_V), 400.0);
    after_edge(1.0);
    ramp_load(LIGHT_A + light_step, 2.0);
    wait_for_zone(ABOVE, 10, found);
    check("train above: above reached", found >= 0, "no above reading in 10 clocks");
    #3.5 flag_train();
    after_edges(13);
    if (found >= 0) begin
      fire_edge = -1;
      boosts = 0;
      for (int index = found + 1; index <= found + 9; index++) begin
        if (edge_fire[index]) fire_edge = index;
        boosts += step_at(index) == 2;
      end
      check("train above: no boost above the dead zone", boosts == 0, $sformatf("%0d boosts", boosts));
      check("train above: firings reach the register", fire_edge >= 0, "no firing edge");
      if (fire_edge >= 0) begin
        ok = 1'b1;
        for (int index = fire_edge + 1; index <= fire_edge + 3; index++)
          ok &= zone_at(index) == ABOVE && edge_code[index] > 0;
        check("train above: above held with units on through the hold", ok,
              $sformatf("last firing at %0.1f ns", edge_time(fire_edge)));
        check("train above: down-step hold of exactly two clocks after the last firing",
              step_at(fire_edge + 1) == 0 && step_at(fire_edge + 2) == 0 && step_at(fire_edge + 3) == -1,
              $sformatf("steps %0d %0d %0d after the last firing at %0.1f ns", step_at(fire_edge + 1),
                        step_at(fire_edge + 2), step_at(fire_edge + 3), edge_time(fire_edge)));
      end
    end
    #400;
    ramp_and_wait(LIGHT_A, 0.0);
    settle_light("train above");
  endtask

  // 5: en low for 1 us
  task automatic run_enable_cycle();
    realtime low_time, en_time;
    real vout_before, fall;
    bit ok;

    after_edge(5.0);
    vout_before = vout;
    en = 1'b0;
    low_time = $realtime;
    #1;
    check("en low: code cleared at once", on === '0, $sformatf("%0d units", $countones(on)));
    check("en low: arm cleared at once", arm === 1'b0, $sformatf("arm %b", arm));

    ok = 1'b1;
    repeat (49) begin
      after_edge(1.0);
      ok &= on === '0 && arm === 1'b0;
      ok &= !$isunknown(dut.ctrl.enable_sync) && !$isunknown(dut.ctrl.flag_caught)
            && !$isunknown(dut.ctrl.flag_stage) && !$isunknown(dut.ctrl.flag_synced)
            && !$isunknown(dut.ctrl.boost_ready) && !$isunknown(dut.ctrl.hold)
            && !$isunknown(dut.ctrl.below_seen) && !$isunknown(dut.ctrl.on) && !$isunknown(dut.ctrl.arm);
    end
    check("en low: every register known, code and arm zero", ok, "unknown or nonzero register with en low");

    // With every unit off only the load and the ladder discharge the output
    // capacitor. Half of that fall is asked for.
    #(low_time + 1000.0 - $realtime);
    fall = (i_load + vout_before / dut.ladder_r_ohm) * 1000e-9 / dut.c_out_f;
    check("en low: vout falls", vout <= vout_before - 0.5 * fall,
          $sformatf("from %0.4f V to %0.4f V, about %0.4f V expected", vout_before, vout, fall));

    en = 1'b1;
    en_time = $realtime;
    #3000;
    check_wake_up("rewake", en_time, $realtime);
  endtask

  // 6: test mode
  task automatic run_test_mode();
    realtime test_time, release_time;
    int first, last, window, disagree;
    bit ok, steady, seen_high, seen_low;
    real average, needed;

    ramp_and_wait(MID_A, 800.0);
    check("test: units on before test", $countones(on) > 0, "code zero at 1 mA");

    // At 1 mA with no units vout falls through the assist threshold, and at 20 uA the
    // pair lifts it back, so the flag is seen both ways.
    after_edge(5.0);
    test = 1'b1;
    test_time = $realtime;
    for (int step = 0; step < 400 && flag !== 1'b1; step++) #0.5;
    #20;
    ramp_load(LIGHT_A, 2.0);
    #800;
    after_edge(5.0);
    test = 1'b0;
    release_time = $realtime;

    first = edge_after(test_time) + 1;
    last = edge_after(release_time) - 1;
    ok = 1'b1;
    for (int index = first; index <= last; index++) ok &= edge_code[index] == 0;
    check("test: code held at zero", ok, "units on in test mode");
    ok = 1'b1;
    for (int index = first; index <= last; index++) ok &= !edge_arm[index];
    check("test: arm held low", ok, "arm high in test mode");

    // The flag must match the comparison once vout has stayed on one side of the
    // threshold for the comparator's longer delay and a sample.
    window = $rtoi($ceil((dut.ast_fire_s > dut.ast_release_s ? dut.ast_fire_s : dut.ast_release_s)
                         * 1e9 / SAMPLE_NS)) + 2;
    disagree = 0;
    seen_high = 1'b0;
    seen_low = 1'b0;
    for (int index = sample_at(test_time) + window; index < sample_at(release_time); index++) begin
      steady = 1'b1;
      for (int back = 1; back <= window; back++)
        steady &= (vout_trace[index - back] < threshold_trace[index - back])
                  == (vout_trace[index] < threshold_trace[index]);
      if (steady) begin
        disagree += flag_trace[index] != (vout_trace[index] < threshold_trace[index]);
        seen_high |= flag_trace[index];
        seen_low |= !flag_trace[index];
      end
    end
    check("test: flag follows the comparator", disagree == 0, $sformatf("%0d samples differ", disagree));
    check("test: flag seen high and low", seen_high && seen_low, "vout did not cross the threshold both ways");

    // regulation after test
    #1000;
    check("after test: arm set again", arm === 1'b1, "arm low 1 us after test");
    ramp_and_wait(MID_A, 1000.0);
    first = edge_after($realtime);
    #1000;
    last = edge_after($realtime) - 1;
    average = mean_vout(edge_time(first), $realtime);
    check_loop("after test: mean vout within 24 mV of 1.2 V at 1 mA",
          average >= TARGET_V - BAND_V && average <= TARGET_V + BAND_V, $sformatf("mean %0.4f V", average));
    average = mean_code(first, last);
    needed = balance_code(MID_A);
    check_loop("after test: mean code near the 1 mA balance", average >= needed - 1.5 && average <= needed + 1.5,
          $sformatf("mean %0.2f, balance %0.2f", average, needed));
  endtask

  // 7: both ends of the register
  // Ramps the load, waits, and checks that the code reaches end_code within a register's length and
  // some clocks of latency, then stays there for at least held_edges edges with no wrap.
  task automatic run_register_end(string name, real load, realtime wait_ns, int end_code, int held_edges,
                                  logic [63:0] end_on);
    realtime start;
    int first, last, end_edge;
    bit ok;

    start = $realtime;
    after_edge(1.0);
    ramp_load(load, 2.0);
    #(wait_ns);
    first = edge_after(start);
    last = edge_after($realtime) - 1;
    end_edge = -1;
    for (int index = first; index <= last && end_edge < 0; index++)
      if (edge_code[index] == end_code) end_edge = index;
    check($sformatf("%s: code reaches %0d", name, end_code), end_edge >= 0 && end_edge - first <= 64 + 8,
          $sformatf("at %0.1f ns", end_edge < 0 ? -1.0 : edge_time(end_edge)));
    ok = end_edge >= 0 && last - end_edge >= held_edges;
    for (int index = end_edge; end_edge >= 0 && index <= last; index++) ok &= edge_code[index] == end_code;
    check($sformatf("%s: code held at %0d without wrap", name, end_code), ok && on === end_on,
          $sformatf("code left %0d", end_code));
    check_steps(name, start, $realtime);
  endtask

  task automatic run_register_ends();
    // 12 mA is beyond what 64 units carry, so the code must reach 64 and stay; at least one unit a
    // clock from the 1 mA code, after a few clocks of latency
    run_register_end("top", OVERLOAD_A, 1600.0, 64, 40, '1);
    // one unit a clock from 64, after the synchroniser and hold of a last firing
    run_register_end("bottom", 0.0, 2000.0, 0, 20, '0);
  endtask

  // The comparator must drop the flag once vout is back above its threshold, whatever
  // came before. Its release delay and a sample are allowed for it.
  task automatic check_release();
    int window = $rtoi($ceil(dut.ast_release_s * 1e9 / SAMPLE_NS)) + 2;
    int held = 0;
    int first_held = -1;
    bit clear;
    for (int index = window; index < recorded; index++) begin
      clear = 1'b1;
      for (int back = 0; back <= window; back++)
        clear &= vout_trace[index - back] > threshold_trace[index - back] + 0.002;
      if (clear && flag_trace[index]) begin
        held++;
        if (first_held < 0) first_held = index;
      end
    end
    check("flag low once vout is back above the assist threshold", held == 0,
          $sformatf("%0d samples high, first at %0.1f ns", held, first_held * SAMPLE_NS));
  endtask

  realtime step_time;
  real     light_step;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // first reset from the unknown state
    #1 en = 1'b0;
    watch_unknown = 1'b1;

    run_wake_up();
    run_load_step(step_time);

    // back to 20 uA
    ramp_and_wait(LIGHT_A, 0.0);
    settle_light("after the step");

    // 2.4 unit currents, about the largest step from 20 uA that stays clear of the assist
    light_step = 2.4 * unit_current_at(TARGET_V);
    run_single_pulses(light_step);
    run_pulse_trains(light_step);
    check_steps("armed loop", step_time, $realtime);

    run_enable_cycle();
    run_test_mode();
    run_register_ends();
    check_release();
    check("no unknown output after the first reset", unknown_outputs == 0, $sformatf("%0d unknown", unknown_outputs));

    $display("passed = %0d", passed);
    $display("failures = %0d", failures);
    $display("loop_misses = %0d", loop_misses);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
