`timescale 1ns / 1ps

// Runs ldo_model on a piecewise-linear load read from +load=FILE ("time_ns current_a" lines),
// with en rising at +en_ns, and writes vout, flag and the code every +sample_ns to +trace=FILE
// until +stop_ns.
module tb_model;

  logic       clk = 1'b0;
  logic       en;
  logic       test = 1'b0;
  logic [4:0] trim = 5'd16;
  real        vin, i_load = 0.0;
  real        vout;
  logic       flag, above, below, arm;
  logic [63:0] on;
  int         code;

  ldo_model dut (.*);

  // 50 MHz, rising edges at 10 ns + k * 20 ns, as in the transistor benches
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #10 clk = 1'b0;
      #10;
    end
  end

  real load_time[$], load_current[$];
  real en_ns, stop_ns, sample_ns;
  string load_path, trace_path;

  // time only rises, so the segment index only moves on
  int segment = 0;

  function automatic real load_at(real t);
    int last = load_time.size() - 1;
    if (t <= load_time[0]) return load_current[0];
    if (t >= load_time[last]) return load_current[last];
    while (t >= load_time[segment + 1]) segment++;
    return load_current[segment] + (load_current[segment + 1] - load_current[segment])
           * (t - load_time[segment]) / (load_time[segment + 1] - load_time[segment]);
  endfunction

  initial begin
    int fd, count, trace;
    real t, current;

    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "tb_model: no +vin");
    if (!$value$plusargs("en_ns=%f", en_ns)) $fatal(1, "tb_model: no +en_ns");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "tb_model: no +stop_ns");
    if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 0.5;
    if (!$value$plusargs("trim=%d", trim)) trim = 5'd16;
    if (!$value$plusargs("load=%s", load_path)) $fatal(1, "tb_model: no +load");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "tb_model: no +trace");

    fd = $fopen(load_path, "r");
    if (fd == 0) $fatal(1, "tb_model: cannot open %s", load_path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%f %f\n", t, current);
      if (count != 2) $fatal(1, "tb_model: unreadable line in %s", load_path);
      if (load_time.size() > 0 && t < load_time[load_time.size() - 1])
        $fatal(1, "tb_model: load times in %s do not rise", load_path);
      load_time.push_back(t);
      load_current.push_back(current);
    end
    $fclose(fd);
    if (load_time.size() < 2) $fatal(1, "tb_model: %s has fewer than two points", load_path);

    // en starts unknown and falls at once, which resets the controller as a pin held low does
    en = 1'b0;
    fork
      begin
        #(en_ns) en = 1'b1;
      end
      forever #(0.1) i_load = load_at($realtime);
    join_none

    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "tb_model: cannot write %s", trace_path);
    $fdisplay(trace, "time vout flag code");
    while ($realtime < stop_ns) begin
      $fdisplay(trace, "%.4e %.6f %0d %0d", $realtime * 1e-9, vout, flag === 1'b1, code);
      #(sample_ns);
    end
    $fclose(trace);
    $display("model_run = done");
    $finish;
  end

endmodule
