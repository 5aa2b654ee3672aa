// Loop logic with a behavioural divider for co-simulation
`timescale 1ns / 1ps

module loop_logic_model #(
    parameter int NINT = 27,
    parameter int NFRAC = 49152
) (
    input  logic [2:0] ctl,
    output logic [4:0] out
);

  logic        vco_clk, rst_n, run;
  logic        div_clk;
  logic [3:0]  p;
  logic [4:0]  nint;
  logic [15:0] nfrac;

  // d_cosim maps the first node of a vector to its most significant bit
  assign {vco_clk, rst_n, run} = ctl;
  assign out = {div_clk, p};

  // take the setting from plusargs when given
  initial begin
    int unsigned nint_value, nfrac_value;
    nint_value = NINT;
    nfrac_value = NFRAC;
    void'($value$plusargs("nint=%d", nint_value));
    void'($value$plusargs("nfrac=%d", nfrac_value));
    nint = nint_value[4:0];
    nfrac = nfrac_value[15:0];
  end

  mash mash (.div_clk, .rst_n, .run, .nint, .nfrac, .p);

  divider_model divider (.vco_clk, .rst_n, .p, .div_clk);

endmodule
