// Real-number model of the Kouvel modulator around its own logic
//
// The analog blocks act on the logic's phase edges. The input is sampled as PH1 falls, the
// integrators step once phase 2 ends, the quantizer takes x1 and x2 as TRK falls, and every LCK
// rise compares the summed input with the threshold that THR selects. All levels are in units
// of FS, so a quantizer step is 2/17. Comparator offsets are referred to the input, so the
// passive summation's attenuation, which scales the summed input and the thresholds alike, drops
// out. The parameters come from the block testbenches at one corner and seed, read from a file
// of name-value lines.
`timescale 1ns/1fs

module kouvel_model #(
  parameter PARAMS = ""
) (
  input  real        VIN,        // differential input, FS
  input  real        VIN_SLOPE,  // its slope, FS/ns, for the sampling instant
  input  logic       CKL,
  input  logic       CKS,
  input  logic       RSTN,
  input  logic       SLOW,
  output logic [4:0] CODE,
  output logic       VALID,
  output logic       SYNC_ERR,
  output logic       EDGE,
  output real        X1,
  output real        X2
);

  localparam real STEP = 2.0 / 17.0;

  // Parameters, nominal until the file sets them

  real integ1_gain = 1.0;     // x1 change per (u - v)
  real integ1_leak = 0.0;     // part of x1 lost a frame, from OTA1's finite gain
  real integ2_gain = 1.0;
  real integ2_leak = 0.0;
  real swing = 4.0;           // integrator output limit, steps
  real input_delay = 0.0;     // ns, sampling instant before PH1's fall
  real toggle_error = 0.0;    // x1 error a DAC unit that changes between frames, steps
  real memory = 0.0;          // part of the previous comparison left at LCK
  real noise_rms = 0.0;       // input-referred noise a sample, FS (an estimate from .noise)
  real offset [1:17];         // comparator offset of each threshold, steps
  real unit [0:16];           // DAC unit weights, mean 1
  integer seed = 1;

  // Lines that start with # are comments.
  initial begin
    integer file;
    string line, name;
    real value;
    for (int j = 1; j <= 17; j++) offset[j] = 0.0;
    for (int i = 0; i <= 16; i++) unit[i] = 1.0;
    if (PARAMS != "") begin
      file = $fopen(PARAMS, "r");
      if (file == 0) $fatal(1, "kouvel_model: cannot open %s", PARAMS);
      while ($fgets(line, file)) begin
        if (line == "\n" || line[0] == "#") continue;
        if ($sscanf(line, "%s %f", name, value) != 2)
          $fatal(1, "kouvel_model: %s: '%s' is not a name and a value", PARAMS, line);
        set_parameter(name, value);
      end
      $fclose(file);
    end
  end

  task automatic set_parameter(input string name, input real value);
    integer index;
    if (name == "integ1_gain")      integ1_gain = value;
    else if (name == "integ1_leak") integ1_leak = value;
    else if (name == "integ2_gain") integ2_gain = value;
    else if (name == "integ2_leak") integ2_leak = value;
    else if (name == "swing")       swing = value;
    else if (name == "input_delay") input_delay = value;
    else if (name == "toggle_error") toggle_error = value;
    else if (name == "memory")      memory = value;
    else if (name == "noise_rms")   noise_rms = value;
    else if (name == "seed")        seed = $rtoi(value);
    else if ($sscanf(name, "offset%d", index) == 1 && index >= 1 && index <= 17)
      offset[index] = value;
    else if ($sscanf(name, "unit%d", index) == 1 && index >= 0 && index <= 16)
      unit[index] = value;
    else $fatal(1, "kouvel_model: unknown parameter %s", name);
  endtask

  // The logic itself

  logic        PH1, TRK, IOS, LCK, FFSEL, IRST, SLOWQ, CMP;
  logic [15:0] THR;
  logic [16:0] DAC;

  kouvel_logic logic_core (
    .CKL, .CKS, .RSTN, .SLOW, .CMP, .PH1, .TRK, .IOS, .LCK, .FFSEL, .THR, .DAC, .IRST,
    .SLOWQ, .CODE, .VALID, .SYNC_ERR, .EDGE
  );

  // Sampling: Cu and the feedforward cap both take u(n) as PH1 falls

  real sampled = 0.0;
  logic reset_in_phase2 = 1'b1;

  always @(negedge PH1) begin
    sampled = VIN - input_delay * VIN_SLOPE + noise_rms * $dist_normal(seed, 0, 1000) / 1000.0;
    reset_in_phase2 = IRST;
  end

  // Phase 2: both integrators step with the DAC bits of this frame, then clip at their swing.
  // IRST moves on the edge that ends phase 2, so the step takes the IRST that phase 2 had. An
  // IRST that is high here as well also clears them, since RSTN sets it at any instant.

  function automatic real clip(input real x);
    if (x > swing * STEP)  return swing * STEP;
    if (x < -swing * STEP) return -swing * STEP;
    return x;
  endfunction

  real x1 = 0.0, x2 = 0.0;
  logic [16:0] last_dac = '0;

  always @(posedge PH1) begin
    real units_sum, feedback, x1_before;
    integer toggles;
    units_sum = 0.0;
    feedback = 0.0;
    for (int i = 0; i <= 16; i++) begin
      units_sum += unit[i];
      feedback += (DAC[i] ? unit[i] : -unit[i]);
    end
    toggles = $countones(DAC ^ last_dac);
    last_dac = DAC;
    x1_before = x1;
    if (reset_in_phase2 || IRST) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      x1 = clip((1.0 - integ1_leak) * x1 + integ1_gain * (units_sum * sampled - feedback) / 17.0
                + toggle_error * STEP * toggles);
      x2 = clip((1.0 - integ2_leak) * x2 + integ2_gain * x1_before);
    end
  end

  assign X1 = x1;
  assign X2 = x2;

  // Quantizer: y(n) = u(n-1) + 2 x1(n) + x2(n), taken as TRK falls

  real y = 0.0, previous_input = 0.0;

  always @(negedge TRK) begin
    y = sampled + 2.0 * x1 + x2;
    previous_input = 0.0;
  end

  // Each comparison sees what is left of the previous one; after IOS nothing is left.
  always @(posedge LCK) begin
    integer j;
    real threshold, input_now;
    j = $countones(THR) + 1;
    threshold = (2 * j - 18) / 17.0 + offset[j] * STEP;
    input_now = y - threshold;
    CMP <= ((1.0 - memory) * input_now + memory * previous_input) > 0.0;
    previous_input = input_now;
  end

  initial CMP = 1'b0;

endmodule
