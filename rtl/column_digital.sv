// ============================================================================
// column_digital.sv  Switch enables, decisions and code of one column
// ============================================================================

module column_digital
  import column_pkg::*;
(
  input  logic                clock,
  input  logic                reset_n,
  input  logic                load,
  input  logic [1:0]          gain,
  input  phase_t              next_phase,
  input  logic                next_sign,
  input  logic                strobe_enable,
  input  logic                sign_cycle,
  input  logic                last_clock,
  input  logic                high,
  input  logic                low,
  output logic [SWITCHES-1:0] enable,
  output logic                change,
  output logic [9:0]          code,
  output logic                valid,
  output logic                flag
);

  logic [1:0]  gain_held;
  logic [11:0] sum;             // C, two's complement, -1023 to 1023

  // ---------------------------------------------------------------- decisions
  // HI and LO both high is a fault, taken as a zero digit and flagged.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      gain_held <= '0;
      sum       <= '0;
      flag      <= 1'b0;
    end else if (load) begin
      gain_held <= gain;
      sum       <= '0;
      flag      <= 1'b0;
    end else if (strobe_enable) begin
      if (sign_cycle) begin
        sum   <= {sum[10:0], 1'b0} + (high ? 12'd1 : 12'hfff);
      end else begin
        sum   <= {sum[10:0], 1'b0} + ((high && !low) ? 12'd1 : (low && !high) ? 12'hfff : 12'd0);
        flag  <= flag || (high && low);
      end
    end

  // ---------------------------------------------------------------- output code
  // D = (C + 1023) / 2, exact because the sign decision makes C odd. The last
  // clock takes precedence over a START that begins the next row at the same edge.
  logic [11:0] offset_sum;     // bit 0 is always 1, bit 11 always 0
  assign offset_sum = sum + 12'd1023;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else if (last_clock) begin
      code  <= offset_sum[10:1];
      valid <= 1'b1;
    end else if (load) begin
      valid <= 1'b0;
    end

  // ---------------------------------------------------------------- switch pattern
  // Idle groups C to F keep their bottoms on Y with their tops on VCMI until the
  // cycles begin. They load the loop in idle and in S1, where it would otherwise
  // carry little more than the comparator gates, and because they track Y they
  // add no step when S1 begins.
  logic [1:0]          next_gain;
  logic [SWITCHES-1:0] on;

  assign next_gain = load ? gain : gain_held;

  always_comb begin
    on = '0;
    on[SW_THR_P] = !next_sign;
    on[SW_THR_V] = next_sign;

    case (next_phase)
      IDLE, FINISH:
        on = IDLE_PATTERN;

      RESET, SIGNAL, PARK, TRANSFER:
        begin
          on[SW_RST] = (next_phase == RESET);
          for (int g = 0; g < 7; g++) begin
            case (group_role(group_t'(g), next_gain))
              ROLE_FEEDBACK: begin
                on[SW_TX + g] = 1'b1;
                on[y_switch(group_t'(g))] = 1'b1;
              end
              ROLE_INPUT:
                if (next_phase == RESET || next_phase == SIGNAL) begin
                  on[SW_TX + g] = 1'b1;
                  on[vin_switch(group_t'(g))] = 1'b1;
                end else begin
                  on[SW_TV + g] = 1'b1;
                  // A and B park on VCM for one clock, then sample Y
                  if (group_t'(g) == GROUP_A)      on[next_phase == PARK ? SW_A_VCM : SW_A_Y] = 1'b1;
                  else if (group_t'(g) == GROUP_B) on[next_phase == PARK ? SW_B_VCM : SW_B_Y] = 1'b1;
                end
              default: begin
                on[SW_TV + g] = 1'b1;
                if (group_t'(g) != GROUP_G) on[y_switch(group_t'(g))] = 1'b1;
              end
            endcase
          end
        end

      AMPLIFY: begin
        on[SW_TX + int'(GROUP_A)] = 1'b1;
        on[SW_TX + int'(GROUP_B)] = 1'b1;
        on[SW_B_Y]                = 1'b1;
        for (int g = int'(GROUP_C); g <= int'(GROUP_G); g++) on[SW_TV + g] = 1'b1;
      end

      SAMPLE: begin
        on[SW_TV + int'(GROUP_A)] = 1'b1;
        on[SW_A_Y]                = 1'b1;
        on[SW_TX + int'(GROUP_B)] = 1'b1;
        on[SW_B_Y]                = 1'b1;
        for (int g = int'(GROUP_C); g <= int'(GROUP_G); g++) on[SW_TV + g] = 1'b1;
      end

      default: ;
    endcase
  end

  // ---------------------------------------------------------------- switch enables
  // Registered at the falling edge for the phase that starts at the next rising
  // edge. The DAC level of A comes straight from the latched decisions, which
  // settle a few ns after the same falling edge and hold through the amplify
  // phase because the comparators strobe only in sampling phases.
  logic [SWITCHES-1:0] enable_held;
  logic                amplify_held;

  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n) begin
      enable_held  <= IDLE_PATTERN;
      amplify_held <= 1'b0;
    end else begin
      enable_held  <= on;
      amplify_held <= next_phase == AMPLIFY;
    end

  always_comb begin
    enable = enable_held;
    if (amplify_held) begin
      enable[SW_A_VRP] = high && !low;
      enable[SW_A_VRN] = low && !high;
      enable[SW_A_VCM] = high == low;
    end
  end

  // ---------------------------------------------------------------- strobe gate
  // Launched with the enables and high when the next rising edge changes any of
  // them, so that the drivers are strobed only then. The DAC level of an
  // amplify phase is decided after this edge, so amplify always takes the
  // strobes. After a reset the gate stays high until a rising edge has passed,
  // so that the drivers take the idle pattern even after a short reset.
  logic reset_taken;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) reset_taken <= 1'b0;
    else          reset_taken <= 1'b1;

  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n) change <= 1'b1;
    else          change <= !reset_taken || on != enable_held || next_phase == AMPLIFY;

endmodule
