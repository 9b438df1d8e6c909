`timescale 1ns / 1ps

// Real-number model of ldo_top around the controller's own RTL. Every parameter is a fit
// from block runs at one corner (bench/model_bench.py) and is read from a "name value"
// file given by +params=FILE, in SI units.
module ldo_model #(
  parameter real STEP_NS = 0.01
) (
  input  logic        clk,
  input  logic        en,
  input  logic        test,
  input  logic [4:0]  trim,
  input  real         vin,
  input  real         i_load,
  output real         vout,
  output logic        flag,
  output logic        above,
  output logic        below,
  output logic        arm,
  output logic [63:0] on,
  output int          code
);

  localparam real VREF = 0.6;

  // fitted parameters
  real c_out_f;
  real unit_sat_a, unit_knee_v, unit_slope_per_v;
  real quarter_ratio, pair_ratio;
  real unit_on_delay_s, unit_off_delay_s;
  real aps_sat_a, aps_knee_v, aps_slope_per_v;
  real ss_delay_s, ss_tau_s, ss_slew_v_per_s, ss_knee_v;
  real ladder_r_ohm;
  real dz_hi_v, dz_lo_v, dz_lag_s, dz_delay_s;
  real ast_mid_v, ast_step_v, ast_fire_s, ast_release_s, ast_refire_s;

  localparam int PARAMETERS = 25;
  bit [PARAMETERS-1:0] given;

  // names are read into a vector, which Icarus compares with string literals reliably
  task automatic set_parameter(logic [8*32-1:0] name, real value);
    case (name)
      "c_out_f":          begin c_out_f = value;          given[0] = 1; end
      "unit_sat_a":       begin unit_sat_a = value;       given[1] = 1; end
      "unit_knee_v":      begin unit_knee_v = value;      given[2] = 1; end
      "unit_slope_per_v": begin unit_slope_per_v = value; given[3] = 1; end
      "quarter_ratio":    begin quarter_ratio = value;    given[4] = 1; end
      "pair_ratio":       begin pair_ratio = value;       given[5] = 1; end
      "unit_on_delay_s":  begin unit_on_delay_s = value;  given[6] = 1; end
      "unit_off_delay_s": begin unit_off_delay_s = value; given[7] = 1; end
      "aps_sat_a":        begin aps_sat_a = value;        given[8] = 1; end
      "aps_knee_v":       begin aps_knee_v = value;       given[9] = 1; end
      "aps_slope_per_v":  begin aps_slope_per_v = value;  given[10] = 1; end
      "ss_delay_s":       begin ss_delay_s = value;       given[11] = 1; end
      "ss_tau_s":         begin ss_tau_s = value;         given[12] = 1; end
      "ss_slew_v_per_s":  begin ss_slew_v_per_s = value;  given[13] = 1; end
      "ladder_r_ohm":     begin ladder_r_ohm = value;     given[14] = 1; end
      "dz_hi_v":          begin dz_hi_v = value;          given[15] = 1; end
      "dz_lo_v":          begin dz_lo_v = value;          given[16] = 1; end
      "dz_lag_s":         begin dz_lag_s = value;         given[17] = 1; end
      "dz_delay_s":       begin dz_delay_s = value;       given[18] = 1; end
      "ast_mid_v":        begin ast_mid_v = value;        given[19] = 1; end
      "ast_step_v":       begin ast_step_v = value;       given[20] = 1; end
      "ast_fire_s":       begin ast_fire_s = value;       given[21] = 1; end
      "ast_release_s":    begin ast_release_s = value;    given[22] = 1; end
      "ss_knee_v":        begin ss_knee_v = value;        given[23] = 1; end
      "ast_refire_s":     begin ast_refire_s = value;     given[24] = 1; end
      default: $fatal(1, "ldo_model: unknown parameter %s", name);
    endcase
  endtask

  initial begin
    string path, line;
    logic [8*32-1:0] name;
    int fd, count;
    real value;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "ldo_model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ldo_model: cannot open %s", path);
    // "name value" lines; lines starting with # are comments
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "ldo_model: unreadable line in %s: %s", path, line);
      set_parameter(name, value);
    end
    $fclose(fd);
    if (given != '1) $fatal(1, "ldo_model: %s lacks parameters (given %b)", path, given);
  end

  // current of a unit-like device against its headroom
  function automatic real source_current(real sat, real knee, real slope, real headroom);
    if (headroom <= 0.0) return 0.0;
    return sat * $tanh(headroom / knee) * (1.0 + slope * headroom);
  endfunction

  // soft start: after its delay, vref_ss slews towards vref and eases off like tanh near it,
  // and the slew itself rises through one pole
  real t_en, vref_ss;
  logic en_seen;

  function automatic real soft_start(real t);
    real u, r;
    u = t - ss_delay_s;
    if (u <= 0.0) return 0.0;
    r = u - ss_tau_s * (1.0 - $exp(-u / ss_tau_s));
    return VREF - ss_knee_v * $asinh($sinh(VREF / ss_knee_v) * $exp(-ss_slew_v_per_s * r / ss_knee_v));
  endfunction

  // controller, unchanged
  ldo_ctrl ctrl (
    .clk(clk),
    .en(en),
    .test(test),
    .above(above),
    .below(below),
    .flag(flag),
    .on(on),
    .arm(arm)
  );

  // units follow their register bits after the driver's delay
  logic [63:0] conducting;

  for (genvar index = 0; index < 64; index++) begin : unit
    always @(on[index])
      conducting[index] <= #((on[index] ? unit_on_delay_s : unit_off_delay_s) * 1e9) on[index];
  end

  // dead-zone comparators: lagged input, decided on the falling clock edge
  real v_seen;
  logic above_decided, below_decided;

  always @(negedge clk or negedge en)
    if (!en) begin
      above_decided = 1'b0;
      below_decided = 1'b0;
    end else begin
      above_decided = v_seen > dz_hi_v * vref_ss / VREF;
      below_decided = v_seen < dz_lo_v * vref_ss / VREF;
    end

  always @(above_decided) above <= #(dz_delay_s * 1e9) above_decided;
  always @(below_decided) below <= #(dz_delay_s * 1e9) below_decided;

  // proportional pair, straight from the latches
  logic pair_up, pair_down;

  always @(below) pair_up <= #((below ? unit_on_delay_s : unit_off_delay_s) * 1e9) below;
  always @(above) pair_down <= #((!above ? unit_on_delay_s : unit_off_delay_s) * 1e9) !above;

  // assist comparator and switch
  real threshold;
  // The output is inertial: a crossing shorter than the delay it would start leaves no firing,
  // and a release pending when vout falls again is dropped. The tail's boost stays on for some
  // tens of nanoseconds after a release, so a fall within REFIRE_NS of it fires after the shorter
  // ast_refire_s; that window is taken, not fitted.
  localparam real REFIRE_NS = 20.0;
  logic falling_below, fired;
  real change_at, released_at;

  assign threshold = (ast_mid_v - ast_step_v * (real'(trim) - 16.0)) * vref_ss / VREF;

  assign flag = en && fired;

  // units counted only when the array changes
  int full_units, quarter_units;

  always @(conducting) begin
    quarter_units = $countones(conducting[3:0]);
    full_units = $countones(conducting[63:4]);
    code = full_units + quarter_units;
  end

  // output node
  real unit_current, array_current, aps_current, headroom;

  initial begin
    vout = 0.0;
    v_seen = 0.0;
    vref_ss = 0.0;
    t_en = 0.0;
    en_seen = 1'b0;
    change_at = 0.0;
    released_at = -1.0e9;
    above = 1'b0;
    below = 1'b0;
    pair_up = 1'b0;
    pair_down = 1'b0;
    conducting = '0;
    fired = 1'b0;
    falling_below = 1'b0;
    #0;
    forever begin
      #(STEP_NS);
      headroom = vin - vout;

      // en is sampled here, not by an event of its own, so the soft start never sees a stale t_en
      if (en && !en_seen) t_en = $realtime;
      en_seen = en;
      vref_ss = en ? soft_start(($realtime - t_en) * 1e-9) : 0.0;

      v_seen += (vout - v_seen) * STEP_NS * 1e-9 / dz_lag_s;
      if ((en && vout < threshold) != falling_below) begin
        falling_below = !falling_below;
        if (!falling_below) change_at = $realtime + ast_release_s * 1e9;
        else if ($realtime - released_at < REFIRE_NS) change_at = $realtime + ast_refire_s * 1e9;
        else change_at = $realtime + ast_fire_s * 1e9;
      end
      if (fired != falling_below && $realtime >= change_at) begin
        fired = falling_below;
        if (!fired) released_at = $realtime;
      end

      // vgl sits at vin while en is low, so no unit conducts
      unit_current = en ? source_current(unit_sat_a, unit_knee_v, unit_slope_per_v, headroom) : 0.0;
      array_current = unit_current * (full_units + quarter_ratio * quarter_units
                                      + pair_ratio * (int'(pair_up) + int'(pair_down)));
      aps_current = (fired && arm && !test && en)
                    ? source_current(aps_sat_a, aps_knee_v, aps_slope_per_v, headroom) : 0.0;

      vout += (array_current + aps_current - i_load - vout / ladder_r_ohm) * STEP_NS * 1e-9 / c_out_f;
      if (vout < 0.0) vout = 0.0;
    end
  end

endmodule
