`timescale 1ns / 1ps

module tb_ldo_ctrl;

  logic        clk = 1'b0;
  logic        en = 1'b1;
  logic        test = 1'b0;
  logic        above = 1'b0;
  logic        below = 1'b0;
  logic        flag = 1'b0;
  logic [63:0] on;
  logic        arm;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  bit watch_unknown = 1'b0;

  ldo_ctrl dut (.*);

  // 50 MHz, rising edges at 10 ns + k * 20 ns
  always #10 clk = ~clk;

  function automatic int code_of(logic [63:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 64; bit_index++)
      count += (value[bit_index] === 1'b1);
    return count;
  endfunction

  function automatic logic [63:0] thermometer(int code);
    return code >= 64 ? '1 : (64'd1 << code) - 64'd1;
  endfunction

  task automatic check(string name, int got, int expected);
    if (got == expected) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: got %0d, expected %0d at %t", name, got, expected, $realtime);
    end
  endtask

  // Icarus 13 reports a 65-bit concatenation as unknown, so each output is
  // tested on its own.
  function automatic bit outputs_unknown();
    return $isunknown(on) || $isunknown(arm);
  endfunction

  task automatic check_known(string name);
    if (outputs_unknown()) begin
      unknown_outputs++;
      failed++;
      $display("FAIL %s: unknown output at %t", name, $realtime);
    end else begin
      passed++;
    end
  endtask

  always @(negedge clk)
    if (watch_unknown && outputs_unknown()) unknown_outputs++;

  // stimulus timing
  // The dead-zone latches settle about 2 ns after the falling edge. A flag
  // pulse is placed 5 ns after a rising edge, well clear of either edge.
  task automatic set_zone(logic next_above, logic next_below);
    @(negedge clk);
    #2;
    above = next_above;
    below = next_below;
  endtask

  task automatic after_edges(int count);
    repeat (count) @(posedge clk);
    #3;
  endtask

  task automatic flag_pulse(realtime width);
    flag = 1'b1;
    #(width);
    flag = 1'b0;
  endtask

  // reference model, one update per rising edge
  bit ref_active = 1'b0;
  bit ref_pulse = 1'b0;
  bit ref_caught, ref_stage, ref_synced;
  bit [1:0] ref_enable;
  int ref_hold, ref_code;
  bit ref_arm;
  bit ref_below_seen;
  bit ref_ready;

  always @(posedge flag) ref_pulse = 1'b1;

  always @(negedge en) begin
    ref_pulse = 1'b0;
    ref_enable = '0;
    {ref_caught, ref_stage, ref_synced, ref_arm, ref_below_seen, ref_ready} = '0;
    ref_hold = 0;
    ref_code = 0;
  end

  always @(posedge clk) if (ref_active && en) begin
    bit caught_now;
    bit fired;
    bit boost;

    caught_now = ref_caught || ref_pulse || flag;
    ref_pulse = 1'b0;

    if (ref_enable[1]) begin
      fired = ref_synced && ref_ready;
      boost = fired && below && !above;
      if (!ref_arm) ref_ready = 1'b0;
      else if (!ref_synced) ref_ready = 1'b1;
      if (test)
        ref_code = 0;
      else if (boost)
        ref_code = ref_code + 2 > 64 ? 64 : ref_code + 2;
      else if (below && !above)
        ref_code = ref_code + 1 > 64 ? 64 : ref_code + 1;
      else if (above && !below && ref_hold == 0)
        ref_code = ref_code == 0 ? 0 : ref_code - 1;

      if (test) ref_arm = 1'b0;
      else if (ref_below_seen && !above && !below) ref_arm = 1'b1;
      if (below && !test) ref_below_seen = 1'b1;

      ref_hold = fired ? 2 : (ref_hold > 0 ? ref_hold - 1 : 0);
    end

    ref_caught = flag;
    ref_synced = ref_stage;
    ref_stage = caught_now;
    ref_enable = {ref_enable[0], 1'b1};
  end

  int previous_code;
  int last_code;
  int boost_misses;
  int random_seed = 7919;
  int mismatches = 0;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset from unknown state
    #3 en = 1'b0;
    #1 check_known("reset with en low");
    check("code in reset", code_of(on), 0);
    check("arm in reset", arm, 0);
    watch_unknown = 1'b1;

    // climb while below
    below = 1'b1;
    #(200 - $time) en = 1'b1;
    #(393 - $time);
    check("code after up", code_of(on), 8);
    check("arm before dead zone", arm, 0);
    previous_code = code_of(on);

    // dead zone arms the assist
    set_zone(1'b0, 1'b0);
    after_edges(1);
    check("arm at first dead-zone entry", arm, 1);
    after_edges(1);
    check("code holds in dead zone", code_of(on), 8);

    // fall while above
    set_zone(1'b1, 1'b0);
    for (int step = 0; step < 3; step++) begin
      after_edges(1);
      check("code falls one per clock", code_of(on), 7 - step);
    end
    check("arm stays high", arm, 1);

    // single flag pulse between edges gives one boost
    set_zone(1'b0, 1'b1);
    after_edges(1);
    previous_code = code_of(on);
    #2 flag_pulse(1.5);
    after_edges(1);
    check("flag latency, first clock", code_of(on), previous_code + 1);
    after_edges(1);
    check("flag latency, second clock", code_of(on), previous_code + 2);
    after_edges(1);
    check("one boost", code_of(on), previous_code + 4);
    after_edges(1);
    check("no second boost from one pulse", code_of(on), previous_code + 5);
    set_zone(1'b1, 1'b0);
    after_edges(1);
    check("down held, first clock", code_of(on), previous_code + 5);
    after_edges(1);
    check("down resumes after the hold", code_of(on), previous_code + 4);

    // a firing whose boost arrives after vout is back in the dead zone
    set_zone(1'b0, 1'b1);
    after_edges(1);
    previous_code = code_of(on);
    #2 flag_pulse(1.5);
    after_edges(1);
    set_zone(1'b0, 1'b0);
    after_edges(3);
    check("no boost once in the dead zone", code_of(on), previous_code + 1);
    set_zone(1'b1, 1'b0);
    after_edges(1);
    check("down held after a late firing", code_of(on), previous_code + 1);
    after_edges(1);
    check("down resumes after a late firing", code_of(on), previous_code);

    // a firing whose boost arrives after vout has passed above the dead zone
    set_zone(1'b0, 1'b1);
    after_edges(1);
    previous_code = code_of(on);
    #2 flag_pulse(1.5);
    after_edges(1);
    set_zone(1'b1, 1'b0);
    after_edges(3);
    check("no boost above the dead zone", code_of(on), previous_code - 1);

    // flag pulse train while below, as in recovery at ff
    // The first two edges of the train step by one, because the flag has not
    // passed the synchroniser yet.
    set_zone(1'b0, 1'b1);
    after_edges(1);
    previous_code = code_of(on);
    fork
      repeat (20) begin
        flag_pulse(1.5);
        #15.5;
      end
      begin
        after_edges(2);
        check("synchroniser latency", code_of(on), previous_code + 2);
        boost_misses = 0;
        last_code = code_of(on);
        repeat (14) begin
          after_edges(1);
          if (code_of(on) != last_code + 2 && last_code < 63) boost_misses++;
          last_code = code_of(on);
        end
        check("two up per clock under a pulse train", boost_misses, 0);
      end
    join
    set_zone(1'b1, 1'b0);
    after_edges(6);
    previous_code = code_of(on);
    after_edges(1);
    check("down resumes after the train", code_of(on), previous_code - 1);

    // a pulse train while above boosts nothing
    previous_code = code_of(on);
    fork
      repeat (10) begin
        flag_pulse(1.5);
        #15.5;
      end
      after_edges(8);
    join
    check("pulse train above the dead zone boosts nothing", code_of(on) <= previous_code, 1);
    // three down-steps pass before the first firing has cleared the synchroniser
    check("pulse train above the dead zone holds the code", code_of(on), previous_code - 3);

    // saturation at both ends
    set_zone(1'b0, 1'b1);
    after_edges(70);
    check("code saturates at 64", code_of(on), 64);
    check("thermometer full", on == '1, 1);
    set_zone(1'b1, 1'b0);
    after_edges(70);
    check("code saturates at 0", code_of(on), 0);

    // test mode holds the code at zero and disarms
    set_zone(1'b0, 1'b1);
    after_edges(10);
    test = 1'b1;
    after_edges(1);
    check("test clears the code", code_of(on), 0);
    check("test disarms", arm, 0);
    #2 flag_pulse(1.5);
    after_edges(5);
    check("code held in test", code_of(on), 0);
    set_zone(1'b0, 1'b0);
    after_edges(2);
    check("arm held low in test", arm, 0);
    test = 1'b0;
    after_edges(1);
    check("arm after test", arm, 1);

    // en low clears at once
    set_zone(1'b0, 1'b1);
    after_edges(6);
    #1 en = 1'b0;
    #1;
    check("en low clears the code", code_of(on), 0);
    check("en low disarms", arm, 0);
    check_known("en low");
    after_edges(3);
    check("code stays clear with en low", code_of(on), 0);
    en = 1'b1;
    after_edges(1);
    check_known("en high");
    after_edges(1);
    check("no step during reset release", code_of(on), 0);
    after_edges(3);
    check("steps after reset release", code_of(on), 3);

    // at enable both comparators read zero, which must not arm the assist
    en = 1'b0;
    set_zone(1'b0, 1'b0);
    #1 en = 1'b1;
    after_edges(6);
    check("no arm before the loop has been below", arm, 0);
    #2 flag_pulse(1.5);
    after_edges(4);
    check("no boost before arm", code_of(on), 0);
    set_zone(1'b0, 1'b1);
    after_edges(2);
    set_zone(1'b0, 1'b0);
    after_edges(1);
    check("arm after the first entry from below", arm, 1);

    // a flag stuck high from before arming, as from a comparator whose tail has
    // not started, must not boost until it has been seen low
    en = 1'b0;
    flag = 1'b1;
    set_zone(1'b0, 1'b1);
    #1 en = 1'b1;
    after_edges(6);
    set_zone(1'b0, 1'b0);
    after_edges(2);
    check("arm with the flag stuck high", arm, 1);
    previous_code = code_of(on);
    after_edges(4);
    check("no boost from a flag stuck high", code_of(on), previous_code);
    flag = 1'b0;
    after_edges(4);
    set_zone(1'b0, 1'b1);
    after_edges(1);
    previous_code = code_of(on);
    #2 flag_pulse(1.5);
    after_edges(3);
    check("boost once the flag was seen low", code_of(on), previous_code + 4);

    // random sequence against the reference model
    en = 1'b0;
    #1 en = 1'b1;
    ref_active = 1'b1;
    for (int cycle = 0; cycle < 4000; cycle++) begin
      int zone;
      int pulse;
      zone = $urandom(random_seed) % 8;
      pulse = $urandom(random_seed) % 4;
      @(negedge clk);
      if (on !== thermometer(ref_code) || arm !== ref_arm) begin
        if (mismatches < 5)
          $display("mismatch at %t: code %0d arm %b, reference %0d %b",
                   $realtime, code_of(on), arm, ref_code, ref_arm);
        mismatches++;
      end
      if (cycle % 997 == 500) begin
        #1 en = 1'b0;
        #1 en = 1'b1;
      end
      #2;
      above = zone <= 2 || zone == 7;
      below = (zone >= 3 && zone <= 5) || zone == 7;
      test = cycle % 1500 > 1400;
      @(posedge clk);
      if (pulse == 0) #5 flag_pulse(1.5);
    end
    check("random sequence against the reference", mismatches, 0);

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
