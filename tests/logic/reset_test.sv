// Reset test for jacur_sar, counting output bits left X or Z.
`timescale 1ns / 1ps

module reset_test;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_req = 1'b0;
  logic cmp = 1'b0;
  logic act = 1'b1;  // high, so that act_eff shows an unknown cal
  logic [5:0] trim;
  logic cal, eq, cal_done, cal_sat, act_eff;

  jacur_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_req(cal_req),
      .cmp(cmp),
      .act(act),
      .trim(trim),
      .cal(cal),
      .eq(eq),
      .cal_done(cal_done),
      .cal_sat(cal_sat),
      .act_eff(act_eff)
  );

  always #5000 clk = ~clk;  // 100 kHz

  logic [10:0] outs, unknown;
  assign outs = {cal_sat, cal_done, eq, cal, trim, act_eff};

  task automatic sample(input string when);
    for (int i = 0; i < 11; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) unknown[i] = 1'b1;
    $display("unknown: %s outputs %b", when, outs);
  endtask

  int n;

  initial begin
    unknown = '0;

    // With no falling edge on rst_n, the asynchronous reset only acts at the clock edges.
    repeat (2) @(posedge clk);
    #1000 sample("in reset, 2 clocks from time 0");
    repeat (2) @(posedge clk);
    #1000 sample("in reset, 4 clocks from time 0");
    #1000 act = 1'b0;
    #100 sample("act lowered in reset");
    @(negedge clk);
    #1000 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1000 sample("3 clocks after release");
    act = 1'b1;
    #100 sample("act raised after release");
    #1000 rst_n = 1'b0;
    #100 sample("100 ns after rst_n fell between edges");
    repeat (2) @(posedge clk);
    #1000 sample("in the second reset, 2 clocks on");
    n = 0;
    for (int i = 0; i < 11; i++) n += unknown[i];
    $display("unknown_bits = %0d", n);
    $finish(0);
  end

endmodule
