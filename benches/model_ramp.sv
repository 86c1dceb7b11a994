// ============================================================================
// model_ramp.sv  Slow ramp and PGA levels through the column model
// ============================================================================

`timescale 1ns / 1ps

module model_ramp;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic [1:0]  gain = 2'd0;
  real         pixel_reset = 0.0;
  real         pixel_signal = 0.0;
  logic        high, low, change, strobe_enable, valid, flag;
  real         residue;
  logic [31:0] enable;
  logic [9:0]  code;

  column_model #(.PARAMETER_FILE(`PARAMETER_FILE)) column (
    .clock, .reset_n, .start, .gain, .pixel_reset, .pixel_signal, .high, .low, .residue, .enable,
    .change, .strobe_enable, .code, .valid, .flag
  );

  // ---------------------------------------------------------------- clock
  initial begin
    #50;
    forever begin
      clock = 1'b1;
      #50 clock = 1'b0;
      #50;
    end
  end

  // ---------------------------------------------------------------- one row
  // Y is read in the park clock after SIG, 20 clocks after the edge that takes
  // START, where the feedback caps alone hold it.
  real y_signal;

  task automatic convert(input logic [1:0] setting, input real reset_level, input real signal_level);
    @(negedge clock);
    gain         = setting;
    pixel_reset  = reset_level;
    pixel_signal = signal_level;
    start        = 1'b1;
    @(posedge clock) #5;
    start = 1'b0;
    repeat (20) @(posedge clock);
    #60 y_signal = residue;
    @(posedge valid) #5;
  endtask

  // ---------------------------------------------------------------- rows
  // The ramp is the difference of the pixel levels at gain 1, from the reset
  // level down. Each PGA row is a reset and a signal level at gain 8.
  integer file, conversions, rows;
  real    from, to, reset_level, delta, level_reset, level_signal;
  string  output_file, levels_file, line;

  initial begin
    if (!$value$plusargs("rows=%s", output_file) || !$value$plusargs("levels=%s", levels_file)
        || !$value$plusargs("from=%f", from) || !$value$plusargs("to=%f", to)
        || !$value$plusargs("conversions=%d", conversions) || !$value$plusargs("reset=%f", reset_level))
      $fatal(1, "model_ramp: needs +rows +levels +from +to +conversions +reset");
    if (conversions < 2) $fatal(1, "model_ramp: fewer than two conversions");

    file = $fopen(output_file, "w");
    if (file == 0) $fatal(1, "model_ramp: cannot write %s", output_file);
    $fdisplay(file, "gain reset signal code y_signal");

    #305 reset_n = 1'b1;
    for (int k = 0; k < conversions; k++) begin
      delta = from + (to - from) * k / (conversions - 1);
      convert(2'd0, reset_level, reset_level - delta);
      $fdisplay(file, "1 %.9f %.9f %0d %.9f", pixel_reset, pixel_signal, code, y_signal);
    end

    rows = $fopen(levels_file, "r");
    if (rows == 0) $fatal(1, "model_ramp: %s not found", levels_file);
    while ($fgets(line, rows) > 0) begin
      if ($sscanf(line, "%f %f", level_reset, level_signal) != 2)
        $fatal(1, "model_ramp: %s: unreadable line %s", levels_file, line);
      convert(2'd3, level_reset, level_signal);
      $fdisplay(file, "8 %.9f %.9f %0d %.9f", pixel_reset, pixel_signal, code, y_signal);
    end
    $fclose(rows);
    $fclose(file);
    $finish;
  end

endmodule
