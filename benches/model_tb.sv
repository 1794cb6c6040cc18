// ============================================================================
// model_tb.sv              coherent tone through the real-number model
// ============================================================================

`timescale 1ps / 1fs

// The clock, reset and code edges sit at the 50 % points of the transistor
// tone bench's sources, and the record holds the same 4096 points.
module model_tb;

  localparam real    PERIOD_PS = 2500.0;
  localparam real    EDGE_PS   = 25.0;
  localparam real    RESET_PS  = 3025.0;
  localparam real    FIRST_PS  = 20000.0;
  localparam integer POINTS    = 4096;
  localparam integer MAX_CODES = 1024;

  reg        clk   = 0;
  reg        rst_n = 0;
  reg  [7:0] d     = 0;
  reg  [4:0] trim  = 15;
  wire real  ioutp, ioutn;

  csdac_model dut (.CLK(clk), .RST_N(rst_n), .D(d), .TRIM(trim), .IOUTP(ioutp), .IOUTN(ioutn));

  // --------------------------------------------------------------------------
  // Codes and trim
  // --------------------------------------------------------------------------
  integer codes [MAX_CODES];
  integer count, trim_code, file, value;
  string  code_file, record_file;

  initial begin
    if (!$value$plusargs("codes=%s", code_file)) $fatal(1, "model_tb: no +codes=FILE");
    if (!$value$plusargs("record=%s", record_file)) $fatal(1, "model_tb: no +record=FILE");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "model_tb: no +trim=CODE");
    trim = trim_code;

    file = $fopen(code_file, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", code_file);
    count = 0;
    while ($fscanf(file, "%d", value) == 1) begin
      if (value < 0 || value > 255 || count == MAX_CODES) $fatal(1, "model_tb: bad code list %s", code_file);
      codes[count] = value;
      count++;
    end
    $fclose(file);
    if (PERIOD_PS * count < FIRST_PS + POINTS * PERIOD_PS / 32)
      $fatal(1, "model_tb: %0d codes end before the record", count);
  end

  // --------------------------------------------------------------------------
  // Clock, reset and data
  // --------------------------------------------------------------------------
  initial begin
    #(EDGE_PS);
    forever begin
      clk = 1;
      #(PERIOD_PS / 2);
      clk = 0;
      #(PERIOD_PS / 2);
    end
  end

  initial #(RESET_PS) rst_n = 1;

  initial begin
    #0;
    d = codes[0];
    #(PERIOD_PS / 2 + EDGE_PS);
    for (int cycle = 1; cycle < count; cycle++) begin
      d = codes[cycle];
      #(PERIOD_PS);
    end
  end

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------
  integer record;

  initial begin
    #1;
    record = $fopen(record_file, "w");
    if (record == 0) $fatal(1, "model_tb: cannot write %s", record_file);
    #(FIRST_PS - 1);
    repeat (POINTS) begin
      #(PERIOD_PS / 32);
      $fdisplay(record, " %.10e %.10e", $realtime * 1e-12, dut.vout_p - dut.vout_n);
    end
    $fclose(record);
    $finish;
  end

endmodule
