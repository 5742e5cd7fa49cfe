// Reset test of kouvel_logic in Icarus: output bits that are X or Z once RSTN has been low
`timescale 1ns/1ps

module logic_reset;

  localparam real HALF_PERIOD = 16.667;

  logic        CKL = 1'b0, CKS = 1'b0, RSTN = 1'b0, SLOW = 1'b0, CMP = 1'b0;
  logic        PH1, TRK, IOS, LCK, FFSEL, IRST, SLOWQ, VALID, SYNC_ERR, EDGE;
  logic [15:0] THR;
  logic [16:0] DAC;
  logic [4:0]  CODE;

  kouvel_logic dut (.*);

  wire [47:0] outputs = {PH1, TRK, IOS, LCK, FFSEL, THR, DAC, IRST, SLOWQ, CODE, VALID,
                         SYNC_ERR, EDGE};

  always #(HALF_PERIOD) CKL = ~CKL;

  // CKS at the frame rate of SLOW, high for one CKL cycle, moving on CKL falling edges
  integer cycle = 0;

  always @(negedge CKL) begin
    cycle = (cycle + 1) % (SLOW ? 24 : 6);
    CKS <= (cycle == 0);
  end

  // The latch's decision: a fixed pseudo-random sequence, new after every LCK rise
  logic [15:0] lfsr = 16'hace1;

  always @(posedge LCK) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    CMP <= lfsr[0];
  end

  // Every output bit is watched 1 ns after each CKL edge, from 1 ns after RSTN first falls
  logic [47:0] ever_unknown = '0;
  bit          watching = 1'b0;

  always @(CKL) if (watching) begin
    #1;
    for (int bit_index = 0; bit_index < 48; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        ever_unknown[bit_index] = 1'b1;
  end

  task automatic run_speed(input bit slow, input integer frames);
    SLOW = slow;
    RSTN = 1'b0;
    repeat (12) @(negedge CKL);
    #3 RSTN = 1'b1;
    repeat (frames * (slow ? 24 : 6)) @(posedge CKL);
  endtask

  initial begin
    #1 watching = 1'b1;
    run_speed(1'b0, 16);
    run_speed(1'b1, 12);
    run_speed(1'b0, 8);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    if (ever_unknown != '0) $display("unknown bits: %b", ever_unknown);
    $finish;
  end

endmodule
