// Self-checking bench of kouvel_logic inside the real-number model
`timescale 1ns/1fs

module logic_bench;

  localparam real HALF_PERIOD = 50.0 / 3.0;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam real STEP = 2.0 / 17.0;
  localparam logic [15:0] NEUTRAL = 16'h00ff;

  logic       CKL = 1'b0, CKS = 1'b0, RSTN = 1'b1, SLOW = 1'b0;
  logic [4:0] CODE;
  logic       VALID, SYNC_ERR, EDGE;
  real        vin = 0.0, x1, x2;

  kouvel_model dut (
    .VIN(vin), .VIN_SLOPE(0.0), .CKL, .CKS, .RSTN, .SLOW, .CODE, .VALID, .SYNC_ERR, .EDGE,
    .X1(x1), .X2(x2)
  );

  // Logic outputs inside the model

  wire        PH1 = dut.PH1, TRK = dut.TRK, IOS = dut.IOS, LCK = dut.LCK, FFSEL = dut.FFSEL;
  wire        IRST = dut.IRST, SLOWQ = dut.SLOWQ, CMP = dut.CMP;
  wire [15:0] THR = dut.THR;
  wire [16:0] DAC = dut.DAC;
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

  // Input in FS for the middle of a code's interval; codes 0 and 17 sit half a step outside
  function automatic real level(input integer code);
    return (code - 8.5) * STEP;
  endfunction

  // The code that the quantizer input y selects without a window, T(j) = (2j - 18)/17
  function automatic integer ideal_code(input real y);
    integer j, count;
    count = 0;
    for (j = 1; j <= 17; j++)
      if (y > (2 * j - 18) / 17.0) count++;
    return count;
  endfunction

  // CKS source, moves on CKL falling edges like the chip's frame sync

  integer cks_period = 6, cks_count = 0;
  bit     cks_on = 1'b1;

  always @(negedge CKL) begin
    cks_count = (cks_count >= cks_period - 1) ? 0 : cks_count + 1;
    CKS <= cks_on && (cks_count < cks_period / 2);
  end

  // Thresholds the comparator was asked for since the last TRK rise

  integer seen_j [0:2];
  integer seen_count = 0;

  always @(posedge TRK) seen_count = 0;

  always @(posedge LCK) begin
    if (seen_count < 3) seen_j[seen_count] = $countones(THR) + 1;
    seen_count++;
  end

  // Scoreboard
  //
  // On every code load the code must be the window-clamped code of the model's quantizer input,
  // found over the expected thresholds, with EDGE, the DWA units, the overload rule and VALID
  // as the specification gives them. The logic's code_load strobe only picks the edge; every
  // value is checked against the bench's own reference.
  integer ref_last = 8, ref_pointer = 0;
  bit     ref_edge_low = 1'b0, ref_edge_high = 1'b0;
  integer frames_scored = 0, frame_errors = 0, overloads = 0, exact_wraps = 0, wraps = 0;
  integer ph1_without_load = 0;
  bit     code_seen [0:17];

  initial for (int k = 0; k <= 17; k++) code_seen[k] = 1'b0;

  always @(negedge RSTN) begin
    ref_last = 8;
    ref_pointer = 0;
    ref_edge_low = 1'b0;
    ref_edge_high = 1'b0;
  end

  always @(posedge CKL) if (RSTN) begin
    bit     load, irst_before, ph1_before, edge_low, edge_high, overload, bad;
    integer low, code, j1, j2, j3, searched;
    logic [16:0] units;
    load = dut.logic_core.code_load;
    irst_before = IRST;
    ph1_before = PH1;
    low = window_low(ref_last);
    code = ideal_code(dut.y);
    if (code < low) code = low;
    if (code > low + 7) code = low + 7;
    searched = seen_count;
    j1 = low + 4;
    j2 = low + 2 + ((code - low) >= 4 ? 4 : 0);
    j3 = low + 1 + ((code - low) & 6);
    edge_low = (code == low) && (low != 0);
    edge_high = (code == low + 7) && (low != 10);
    overload = !irst_before && ((edge_low && ref_edge_low) || (edge_high && ref_edge_high));
    units = rotated_units(code, ref_pointer);
    #1;
    if (RSTN && ph1_before && !PH1 && !load) ph1_without_load++;
    if (load) begin
      bad = 1'b0;
      if (CODE != code || DAC !== units || EDGE !== (edge_low || edge_high)) bad = 1'b1;
      if (searched != 3 || seen_j[0] != j1 || seen_j[1] != j2 || seen_j[2] != j3) bad = 1'b1;
      if (overload && !IRST) bad = 1'b1;
      if (!TRK && (IRST !== (irst_before || overload) || VALID !== (!irst_before && !overload)))
        bad = 1'b1;
      if (TRK && VALID) bad = 1'b1;
      frames_scored++;
      if (bad) begin
        frame_errors++;
        if (frame_errors <= 20)
          $display({"FAIL at %0.1f ns: code load, last %0d y %0.4f FS: CODE %0d DAC %05h EDGE %b",
                    " IRST %b VALID %b thresholds %0d %0d %0d (%0d), expected %0d %05h %b %b %b",
                    " %0d %0d %0d"},
                   $realtime, ref_last, dut.y, CODE, DAC, EDGE, IRST, VALID, seen_j[0], seen_j[1],
                   seen_j[2], searched, code, units, edge_low || edge_high,
                   irst_before || overload, !irst_before && !overload, j1, j2, j3);
      end
      if (overload) overloads++;
      if (ref_pointer + code >= 17) wraps++;
      if (ref_pointer + code == 17) exact_wraps++;
      code_seen[code] = 1'b1;
      ref_pointer = (ref_pointer + code) % 17;
      ref_last = code;
      ref_edge_low = edge_low && !irst_before;
      ref_edge_high = edge_high && !irst_before;
    end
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
    RSTN = 1'b0;
    SLOW = slow_mode;
    cks_on = 1'b1;
    cks_period = slow_mode ? 24 : 6;
    repeat (4) @(posedge CKL);
    #3;
    cks_count = cks_phase;
    RSTN = 1'b1;
  endtask

  task automatic next_code();
    @(negedge PH1);
    #2;
  endtask

  task automatic wait_running();
    integer frames;
    frames = 0;
    while ((IRST || !VALID) && frames < 40) begin
      next_code();
      frames++;
    end
    check(!IRST && VALID, "logic running after start-up");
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

  // Window tracking
  //
  // While IRST is high the integrators stay at zero, so each code is decided on the previous
  // sample of VIN alone. After a reset we hold VIN at the last code's level until CODE reaches
  // it, then move VIN to the target, which sets the code two PH1 falls later.

  task automatic window_case(input bit slow_mode, input integer last, input integer target,
                             input string mode);
    integer low, expected, tries, j1, j2, j3;
    bit     reached, direct, ok;
    string  note;
    vin = level(last);
    start(slow_mode);
    tries = 0;
    do begin
      next_code();
      tries++;
    end while (CODE != last && tries < 6);
    reached = (CODE == last);
    vin = level(target);
    next_code();
    reached = reached && (CODE == last);
    direct = IRST;
    next_code();
    direct = direct && x1 == 0.0 && x2 == 0.0;
    low = window_low(last);
    expected = (target < low) ? low : (target > low + 7) ? low + 7 : target;
    j1 = low + 4;
    j2 = low + 2 + ((expected - low) >= 4 ? 4 : 0);
    j3 = low + 1 + ((expected - low) & 6);
    ok = reached && direct && CODE == expected && seen_count == 3 && seen_j[0] == j1
         && seen_j[1] == j2 && seen_j[2] == j3
         && EDGE === ((expected == low && low != 0) || (expected == low + 7 && low != 10));
    note = "";
    if (!reached) note = {note, ", last code not reached"};
    if (!direct) note = {note, ", integrators not held"};
    check(ok, $sformatf({"%s window, last %0d target %0d: code %0d thresholds %0d %0d %0d",
                         " EDGE %b (expected %0d %0d %0d %0d)%s"},
                        mode, last, target, CODE, seen_j[0], seen_j[1], seen_j[2], EDGE,
                        expected, j1, j2, j3, note));
  endtask

  task automatic window_tracking(input bit slow_mode, input string mode);
    integer last, target, low;
    for (last = 0; last <= 17; last++) begin
      low = window_low(last);
      for (target = low - 1; target <= low + 8; target++)
        if (target >= 0 && target <= 17) window_case(slow_mode, last, target, mode);
    end
  endtask

  // Start-up: cycles to the first frame, IRST for 6 whole frames, first VALID

  task automatic startup_timing(input bit slow_mode, input integer cks_phase, input bit cut,
                                input string mode);
    integer edges, frames, full_frames, short_frames, frame_cycles, held_errors;
    realtime t0;
    vin = level(11) + 0.3 * STEP;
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
    held_errors = 0;
    frames = 0;
    frame_cycles = slow_mode ? 24 : 6;
    while (IRST && frames < 12) begin
      t0 = $realtime;
      @(posedge TRK);
      #1;
      frames++;
      if ($realtime - t0 > (frame_cycles - 0.1) * PERIOD) full_frames++;
      else short_frames++;
      if (frames > 1 && (x1 != 0.0 || x2 != 0.0)) held_errors++;
    end
    check(full_frames == 6 && short_frames == cut && !IRST,
          $sformatf("%s IRST high for 6 whole frames after RSTN (%0d, and %0d cut short)", mode,
                    full_frames, short_frames));
    check(held_errors == 0, {mode, " integrators held at zero during IRST"});
    check(!VALID, {mode, " VALID low until the first code after IRST"});
    next_code();
    check(VALID && !IRST && CODE == 11,
          $sformatf("%s VALID with the first code after IRST, code %0d for 11", mode, CODE));
    check(SLOWQ == slow_mode && !SYNC_ERR, {mode, " SLOWQ follows SLOW, no SYNC_ERR"});
    next_code();
    check(x1 != 0.0 || x2 != 0.0 || CODE != 11, {mode, " integrators free after IRST"});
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

  // DWA over a loop run: every load is checked by the scoreboard, this run adds the wraps

  task automatic dwa_run();
    integer frame, errors_before, wraps_before, exact_before, pointer_zero;
    start(1'b0);
    wait_running();
    errors_before = frame_errors;
    wraps_before = wraps;
    exact_before = exact_wraps;
    pointer_zero = 0;
    for (frame = 0; frame < 400; frame++) begin
      vin = 0.85 * $sin(6.283185307179586 * frame / 37.0);
      next_code();
      if (dut.logic_core.pointer == 0) pointer_zero++;
    end
    check(frame_errors == errors_before && wraps - wraps_before > 150
          && exact_wraps - exact_before > 5 && pointer_zero > 5,
          $sformatf("DWA over 400 loop codes: %0d wraps, %0d to pointer 0 exactly, %0d wrong",
                    wraps - wraps_before, exact_wraps - exact_before,
                    frame_errors - errors_before));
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
          $sformatf({"%s with CKS switched early: IRST for 16 whole frames (%0d of %0d),",
                     " SYNC_ERR %b"},
                    mode, full_frames, frames, SYNC_ERR));
    frame_period(slow_mode ? 24 : 6, {mode, " frame length after CKS switched early"});
  endtask

  // Speed change with the CKS rate moved before or after SLOW, the loop running at a DC input
  // (design review L4). SLOW moves slow_delay CKL falling edges after a CKS edge. CKS first: the
  // rate moves right after that edge, so with a delay of 6 from slow to fast SLOW moves as the
  // first short period ends. SLOW first: the rate moves at the first CKS edge after SLOWQ.

  real dc_steps = 3.3;

  task automatic speed_change_order(input bit slow_mode, input bit cks_first,
                                    input integer slow_delay, input string mode);
    integer frame_cycles, edges, full_frames, cut_frames, code, invalid;
    real    level_sum, mean_level;
    realtime t0;
    frame_cycles = slow_mode ? 24 : 6;
    check(SLOWQ != slow_mode && !IRST && VALID && !SYNC_ERR,
          {mode, ": running before the change"});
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
    for (code = 0; code < 32; code++) begin
      next_code();
      level_sum += CODE - 8.5;
      if (!VALID || IRST) invalid++;
    end
    mean_level = level_sum / 32.0;
    check(invalid == 0 && mean_level > dc_steps - 0.25 && mean_level < dc_steps + 0.25,
          $sformatf("%s: 32 codes after the hold, mean level %0.3f steps for %0.3f, %0d invalid",
                    mode, mean_level, dc_steps, invalid));
    frame_period(frame_cycles, {mode, ": frame length after the change"});

    sync_watch = 1'b0;
    check(sync_cycles == 0 && !SYNC_ERR,
          $sformatf("%s: no SYNC_ERR across the change (%0d cycles high)", mode, sync_cycles));
  endtask

  task automatic speed_change_orders();
    integer delay;
    vin = dc_steps * STEP;
    start(1'b0);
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

  // SLOW moves while CKS keeps the old rate (design review L7). VALID must fall as SLOWQ moves
  // and never stand over a stale code, and SYNC_ERR must rise within three periods of the old
  // rate and hold.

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
    real    level_sum, mean;
    resets = 0;
    invalid = 0;
    level_sum = 0.0;
    for (frame = 0; frame < frames; frame++) begin
      vin = offset + amplitude * $sin(6.283185307179586 * frame / 200.0);
      next_code();
      if (IRST) resets++;
      if (!VALID) invalid++;
      level_sum += level(CODE);
    end
    mean = level_sum / frames;
    check(resets == 0 && invalid == 0
          && (amplitude != 0.0 || (mean > offset - 0.05 * STEP && mean < offset + 0.05 * STEP)),
          $sformatf("%s: %0d frames, %0d with IRST, %0d invalid, mean %0.4f FS",
                    what, frames, resets, invalid, mean));
  endtask

  task automatic loop_case(input bit slow_mode, input real offset, input real amplitude,
                           input integer frames, input string what);
    vin = offset;
    start(slow_mode);
    wait_running();
    loop_run(offset, amplitude, frames, what);
  endtask

  task automatic overload_recovery(input bit slow_mode, input string mode);
    integer frame, fired_at, valid_at, held, bad_codes, overloads_before;
    real    level_sum;
    vin = -0.75;
    start(slow_mode);
    wait_running();
    loop_run(-0.75, 0.0, 64, {mode, ", rest at -0.75 FS"});
    vin = 0.75;
    overloads_before = overloads;
    fired_at = -1;
    valid_at = -1;
    held = 0;
    bad_codes = 0;
    level_sum = 0.0;
    for (frame = 0; frame < 200; frame++) begin
      next_code();
      if (IRST && fired_at < 0) fired_at = frame;
      if (IRST && valid_at < 0) held++;
      if (fired_at >= 0 && valid_at < 0 && VALID) valid_at = frame;
      if (valid_at >= 0 && frame >= valid_at + 8 && frame < valid_at + 72) begin
        level_sum += level(CODE);
        if (!VALID || IRST) bad_codes++;
      end
    end
    $display("  %s overload: IRST from code %0d, VALID again from code %0d", mode, fired_at,
             valid_at);
    check(fired_at >= 0 && fired_at <= 8 && overloads - overloads_before >= 1,
          $sformatf("%s overload rule fires after a step from -0.75 to +0.75 FS (code %0d)",
                    mode, fired_at));
    check(valid_at == fired_at + 7 && held == 7,
          $sformatf("%s IRST held for 6 whole frames after the overload (VALID at %0d)", mode,
                    valid_at));
    check(valid_at >= 0 && bad_codes == 0 && level_sum / 64.0 > 0.75 - 0.05 * STEP
          && level_sum / 64.0 < 0.75 + 0.05 * STEP,
          $sformatf("%s loop tracks +0.75 FS after recovery (mean %0.4f FS, %0d bad codes)",
                    mode, level_sum / 64.0, bad_codes));
  endtask

  // Test sequence

  integer codes_missing;

  initial begin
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

    window_tracking(1'b0, "fast");
    window_tracking(1'b1, "slow");
    dwa_run();

    vin = 0.1;
    start(1'b0);
    wait_running();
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

    overload_recovery(1'b0, "fast");
    overload_recovery(1'b1, "slow");

    // -3 dBFS sine at 200 samples a period, and DC at -0.75, 0, +0.75 FS
    loop_case(1'b0, 0.0, 0.7079, 2000, "fast, -3 dBFS sine");
    loop_case(1'b0, -0.75, 0.0, 1000, "fast, -0.75 FS");
    loop_case(1'b0, 0.0, 0.0, 1000, "fast, 0 FS");
    loop_case(1'b0, 0.75, 0.0, 1000, "fast, +0.75 FS");
    loop_case(1'b1, 0.0, 0.7079, 400, "slow, -3 dBFS sine");

    check(unknown_count == 0, $sformatf("no X or Z on any output after reset (%0d)",
                                        unknown_count));
    check(thr_count == 0, $sformatf("THR a thermometer code, neutral outside steps 1 to 3 (%0d)",
                                    thr_count));
    check(lck_count == 0, $sformatf("LCK only in steps 1 to 3 (%0d)", lck_count));
    check(dac_count == 0, $sformatf("DAC units equal CODE (%0d)", dac_count));
    check(ph1_without_load == 0, $sformatf("a code load at every PH1 fall (%0d without)",
                                           ph1_without_load));
    codes_missing = 0;
    for (int k = 0; k <= 17; k++) if (!code_seen[k]) codes_missing++;
    check(codes_missing == 0 && exact_wraps > 0,
          $sformatf("every code 0 to 17 loaded (%0d missing), %0d pointer sums of exactly 17",
                    codes_missing, exact_wraps));
    finish(0);
  end

  // Every scored code load is one check, so a wrong frame anywhere counts as a failure.
  task automatic finish(input integer extra_failures);
    $display("%0d checks passed, %0d failed; %0d code loads scored, %0d wrong; %0d overloads",
             passed, failed + extra_failures, frames_scored, frame_errors, overloads);
    $display("checks = %0d", passed + failed + extra_failures + frames_scored);
    $display("failures = %0d", failed + extra_failures + frame_errors);
    $finish(0);
  endtask

  initial begin
    #20ms;
    $display("FAIL: timeout");
    finish(1);
  end

endmodule
