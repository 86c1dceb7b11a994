// ============================================================================
// logic_tb.sv  Self-checking bench of the control around the model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;
  import column_pkg::*;

  // ---------------------------------------------------------------- conversion
  // The model runs on ideal parameters, where a row converts the CDS output
  // VCMI + G (reset - signal) to floor((Y - VRN) / LSB), clipped to the codes.
  localparam real VRN        = 0.42;
  localparam real VCMI       = 0.46;
  localparam real LSB        = 0.88 / 1024;
  localparam int  ROW_CLOCKS = 43;

  function automatic int conversion(input logic [1:0] setting, input real reset_level, input real signal_level);
    real position;
    position = (VCMI + (1 << setting) * (reset_level - signal_level) - VRN) / LSB;
    if (position < 0.0)    return 0;
    if (position >= 1023.0) return 1023;
    return int'($floor(position));
  endfunction

  // ---------------------------------------------------------------- column
  logic                clock = 1'b0;
  logic                reset_n;
  logic                start = 1'b0;
  logic [1:0]          gain = 2'd0;
  real                 pixel_reset = 1.0;
  real                 pixel_signal = 1.0;
  logic                high, low, change, strobe_enable, valid, flag;
  real                 residue;
  logic [SWITCHES-1:0] enable;
  logic [9:0]          code;

  column_model #(.PARAMETER_FILE(`PARAMETER_FILE)) column (
    .clock, .reset_n, .start, .gain, .pixel_reset, .pixel_signal, .high, .low, .residue, .enable,
    .change, .strobe_enable, .code, .valid, .flag
  );

  initial begin
    #50;
    forever begin
      clock = 1'b1;
      #50 clock = 1'b0;
      #50;
    end
  end

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0d ns: %s", $time, what);
  endtask

  // ---------------------------------------------------------------- expected sequence
  // The bench's own count of the row from START and RST_N. A row is
  // 43 clocks. START is taken in idle or in the last clock, together with GAIN.
  logic       busy = 1'b0;
  int         count = 0;
  logic [1:0] row_gain = 2'd0;
  real        row_reset = 0.0;
  real        row_signal = 0.0;
  logic       expected_valid = 1'b0;
  int         expected_code = 0;
  int         back_to_back = 0;

  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      busy           <= 1'b0;
      count          <= 0;
      expected_valid <= 1'b0;
      expected_code  <= 0;
    end else begin
      if (busy && count == ROW_CLOCKS - 1) begin
        expected_code  <= conversion(row_gain, row_reset, row_signal);
        expected_valid <= 1'b1;
      end else if (start && !busy) begin
        expected_valid <= 1'b0;
      end

      if (start && (!busy || count == ROW_CLOCKS - 1)) begin
        back_to_back <= back_to_back + (busy ? 1 : 0);
        busy     <= 1'b1;
        count    <= 0;
        row_gain <= gain;
      end else if (busy) begin
        busy  <= count != ROW_CLOCKS - 1;
        count <= count + 1;
      end

      // the edges that end RST and SIG freeze the pixel levels
      if (busy && count == 9)  row_reset  <= pixel_reset;
      if (busy && count == 19) row_signal <= pixel_signal;
    end

  // ---------------------------------------------------------------- expected enables
  // Phase table: RST 10, SIG 10, park 1, transfer 2, then A_i and S_i for
  // i = 2 to 10, then two idle clocks.
  function automatic phase_t phase_of(input int clocks);
    if (clocks < 10)       return RESET;
    if (clocks < 20)       return SIGNAL;
    if (clocks == 20)      return PARK;
    if (clocks <= 22)      return TRANSFER;
    if (clocks > 40)       return FINISH;
    if (clocks % 2 == 1)   return AMPLIFY;
    return SAMPLE;
  endfunction

  // Groups A to G are bits 0 to 6, for gains 1, 2, 4 and 8.
  function automatic logic [6:0] inputs(input logic [1:0] setting);
    case (setting)
      2'd0:    return 7'b0000001;
      2'd1:    return 7'b1000011;
      default: return 7'b1001111;
    endcase
  endfunction

  function automatic logic [6:0] feedback(input logic [1:0] setting);
    case (setting)
      2'd0:    return 7'b0000010;
      2'd1:    return 7'b0011100;
      2'd2:    return 7'b0110000;
      default: return 7'b0010000;
    endcase
  endfunction

  function automatic int on_y(input int g);
    case (g)
      0:       return SW_A_Y;
      1:       return SW_B_Y;
      2:       return SW_C_Y;
      3:       return SW_D_Y;
      4:       return SW_E_Y;
      5:       return SW_F_Y;
      default: return -1;
    endcase
  endfunction

  function automatic int on_vin(input int g);
    case (g)
      0:       return SW_A_VIN;
      1:       return SW_B_VIN;
      2:       return SW_C_VIN;
      3:       return SW_D_VIN;
      6:       return SW_G_VIN;
      default: return -1;
    endcase
  endfunction

  function automatic logic [SWITCHES-1:0] idle_pattern();
    logic [SWITCHES-1:0] on = '0;
    on[SW_RST] = 1'b1;
    on[SW_THR_P] = 1'b1;
    for (int g = 0; g < 7; g++) begin
      on[SW_TV + g] = 1'b1;
      if (g >= 2 && g <= 5) on[on_y(g)] = 1'b1;
    end
    return on;
  endfunction

  function automatic logic [SWITCHES-1:0] pattern(input phase_t phase, input logic [1:0] setting,
                                                   input logic decided_high, input logic decided_low,
                                                   input logic sign);
    logic [SWITCHES-1:0] on              = '0;
    logic [6:0]          input_groups    = inputs(setting);
    logic [6:0]          feedback_groups = feedback(setting);
    case (phase)
      RESET, SIGNAL, PARK, TRANSFER: begin
        on[SW_RST]   = phase == RESET;
        on[SW_THR_P] = 1'b1;
        for (int g = 0; g < 7; g++)
          if (feedback_groups[g]) begin
            on[SW_TX + g] = 1'b1;
            on[on_y(g)]   = 1'b1;
          end else if (input_groups[g] && (phase == RESET || phase == SIGNAL)) begin
            on[SW_TX + g]  = 1'b1;
            on[on_vin(g)]  = 1'b1;
          end else if (input_groups[g]) begin
            on[SW_TV + g] = 1'b1;
            if (g == 0) on[phase == PARK ? SW_A_VCM : SW_A_Y] = 1'b1;
            if (g == 1) on[phase == PARK ? SW_B_VCM : SW_B_Y] = 1'b1;
          end else begin
            on[SW_TV + g] = 1'b1;
            if (on_y(g) >= 0) on[on_y(g)] = 1'b1;
          end
      end

      AMPLIFY, SAMPLE: begin
        on[SW_TX + 1] = 1'b1;
        on[SW_B_Y]    = 1'b1;
        for (int g = 2; g < 7; g++) on[SW_TV + g] = 1'b1;
        if (phase == AMPLIFY) begin
          on[SW_TX] = 1'b1;
          on[decided_high && !decided_low ? SW_A_VRP : decided_low && !decided_high ? SW_A_VRN : SW_A_VCM] = 1'b1;
          on[SW_THR_P] = 1'b1;
        end else begin
          on[SW_TV]  = 1'b1;
          on[SW_A_Y] = 1'b1;
          on[sign ? SW_THR_V : SW_THR_P] = 1'b1;
        end
      end

      default: on = idle_pattern();
    endcase
    return on;
  endfunction

  // The enables are launched at the falling edge for the phase that begins at
  // the next rising edge. A reset after that falling edge leaves them idle.
  logic       launched = 1'b0;
  phase_t     next_phase;
  logic [1:0] next_gain;
  logic       next_sign;

  always @(negedge clock or negedge reset_n)
    if (!reset_n) begin
      launched <= 1'b0;
    end else begin
      launched <= 1'b1;
      if (start && (!busy || count == ROW_CLOCKS - 1)) begin
        next_phase <= RESET;
        next_gain  <= gain;
        next_sign  <= 1'b0;
      end else begin
        if (busy && count != ROW_CLOCKS - 1) next_phase <= phase_of(count + 1);
        else                                  next_phase <= IDLE;
        next_gain  <= row_gain;
        next_sign  <= busy && count + 1 == 40;
      end
    end

  // ---------------------------------------------------------------- checks
  // Enables 1 ns before each rising edge, code and VALID 2 ns after it.
  logic [SWITCHES-1:0] expected, previous = '0;

  always @(posedge clock) begin
    #2;
    checks++;
    // Icarus gives $isunknown of a concatenation as 1, so the bits are reduced instead.
    if ((^{enable, change, strobe_enable, code, valid, flag, high, low}) === 1'bx)
      fail($sformatf("unknown output: enables %h CHANGE %b strobe %b code %h VALID %b FLAG %b HI %b LO %b", enable, change, strobe_enable, code, valid, flag, high, low));
    if (valid !== expected_valid)
      fail($sformatf("VALID %b, expected %b", valid, expected_valid));
    else if (expected_valid && code !== 10'(expected_code))
      fail($sformatf("code %0d, expected %0d (gain %0d, reset %.4f, signal %.4f)", code, expected_code,
                     1 << row_gain, row_reset, row_signal));
    if (flag !== 1'b0)
      fail("FLAG raised");
    #97;
    if (reset_n === 1'b1) begin
      expected = launched ? pattern(next_phase, next_gain, high, low, next_sign) : idle_pattern();
      checks++;
      if (enable !== expected)
        fail($sformatf("enables %h in %s, expected %h", enable, next_phase.name(), expected));
      if (enable !== previous && change !== 1'b1)
        fail("enables change without CHANGE");
      previous = enable;
    end
  end

  // ---------------------------------------------------------------- stimulus
  // Inputs move 5 ns after a rising edge. A level is put at the middle of its
  // target code, which may lie outside the range.
  task automatic levels(input logic [1:0] setting, input int target);
    pixel_reset  = 1.0;
    pixel_signal = 1.0 - (VRN + (target + 0.5) * LSB - VCMI) / (1 << setting);
  endtask

  task automatic take_start(input logic [1:0] setting, input int target);
    @(posedge clock) #5;
    start = 1'b1;
    gain  = setting;
    levels(setting, target);
    @(posedge clock) #5;
    start = 1'b0;
    gain  = ~setting;
  endtask

  task automatic row(input logic [1:0] setting, input int target);
    take_start(setting, target);
    repeat (ROW_CLOCKS) @(posedge clock);
  endtask

  int targets [14] = '{-300, -1, 0, 1, 2, 37, 255, 511, 512, 700, 1021, 1022, 1023, 1500};
  int rows = 0;

  initial begin
    // reset from unknown, with the clock running
    #10 reset_n = 1'b0;
    #20;
    unknown_outputs = $isunknown(enable) + $isunknown(change) + $isunknown(strobe_enable)
                    + $isunknown(code) + $isunknown(valid) + $isunknown(flag);
    #275 reset_n = 1'b1;

    // every gain over the range, overrange and underrange
    for (int setting = 0; setting < 4; setting++)
      foreach (targets[k]) begin
        row(2'(setting), targets[k]);
        rows++;
      end

    // back-to-back rows, GAIN changed between them
    for (int setting = 0; setting < 4; setting++) begin
      take_start(2'(setting), 100 + 200 * setting);
      repeat (ROW_CLOCKS - 1) @(posedge clock);
      #5 start = 1'b1;
      gain = 2'(3 - setting);
      levels(2'(3 - setting), 900 - 150 * setting);
      @(posedge clock) #5 start = 1'b0;
      repeat (ROW_CLOCKS) @(posedge clock);
      rows += 2;
    end

    // START for one clock at every clock of a row, the last one starting the next
    for (int at = 1; at <= ROW_CLOCKS; at++) begin
      take_start(2'(at % 4), 3 + 23 * at);
      repeat (at - 1) @(posedge clock);
      #5 start = 1'b1;
      gain = 2'(at + 1);
      @(posedge clock) #5 start = 1'b0;
      repeat (ROW_CLOCKS + 1 - at) @(posedge clock);
      if (at == ROW_CLOCKS) repeat (ROW_CLOCKS) @(posedge clock);
      rows++;
    end

    // RST_N just after every rising edge of a row and in the middle of every
    // clock, then a whole row
    for (int at = 0; at < ROW_CLOCKS; at++)
      for (int middle = 0; middle < 2; middle++) begin
        take_start(2'(at % 4), 1000 - 21 * at);
        repeat (at) @(posedge clock);
        #(middle ? 60 : 2) reset_n = 1'b0;
        #20 reset_n = 1'b1;
        row(2'((at + 1) % 4), 17 * at);
        rows += 2;
      end

    // RST_N held across two rising edges with START high
    take_start(2'd3, 400);
    repeat (15) @(posedge clock);
    #5 reset_n = 1'b0;
    start = 1'b1;
    repeat (2) @(posedge clock);
    #5 start = 1'b0;
    reset_n = 1'b1;
    row(2'd2, 600);
    rows += 2;

    if (checks < 2 * 40 * ROW_CLOCKS) fail($sformatf("only %0d checks ran", checks));
    if (back_to_back < 5) fail($sformatf("only %0d back-to-back rows", back_to_back));
    $display("rows = %0d", rows);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
