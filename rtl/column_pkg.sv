// ============================================================================
// column_pkg.sv  Phases, switch indices and gain arrangements
// ============================================================================

package column_pkg;

  // ---------------------------------------------------------------- phases
  typedef enum logic [2:0] {
    IDLE,
    RESET,
    SIGNAL,
    PARK,
    TRANSFER,
    AMPLIFY,
    SAMPLE,
    FINISH
  } phase_t;

  // ---------------------------------------------------------------- schedule
  localparam int RESET_CLOCKS  = 10;
  localparam int SIGNAL_CLOCKS = 10;
  localparam int PARK_AT       = RESET_CLOCKS + SIGNAL_CLOCKS;   // 20
  localparam int FIRST_STROBE  = PARK_AT + 2;                    // 22, last clock of S1
  localparam int LAST_SAMPLE   = FIRST_STROBE + 18;              // 40, S10
  localparam int LAST_CLOCK    = LAST_SAMPLE + 2;                // 42

  // ---------------------------------------------------------------- groups
  typedef enum logic [2:0] {GROUP_A, GROUP_B, GROUP_C, GROUP_D, GROUP_E, GROUP_F, GROUP_G} group_t;
  typedef enum logic [1:0] {ROLE_IDLE, ROLE_INPUT, ROLE_FEEDBACK} role_t;

  // ---------------------------------------------------------------- switch enables
  localparam int SW_RST   = 0;
  localparam int SW_TX    = 1;    // 1 to 7, top of group A to G onto X
  localparam int SW_TV    = 8;    // 8 to 14, top of group A to G onto VCMI
  localparam int SW_A_VIN = 15;
  localparam int SW_A_Y   = 16;
  localparam int SW_A_VRP = 17;
  localparam int SW_A_VCM = 18;
  localparam int SW_A_VRN = 19;
  localparam int SW_B_VIN = 20;
  localparam int SW_B_Y   = 21;
  localparam int SW_B_VCM = 22;
  localparam int SW_C_VIN = 23;
  localparam int SW_C_Y   = 24;
  localparam int SW_D_VIN = 25;
  localparam int SW_D_Y   = 26;
  localparam int SW_E_Y   = 27;
  localparam int SW_F_Y   = 28;
  localparam int SW_G_VIN = 29;
  localparam int SW_THR_P = 30;   // high comparator threshold on VTHP
  localparam int SW_THR_V = 31;   // high comparator threshold on VCM, sign decision
  localparam int SWITCHES = 32;

  // idle: reset on, tops on VCMI, C to F loading Y
  localparam logic [SWITCHES-1:0] IDLE_PATTERN =
      (32'd1 << SW_RST) | (32'h7f << SW_TV) | (32'd1 << SW_C_Y) | (32'd1 << SW_D_Y)
    | (32'd1 << SW_E_Y) | (32'd1 << SW_F_Y) | (32'd1 << SW_THR_P);

  // bottom-plate switch onto Y and onto VIN of each group, where it has one
  function automatic int y_switch(input group_t group);
    case (group)
      GROUP_A: return SW_A_Y;
      GROUP_B: return SW_B_Y;
      GROUP_C: return SW_C_Y;
      GROUP_D: return SW_D_Y;
      GROUP_E: return SW_E_Y;
      default: return SW_F_Y;
    endcase
  endfunction

  function automatic int vin_switch(input group_t group);
    case (group)
      GROUP_A: return SW_A_VIN;
      GROUP_B: return SW_B_VIN;
      GROUP_C: return SW_C_VIN;
      GROUP_D: return SW_D_VIN;
      default: return SW_G_VIN;
    endcase
  endfunction

  // ---------------------------------------------------------------- gain arrangements
  // GAIN 0 to 3 selects 1, 2, 4 or 8.
  function automatic role_t group_role(input group_t group, input logic [1:0] gain);
    case (gain)
      2'd0:    case (group)
                 GROUP_A:                   return ROLE_INPUT;
                 GROUP_B:                   return ROLE_FEEDBACK;
                 default:                   return ROLE_IDLE;
               endcase
      2'd1:    case (group)
                 GROUP_A, GROUP_B, GROUP_G: return ROLE_INPUT;
                 GROUP_C, GROUP_D, GROUP_E: return ROLE_FEEDBACK;
                 default:                   return ROLE_IDLE;
               endcase
      2'd2:    case (group)
                 GROUP_E, GROUP_F:          return ROLE_FEEDBACK;
                 default:                   return ROLE_INPUT;
               endcase
      default: case (group)
                 GROUP_E:                   return ROLE_FEEDBACK;
                 GROUP_F:                   return ROLE_IDLE;
                 default:                   return ROLE_INPUT;
               endcase
    endcase
  endfunction

endpackage
