// ============================================================================
// reset_tb.sv  Unknown outputs of the control after reset
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUTS = 46;

  logic        clock = 1'b0;
  logic        reset_n;
  logic        start = 1'bx;
  logic [1:0]  gain = 2'bxx;
  logic        high = 1'bx;
  logic        low = 1'bx;
  logic [31:0] enable;
  logic        change;
  logic        strobe_enable;
  logic [9:0]  code;
  logic        valid;
  logic        flag;

  column_ctrl control (
    .clock, .reset_n, .start, .gain, .high, .low, .enable, .change, .strobe_enable, .code, .valid, .flag
  );

  // ---------------------------------------------------------------- options
  integer seed = 1;
  integer clocks = 300;
  integer short_reset_at = 150;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("short_reset_at=%d", short_reset_at));
  end

  // ---------------------------------------------------------------- output names
  logic [OUTPUTS-1:0] outputs;
  assign outputs = {enable, change, strobe_enable, code, valid, flag};

  function automatic string output_name(input int index);
    if (index >= 14)      return $sformatf("enable[%0d]", index - 14);
    else if (index == 13) return "change";
    else if (index == 12) return "strobe_enable";
    else if (index >= 2)  return $sformatf("code[%0d]", index - 2);
    else if (index == 1)  return "valid";
    else                  return "flag";
  endfunction

  // ---------------------------------------------------------------- checks
  logic [OUTPUTS-1:0] seen = '0;
  integer             samples = 0;

  task automatic check();
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen[i]) begin
        seen[i] = 1'b1;
        $display("reset_tb unknown %s = %b at %0d ns", output_name(i), outputs[i], $time);
      end
  endtask

  // ---------------------------------------------------------------- clock
  // Rising edges at 100 ns * k + 50 ns, falling edges at 100 ns * k.
  initial begin
    #50;
    forever begin
      clock = 1'b1;
      #50 clock = 1'b0;
      #50;
    end
  end

  // ---------------------------------------------------------------- inputs
  // START and GAIN change 10 ns after each rising edge. Every pair of HI and
  // LO, the faulty one too, comes 3 ns after each falling edge.
  always @(posedge clock)
    if ($time > 120) begin
      #10;
      start = ($random(seed) & 3) != 0;
      gain  = 2'($random(seed));
    end

  always @(negedge clock)
    if ($time > 120) begin
      #3;
      {high, low} = 2'($random(seed));
    end

  // ---------------------------------------------------------------- reset and samples
  // The reset falls from unknown at 1 ns, while the inputs are still unknown,
  // and is released between edges at 225 ns. Outputs are sampled just after
  // the release and 1 ns before every edge from then on. One short reset
  // falls 25 ns after a rising edge within a row.
  initial begin
    reset_n = 1'bx;
    #1 reset_n = 1'b0;

    #224 reset_n = 1'b1;
    #1 check();
    #23;

    for (int k = 0; k < clocks; k++) begin
      check();
      #26;
      if (k == short_reset_at) begin
        reset_n = 1'b0;
        #3 reset_n = 1'b1;
        #21;
      end else begin
        #24;
      end
      check();
      #50;
    end

    $display("reset_tb samples %0d unknown %0d", samples, $countones(seen));
    $finish;
  end

endmodule
