// Dithered MASH 1-1 divider control
`timescale 1ns / 1ps

module mash (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [4:0]  nint,
    input  logic [15:0] nfrac,
    output logic [3:0]  p
);

  logic [1:0]  run_sync;
  logic        running;
  logic [4:0]  nint_q;
  logic [15:0] nfrac_q;
  logic        whole;
  logic [16:0] step;
  logic [16:0] acc1, acc2;
  logic        carry1_q, carry2_q;
  logic        carry1_qq, carry2_qq;
  logic [17:0] sum1, sum2;
  logic [5:0]  ratio_plus_one;
  logic [3:0]  code;

  assign running = run_sync[1];

  // synchronise run into div_clk
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) run_sync <= 2'b00;
    else        run_sync <= {run_sync[0], run};

  // take NINT and NFRAC while held
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      nint_q  <= 5'd28;
      nfrac_q <= 16'd0;
    end else if (!running) begin
      nint_q  <= nint;
      nfrac_q <= nfrac;
    end

  // Both accumulators are 17 bits and the first adds 2F + 1, so its input is
  // always odd and every NFRAC gives the full 2^18-edge orbit instead of a
  // short pattern with strong lines. The mean ratio is NINT + (2F + 1) / 2^17.
  // At NFRAC 0 the input is 0 and the accumulators stay clear, so the ratio
  // is exactly NINT on every edge.
  assign whole = nfrac_q == 16'd0;
  assign step  = whole ? 17'd0 : {nfrac_q, 1'b1};

  // The second stage adds the first stage's registered residue, and y is
  // formed from registered carries. Only one 17-bit adder then sits in any
  // div_clk cycle, and the sequence is the textbook MASH 1-1 two edges later.
  assign sum1 = {1'b0, acc1} + {1'b0, step};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};

  // The MASH output y = carry1_qq + carry2_q - carry2_qq cancels the first
  // stage's error. It is zero while held because the carries are clear.
  // The ratio is offset by one so that it never goes negative.
  assign ratio_plus_one = {1'b0, nint_q} + 6'd1 + {5'd0, carry1_qq}
                        + {5'd0, carry2_q} - {5'd0, carry2_qq};

  // Clamp the code to the divider's 25 to 30. NINT from 26 to 28 never
  // reaches the clamp, which only guards the divider from a bad NINT.
  always_comb
    if (ratio_plus_one < 6'd26)      code = 4'd9;
    else if (ratio_plus_one > 6'd31) code = 4'd14;
    else                             code = 4'(ratio_plus_one - 6'd17);

  // The first accumulator starts near a third of full scale. At F = k / 2^m
  // the second stage gains 2^m * start + 2^16 (mod 2^17) per pattern. Where
  // that is near zero it carries only every few hundred edges after release,
  // and each lone carry kicks the loop by about 28 ppm. From 0x0aaaa the gain
  // stays about 2^17 / 6 or more from zero. The hold load reads the NFRAC
  // input, because nfrac_q takes the same value on the same edge.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      acc1      <= 17'd0;
      acc2      <= 17'd0;
      carry1_q  <= 1'b0;
      carry2_q  <= 1'b0;
      carry1_qq <= 1'b0;
      carry2_qq <= 1'b0;
    end else if (!running) begin
      acc1      <= nfrac == 16'd0 ? 17'd0 : 17'h0aaaa;
      acc2      <= 17'd0;
      carry1_q  <= 1'b0;
      carry2_q  <= 1'b0;
      carry1_qq <= 1'b0;
      carry2_qq <= 1'b0;
    end else begin
      acc1      <= sum1[16:0];
      acc2      <= sum2[16:0];
      carry1_q  <= sum1[17];
      carry2_q  <= sum2[17];
      carry1_qq <= carry1_q;
      carry2_qq <= carry2_q;
    end

  // divider control register
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) p <= 4'd12;
    else        p <= code;

endmodule
