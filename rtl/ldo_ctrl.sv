module ldo_ctrl (
  input  logic        clk,
  input  logic        en,
  input  logic        test,
  input  logic        above,
  input  logic        below,
  input  logic        flag,
  output logic [63:0] on,
  output logic        arm
);

  // clock of every flop, stopped while en is low
  logic clk_run;

  ldo_icg run_gate (
    .clk(clk),
    .gate(en),
    .gclk(clk_run)
  );

  // reset synchroniser
  // en low clears every flop at once. Release waits for the second clock edge,
  // so that no flop of the register leaves reset inside its recovery window.
  logic [1:0] enable_sync;
  logic       run;

  always_ff @(posedge clk_run or negedge en)
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};

  assign run = enable_sync[1];

  // flag catch and synchroniser
  // flag sets the catch flop asynchronously and every rising edge clears it,
  // so each clock period with a firing in it passes exactly one pulse to the
  // synchroniser, however short the firing was.
  logic flag_caught;
  logic flag_stage;
  logic flag_synced;

  ldo_flag_catch flag_catch (
    .clk(clk_run),
    .en(en),
    .flag(flag),
    .caught(flag_caught)
  );

  always_ff @(posedge clk_run or negedge en)
    if (!en) {flag_synced, flag_stage} <= 2'b00;
    else     {flag_synced, flag_stage} <= {flag_stage, flag_caught};

  // step decision
  // The flag boosts only once armed and after it has been seen low, so neither the
  // soft start nor a comparator whose tail has not yet started can run the code up.
  // A boost is taken only while vout is still below the dead zone, because a firing
  // still in the synchroniser when vout has recovered would leave surplus units.
  logic [1:0] hold;
  logic boost_ready;
  logic up_two;
  logic up_one;
  logic down_one;
  logic gate;

  always_ff @(posedge clk_run or negedge run)
    if (!run)              boost_ready <= 1'b0;
    else if (!arm)         boost_ready <= 1'b0;
    else if (!flag_synced) boost_ready <= 1'b1;

  assign up_two   = flag_synced && boost_ready && below && !above;
  assign up_one   = !up_two && below && !above;
  assign down_one = above && !below && hold == 2'd0;

  // down-step hold after a firing
  // The assist switch lifts vout into or above the dead zone at each firing, so
  // samples taken then say nothing of the code.
  always_ff @(posedge clk_run or negedge run)
    if (!run)                             hold <= 2'd0;
    else if (flag_synced && boost_ready)  hold <= 2'd2;
    else if (hold != 2'd0) hold <= hold - 2'd1;

  assign gate = run && (test ? on[0]
                            : ((up_two || up_one) && !on[63]) || (down_one && on[0]));

  // thermometer register
  logic gclk;

  ldo_icg icg (
    .clk(clk_run),
    .gate(gate),
    .gclk(gclk)
  );

  always_ff @(posedge gclk or negedge run)
    if (!run)          on <= '0;
    else if (test)     on <= '0;
    else if (up_two)   on <= {on[61:0], 2'b11};
    else if (up_one)   on <= {on[62:0], 1'b1};
    else if (down_one) on <= {1'b0, on[63:1]};

  // assist arming
  // The dead zone counts as entered only after the loop has been below it,
  // because at enable both comparators see zero and read as in the zone.
  logic below_seen;

  always_ff @(posedge clk_run or negedge run)
    if (!run)                below_seen <= 1'b0;
    else if (below && !test) below_seen <= 1'b1;

  always_ff @(posedge clk_run or negedge run)
    if (!run)                                arm <= 1'b0;
    else if (test)                           arm <= 1'b0;
    else if (below_seen && !above && !below) arm <= 1'b1;

endmodule
