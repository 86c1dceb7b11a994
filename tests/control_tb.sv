// ============================================================================
// control_tb.sv  Cycle trace of the control over rows at every gain
// ============================================================================

`timescale 1ns / 1ps

module control_tb;

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        start = 1'b0;
  logic [1:0]  gain = 2'd0;
  logic        high = 1'b0;
  logic        low = 1'b0;
  logic [31:0] enable;
  logic        strobe_enable;
  logic        change;
  logic [9:0]  code;
  logic        valid;
  logic        flag;

  column_ctrl control (
    .clock, .reset_n, .start, .gain, .high, .low, .enable, .strobe_enable, .change, .code, .valid, .flag
  );

  // ---------------------------------------------------------------- clock
  // Rising edges at 100 ns * k + 50 ns, as in the column benches.
  initial begin
    #50;
    forever begin
      clock = 1'b1;
      #50 clock = 1'b0;
      #50;
    end
  end

  // ---------------------------------------------------------------- decisions
  // The comparators latch a few ns after a falling edge with the strobe
  // enabled and hold otherwise. A 16-bit LFSR picks the digit, and one
  // decision in 16 is the faulty pair HI and LO.
  logic [15:0] lfsr = 16'hace1;

  always @(negedge clock)
    if (strobe_enable) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      #3;
      case (lfsr[1:0])
        2'd0: {high, low} = 2'b10;
        2'd1: {high, low} = 2'b01;
        2'd2: {high, low} = 2'b00;
        default: {high, low} = (lfsr[3:2] == 2'd0) ? 2'b11 : 2'b10;
      endcase
    end

  // ---------------------------------------------------------------- trace
  // One line 1 ns before each rising edge, holding what its strobes take.
  integer cycle = 0;

  initial begin
    #49;
    forever begin
      $display("%0d %h %0d %b %b %b %b %b", cycle, enable, code, valid, flag, strobe_enable, reset_n, change);
      cycle = cycle + 1;
      #100;
    end
  end

  // ---------------------------------------------------------------- rows
  task automatic row(input logic [1:0] row_gain);
    @(posedge clock) #5;
    start = 1'b1;
    gain = row_gain;
    @(posedge clock) #5;
    start = 1'b0;
    gain = ~row_gain;
    repeat (42) @(posedge clock);
  endtask

  // START held through the last clock begins the next row at once
  task automatic back_to_back(input logic [1:0] first_gain, input logic [1:0] second_gain);
    @(posedge clock) #5;
    start = 1'b1;
    gain = first_gain;
    @(posedge clock) #5;
    start = 1'b0;
    repeat (41) @(posedge clock);
    #5 start = 1'b1;
    gain = second_gain;
    @(posedge clock) #5;
    start = 1'b0;
    repeat (42) @(posedge clock);
  endtask

  initial begin
    #305 reset_n = 1'b1;
    row(2'd0);
    row(2'd1);
    row(2'd2);
    row(2'd3);
    back_to_back(2'd3, 2'd1);
    back_to_back(2'd0, 2'd2);
    repeat (3) @(posedge clock);

    // reset inside a row, between a rising and a falling edge
    @(posedge clock) #5;
    start = 1'b1;
    gain = 2'd3;
    @(posedge clock) #5;
    start = 1'b0;
    repeat (25) @(posedge clock);
    #10 reset_n = 1'b0;
    #20 reset_n = 1'b1;

    // reset held across edges, then a row
    repeat (5) @(posedge clock);
    #10 reset_n = 1'b0;
    repeat (2) @(posedge clock);
    #10 reset_n = 1'b1;
    row(2'd2);
    repeat (3) @(posedge clock);
    $finish;
  end

endmodule
