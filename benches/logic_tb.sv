// ============================================================================
// logic_tb.sv              self-checking bench of the logic and reset test
// ============================================================================

`timescale 1ps / 1ps

module logic_tb;

  localparam int  PERIOD     = 2500;
  localparam int  DATA_DELAY = 1000;
  localparam int  SEED       = 20261;
  localparam int  RANDOM     = 256;
  localparam int  TRIM_CODE  = 15;
  localparam int  CODE_RESET = 128;
  localparam real RLOAD      = 50.0;
  localparam real ILSB       = 2.00e-3 / 255.0 * (60 + TRIM_CODE) / 75.0;
  localparam real TOLERANCE  = 0.5;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------
  logic       CLK = 1'b0;
  logic       RST_N;
  logic [7:0] D;
  logic [4:0] TRIM = 5'(TRIM_CODE);
  real        IOUTP, IOUTN;

  csdac_model dut (.CLK(CLK), .RST_N(RST_N), .D(D), .TRIM(TRIM),
                   .IOUTP(IOUTP), .IOUTN(IOUTN));

  always #(PERIOD / 2) CLK = ~CLK;

  // --------------------------------------------------------------------------
  // Code stream
  // --------------------------------------------------------------------------
  // Full-scale jumps both ways, every code up and down, every code once more
  // in a shuffled order, then random codes.
  int codes[$];

  initial begin
    int order[256];
    int seed, pick, swap;

    seed = SEED;
    repeat (4) begin
      codes.push_back(0);
      codes.push_back(255);
    end
    codes.push_back(0);
    for (int code = 0; code < 256; code++) codes.push_back(code);
    for (int code = 255; code >= 0; code--) codes.push_back(code);
    for (int i = 0; i < 256; i++) order[i] = i;
    for (int i = 255; i > 0; i--) begin
      pick = $unsigned($random(seed)) % (i + 1);
      swap = order[i];
      order[i] = order[pick];
      order[pick] = swap;
    end
    for (int i = 0; i < 256; i++) codes.push_back(order[i]);
    repeat (RANDOM) codes.push_back($unsigned($random(seed)) % 256);
    codes.push_back(255);
    codes.push_back(0);
    codes.push_back(255);
  end

  // --------------------------------------------------------------------------
  // Reference decode
  // --------------------------------------------------------------------------
  function automatic logic [18:0] decode(int code);
    logic [18:0] lines;
    for (int i = 0; i < 15; i++) lines[i] = (code / 16) > i;
    lines[18:15] = 4'(code % 16);
    return lines;
  endfunction

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // Inputs change DATA_DELAY after each rising edge. RST_N and D start
  // unknown, RST_N is asserted for four edges and released between edges,
  // and D stays unknown until two edges after the release.
  int  edges   = 0;
  int  release_edge = -1;
  int  assert_edge  = -1;
  bit  streaming    = 0;
  bit  finished     = 0;

  always @(posedge CLK) edges <= edges + 1;

  initial begin
    RST_N = 1'bx;
    D     = 8'bx;
    repeat (2) @(posedge CLK);
    #DATA_DELAY RST_N = 1'b0;
    assert_edge = edges;
    repeat (4) @(posedge CLK);
    #DATA_DELAY RST_N = 1'b1;
    release_edge = edges;
    repeat (2) @(posedge CLK);
    streaming = 1;
    foreach (codes[i]) begin
      #DATA_DELAY D = 8'(codes[i]);
      @(posedge CLK);
    end
    #DATA_DELAY;
    repeat (4) @(posedge CLK);
    finished = 1;
  end

  // --------------------------------------------------------------------------
  // Expected code of the input register
  // --------------------------------------------------------------------------
  // The reset synchroniser holds the input register at the reset code for
  // the first two edges after the release, so the first code is sampled on
  // the third.
  int held[0:4095];

  always @(posedge CLK) begin
    if (release_edge < 0 || edges + 1 - release_edge < 3) held[edges + 1] = CODE_RESET;
    else                                              held[edges + 1] = D;
  end

  // --------------------------------------------------------------------------
  // Reset test
  // --------------------------------------------------------------------------
  // Every unknown line bit is counted from the first edge after RST_N is
  // asserted until the first sampled code reaches the lines.
  int reset_unknowns = 0;
  int reset_samples  = 0;

  always @(negedge CLK) begin
    if (assert_edge >= 0 && edges >= assert_edge + 1 &&
        (release_edge < 0 || edges <= release_edge + 3)) begin
      for (int i = 0; i < 19; i++)
        if ($isunknown(dut.logic_core.out[i])) reset_unknowns++;
      reset_samples++;
    end
  end

  // --------------------------------------------------------------------------
  // Line and output checks
  // --------------------------------------------------------------------------
  // The lines after edge n decode the code held after edge n - 1. The cells
  // take them on edge n + 1, and the output is read settled just before edge
  // n + 2.
  int failures     = 0;
  int line_checks  = 0;
  int output_checks = 0;
  int last_check   = -1;

  always @(negedge CLK) begin
    logic [18:0] expected;
    if (release_edge >= 0 && edges > release_edge && !finished) begin
      expected = decode(held[edges - 1]);
      if (dut.logic_core.out !== expected) begin
        if (failures < 10)
          $display("line mismatch after edge %0d: %b, expected %b",
                   edges, dut.logic_core.out, expected);
        failures++;
      end
      line_checks++;
    end
  end

  always @(posedge CLK) begin
    int  edge_now;
    real differential, voltage, code_current, code_voltage;
    edge_now = edges + 1;
    #(PERIOD - 10);
    if (release_edge >= 0 && edge_now >= release_edge + 3 && !finished) begin
      differential = IOUTP - IOUTN;
      voltage      = dut.vout_n - dut.vout_p;
      code_current = (differential / ILSB + 255.0) / 2.0;
      code_voltage = (voltage / (RLOAD * ILSB) + 255.0) / 2.0;
      if (code_current - held[edge_now - 2] > TOLERANCE ||
          held[edge_now - 2] - code_current > TOLERANCE ||
          code_voltage - held[edge_now - 2] > TOLERANCE ||
          held[edge_now - 2] - code_voltage > TOLERANCE) begin
        if (failures < 10)
          $display("output mismatch before edge %0d: %.3f (current) %.3f (voltage), expected %0d",
                   edge_now + 1, code_current, code_voltage, held[edge_now - 2]);
        failures++;
      end
      output_checks++;
    end
  end

  // --------------------------------------------------------------------------
  // Results
  // --------------------------------------------------------------------------
  initial begin
    wait (finished);
    if (line_checks < codes.size() || output_checks < codes.size() || reset_samples < 7)
      $fatal(1, "too few checks: %0d lines, %0d outputs, %0d reset samples",
             line_checks, output_checks, reset_samples);
    $display("codes = %0d", codes.size());
    $display("line_checks = %0d", line_checks);
    $display("output_checks = %0d", output_checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
