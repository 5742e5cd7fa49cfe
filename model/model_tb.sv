// The model with a coherent sine: CODE, x1, the input, the time of each PH1 fall and VALID, a
// line a frame, from the first valid frame on
`timescale 1ns/1fs

module model_tb;

  parameter PARAMS = "";
  parameter CODES = "codes.txt";
  parameter bit SLOW_MODE = 1'b0;
  parameter integer SAMPLES = 65536;
  parameter integer CYCLES = 23;         // sine periods in the record
  parameter real AMPLITUDE = 0.7079458;  // -3 dBFS
  parameter real RESET_NS = 1000.0;      // RSTN rise
  parameter integer CKS_CYCLE = 0;       // CKL fall, counted in the frame, that raises CKS
  parameter real SINE_START_NS = -1.0;   // zero phase here when set, else at reset release
  parameter bit STOP_ON_INVALID = 1'b1;

  localparam real HALF_PERIOD = 50.0 / 3.0;
  localparam integer FRAME_CYCLES = SLOW_MODE ? 24 : 6;
  localparam real FRAME = 2.0 * HALF_PERIOD * FRAME_CYCLES;
  localparam real TWO_PI = 6.283185307179586;

  logic CKL = 1'b0, CKS = 1'b0, RSTN = 1'b0;
  logic [4:0] CODE;
  logic VALID, SYNC_ERR, EDGE;
  real vin = 0.0, slope = 0.0, x1, x2, start = -1.0;

  kouvel_model #(.PARAMS(PARAMS)) dut (
    .VIN(vin), .VIN_SLOPE(slope), .CKL, .CKS, .RSTN, .SLOW(SLOW_MODE), .CODE, .VALID,
    .SYNC_ERR, .EDGE, .X1(x1), .X2(x2)
  );

  always #(HALF_PERIOD) CKL = ~CKL;

  integer cycle = 0;

  always @(negedge CKL) begin
    cycle = (cycle + 1) % FRAME_CYCLES;
    CKS <= (cycle == CKS_CYCLE);
  end

  // The sine starts at zero phase on the first PH1 fall after IRST is released, or at
  // SINE_START_NS. It is set on every CKL rising edge, ahead of the registers that drop PH1 on
  // the same edge, so the model samples its exact value.
  real omega, origin = -1.0;
  initial begin
    omega = TWO_PI * CYCLES / (SAMPLES * FRAME);
    if (SINE_START_NS >= 0.0) origin = SINE_START_NS;
  end

  always @(posedge CKL) if (origin >= 0.0 && $realtime >= origin) begin
    vin = AMPLITUDE * $sin(omega * ($realtime - origin));
    slope = AMPLITUDE * omega * $cos(omega * ($realtime - origin));
  end

  integer file, written = 0;
  real peak = 0.0;

  initial begin
    file = $fopen(CODES, "w");
    #(RESET_NS) RSTN = 1'b1;
  end

  always @(negedge dut.PH1) begin
    real sampled_at, sampled;
    if (start < 0.0 && !dut.IRST) begin
      start = $realtime;
      if (origin < 0.0) origin = start;
    end
    sampled_at = $realtime;
    sampled = vin;
    #10;
    if (start >= 0.0 && written < SAMPLES) begin
      if (!VALID && STOP_ON_INVALID) $fatal(1, "model_tb: VALID low at sample %0d", written);
      $fwrite(file, "%0d %.9e %.9e %.6f %0d\n", CODE, x1, sampled, sampled_at, VALID);
      written++;
      if (written == SAMPLES) begin
        $fclose(file);
        $finish;
      end
    end
  end

endmodule
