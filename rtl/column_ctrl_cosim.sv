// ============================================================================
// column_ctrl_cosim.sv  Vector wrapper of the control for d_cosim
// ============================================================================

`timescale 1ns/1ps

// d_cosim maps its port lists onto one input and one output vector, most
// significant bit first, because separate ports can be reordered.
module column_ctrl_cosim (
  input  logic [6:0]  inputs,     // clock reset_n start gain[1:0] high low
  output logic [44:0] outputs     // enable[31:0] strobe_enable flag valid code[9:0]
);

  column_ctrl control (
    .clock         (inputs[6]),
    .reset_n       (inputs[5]),
    .start         (inputs[4]),
    .gain          (inputs[3:2]),
    .high          (inputs[1]),
    .low           (inputs[0]),
    .enable        (outputs[44:13]),
    .strobe_enable (outputs[12]),
    .flag          (outputs[11]),
    .valid         (outputs[10]),
    .code          (outputs[9:0])
  );

endmodule
