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
  input  phase_t              phase,
  input  logic                strobe_enable,
  input  logic                sign_cycle,
  input  logic                last_clock,
  input  logic                high,
  input  logic                low,
  output logic [SWITCHES-1:0] enable,
  output logic [9:0]          code,
  output logic                valid,
  output logic                flag
);

  logic [1:0]  gain_held;
  logic [1:0]  digit;           // 10 for +1, 01 for -1, 00 for 0
  logic [11:0] sum;             // C, two's complement, -1023 to 1023

  // ---------------------------------------------------------------- decisions
  // HI and LO are both high only on a fault; the digit is taken as 0 and flagged.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      gain_held <= '0;
      digit     <= '0;
      sum       <= '0;
      flag      <= 1'b0;
    end else if (load) begin
      gain_held <= gain;
      digit     <= '0;
      sum       <= '0;
      flag      <= 1'b0;
    end else if (strobe_enable) begin
      if (sign_cycle) begin
        digit <= high ? 2'b10 : 2'b01;
        sum   <= {sum[10:0], 1'b0} + (high ? 12'd1 : 12'hfff);
      end else begin
        digit <= (high && !low) ? 2'b10 : (low && !high) ? 2'b01 : 2'b00;
        sum   <= {sum[10:0], 1'b0} + ((high && !low) ? 12'd1 : (low && !high) ? 12'hfff : 12'd0);
        flag  <= flag || (high && low);
      end
    end

  // ---------------------------------------------------------------- output code
  // D = (C + 1023) / 2, exact because the sign decision makes C odd.
  logic [11:0] offset_sum;     // bit 0 is always 1, bit 11 always 0
  assign offset_sum = sum + 12'd1023;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else if (load) begin
      valid <= 1'b0;
    end else if (last_clock) begin
      code  <= offset_sum[10:1];
      valid <= 1'b1;
    end

  // ---------------------------------------------------------------- switch enables
  always_comb begin
    enable = '0;
    enable[SW_THR_P] = !sign_cycle;
    enable[SW_THR_V] = sign_cycle;

    case (phase)
      IDLE, FINISH: begin
        enable[SW_RST] = 1'b1;
        for (int g = 0; g < 7; g++) enable[SW_TV + g] = 1'b1;
      end

      RESET, SIGNAL, PARK, TRANSFER: begin
        enable[SW_RST] = (phase == RESET);
        for (int g = 0; g < 7; g++) begin
          case (group_role(group_t'(g), gain_held))
            ROLE_FEEDBACK: begin
              enable[SW_TX + g] = 1'b1;
              enable[y_switch(group_t'(g))] = 1'b1;
            end
            ROLE_INPUT:
              if (phase == RESET || phase == SIGNAL) begin
                enable[SW_TX + g] = 1'b1;
                enable[vin_switch(group_t'(g))] = 1'b1;
              end else begin
                enable[SW_TV + g] = 1'b1;
                // A and B park on VCM for one clock, then sample Y
                if (group_t'(g) == GROUP_A)
                  enable[phase == PARK ? SW_A_VCM : SW_A_Y] = 1'b1;
                if (group_t'(g) == GROUP_B)
                  enable[phase == PARK ? SW_B_VCM : SW_B_Y] = 1'b1;
              end
            default:
              enable[SW_TV + g] = 1'b1;
          endcase
        end
      end

      AMPLIFY: begin
        enable[SW_TX + int'(GROUP_A)] = 1'b1;
        enable[SW_TX + int'(GROUP_B)] = 1'b1;
        enable[SW_B_Y]          = 1'b1;
        case (digit)
          2'b10:   enable[SW_A_VRP] = 1'b1;
          2'b01:   enable[SW_A_VRN] = 1'b1;
          default: enable[SW_A_VCM] = 1'b1;
        endcase
        for (int g = int'(GROUP_C); g <= int'(GROUP_G); g++) enable[SW_TV + g] = 1'b1;
      end

      SAMPLE: begin
        enable[SW_TV + int'(GROUP_A)] = 1'b1;
        enable[SW_A_Y]          = 1'b1;
        enable[SW_TX + int'(GROUP_B)] = 1'b1;
        enable[SW_B_Y]          = 1'b1;
        for (int g = int'(GROUP_C); g <= int'(GROUP_G); g++) enable[SW_TV + g] = 1'b1;
      end

      default: ;
    endcase
  end

endmodule
