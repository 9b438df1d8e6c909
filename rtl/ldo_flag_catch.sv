module ldo_flag_catch (
  input  logic clk,
  input  logic en,
  input  logic flag,
  output logic caught
);

`ifdef SKY130_CELLS
  // preset wins in this cell, so en gates the set to let en low clear it
  logic set_n;

  assign set_n = !(flag && en);

  sky130_fd_sc_hd__dfbbp_1 catch_flop (
    .CLK(clk),
    .D(1'b0),
    .SET_B(set_n),
    .RESET_B(en),
    .Q(caught)
  );
`else
  always_ff @(posedge clk or negedge en or posedge flag)
    if (!en)       caught <= 1'b0;
    else if (flag) caught <= 1'b1;
    else           caught <= 1'b0;
`endif

endmodule
