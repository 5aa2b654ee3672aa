// Behavioural 16 + p divider
`timescale 1ns / 1ps

module divider_model #(
    parameter int HIGH_CYCLES = 4,
    parameter int TAKE_CYCLE = 2
) (
    input  logic       vco_clk,
    input  logic       rst_n,
    input  logic [3:0] p,
    output logic       div_clk
);

  logic [4:0] count;
  logic [4:0] ratio;

  // count vco edges from the period start
  always_ff @(posedge vco_clk or negedge rst_n)
    if (!rst_n) begin
      count   <= 5'd0;
      div_clk <= 1'b0;
    end else if (count == ratio - 5'd1) begin
      count   <= 5'd0;
      div_clk <= 1'b1;
    end else begin
      count   <= count + 5'd1;
      div_clk <= (count + 5'd1 < HIGH_CYCLES);
    end

  // The ratio is taken a few vco cycles into the period, after the MASH has
  // registered its code on the period's own div_clk edge, so a new code sets
  // the whole period that this edge starts.
  always_ff @(posedge vco_clk or negedge rst_n)
    if (!rst_n)                            ratio <= 5'd28;
    else if (count + 5'd1 == TAKE_CYCLE)   ratio <= 5'd16 + {1'b0, p};

endmodule
