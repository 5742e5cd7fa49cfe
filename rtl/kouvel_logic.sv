// Kouvel sequencer, tracking search and DWA
//
// A frame of six steps (one CKL cycle each, four in slow mode) drives the quantizer. Step 0
// tracks and stores the preamp offset, steps 1 to 3 make a three-decision binary search over
// the 8-code window around the last code, and steps 4 and 5 are the integrators' phase 2. The
// code and its DWA-rotated DAC bits are registered on the edge that drops PH1, and a hold
// counter keeps IRST high after reset, after a speed change and after a loop overload.

module kouvel_logic (
  input  logic        CKL,
  input  logic        CKS,
  input  logic        RSTN,
  input  logic        SLOW,
  input  logic        CMP,
  output logic        PH1,
  output logic        TRK,
  output logic        IOS,
  output logic        LCK,
  output logic        FFSEL,
  output logic [15:0] THR,
  output logic [16:0] DAC,
  output logic        IRST,
  output logic        SLOWQ,
  output logic [4:0]  CODE,
  output logic        VALID,
  output logic        SYNC_ERR,
  output logic        EDGE
);

  localparam logic [4:0] RESET_FRAMES    = 5'd6;
  localparam logic [4:0] SPEED_FRAMES    = 5'd16;
  localparam logic [4:0] OVERLOAD_FRAMES = 5'd6;
  localparam logic [4:0] MID_CODE        = 5'd8;
  localparam logic [3:0] NEUTRAL_ONES    = 4'd8;

  // Thermometer helpers

  function automatic logic [15:0] threshold(input logic [4:0] ones);
    threshold = 16'(({16'd0, 1'b1} << ones) - 17'd1);
  endfunction

  function automatic logic [16:0] units(input logic [4:0] count);
    units = 17'(({17'd0, 1'b1} << count) - 18'd1);
  endfunction

  // Reset synchronizer
  //
  // RSTN asserts at once and releases after two CKL rising edges, so the first frame starts
  // on the third CKL rising edge after RSTN rises.
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge CKL or negedge RSTN)
    if (!RSTN) reset_sync <= 2'b00;
    else       reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // SLOW synchronizer

  logic [1:0] slow_sync;

  always_ff @(posedge CKL or negedge RSTN)
    if (!RSTN) slow_sync <= 2'b00;
    else       slow_sync <= {slow_sync[0], SLOW};

  // CKS edge
  //
  // CKS is registered once and its rising edge is seen one cycle later, so step 0 starts on
  // the second CKL rising edge after CKS rises (1.5 cycles when CKS moves on a falling edge).
  // Both registers reset high, so a CKS that is already high at reset release is not an edge.
  logic cks_q, cks_qq, cks_edge;

  always_ff @(posedge CKL or negedge rst_n)
    if (!rst_n) begin
      cks_q  <= 1'b1;
      cks_qq <= 1'b1;
    end else begin
      cks_q  <= CKS;
      cks_qq <= cks_q;
    end

  assign cks_edge = cks_q & ~cks_qq;

  // Step counter

  logic [2:0] step, step_next;
  logic [1:0] tick, tick_next, last_tick;
  logic       step_end, frame_start, frame_cut, frame_counted, first_frame;

  assign last_tick = SLOWQ ? 2'd3 : 2'd0;
  assign step_end  = (tick == last_tick);

  always_comb begin
    step_next = step;
    tick_next = tick + 2'd1;
    if (cks_edge) begin
      step_next = 3'd0;
      tick_next = 2'd0;
    end else if (step_end) begin
      step_next = (step == 3'd5) ? 3'd0 : step + 3'd1;
      tick_next = 2'd0;
    end
  end

  assign frame_start = (step_next == 3'd0) && (tick_next == 2'd0);

  // A CKS edge that cuts a frame short starts a frame that the hold counter does not count,
  // so IRST always spans whole frames even when the first CKS edge after reset is late.
  assign frame_cut     = cks_edge && !(step == 3'd5 && step_end);
  assign frame_counted = frame_start && !frame_cut;

  // SLOWQ is loaded only at a frame start, so a frame never mixes the two step lengths.
  logic speed_change;

  assign speed_change = frame_start && !first_frame && (slow_sync[1] != SLOWQ);

  always_ff @(posedge CKL or negedge rst_n)
    if (!rst_n) begin
      step        <= 3'd5;
      tick        <= 2'd0;
      first_frame <= 1'b1;
      SLOWQ       <= 1'b0;
    end else begin
      step <= step_next;
      tick <= tick_next;
      if (frame_start) begin
        first_frame <= 1'b0;
        SLOWQ       <= slow_sync[1];
      end
    end

  // Window and decisions

  logic [4:0] last_code, window_low;
  logic       decision_1, decision_2;
  logic       decision_1_next, decision_2_next;
  logic [4:0] code_next;
  logic       in_search, read_cmp;

  always_comb begin
    if (last_code <= 5'd3)       window_low = 5'd0;
    else if (last_code >= 5'd13) window_low = 5'd10;
    else                         window_low = last_code - 5'd3;
  end

  assign in_search = (step >= 3'd1) && (step <= 3'd3);
  assign read_cmp  = in_search && step_end;

  assign decision_1_next = (read_cmp && step == 3'd1) ? CMP : decision_1;
  assign decision_2_next = (read_cmp && step == 3'd2) ? CMP : decision_2;
  assign code_next = window_low + {2'b00, decision_1, 2'b00} + {3'b000, decision_2, 1'b0}
                   + {4'b0000, CMP};

  always_ff @(posedge CKL or negedge rst_n)
    if (!rst_n) begin
      decision_1 <= 1'b0;
      decision_2 <= 1'b0;
    end else begin
      decision_1 <= decision_1_next;
      decision_2 <= decision_2_next;
    end

  // Step outputs

  logic [4:0] threshold_ones;

  always_comb begin
    case (step_next)
      3'd1:    threshold_ones = window_low + 5'd3;
      3'd2:    threshold_ones = window_low + 5'd1 + {2'b00, decision_1_next, 2'b00};
      3'd3:    threshold_ones = window_low + {2'b00, decision_1_next, 2'b00}
                              + {3'b000, decision_2_next, 1'b0};
      default: threshold_ones = {1'b0, NEUTRAL_ONES};
    endcase
  end

  always_ff @(posedge CKL or negedge rst_n)
    if (!rst_n) begin
      PH1   <= 1'b0;
      TRK   <= 1'b0;
      IOS   <= 1'b0;
      FFSEL <= 1'b0;
      THR   <= threshold({1'b0, NEUTRAL_ONES});
    end else begin
      PH1 <= (step_next <= 3'd3);
      TRK <= (step_next == 3'd0);
      IOS <= (step_next == 3'd0);
      THR <= threshold(threshold_ones);
      if (frame_start) FFSEL <= ~FFSEL;
    end

  // LCK
  //
  // LCK is the XOR of a rising-edge and a falling-edge register, and each edge rewrites its own
  // register so that the XOR takes the wanted value. Only one register moves on any edge, so
  // LCK cannot glitch. In fast mode LCK rises on the falling edge in mid-step. In slow mode it
  // rises on the rising edge that starts the third cycle of the step.
  logic lck_pos, lck_neg, lck_slow_high;

  assign lck_slow_high = SLOWQ && (step_next >= 3'd1) && (step_next <= 3'd3)
                        && (tick_next >= 2'd2);

  always_ff @(posedge CKL or negedge rst_n)
    if (!rst_n) lck_pos <= 1'b0;
    else        lck_pos <= lck_neg ^ lck_slow_high;

  always_ff @(negedge CKL or negedge rst_n)
    if (!rst_n)       lck_neg <= 1'b0;
    else if (!SLOWQ)  lck_neg <= lck_pos ^ in_search;

  assign LCK = lck_pos ^ lck_neg;

  // Code, edge flags and DWA

  logic        code_load;
  logic        edge_low, edge_high;
  logic        last_edge_low, last_edge_high;
  logic        overload;
  logic [4:0]  pointer;
  logic [5:0]  pointer_sum;
  logic [33:0] dac_spread;

  assign code_load = read_cmp && (step == 3'd3);
  assign edge_low  = (code_next == window_low) && (window_low != 5'd0);
  assign edge_high = (code_next == window_low + 5'd7) && (window_low != 5'd10);

  // Two searches in a row that end on the same window edge mean that the loop has left its
  // tracking range (a clipped-integrator limit cycle), so the integrators are reset.
  assign overload = code_load && !IRST
                  && ((edge_low && last_edge_low) || (edge_high && last_edge_high));

  assign pointer_sum = {1'b0, pointer} + {1'b0, code_next};
  assign dac_spread  = {17'd0, units(code_next)} << pointer;

  always_ff @(posedge CKL or negedge rst_n)
    if (!rst_n) begin
      last_code      <= MID_CODE;
      pointer        <= 5'd0;
      DAC            <= 17'd0;
      EDGE           <= 1'b0;
      last_edge_low  <= 1'b0;
      last_edge_high <= 1'b0;
    end else if (code_load) begin
      last_code      <= code_next;
      pointer        <= (pointer_sum >= 6'd17) ? 5'(pointer_sum - 6'd17) : pointer_sum[4:0];
      DAC            <= dac_spread[16:0] | dac_spread[33:17];
      EDGE           <= edge_low | edge_high;
      last_edge_low  <= edge_low && !IRST;
      last_edge_high <= edge_high && !IRST;
    end

  assign CODE = last_code;

  // Hold counter, IRST and VALID
  //
  // hold is the number of frames still to be held with IRST high, the coming one included.
  // We drop VALID at once on a frame that CKS cuts short, since its search or its integration
  // is lost, and it comes back with the next whole search.
  logic [4:0] hold, hold_next;

  always_comb begin
    hold_next = hold;
    if (frame_counted && hold != 5'd0) hold_next = hold - 5'd1;
    if (speed_change && hold_next < SPEED_FRAMES - 5'd1) hold_next = SPEED_FRAMES - 5'd1;
    if (overload && hold_next < OVERLOAD_FRAMES) hold_next = OVERLOAD_FRAMES;
  end

  always_ff @(posedge CKL or negedge rst_n)
    if (!rst_n) begin
      hold  <= RESET_FRAMES;
      IRST  <= 1'b1;
      VALID <= 1'b0;
    end else begin
      hold <= hold_next;
      if (frame_counted)             IRST <= (hold != 5'd0);
      if (speed_change || overload)  IRST <= 1'b1;
      if (code_load)                 VALID <= !IRST && !overload;
      if (speed_change || frame_cut) VALID <= 1'b0;
    end

  // CKS period check
  //
  // cks_count holds the CKL cycles since the last CKS edge, minus one. The chip may move the CKS
  // rate up to a fast frame before SLOW, so a period that fits the other mode only sets
  // rate_moved, and it turns into SYNC_ERR at the next edge unless SLOW has moved by then.
  // Periods are not checked while SLOW's synchronized value differs from SLOWQ. The rate may
  // also follow SLOW one period late, so the first edge after a speed change only sets the
  // phase, and until it comes the timeout is the slow one (rate_open). From that edge on the
  // check runs as usual, in the hold too. SYNC_ERR stays set until reset.
  logic [5:0] cks_count, count_at_edge, count_other_mode, count_at_timeout;
  logic       cks_seen, rate_moved, rate_open, slow_moving;

  assign count_at_edge    = SLOWQ ? 6'd23 : 6'd5;
  assign count_other_mode = SLOWQ ? 6'd5 : 6'd23;
  assign count_at_timeout = (SLOWQ || rate_open) ? 6'd47 : 6'd11;
  assign slow_moving      = (slow_sync[1] != SLOWQ);

  always_ff @(posedge CKL or negedge rst_n)
    if (!rst_n) begin
      cks_count  <= 6'd0;
      cks_seen   <= 1'b0;
      rate_moved <= 1'b0;
      rate_open  <= 1'b0;
      SYNC_ERR   <= 1'b0;
    end else if (speed_change || slow_moving) begin
      cks_count  <= 6'd0;
      cks_seen   <= 1'b0;
      rate_moved <= 1'b0;
      if (speed_change) rate_open <= 1'b1;
    end else if (cks_edge) begin
      cks_count <= 6'd0;
      cks_seen  <= 1'b1;
      rate_open <= 1'b0;
      if (rate_moved) SYNC_ERR <= 1'b1;
      else if (cks_seen && cks_count != count_at_edge) begin
        if (cks_count == count_other_mode) rate_moved <= 1'b1;
        else                               SYNC_ERR   <= 1'b1;
      end
    end else begin
      if (cks_count != 6'd63) cks_count <= cks_count + 6'd1;
      if (cks_count >= count_at_timeout) SYNC_ERR <= 1'b1;
    end

endmodule
