// Reset test of the whole logic
`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  logic        clk_ref = 1'b0;
  logic        div_clk = 1'b0;
  logic        ref_enable = 1'b0;
  logic        div_enable = 1'b0;
  logic        rst_n;
  logic        vtune_lo = 1'b0;
  logic        vtune_hi = 1'b0;
  logic [2:0]  addr = 3'd0;
  logic [15:0] wdata = 16'd0;
  logic        wr = 1'b0;
  logic [15:0] rdata;
  logic        en, hold, locked, lol, cal_fail;
  logic [4:0]  bank;
  logic [1:0]  icp;
  logic [2:0]  trim;
  logic [3:0]  p;
  logic [41:0] outputs;
  int          unknowns = 0;
  int          checks = 0;

  pll_ctrl dut (.*);

  // Icarus misreads $isunknown on a concatenation, so the outputs are gathered in one vector first.
  assign outputs = {rdata, en, bank, hold, icp, trim, p, locked, lol, cal_fail};

  always #3.333 if (ref_enable) clk_ref = ~clk_ref;
  always #3.1 if (div_enable) div_clk = ~div_clk;

  task automatic check(string where);
    checks++;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("unknown output at %0.1f ns (%s): rdata %h en %b bank %b hold %b icp %b trim %b p %b locked %b lol %b cal_fail %b",
               $realtime, where, rdata, en, bank, hold, icp, trim, p, locked, lol, cal_fail);
    end
  endtask

  initial begin
    // Assert reset from an unknown level with both clocks stopped. A reset that starts low at
    // time zero makes no edge, so the asynchronous resets would never act.
    #0.5 rst_n = 1'b0;
    #0.5 check("reset, no clock");
    $display("reset without clocks checked");

    // reference running in reset, no divided clock
    ref_enable = 1'b1;
    repeat (8) @(posedge clk_ref) #0.5 check("reference in reset");

    // release and read every register before the oscillator runs
    @(negedge clk_ref) rst_n = 1'b1;
    for (int a = 0; a < 8; a++) begin
      @(negedge clk_ref) addr = 3'(a);
      @(posedge clk_ref) #0.5 check("register read");
    end
    $display("registers read after release");

    // start the divided clock once en is up and run into the search
    wait (en === 1'b1);
    div_enable = 1'b1;
    repeat (400) @(posedge clk_ref) #0.5 check("searching");
    $display("search reached");

    // reset again with both clocks running
    @(negedge clk_ref) rst_n = 1'b0;
    #0.2 check("reset while running");
    repeat (4) @(posedge clk_ref) #0.5 check("reset, clocks running");

    // release with the divided clock stopped
    div_enable = 1'b0;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (100) @(posedge clk_ref) #0.5 check("released, divided clock stopped");

    $display("reset_unknowns %0d in %0d checks", unknowns, checks);
    $finish;
  end

endmodule
