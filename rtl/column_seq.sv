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
  output phase_t     phase,
  output logic       strobe_enable,
  output logic       sign_cycle,
  output logic       last_clock
);

  logic       busy;
  logic [5:0] count;
  logic       odd;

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
  assign odd = count[0];

  always_comb begin
    if (!busy)                              phase = IDLE;
    else if (count < 6'(RESET_CLOCKS))      phase = RESET;
    else if (count < 6'(PARK_AT))           phase = SIGNAL;
    else if (count == 6'(PARK_AT))          phase = PARK;
    else if (count <= 6'(FIRST_STROBE))     phase = TRANSFER;
    else if (count > 6'(LAST_SAMPLE))       phase = FINISH;
    else if (odd)                           phase = AMPLIFY;
    else                                    phase = SAMPLE;
  end

  assign strobe_enable = busy && (count == 6'(FIRST_STROBE) || phase == SAMPLE);
  assign sign_cycle    = busy && count == 6'(LAST_SAMPLE);
  assign last_clock    = busy && count == 6'(LAST_CLOCK);

endmodule
