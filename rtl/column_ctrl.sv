// ============================================================================
// column_ctrl.sv  Conversion control of one column
// ============================================================================

module column_ctrl
  import column_pkg::*;
(
  input  logic                clock,
  input  logic                reset_n,
  input  logic                start,
  input  logic [1:0]          gain,
  input  logic                high,
  input  logic                low,
  output logic [SWITCHES-1:0] enable,
  output logic                change,
  output logic                strobe_enable,
  output logic [9:0]          code,
  output logic                valid,
  output logic                flag
);

  logic   load;
  phase_t next_phase;
  logic   next_sign;
  logic   sign_cycle;
  logic   last_clock;

  column_seq sequencer (
    .clock, .reset_n, .start, .load, .next_phase, .next_sign, .strobe_enable, .sign_cycle, .last_clock
  );

  column_digital digital (
    .clock, .reset_n, .load, .gain, .next_phase, .next_sign, .strobe_enable, .sign_cycle, .last_clock,
    .high, .low, .enable, .change, .code, .valid, .flag
  );

endmodule
