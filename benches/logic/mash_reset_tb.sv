// MASH reset testbench
`timescale 1ns / 1ps

module mash_reset_tb;

  logic        div_clk = 1'b0;
  logic        clock_enable = 1'b0;
  logic        rst_n = 1'b1;
  logic        run = 1'b0;
  logic [4:0]  nint = 5'd27;
  logic [15:0] nfrac = 16'd49152;
  logic [3:0]  p;
  int          unknowns = 0;
  int          checks = 0;

  mash dut (.div_clk, .rst_n, .run, .nint, .nfrac, .p);

  always #2.7 if (clock_enable) div_clk = ~div_clk;

  task automatic check(string where);
    checks++;
    if ($isunknown(p)) begin
      unknowns++;
      $display("unknown p at %0t ns (%s)", $time, where);
    end
  endtask

  initial begin
    // assert reset with the clock stopped
    #3 rst_n = 1'b0;
    #1 check("reset without clock");
    if (p !== 4'd12) begin
      unknowns++;
      $display("p is %b in reset, not 12", p);
    end

    // start the clock in reset
    clock_enable = 1'b1;
    repeat (4) begin
      @(posedge div_clk) #0.5 check("clocked in reset");
    end

    // release into hold
    @(negedge div_clk) rst_n = 1'b1;
    repeat (8) begin
      @(posedge div_clk) #0.5 check("held");
    end

    // run the MASH
    @(negedge div_clk) run = 1'b1;
    repeat (200) begin
      @(posedge div_clk) #0.5 check("running");
    end

    // reset again while running
    @(negedge div_clk) rst_n = 1'b0;
    #0.5 check("reset while running");
    if (p !== 4'd12) begin
      unknowns++;
      $display("p is %b after reset while running, not 12", p);
    end

    $display("checks %0d", checks);
    $display("unknowns = %0d", unknowns);
    if (unknowns != 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
