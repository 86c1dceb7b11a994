// ============================================================================
// column_ctrl_cosim.sv  Port wrapper of the control for d_cosim
// ============================================================================

// The Verilator shim of d_cosim reads bit 31 and above wrongly and orders
// ports by name, so every port is under 31 bits and the names sort in
// declaration order. The ports reach the bench most significant bit first.
module column_ctrl_cosim (
  input  logic [6:0]  inputs,         // clock reset_n start gain[1:0] high low
  output logic [15:0] enables_high,   // enable[31:16]
  output logic [15:0] enables_low,    // enable[15:0]
  output logic [13:0] status          // change strobe_enable flag valid code[9:0]
);

  logic [31:0] enable;

  column_ctrl control (
    .clock         (inputs[6]),
    .reset_n       (inputs[5]),
    .start         (inputs[4]),
    .gain          (inputs[3:2]),
    .high          (inputs[1]),
    .low           (inputs[0]),
    .enable        (enable),
    .change        (status[13]),
    .strobe_enable (status[12]),
    .flag          (status[11]),
    .valid         (status[10]),
    .code          (status[9:0])
  );

  assign enables_high = enable[31:16];
  assign enables_low  = enable[15:0];

endmodule
