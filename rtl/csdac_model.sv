// ============================================================================
// csdac_model.sv           real-number model of the DAC macro
// ============================================================================

`timescale 1ps / 1ps

// IOUTP and IOUTN are the currents that the array draws into each pin from
// its load, in amperes. The pin voltages are the reals vout_p and vout_n.
module csdac_model #(
  parameter integer STEP_PS = 1
) (
  input  wire       CLK,
  input  wire       RST_N,
  input  wire [7:0] D,
  input  wire [4:0] TRIM,
  output real       IOUTP,
  output real       IOUTN
);

  localparam integer CELLS = 19;

  // --------------------------------------------------------------------------
  // Logic
  // --------------------------------------------------------------------------
  wire [18:0] lines;

  csdac_logic logic_core (.clk(CLK), .rst_n(RST_N), .d(D), .out(lines));

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------
  // Per cell: on_p is the current that the cell adds into IOUTP when its line
  // is high, on_n the current it adds into IOUTN when its line is low. A cell
  // with swapped outputs has both negative. Each was measured with its pin at
  // v0_p or v0_n and falls with g_p or g_n as the pin voltage falls.
  real trim_code, avdd, load_ohm, cap_p, cap_n, base_p, base_n, gm_over_i;
  real glitch_on_p, glitch_on_n, glitch_off_p, glitch_off_n;
  real units     [CELLS];
  real on_p      [CELLS];
  real on_n      [CELLS];
  real g_p       [CELLS];
  real g_n       [CELLS];
  real v0_p      [CELLS];
  real v0_n      [CELLS];
  real avss_drop [CELLS];
  real delay_on  [CELLS];
  real delay_off [CELLS];

  function automatic integer cell_units(input integer k);
    cell_units = (k < 15) ? 16 : (1 << (k - 15));
  endfunction

  task automatic ideal_cells;
    trim_code = 15.0;  avdd      = 1.8;   load_ohm  = 50.0;
    cap_p     = 2e-12; cap_n     = 2e-12;
    base_p    = 0.0;   base_n    = 0.0;   gm_over_i = 0.0;
    glitch_on_p  = 0.0; glitch_on_n  = 0.0;
    glitch_off_p = 0.0; glitch_off_n = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      units[k]     = cell_units(k);
      on_p[k]      = units[k] * 2.0e-3 / 255.0;
      on_n[k]      = on_p[k];
      g_p[k]       = 0.0;  g_n[k]      = 0.0;
      v0_p[k]      = avdd; v0_n[k]     = avdd;
      avss_drop[k] = 0.0;
      delay_on[k]  = 0.0;  delay_off[k] = 0.0;
    end
  endtask

  task automatic read_parameters(input string path);
    integer file, found, index, count;
    string  line, key;
    real    value;
    real    row [10];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "csdac_model: cannot open %s", path);
    found = 0;
    count = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      key = "";
      if ($sscanf(line, "%s", key) != 1 || key[0] == "#") continue;
      if (key == "cell") begin
        if ($sscanf(line, "%s %d %f %f %f %f %f %f %f %f %f %f", key, index,
                    row[0], row[1], row[2], row[3], row[4], row[5], row[6],
                    row[7], row[8], row[9]) != 12 || index < 0 || index >= CELLS)
          $fatal(1, "csdac_model: %s: bad cell line: %s", path, line);
        units[index]     = row[0];
        on_p[index]      = row[1];
        on_n[index]      = row[2];
        g_p[index]       = row[3];
        g_n[index]       = row[4];
        v0_p[index]      = row[5];
        v0_n[index]      = row[6];
        avss_drop[index] = row[7];
        delay_on[index]  = row[8];
        delay_off[index] = row[9];
        count++;
        continue;
      end
      if ($sscanf(line, "%s %f", key, value) != 2)
        $fatal(1, "csdac_model: %s: no value in: %s", path, line);
      if      (key == "trim_code")      begin trim_code    = value; found |= 1 << 0;  end
      else if (key == "avdd_v")         begin avdd         = value; found |= 1 << 1;  end
      else if (key == "load_ohm")       begin load_ohm     = value; found |= 1 << 2;  end
      else if (key == "cap_p_f")        begin cap_p        = value; found |= 1 << 3;  end
      else if (key == "cap_n_f")        begin cap_n        = value; found |= 1 << 4;  end
      else if (key == "base_p_a")       begin base_p       = value; found |= 1 << 5;  end
      else if (key == "base_n_a")       begin base_n       = value; found |= 1 << 6;  end
      else if (key == "gm_over_i")      begin gm_over_i    = value; found |= 1 << 7;  end
      else if (key == "glitch_on_p_c")  begin glitch_on_p  = value; found |= 1 << 8;  end
      else if (key == "glitch_on_n_c")  begin glitch_on_n  = value; found |= 1 << 9;  end
      else if (key == "glitch_off_p_c") begin glitch_off_p = value; found |= 1 << 10; end
      else if (key == "glitch_off_n_c") begin glitch_off_n = value; found |= 1 << 11; end
      else $fatal(1, "csdac_model: %s: unknown key %s", path, key);
    end
    $fclose(file);
    if (found != 12'hfff) $fatal(1, "csdac_model: %s: keys missing (mask %h)", path, found);
    if (count != CELLS) $fatal(1, "csdac_model: %s: %0d cell lines, %0d expected", path, count, CELLS);
    if (cap_p <= 0.0 || cap_n <= 0.0 || load_ohm <= 0.0)
      $fatal(1, "csdac_model: %s: load and capacitances must be positive", path);
  endtask

  // --------------------------------------------------------------------------
  // Cell flip-flops and switches
  // --------------------------------------------------------------------------
  // Each cell captures its line on the rising CLK and switches its current
  // at the crossing of its switch gates, delay_on or delay_off later.
  logic [18:0] cell_on = '0;

  always @(posedge CLK)
    for (int k = 0; k < CELLS; k++)
      if (lines[k] !== cell_on[k])
        cell_on[k] <= #(lines[k] ? delay_on[k] : delay_off[k]) lines[k];

  // --------------------------------------------------------------------------
  // Output currents
  // --------------------------------------------------------------------------
  // With the drop x = AVDD - V across each load, a cell's current is
  // I = I0 - g (V0 - V) = (I0 + g x0) - g x, so each pin draws A - G x.
  real x_p = 0.0, x_n = 0.0;
  real vout_p, vout_n;
  real source_p, source_n, conductance_p, conductance_n;

  function automatic real cell_scale(input integer k);
    cell_scale = (60.0 + TRIM) / (60.0 + trim_code) * (1.0 - gm_over_i * avss_drop[k]);
  endfunction

  task automatic sum_cells;
    real scale;
    source_p      = base_p;
    source_n      = base_n;
    conductance_p = 0.0;
    conductance_n = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      scale = cell_scale(k);
      if (cell_on[k]) begin
        source_p      += scale * (on_p[k] + g_p[k] * (avdd - v0_p[k]));
        conductance_p += scale * g_p[k];
      end else begin
        source_n      += scale * (on_n[k] + g_n[k] * (avdd - v0_n[k]));
        conductance_n += scale * g_n[k];
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Glitch charge
  // --------------------------------------------------------------------------
  // A cell's switching moves its units times the per-unit charge of its
  // transition into each pin. A cell with swapped outputs moves them into
  // the other pin.
  logic [18:0] cell_was = '0;

  task automatic inject_glitches;
    real charge_p, charge_n;
    for (int k = 0; k < CELLS; k++)
      if (cell_on[k] !== cell_was[k]) begin
        charge_p = units[k] * (cell_on[k] ? glitch_on_p : glitch_off_p);
        charge_n = units[k] * (cell_on[k] ? glitch_on_n : glitch_off_n);
        if (on_p[k] < 0.0) begin
          x_p += charge_n / cap_p;
          x_n += charge_p / cap_n;
        end else begin
          x_p += charge_p / cap_p;
          x_n += charge_n / cap_n;
        end
      end
    cell_was = cell_on;
  endtask

  // --------------------------------------------------------------------------
  // Loads
  // --------------------------------------------------------------------------
  // Each pin integrates C dx/dt = A - (G + 1/R) x over a fixed step, exactly
  // for A and G held through the step.
  localparam real STEP_S = STEP_PS * 1e-12;
  real target_p, target_n, decay_p, decay_n;

  task automatic update_loads;
    sum_cells();
    target_p = source_p / (conductance_p + 1.0 / load_ohm);
    target_n = source_n / (conductance_n + 1.0 / load_ohm);
    decay_p  = $exp(-STEP_S * (conductance_p + 1.0 / load_ohm) / cap_p);
    decay_n  = $exp(-STEP_S * (conductance_n + 1.0 / load_ohm) / cap_n);
  endtask

  task automatic show_outputs;
    vout_p = avdd - x_p;
    vout_n = avdd - x_n;
    IOUTP  = source_p - conductance_p * x_p;
    IOUTN  = source_n - conductance_n * x_n;
  endtask

  // --------------------------------------------------------------------------
  // Start and updates
  // --------------------------------------------------------------------------
  // Each pin starts settled, every cell off.
  string parameter_file;
  bit    ready = 0;

  initial begin
    if ($value$plusargs("csdac_params=%s", parameter_file))
      read_parameters(parameter_file);
    else if ($test$plusargs("csdac_ideal"))
      ideal_cells();
    else
      $fatal(1, "csdac_model: give +csdac_params=FILE or +csdac_ideal");
    update_loads();
    x_p = target_p;
    x_n = target_n;
    show_outputs();
    ready = 1;
  end

  always @(cell_on or TRIM)
    if (ready) begin
      inject_glitches();
      update_loads();
      show_outputs();
    end

  always #(STEP_PS) if (ready) begin
    x_p = target_p + (x_p - target_p) * decay_p;
    x_n = target_n + (x_n - target_n) * decay_n;
    show_outputs();
  end

endmodule
