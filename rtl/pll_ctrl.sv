// PLL control logic
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        vtune_lo,
    input  logic        vtune_hi,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        wr,
    output logic [15:0] rdata,
    output logic        en,
    output logic [4:0]  bank,
    output logic        hold,
    output logic [1:0]  icp,
    output logic [2:0]  trim,
    output logic [3:0]  p,
    output logic        locked,
    output logic        lol,
    output logic        cal_fail
);

  // sequence lengths in reference cycles
  localparam int SETTLE_CYCLES = 64;
  localparam int START_CYCLES  = 16;
  localparam int WAIT_CYCLES   = 4;
  localparam int COUNT_CYCLES  = 256;
  localparam int STEP_CYCLES   = WAIT_CYCLES + COUNT_CYCLES;
  localparam int LOCK_CYCLES   = 1024;
  localparam int YOUNG_LOCK_CYCLES = 576;
  localparam int ACQUIRE_CYCLES = 256;
  localparam int WATCHDOG_LIMIT = 8;
  localparam logic [4:0] START_CODE = 5'd16;

  // Half a 25 MHz bank step in units of count * Nint * 2^16, which is 256 * 2^16 * 12.5 MHz / 150 MHz
  // rounded. The threshold sits this far below the target because a set bit lowers the frequency.
  localparam logic [31:0] HALF_STEP = 32'd1398101;

  // Accepted ratios in NINT x 2^16 + NFRAC. The low end is NINT 26 with NFRAC 43691, the step
  // nearest 4.000 GHz with the dither (4000.0019 MHz), and the high end is NINT 28 in integer mode.
  localparam logic [20:0] RATIO_LOW  = 21'd1747627;
  localparam logic [20:0] RATIO_HIGH = 21'd1835008;

  // register addresses
  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_NINT   = 3'd1;
  localparam logic [2:0] ADDR_NFRAC  = 3'd2;
  localparam logic [2:0] ADDR_BANK   = 3'd3;
  localparam logic [2:0] ADDR_PUMP   = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETTLE = 3'd1,
    START  = 3'd2,
    SEARCH = 3'd3,
    CHECK  = 3'd4,
    TRACK  = 3'd5,
    FAIL   = 3'd6
  } state_t;

  logic        rst_ref_n, rst_div_n;
  state_t      state;
  logic [8:0]  step_count;
  logic [4:0]  code, search_bit, found;
  logic [9:0]  count_start, count;
  logic [14:0] scaled;
  logic [31:0] scaled_full, target, threshold;
  logic        keep, above_target, below_target;

  logic        ctrl_enable, ctrl_auto;
  logic [4:0]  nint_q, nint_next;
  logic        nint_pending_ok;
  logic [15:0] nfrac_q;
  logic [4:0]  override_code;
  logic        override_enable;
  logic        nint_error, setting_error, recal_error, ratio_error;
  logic [20:0] ratio_written;
  logic        ratio_ok;
  logic        lol_flag, cal_fail_q;
  logic        settable, recal_request;

  logic [9:0]  div_count, div_gray, gray_seen, div_seen;
  logic [9:0]  ref_count, difference, baseline, drift;
  logic [9:0]  stable_count;
  logic [8:0]  acquire_count;
  logic        locked_q, locked_state, slip, window_ok, acquired, lol_event, young;
  logic [9:0]  lock_last;
  logic [1:0]  vtune_seen;
  logic [1:0]  ref_phase, ref_phase_seen, ref_phase_last;
  logic [3:0]  watchdog;
  logic        ref_lost, ref_lost_seen;

  // reset synchronisers
  pll_reset_sync ref_reset (.clk(clk_ref), .rst_n, .rst_sync_n(rst_ref_n));
  pll_reset_sync div_reset (.clk(div_clk), .rst_n, .rst_sync_n(rst_div_n));

  // divided-clock counter in Gray code
  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 10'd1;
      div_gray  <= (div_count + 10'd1) ^ ((div_count + 10'd1) >> 1);
    end

  pll_sync #(.WIDTH(10)) gray_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(div_gray), .q(gray_seen));

  always_comb
    for (int i = 0; i < 10; i++) div_seen[i] = ^(gray_seen >> i);

  // A single toggle sampled near its own edges can alias to a constant when the divided edges
  // straddle the reference edges in turn, as the MASH makes them do in lock. A two-bit Gray
  // count moves by two between such samples, so the watchdog sees it change.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) ref_phase <= 2'b00;
    else            ref_phase <= {ref_phase[0], ~ref_phase[1]};

  pll_sync #(.WIDTH(2)) phase_sync (.clk(div_clk), .rst_n(rst_div_n), .d(ref_phase), .q(ref_phase_seen));

  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n) begin
      ref_phase_last <= 2'b00;
      watchdog       <= '0;
      ref_lost       <= 1'b0;
    end else begin
      ref_phase_last <= ref_phase_seen;
      if (ref_phase_seen != ref_phase_last) watchdog <= '0;
      else if (watchdog != 4'(WATCHDOG_LIMIT)) watchdog <= watchdog + 4'd1;
      ref_lost <= watchdog == 4'(WATCHDOG_LIMIT);
    end

  pll_sync lost_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(ref_lost), .q(ref_lost_seen));
  pll_sync #(.WIDTH(2)) vtune_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d({vtune_hi, vtune_lo}), .q(vtune_seen));

  // search comparison
  assign count        = div_seen - count_start;
  assign scaled       = 15'(count) * 15'(nint_q);
  assign scaled_full  = {1'b0, scaled, 16'd0};
  // The target is 256 x 2^16 times the MASH's mean ratio, so the dither adds 128 to every NFRAC but 0.
  assign target       = {3'd0, nint_q, 24'd0} + {8'd0, nfrac_q, 8'd0} + {24'd0, nfrac_q != 16'd0, 7'd0};
  assign threshold    = target - HALF_STEP;
  assign keep         = scaled_full > threshold;
  assign above_target = scaled_full > target;
  assign below_target = scaled_full < target;

  // register rules
  assign settable      = state == IDLE || state == SETTLE || state == START || state == FAIL;
  assign recal_request = wr && addr == ADDR_CTRL && wdata[1];
  assign ratio_written = {nint_next, wdata};
  assign ratio_ok      = nint_pending_ok && ratio_written >= RATIO_LOW && ratio_written <= RATIO_HIGH;

  // lock detector
  assign difference = ref_count - div_seen;
  assign drift      = difference - baseline;
  assign slip       = !(drift == 10'd0 || drift == 10'd1 || drift == 10'h3ff);
  assign window_ok  = vtune_seen == 2'b00;
  assign acquired   = acquire_count == 9'(ACQUIRE_CYCLES);

  // A count that starts before the acquisition window closes needs only 576 cycles, so locked
  // rises within 15 us of reset release. That is still above the 500-cycle run between slips of a
  // loop railed 0.4% off. After a loss of lock the full 1024 cycles apply, through an automatic
  // recalibration too, so only reset, enable and a written recalibration set young.
  assign lock_last  = young ? 10'(YOUNG_LOCK_CYCLES - 1) : 10'(LOCK_CYCLES - 1);

  // The divider counts NINT for a few periods after release while the MASH starts, and the
  // detector's kick can take vtune out of the window for tens of cycles. For 256 cycles a slip
  // or a monitor trip only restarts the lock count instead of raising lol.
  assign lol_event  = state == TRACK && ((acquired && (slip || !window_ok)) || ref_lost_seen);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_count     <= '0;
      acquire_count <= '0;
      baseline      <= '0;
      stable_count  <= '0;
      locked_q      <= 1'b0;
      young         <= 1'b1;
    end else begin
      ref_count <= ref_count + 10'd1;
      if (state != TRACK) acquire_count <= '0;
      else if (!acquired) acquire_count <= acquire_count + 9'd1;
      if (state == IDLE || (recal_request && (state == TRACK || state == FAIL))) young <= 1'b1;
      else if (lol_event) young <= 1'b0;
      if (state != TRACK || slip || !window_ok || lol_event) begin
        baseline     <= difference;
        stable_count <= '0;
        locked_q     <= 1'b0;
      end else if (stable_count >= lock_last) begin
        locked_q <= 1'b1;
      end else begin
        stable_count <= stable_count + 10'd1;
      end
    end

  // sequencer and bank search
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state       <= IDLE;
      step_count  <= '0;
      code        <= '0;
      search_bit  <= '0;
      found       <= START_CODE;
      bank        <= START_CODE;
      count_start <= '0;
      cal_fail_q  <= 1'b0;
      en          <= 1'b0;
    end else if (!ctrl_enable) begin
      state      <= IDLE;
      step_count <= '0;
      bank       <= START_CODE;
      cal_fail_q <= 1'b0;
      en         <= 1'b0;
    end else begin
      step_count <= step_count + 9'd1;
      if (step_count == 9'(WAIT_CYCLES - 1)) count_start <= div_seen;

      case (state)
        IDLE: begin
          state      <= SETTLE;
          step_count <= '0;
          en         <= 1'b1;
        end

        SETTLE:
          if (step_count == 9'(SETTLE_CYCLES - 1)) begin
            state      <= START;
            step_count <= '0;
          end

        // On a recalibration the bank returns to code 16 one cycle late, after hold has risen.
        START:
          if (step_count == 9'd0) bank <= START_CODE;
          else if (step_count == 9'(START_CYCLES - 1)) begin
            step_count <= '0;
            if (override_enable) begin
              state <= TRACK;
              bank  <= override_code;
            end else begin
              state      <= SEARCH;
              code       <= '0;
              search_bit <= 5'b10000;
              bank       <= START_CODE;
            end
          end

        SEARCH:
          if (step_count == 9'(STEP_CYCLES - 1)) begin
            step_count <= '0;
            if (search_bit != 5'b00001) begin
              code       <= keep ? bank : code;
              bank       <= (keep ? bank : code) | (search_bit >> 1);
              search_bit <= search_bit >> 1;
            end else begin
              found <= keep ? bank : code;
              bank  <= keep ? bank : code;
              // a search that ends at code 0 never tried it, so it counts once more there
              if (!keep && code == 5'd0) state <= CHECK;
              else if (keep && bank == 5'd31 && above_target) begin
                state      <= FAIL;
                cal_fail_q <= 1'b1;
              end else state <= TRACK;
            end
          end

        CHECK:
          if (step_count == 9'(STEP_CYCLES - 1)) begin
            step_count <= '0;
            if (below_target) begin
              state      <= FAIL;
              cal_fail_q <= 1'b1;
            end else state <= TRACK;
          end

        TRACK:
          if (recal_request || (lol_event && ctrl_auto)) begin
            state      <= START;
            step_count <= '0;
          end

        FAIL:
          if (recal_request) begin
            state      <= START;
            step_count <= '0;
            cal_fail_q <= 1'b0;
          end

        default: state <= IDLE;
      endcase
    end

  // registers
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ctrl_enable     <= 1'b1;
      ctrl_auto       <= 1'b0;
      nint_q          <= 5'd28;
      nint_next       <= 5'd28;
      nint_pending_ok <= 1'b1;
      nfrac_q         <= '0;
      override_code   <= START_CODE;
      override_enable <= 1'b0;
      icp             <= 2'd2;
      trim            <= 3'd4;
      nint_error      <= 1'b0;
      setting_error   <= 1'b0;
      recal_error     <= 1'b0;
      ratio_error     <= 1'b0;
      lol_flag        <= 1'b0;
    end else begin
      // clear the sticky flags on a write of ones to STATUS
      if (wr && addr == ADDR_STATUS) begin
        if (wdata[1]) lol_flag <= 1'b0;
        if (wdata[3]) nint_error <= 1'b0;
        if (wdata[4]) setting_error <= 1'b0;
        if (wdata[5]) recal_error <= 1'b0;
        if (wdata[7]) ratio_error <= 1'b0;
      end

      // A new calibration starts with lol clear. An automatic one keeps it, so the loss stays visible.
      if (state == IDLE && ctrl_enable) lol_flag <= 1'b0;
      if (recal_request && (state == TRACK || state == FAIL)) lol_flag <= 1'b0;
      if (recal_request && !(state == TRACK || state == FAIL)) recal_error <= 1'b1;
      if (lol_event) lol_flag <= 1'b1;

      // take the write
      if (wr)
        case (addr)
          ADDR_CTRL: begin
            ctrl_enable <= wdata[0];
            ctrl_auto   <= wdata[2];
          end
          // A refused NINT write voids the pending NINT, so the next NFRAC write cannot pair a
          // kept NINT with a fraction written for another one.
          ADDR_NINT:
            if (!settable || wdata < 16'd26 || wdata > 16'd28) begin
              if (!settable) setting_error <= 1'b1;
              else nint_error <= 1'b1;
              nint_pending_ok <= 1'b0;
            end else begin
              nint_next       <= wdata[4:0];
              nint_pending_ok <= 1'b1;
            end

          // An NFRAC write takes the written NINT with it. A ratio outside the range, or one
          // whose NINT was refused, is refused as a pair, so the loop keeps the last good ratio.
          ADDR_NFRAC:
            if (!settable) setting_error <= 1'b1;
            else if (ratio_ok) begin
              nint_q  <= nint_next;
              nfrac_q <= wdata;
            end else begin
              nint_pending_ok <= 1'b0;
              ratio_error     <= 1'b1;
            end
          ADDR_BANK: begin
            override_code   <= wdata[4:0];
            override_enable <= wdata[5];
          end
          ADDR_PUMP: begin
            icp  <= wdata[1:0];
            trim <= wdata[4:2];
          end
          default: ;
        endcase
    end

  // read port
  // NINT reads the ratio in use, as NFRAC does. A NINT written alone stays pending and unread.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) rdata <= '0;
    else
      case (addr)
        ADDR_CTRL:   rdata <= {13'd0, ctrl_auto, 1'b0, ctrl_enable};
        ADDR_NINT:   rdata <= {11'd0, nint_q};
        ADDR_NFRAC:  rdata <= nfrac_q;
        ADDR_BANK:   rdata <= {3'd0, found, 2'd0, override_enable, override_code};
        ADDR_PUMP:   rdata <= {11'd0, trim, icp};
        ADDR_STATUS: rdata <= {5'd0, state, ratio_error, ref_lost_seen, recal_error, setting_error, nint_error,
                               cal_fail_q, lol_flag, locked_state};
        default:     rdata <= '0;
      endcase

  // The detector and the MASH leave hold on the reference's falling edge, so the first edge the
  // detector sees after release is a reference edge.
  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) hold <= 1'b1;
    else            hold <= state != TRACK;

  mash mash (.div_clk, .rst_n(rst_div_n), .run(~hold), .nint(nint_q), .nfrac(nfrac_q), .p);

  // outputs
  assign cal_fail = cal_fail_q;
  // STATUS reads the pin's state. ref_lost comes from the divided-clock domain, so a read near
  // its fall can show either value.
  assign locked_state = locked_q & ~hold & ~ref_lost;
  assign locked       = locked_state;
  assign lol      = lol_flag | ref_lost;

endmodule
