// ============================================================================
// column_seq.sv  Conversion phase sequence shared by the columns
// ============================================================================

module column_seq
  import column_pkg::*;
(
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  output logic       load,
  output phase_t     next_phase,
  output logic       next_sign,
  output logic       strobe_enable,
  output logic       sign_cycle,
  output logic       last_clock
);

  logic       busy;
  phase_t     phase;
  logic [5:0] count;

  // START is taken in idle and in the last clock, so rows can run back to back
  assign load = start && (!busy || last_clock);

  // clock counter
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      busy  <= 1'b0;
      count <= '0;
    end else if (load) begin
      busy  <= 1'b1;
      count <= '0;
    end else if (busy) begin
      busy  <= !last_clock;
      count <= count + 1'b1;
    end

  // phase decode
  function automatic phase_t decode(input logic active, input logic [5:0] clocks);
    if (!active)                            return IDLE;
    else if (clocks < 6'(RESET_CLOCKS))     return RESET;
    else if (clocks < 6'(PARK_AT))          return SIGNAL;
    else if (clocks == 6'(PARK_AT))         return PARK;
    else if (clocks <= 6'(FIRST_STROBE))    return TRANSFER;
    else if (clocks > 6'(LAST_SAMPLE))      return FINISH;
    else if (clocks[0])                     return AMPLIFY;
    else                                    return SAMPLE;
  endfunction

  assign phase = decode(busy, count);

  // The switch enables are launched at the falling edge, half a clock ahead of
  // the break and make strobes, so they are decoded from the count to come.
  always_comb begin
    if (load) next_phase = RESET;
    else      next_phase = decode(busy && !last_clock, count + 6'd1);
  end

  assign next_sign  = !load && busy && count + 6'd1 == 6'(LAST_SAMPLE);

  assign strobe_enable = busy && (count == 6'(FIRST_STROBE) || phase == SAMPLE);
  assign sign_cycle    = busy && count == 6'(LAST_SAMPLE);
  assign last_clock    = busy && count == 6'(LAST_CLOCK);

endmodule
