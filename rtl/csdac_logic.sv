// ============================================================================
// csdac_logic.sv           code register, thermometer decoder, output register
// ============================================================================

module csdac_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  d,
  output logic [18:0] out
);

  localparam logic [7:0]  CODE_ZERO  = 8'd128;
  localparam logic [18:0] LINES_ZERO = {4'b0000, 15'b000_0000_1111_1111};

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Input register
  // --------------------------------------------------------------------------
  logic [7:0] code;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) code <= CODE_ZERO;
    else          code <= d;

  // --------------------------------------------------------------------------
  // Thermometer decoder
  // --------------------------------------------------------------------------
  logic [14:0] thermometer;

  for (genvar i = 0; i < 15; i++) begin : decode
    assign thermometer[i] = (code[7:4] > 4'(i));
  end

  // --------------------------------------------------------------------------
  // Output register
  // --------------------------------------------------------------------------
  // Reset is synchronous here, so that the lines launch from dfxtp flops. A
  // set flop (dfstp) rises up to 0.55 ns later at ss_n40C_1v60, out of a
  // period that the cell flip-flops capture.
  always_ff @(posedge clk)
    if (!reset_n) out <= LINES_ZERO;
    else          out <= {code[3:0], thermometer};

endmodule
