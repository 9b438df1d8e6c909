module ldo_icg (
  input  logic clk,
  input  logic gate,
  output logic gclk
);

`ifdef SKY130_CELLS
  sky130_fd_sc_hd__dlclkp_1 gate_cell (
    .CLK(clk),
    .GATE(gate),
    .GCLK(gclk)
  );
`else
  logic gate_latched;

  always_latch
    if (!clk) gate_latched = gate;

  assign gclk = clk & gate_latched;
`endif

endmodule
