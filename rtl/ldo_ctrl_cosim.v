module ldo_ctrl_cosim (
  input  wire [5:0]  din,
  output wire [64:0] dout
);

  ldo_ctrl ctrl (
    .clk(din[5]),
    .en(din[4]),
    .test(din[3]),
    .above(din[2]),
    .below(din[1]),
    .flag(din[0]),
    .on(dout[63:0]),
    .arm(dout[64])
  );

endmodule
