// Self-checking testbench of kouvel_logic
`timescale 1ns/1ps

module tb_kouvel_logic;

  localparam real HALF_PERIOD = 16.667;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam logic [15:0] NEUTRAL = 16'h00ff;

  logic        CKL = 1'b0, CKS = 1'b0, RSTN = 1'b1, SLOW = 1'b0, CMP = 1'b0;
  logic        PH1, TRK, IOS, LCK, FFSEL, IRST, SLOWQ, VALID, SYNC_ERR, EDGE;
  logic [15:0] THR;
  logic [16:0] DAC;
  logic [4:0]  CODE;

  kouvel_logic dut (.*);

  wire [47:0] all_outputs = {PH1, TRK, IOS, LCK, FFSEL, THR, DAC, IRST, SLOWQ, CODE, VALID,
                             SYNC_ERR, EDGE};

  always #(HALF_PERIOD) CKL = ~CKL;

  // Results

  integer passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Helpers

  function automatic integer window_low(input integer code);
    if (code <= 3)       return 0;
    else if (code >= 13) return 10;
    else                 return code - 3;
  endfunction

  function automatic logic [16:0] rotated_units(input integer count, input integer pointer);
    logic [33:0] spread;
    spread = ((34'd1 << count) - 34'd1) << pointer;
    return spread[16:0] | spread[33:17];
  endfunction

  function automatic real clip(input real x);
    if (x > 8.0)  return 8.0;
    if (x < -8.0) return -8.0;
    return x;
  endfunction

  function automatic real level(input integer code);
    return code - 8.5;
  endfunction

  // CKS source, moves on CKL falling edges like the chip's frame sync

  integer cks_period = 6, cks_count = 0;
  bit     cks_on = 1'b1;

  always @(negedge CKL) begin
    cks_count = (cks_count >= cks_period - 1) ? 0 : cks_count + 1;
    CKS <= cks_on && (cks_count < cks_period / 2);
  end

  // Comparator with SR latch: CMP = y > T(j), decided when LCK rises and held while LCK is low

  real    y = 0.0;
  integer seen_j [0:2];
  integer seen_count = 0;
  integer lck_j;

  always @(posedge TRK) seen_count = 0;

  always @(posedge LCK) begin
    lck_j = $countones(THR) + 1;
    if (seen_count < 3) seen_j[seen_count] = lck_j;
    seen_count++;
    CMP <= #0.5 (y > lck_j - 9);
  end

  // Loop model in steps: integrators clipped at 8 steps and shorted while IRST is high

  bit     loop_on = 1'b0;
  real    u_offset = 0.0, u_amplitude = 0.0, u_now = 0.0, x1 = 0.0, x2 = 0.0, x1_new;
  integer frame_index = 0;

  always @(negedge PH1) if (RSTN && loop_on) begin
    #1;
    if (IRST) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      x1_new = clip(x1 + u_now - level(CODE));
      x2 = clip(x2 + x1);
      x1 = x1_new;
    end
    y = u_now + 2.0 * x1 + x2;
    frame_index++;
    u_now = u_offset + u_amplitude * $sin(6.283185307179586 * frame_index / 200.0);
  end

  // Monitors, armed once the first reset is released

  bit     monitor_on = 1'b0;
  integer unknown_count = 0, thr_count = 0, lck_count = 0, dac_count = 0;

  always @(CKL) if (monitor_on) begin
    #1;
    if ($isunknown(all_outputs)) unknown_count++;
    if ((THR & (THR + 16'd1)) != 16'd0 || ((!PH1 || TRK) && THR != NEUTRAL)) thr_count++;
    if (LCK && (!PH1 || TRK)) lck_count++;
    if (VALID && $countones(DAC) != CODE) dac_count++;
  end

  // SYNC_ERR and VALID watch over a speed change

  bit     sync_watch = 1'b0, hold_watch = 1'b0;
  integer sync_cycles = 0, hold_valid = 0;

  always @(posedge CKL) if (sync_watch && SYNC_ERR) sync_cycles++;

  always @(negedge PH1) if (hold_watch) begin
    #2;
    if (VALID) hold_valid++;
  end

  // CKS rate that follows SLOWQ at the next CKS edge

  bit     follow_slowq = 1'b0;
  integer follow_period = 6;

  always @(posedge CKS) if (follow_slowq && SLOWQ == (follow_period == 24)) begin
    cks_period = follow_period;
    follow_slowq = 1'b0;
  end

  // Sequences

  task automatic start(input bit slow_mode);
    // CKS phase chosen so that its first edge lands on the natural start of frame 2
    start_phase(slow_mode, slow_mode ? 22 : 4);
  endtask

  task automatic start_phase(input bit slow_mode, input integer cks_phase);
    loop_on = 1'b0;
    RSTN = 1'b0;
    SLOW = slow_mode;
    cks_on = 1'b1;
    cks_period = slow_mode ? 24 : 6;
    repeat (4) @(posedge CKL);
    #3;
    cks_count = cks_phase;
    RSTN = 1'b1;
  endtask

  task automatic wait_running();
    integer frames;
    frames = 0;
    while ((IRST || !VALID) && frames < 40) begin
      @(negedge PH1);
      #2;
      frames++;
    end
    check(!IRST && VALID, "logic running after start-up");
  endtask

  task automatic next_code();
    @(negedge PH1);
    #2;
  endtask

  task automatic frame_waveform(input integer step_cycles, input string mode);
    integer step, cycle, errors;
    logic   ffsel_start;
    logic [15:0] step_thr;
    errors = 0;
    @(posedge TRK);
    ffsel_start = FFSEL;
    for (step = 0; step < 6; step++) begin
      for (cycle = 0; cycle < step_cycles; cycle++) begin
        #2;
        if (cycle == 0) step_thr = THR;
        if (PH1 !== (step <= 3) || TRK !== (step == 0) || IOS !== (step == 0)) errors++;
        if (LCK !== (step_cycles == 4 && step >= 1 && step <= 3 && cycle >= 2)) errors++;
        if (THR !== step_thr || ((step == 0 || step >= 4) && THR !== NEUTRAL)) errors++;
        @(negedge CKL);
        #2;
        if (LCK !== (step >= 1 && step <= 3 && (step_cycles == 1 || cycle >= 2))) errors++;
        if (THR !== step_thr) errors++;
        @(posedge CKL);
      end
    end
    #2;
    check(errors == 0, {mode, " frame waveform (PH1 TRK IOS LCK THR)"});
    check(TRK && FFSEL === ~ffsel_start, {mode, " FFSEL toggles at step 0"});
  endtask

  task automatic frame_period(input integer cycles, input string what);
    realtime t0;
    @(posedge TRK);
    t0 = $realtime;
    @(posedge TRK);
    check(($realtime - t0) > (cycles - 0.1) * PERIOD && ($realtime - t0) < (cycles + 0.1) * PERIOD,
          what);
  endtask

  // Window search from every last code to every code in and one beyond the window

  task automatic search_all(input string mode);
    integer last, target, low, expected, tries, path_errors, code_errors, edge_errors;
    integer j1, j2, j3;
    path_errors = 0;
    code_errors = 0;
    edge_errors = 0;
    for (last = 0; last <= 17; last++) begin
      low = window_low(last);
      for (target = low - 1; target <= low + 8; target++) begin
        if (target < 0 || target > 17) continue;
        y = level(last);
        tries = 0;
        while (CODE != last && tries < 8) begin
          next_code();
          tries++;
        end
        if (CODE != last) code_errors++;
        y = level(target);
        next_code();
        expected = (target < low) ? low : (target > low + 7) ? low + 7 : target;
        j1 = low + 4;
        j2 = low + 2 + ((expected - low) >= 4 ? 4 : 0);
        j3 = low + 1 + ((expected - low) & 6);
        if (CODE != expected) begin
          code_errors++;
          $display("  %s last %0d target %0d: code %0d, expected %0d", mode, last, target, CODE,
                   expected);
        end
        if (seen_count != 3 || seen_j[0] != j1 || seen_j[1] != j2 || seen_j[2] != j3) begin
          path_errors++;
          $display("  %s last %0d target %0d: thresholds %0d %0d %0d (%0d), expected %0d %0d %0d",
                   mode, last, target, seen_j[0], seen_j[1], seen_j[2], seen_count, j1, j2, j3);
        end
        if (EDGE !== ((expected == low && low != 0) || (expected == low + 7 && low != 10)))
          edge_errors++;
      end
    end
    check(code_errors == 0, {mode, " search codes for every last code and target"});
    check(path_errors == 0, {mode, " search thresholds T(j1) T(j2) T(j3)"});
    check(edge_errors == 0, {mode, " EDGE at window edges"});
  endtask

  // DWA against a pointer model over a code sequence, starting from reset

  task automatic dwa_sequence();
    integer pointer, frame, errors, target, low, seed, wraps;
    bit     saw_zero, saw_full;
    pointer = 0;
    errors = 0;
    wraps = 0;
    seed = 7;
    saw_zero = 0;
    saw_full = 0;
    y = level(8);
    @(negedge PH1);
    #2;
    for (frame = 0; frame < 300; frame++) begin
      if (DAC !== rotated_units(CODE, pointer)) begin
        errors++;
        $display("  DWA frame %0d code %0d pointer %0d: DAC %05h, expected %05h", frame, CODE,
                 pointer, DAC, rotated_units(CODE, pointer));
      end
      if (pointer + CODE >= 17) wraps++;
      pointer = (pointer + CODE) % 17;
      if (CODE == 0) saw_zero = 1;
      if (CODE == 17) saw_full = 1;
      // walk to both rails now and then, otherwise pick a code inside the window
      low = window_low(CODE);
      if (frame % 60 < 6)       target = 0;
      else if (frame % 60 < 12) target = 17;
      else                      target = low + ((seed >> 16) & 7);
      seed = seed * 1103515245 + 12345;
      y = level(target);
      next_code();
    end
    check(errors == 0, "DWA units and pointer over 300 codes");
    check(saw_zero && saw_full && wraps > 50, "DWA sequence covers codes 0, 17 and wrap-around");
  endtask

  // Start-up: cycles to the first frame, IRST for 6 whole frames, first VALID

  task automatic startup_timing(input bit slow_mode, input integer cks_phase, input bit cut,
                                input string mode);
    integer edges, frames, full_frames, short_frames, frame_cycles;
    realtime t0;
    start_phase(slow_mode, cks_phase);
    edges = 0;
    while (!TRK && edges < 10) begin
      @(posedge CKL);
      #1;
      edges++;
    end
    check(edges == 3, $sformatf("%s first frame on CKL rising edge 3 after RSTN (%0d)", mode,
                                edges));
    full_frames = 0;
    short_frames = 0;
    frames = 0;
    frame_cycles = slow_mode ? 24 : 6;
    while (IRST && frames < 12) begin
      t0 = $realtime;
      @(posedge TRK);
      #1;
      frames++;
      if ($realtime - t0 > (frame_cycles - 0.1) * PERIOD) full_frames++;
      else short_frames++;
    end
    check(full_frames == 6 && short_frames == cut && !IRST,
          $sformatf("%s IRST high for 6 whole frames after RSTN (%0d, and %0d cut short)", mode,
                    full_frames, short_frames));
    check(!VALID, {mode, " VALID low until the first code after IRST"});
    next_code();
    check(VALID && !IRST, {mode, " VALID with the first code after IRST"});
    check(SLOWQ == slow_mode && !SYNC_ERR, {mode, " SLOWQ follows SLOW, no SYNC_ERR"});
  endtask

  // CKS restarts the frame: latency from a CKS rising edge to step 0

  task automatic cks_latency();
    realtime t_cks, t_step;
    @(posedge CKS);
    @(posedge CKL);
    cks_count = 2;
    @(posedge CKS);
    t_cks = $realtime;
    @(posedge TRK);
    t_step = $realtime;
    check((t_step - t_cks) > 1.4 * PERIOD && (t_step - t_cks) < 1.6 * PERIOD,
          $sformatf("step 0 starts 1.5 CKL cycles after CKS rises (%0.1f ns)", t_step - t_cks));
    frame_period(6, "frames run at 6 cycles after a CKS restart");
  endtask

  // Speed change: SLOWQ at the next frame, IRST and VALID for 16 frames, new frame length

  task automatic speed_change(input bit slow_mode, input string mode);
    integer edges, irst_frames, wrong_length, frame_cycles;
    realtime t0;
    bit valid_during;
    frame_cycles = slow_mode ? 24 : 6;
    @(posedge CKL);
    @(posedge CKL);
    #5;
    SLOW = slow_mode;
    edges = 0;
    while (SLOWQ != slow_mode && edges < 40) begin
      @(posedge CKL);
      #1;
      edges++;
    end
    // the chip switches the CKS rate at the same frame
    cks_period = frame_cycles;
    check(SLOWQ == slow_mode && TRK && IRST && edges >= 3 && edges <= 3 + 24,
          $sformatf("%s SLOWQ at the next frame start, %0d edges after SLOW", mode, edges));
    irst_frames = 0;
    wrong_length = 0;
    valid_during = 0;
    while (IRST && irst_frames < 30) begin
      irst_frames++;
      t0 = $realtime;
      @(negedge PH1);
      #2;
      if (VALID) valid_during = 1;
      @(posedge TRK);
      #1;
      if ($realtime - t0 < (frame_cycles - 0.1) * PERIOD ||
          $realtime - t0 > (frame_cycles + 0.1) * PERIOD) wrong_length++;
    end
    check(irst_frames == 16, $sformatf("%s IRST high for 16 frames after a speed change (%0d)",
                                       mode, irst_frames));
    check(wrong_length == 0, $sformatf("%s frames of %0d cycles after the change", mode,
                                       frame_cycles));
    check(!valid_during, {mode, " VALID low during the speed-change hold"});
    next_code();
    check(VALID, {mode, " VALID back after the hold"});
    check(!SYNC_ERR, {mode, " no SYNC_ERR across the speed change"});
  endtask

  // The chip switches the CKS rate together with SLOW, a few cycles before SLOWQ moves
  task automatic speed_change_with_cks(input bit slow_mode, input string mode);
    integer frames, full_frames;
    realtime t0;
    frames = 0;
    @(posedge CKS);
    @(posedge CKL);
    SLOW = slow_mode;
    cks_period = slow_mode ? 24 : 6;
    while (SLOWQ != slow_mode && frames < 10) begin
      @(posedge TRK);
      #1;
      frames++;
    end
    frames = 0;
    full_frames = 0;
    while (IRST && frames < 40) begin
      frames++;
      t0 = $realtime;
      @(posedge TRK);
      #1;
      if ($realtime - t0 > ((slow_mode ? 24 : 6) - 0.1) * PERIOD) full_frames++;
    end
    repeat (4) @(posedge TRK);
    check(SLOWQ == slow_mode && full_frames == 16 && !SYNC_ERR,
          $sformatf("%s with CKS switched early: IRST for 16 whole frames (%0d of %0d), no SYNC_ERR",
                    mode, full_frames, frames));
    frame_period(slow_mode ? 24 : 6, {mode, " frame length after CKS switched early"});
  endtask

  // Speed change with the CKS rate moved before or after SLOW, the loop running at a DC input.
  // SLOW moves slow_delay CKL falling edges after a CKS edge. CKS first: the rate moves right
  // after that edge, so with a delay of 6 from slow to fast SLOW moves as the first short period
  // ends. SLOW first: the rate moves at the first CKS edge after SLOWQ.

  task automatic speed_change_order(input bit slow_mode, input bit cks_first,
                                    input integer slow_delay, input string mode);
    integer frame_cycles, edges, full_frames, cut_frames, code, invalid;
    real    level_sum, mean_level;
    realtime t0;
    frame_cycles = slow_mode ? 24 : 6;
    check(SLOWQ != slow_mode && !IRST && VALID && !SYNC_ERR, {mode, ": running before the change"});
    sync_cycles = 0;
    sync_watch = 1'b1;

    @(posedge CKS);
    if (cks_first) begin
      cks_period = frame_cycles;
      repeat (slow_delay) @(negedge CKL);
      SLOW = slow_mode;
    end else begin
      repeat (slow_delay) @(negedge CKL);
      SLOW = slow_mode;
      follow_period = frame_cycles;
      follow_slowq = 1'b1;
    end

    edges = 0;
    while (SLOWQ != slow_mode && edges < 60) begin
      @(posedge CKL);
      #1;
      edges++;
    end
    check(SLOWQ == slow_mode && IRST, {mode, ": SLOWQ moves and IRST rises"});

    // hold: whole frames with IRST, at most one frame cut by the new CKS rate
    hold_valid = 0;
    hold_watch = 1'b1;
    full_frames = 0;
    cut_frames = 0;
    while (IRST && full_frames + cut_frames < 40) begin
      t0 = $realtime;
      @(posedge TRK);
      #1;
      if ($realtime - t0 > (frame_cycles - 0.1) * PERIOD) full_frames++;
      else cut_frames++;
    end
    hold_watch = 1'b0;
    check(full_frames == 16 && cut_frames <= 1,
          $sformatf("%s: IRST for 16 whole frames (%0d, and %0d cut)", mode, full_frames,
                    cut_frames));
    check(hold_valid == 0, $sformatf("%s: VALID low during the hold (%0d codes high)", mode,
                                     hold_valid));

    // codes after the hold follow the input
    next_code();
    check(VALID && !IRST, {mode, ": VALID with the first code after the hold"});
    repeat (4) next_code();
    level_sum = 0.0;
    invalid = 0;
    for (code = 0; code < 16; code++) begin
      next_code();
      level_sum += level(CODE);
      if (!VALID || IRST) invalid++;
    end
    mean_level = level_sum / 16.0;
    check(invalid == 0 && mean_level > u_offset - 0.25 && mean_level < u_offset + 0.25,
          $sformatf("%s: 16 codes after the hold, mean level %0.3f steps for %0.3f, %0d invalid",
                    mode, mean_level, u_offset, invalid));
    frame_period(frame_cycles, {mode, ": frame length after the change"});

    sync_watch = 1'b0;
    check(sync_cycles == 0 && !SYNC_ERR,
          $sformatf("%s: no SYNC_ERR across the change (%0d cycles high)", mode, sync_cycles));
  endtask

  task automatic speed_change_orders();
    integer delay;
    start(1'b0);
    x1 = 0.0;
    x2 = 0.0;
    frame_index = 0;
    u_offset = 3.3;
    u_amplitude = 0.0;
    u_now = u_offset;
    y = u_offset;
    loop_on = 1'b1;
    wait_running();
    repeat (8) next_code();
    for (delay = 0; delay <= 6; delay++) begin
      speed_change_order(1'b1, 1'b1, delay, $sformatf("fast to slow, CKS first, SLOW at %0d",
                                                      delay));
      speed_change_order(1'b0, 1'b1, delay, $sformatf("slow to fast, CKS first, SLOW at %0d",
                                                      delay));
    end
    for (delay = 0; delay <= 23; delay++) begin
      speed_change_order(1'b1, 1'b0, delay % 6, $sformatf("fast to slow, SLOW first at %0d",
                                                          delay % 6));
      speed_change_order(1'b0, 1'b0, delay, $sformatf("slow to fast, SLOW first at %0d", delay));
    end
    loop_on = 1'b0;
  endtask

  // RSTN clears SYNC_ERR at once

  task automatic sync_reset(input string mode);
    @(negedge CKL);
    RSTN = 1'b0;
    #1;
    check(!SYNC_ERR, {mode, ": SYNC_ERR cleared by RSTN"});
  endtask

  // A wrong new period raises SYNC_ERR before SLOWQ moves, and the speed change keeps it

  task automatic sync_wrong_change();
    integer cycles, dropped;
    start(1'b1);
    wait_running();
    repeat (2) @(posedge TRK);
    @(posedge CKS);
    cks_period = 7;
    @(posedge CKS);
    SLOW = 1'b0;
    repeat (3) @(posedge CKL);
    #1;
    check(SYNC_ERR && SLOWQ, "slow to fast with a 7-cycle CKS: SYNC_ERR before SLOWQ moves");
    cycles = 0;
    dropped = 0;
    while ((SLOWQ || IRST || cycles < 3 * 7) && cycles < 400) begin
      @(posedge CKL);
      #1;
      if (!SYNC_ERR) dropped++;
      cycles++;
    end
    check(!SLOWQ && !IRST && dropped == 0,
          $sformatf("slow to fast with a 7-cycle CKS: SYNC_ERR kept (%0d cycles low)", dropped));
    sync_reset("slow to fast with a 7-cycle CKS");
  endtask

  // SLOW moves while CKS keeps the old rate. VALID must fall as SLOWQ moves and never stand
  // over a stale code, and SYNC_ERR must rise within three periods of the old rate and hold.

  task automatic rate_kept(input bit slow_mode, input string mode);
    integer old_cycles, cycles, since_code, sync_at, dropped, irst_valid, stale_valid;
    bit     ph1_before;
    old_cycles = slow_mode ? 6 : 24;
    start(!slow_mode);
    wait_running();
    repeat (4) next_code();
    check(!SYNC_ERR, {mode, ": no SYNC_ERR before SLOW moves"});

    @(posedge CKS);
    repeat (2) @(negedge CKL);
    SLOW = slow_mode;
    cycles = 0;
    while (SLOWQ != slow_mode && cycles < 60) begin
      @(posedge CKL);
      #1;
      cycles++;
    end
    check(SLOWQ == slow_mode && IRST && !VALID, {mode, ": VALID falls as SLOWQ moves"});

    since_code = 0;
    sync_at = -1;
    dropped = 0;
    irst_valid = 0;
    stale_valid = 0;
    ph1_before = PH1;
    for (cycles = 1; cycles <= 20 * 24; cycles++) begin
      @(posedge CKL);
      #1;
      since_code = (ph1_before && !PH1) ? 0 : since_code + 1;
      ph1_before = PH1;
      if (VALID && IRST) irst_valid++;
      if (VALID && since_code > 25) stale_valid++;
      if (SYNC_ERR && sync_at < 0) sync_at = cycles;
      if (!SYNC_ERR && sync_at >= 0) dropped++;
    end
    $display("  %s: SYNC_ERR %0d cycles after SLOWQ moves", mode, sync_at);
    check(sync_at > 0 && sync_at <= 3 * old_cycles,
          $sformatf("%s: SYNC_ERR %0d cycles after SLOWQ moves", mode, sync_at));
    check(dropped == 0, $sformatf("%s: SYNC_ERR held (%0d cycles low)", mode, dropped));
    check(irst_valid == 0 && stale_valid == 0,
          $sformatf("%s: VALID low with IRST (%0d cycles) and over stale codes (%0d cycles)",
                    mode, irst_valid, stale_valid));
    sync_reset(mode);
  endtask

  // A CKS edge that cuts a frame drops VALID until the next whole search

  task automatic cut_frame();
    logic [4:0] code_before;
    realtime    t0;
    start(1'b1);
    wait_running();
    repeat (2) next_code();
    @(posedge TRK);
    t0 = $realtime;
    code_before = CODE;
    // one 10-cycle period, whose edge is seen in step 2 before the search ends
    cks_period = 10;
    @(posedge CKS);
    cks_period = 24;
    @(posedge TRK);
    #1;
    check(($realtime - t0) > 9.9 * PERIOD && ($realtime - t0) < 10.1 * PERIOD,
          "slow frame restarted by CKS after 10 cycles");
    check(!VALID && CODE == code_before && SYNC_ERR,
          "slow frame cut in step 2: VALID falls, CODE kept, SYNC_ERR");
    next_code();
    check(VALID && !IRST, "VALID again with the first whole search after the cut");
  endtask

  // SYNC_ERR for a wrong period and for a missing CKS

  task automatic sync_period(input bit slow_mode, input integer period, input string what);
    start(slow_mode);
    wait_running();
    repeat (4) @(posedge TRK);
    check(!SYNC_ERR, {what, ": no SYNC_ERR before the change"});
    @(posedge CKS);
    @(posedge CKL);
    cks_period = period;
    repeat (3 * 24) @(posedge CKL);
    check(SYNC_ERR, {what, ": SYNC_ERR"});
  endtask

  task automatic sync_missing(input bit slow_mode, input string mode);
    integer frame_cycles;
    frame_cycles = slow_mode ? 24 : 6;
    start(slow_mode);
    wait_running();
    repeat (10) @(posedge TRK);
    check(!SYNC_ERR, {mode, " no SYNC_ERR with a correct CKS"});
    @(posedge CKS);
    cks_on = 1'b0;
    @(posedge TRK);
    repeat (2 * frame_cycles - 1) @(posedge CKL);
    #1;
    check(!SYNC_ERR, {mode, " no SYNC_ERR until two frames without CKS"});
    @(posedge CKL);
    #1;
    check(SYNC_ERR, {mode, " SYNC_ERR after two frames without CKS"});
    frame_period(frame_cycles, {mode, " frame counter runs on without CKS"});
  endtask

  // Loop runs: overload recovery, sine and DC

  task automatic loop_run(input real offset, input real amplitude, input integer frames,
                          input string what);
    integer frame, resets, invalid;
    u_offset = offset;
    u_amplitude = amplitude;
    resets = 0;
    invalid = 0;
    for (frame = 0; frame < frames; frame++) begin
      next_code();
      if (IRST) resets++;
      if (!VALID) invalid++;
    end
    check(resets == 0 && invalid == 0, $sformatf("%s: %0d frames, %0d with IRST, %0d invalid",
                                                 what, frames, resets, invalid));
  endtask

  task automatic loop_case(input bit slow_mode, input real offset, input real amplitude,
                           input integer frames, input string what);
    start(slow_mode);
    x1 = 0.0;
    x2 = 0.0;
    frame_index = 0;
    u_offset = offset;
    u_amplitude = amplitude;
    u_now = offset;
    y = offset;
    loop_on = 1'b1;
    wait_running();
    loop_run(offset, amplitude, frames, what);
    loop_on = 1'b0;
  endtask

  task automatic overload_recovery();
    integer frame, fired_at, valid_at, bad_codes;
    start(1'b0);
    u_offset = -6.5;
    u_amplitude = 0.0;
    u_now = -6.5;
    y = -6.5;
    x1 = 0.0;
    x2 = 0.0;
    loop_on = 1'b1;
    wait_running();
    loop_run(-6.5, 0.0, 40, "rest at -6.5 steps");
    check(CODE == 2, "loop rests at code 2");
    u_offset = 0.0;
    fired_at = -1;
    valid_at = -1;
    bad_codes = 0;
    for (frame = 0; frame < 400; frame++) begin
      next_code();
      if (IRST && fired_at < 0) fired_at = frame;
      if (fired_at >= 0 && valid_at < 0 && VALID) valid_at = frame;
      if (valid_at >= 0 && frame > valid_at + 4 && (CODE < 7 || CODE > 10 || !VALID)) bad_codes++;
    end
    // frame 1 is the first sample at u = 0
    $display("  overload: IRST from frame %0d, VALID again from frame %0d", fired_at, valid_at);
    check(fired_at == 3, "overload detector fires on the same sample as the loop model");
    check(valid_at == fired_at + 7, "IRST held for 6 frames after the overload");
    check(valid_at >= 0 && bad_codes == 0, "loop tracks code 8.5 after recovery");
    loop_on = 1'b0;
  endtask

  // Test sequence

  initial begin
    // reset values before any clock edge
    RSTN = 1'b1;
    #1 RSTN = 1'b0;
    #1;
    check(!$isunknown(all_outputs), "no X or Z on any output in reset");
    check(IRST && !VALID && !SYNC_ERR && !PH1 && !LCK && THR == NEUTRAL && DAC == 17'd0 &&
          CODE == 5'd8 && !SLOWQ && !EDGE, "reset values");

    startup_timing(1'b0, 1, 1'b1, "fast, first frame cut by CKS");
    startup_timing(1'b0, 4, 1'b0, "fast");
    monitor_on = 1'b1;
    repeat (3) frame_waveform(1, "fast");
    cks_latency();
    check(SYNC_ERR, "SYNC_ERR after a 4-cycle CKS period");

    startup_timing(1'b1, 22, 1'b0, "slow");
    repeat (3) frame_waveform(4, "slow");
    search_all("slow");

    start(1'b0);
    dwa_sequence();
    search_all("fast");
    speed_change(1'b1, "fast to slow");
    frame_waveform(4, "slow after change");
    speed_change(1'b0, "slow to fast");
    frame_waveform(1, "fast after change");
    speed_change_with_cks(1'b1, "fast to slow");
    speed_change_with_cks(1'b0, "slow to fast");

    speed_change_orders();
    sync_wrong_change();
    rate_kept(1'b1, "SLOW set, CKS left at 6 cycles");
    rate_kept(1'b0, "SLOW cleared, CKS left at 24 cycles");
    cut_frame();

    sync_period(1'b0, 7, "fast, 7-cycle CKS");
    sync_period(1'b0, 5, "fast, 5-cycle CKS");
    sync_period(1'b0, 24, "fast, 24-cycle CKS");
    sync_period(1'b0, 12, "fast, 12-cycle CKS");
    sync_period(1'b1, 6, "slow, 6-cycle CKS");
    sync_period(1'b1, 25, "slow, 25-cycle CKS");
    sync_missing(1'b0, "fast");
    sync_missing(1'b1, "slow");

    overload_recovery();

    // -3 dBFS sine (6.02 steps) at 200 samples a period, and DC at -0.75, 0, +0.75 FS
    loop_case(1'b0, 0.0, 6.0175, 20000, "fast, -3 dBFS sine");
    loop_case(1'b0, -6.375, 0.0, 2000, "fast, -0.75 FS");
    loop_case(1'b0, 0.0, 0.0, 2000, "fast, 0 FS");
    loop_case(1'b0, 6.375, 0.0, 2000, "fast, +0.75 FS");
    loop_case(1'b1, 0.0, 6.0175, 2000, "slow, -3 dBFS sine");

    check(unknown_count == 0, $sformatf("no X or Z on any output after reset (%0d)",
                                        unknown_count));
    check(thr_count == 0, $sformatf("THR a thermometer code, neutral outside steps 1 to 3 (%0d)",
                                    thr_count));
    check(lck_count == 0, $sformatf("LCK only in steps 1 to 3 (%0d)", lck_count));
    check(dac_count == 0, $sformatf("DAC units equal CODE (%0d)", dac_count));

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  initial begin
    #50ms;
    $display("FAIL: timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
