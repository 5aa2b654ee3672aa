// MASH sequence testbench
`timescale 1ns / 1ps

module mash_tb;

  int unsigned nint_value = 27;
  int unsigned nfrac_value = 49152;
  int unsigned count = 64;

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic [4:0]  nint;
  logic [15:0] nfrac;
  logic [3:0]  p;

  mash dut (.div_clk, .rst_n, .run, .nint, .nfrac, .p);

  // run div_clk at its shortest period
  always #2.7 div_clk = ~div_clk;

  initial begin
    void'($value$plusargs("nint=%d", nint_value));
    void'($value$plusargs("nfrac=%d", nfrac_value));
    void'($value$plusargs("count=%d", count));
    nint = nint_value[4:0];
    nfrac = nfrac_value[15:0];

    // hold through reset and a few edges
    #4 rst_n = 1'b1;
    repeat (6) @(posedge div_clk);
    #1;
    $display("held %0d", p);

    // release between edges, then skip the two synchroniser edges
    @(negedge div_clk) run = 1'b1;
    repeat (2) @(posedge div_clk);

    // print one code an edge
    for (int index = 0; index < count; index++) begin
      @(posedge div_clk);
      #1;
      $display("p %0d %0d", index, p);
    end
    $finish;
  end

endmodule
