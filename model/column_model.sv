// ============================================================================
// column_model.sv  Real-number model of one column
// ============================================================================

module column_model
  import column_pkg::*;
#(
  parameter string PARAMETER_FILE = "column_model.par"
) (
  input  logic                clock,
  input  logic                reset_n,
  input  logic                start,
  input  logic [1:0]          gain,
  input  real                 pixel_reset,
  input  real                 pixel_signal,
  output logic                high,
  output logic                low,
  output real                 residue,
  output logic [SWITCHES-1:0] enable,
  output logic                change,
  output logic                strobe_enable,
  output logic [9:0]          code,
  output logic                valid,
  output logic                flag
);

  // ---------------------------------------------------------------- control
  column_ctrl control (
    .clock, .reset_n, .start, .gain, .high, .low, .enable, .change, .strobe_enable, .code, .valid, .flag
  );

  // ---------------------------------------------------------------- parameters
  // Capacitances are in fF, from top plate t to bottom plate b of the groups,
  // as the extracted array gives them. Offsets are in volts at the inputs.
  localparam int GROUPS = 7;
  localparam int NAMES  = 13 + GROUPS * GROUPS + GROUPS;

  real vdd, vrp, vcm, vrn, vthp, vthn, vcmi;
  real ota_gain;                      // V/V
  real offset_high, offset_low;       // comparator trip points against their thresholds
  real cds_offset;                    // CDS output at equal pixel levels, against VCMI
  real settle_amplify, settle_sample; // error at 90 ns as a fraction of the step
  real capacitance [GROUPS][GROUPS];  // [top][bottom]
  real top_ground  [GROUPS];

  real value [NAMES];
  bit  given [NAMES];

  function automatic string parameter_name(input int index);
    case (index)
      0:  return "vdd";
      1:  return "vrp";
      2:  return "vcm";
      3:  return "vrn";
      4:  return "vthp";
      5:  return "vthn";
      6:  return "vcmi";
      7:  return "ota_gain_db";
      8:  return "offset_high_mv";
      9:  return "offset_low_mv";
      10: return "cds_offset_mv";
      11: return "settle_amplify";
      12: return "settle_sample";
      default:
        if (index < 13 + GROUPS * GROUPS)
          return $sformatf("cap_%c%c_ff", 8'd97 + 8'((index - 13) / GROUPS), 8'd97 + 8'((index - 13) % GROUPS));
        else
          return $sformatf("ground_%c_ff", 8'd97 + 8'(index - 13 - GROUPS * GROUPS));
    endcase
  endfunction

  function automatic bit is_number(input string word);
    if (word.len() == 0) return 1'b0;
    for (int i = 0; i < word.len(); i++)
      if (!((word[i] >= "0" && word[i] <= "9") || word[i] == "." || word[i] == "-" || word[i] == "+"
            || word[i] == "e" || word[i] == "E")) return 1'b0;
    return 1'b1;
  endfunction

  // One "name value" pair a line. Anything else, a repeat, a missing name or a
  // capacitance that is not positive stops the run, because a model with a
  // default in place of a corner's figure would still give a plausible DNL.
  // Each field count is asked for on its own, because Verilator's $sscanf
  // gives -1 where a line holds fewer fields than the format.
  initial begin
    int     file, line_number, index;
    string  line, name, word, rest;
    real    number;

    file = $fopen(PARAMETER_FILE, "r");
    if (file == 0) $fatal(1, "column_model: parameter file %s not found", PARAMETER_FILE);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", name) != 1) continue;
      if ($sscanf(line, "%s %s", name, word) != 2 || $sscanf(line, "%s %s %s", name, word, rest) == 3
          || !is_number(word) || $sscanf(word, "%f", number) != 1)
        $fatal(1, "column_model: %s line %0d: not a name and a value", PARAMETER_FILE, line_number);
      index = -1;
      for (int i = 0; i < NAMES; i++) if (name == parameter_name(i)) index = i;
      if (index < 0) $fatal(1, "column_model: %s line %0d: unknown name %s", PARAMETER_FILE, line_number, name);
      if (given[index]) $fatal(1, "column_model: %s line %0d: %s given twice", PARAMETER_FILE, line_number, name);
      given[index] = 1'b1;
      value[index] = number;
    end
    $fclose(file);
    for (int i = 0; i < NAMES; i++)
      if (!given[i]) $fatal(1, "column_model: %s misses %s", PARAMETER_FILE, parameter_name(i));

    vdd            = value[0];
    vrp            = value[1];
    vcm            = value[2];
    vrn            = value[3];
    vthp           = value[4];
    vthn           = value[5];
    vcmi           = value[6];
    ota_gain       = 10.0 ** (value[7] / 20.0);
    offset_high    = value[8] * 1e-3;
    offset_low     = value[9] * 1e-3;
    cds_offset     = value[10] * 1e-3;
    settle_amplify = value[11];
    settle_sample  = value[12];
    for (int t = 0; t < GROUPS; t++) begin
      for (int b = 0; b < GROUPS; b++) capacitance[t][b] = value[13 + t * GROUPS + b];
      top_ground[t] = value[13 + GROUPS * GROUPS + t];
      if (capacitance[t][t] <= 0.0) $fatal(1, "column_model: group %0d has no capacitance", t);
    end
    if (ota_gain <= 1.0) $fatal(1, "column_model: OTA gain at or below 0 dB");
  end

  // ---------------------------------------------------------------- switch state
  function automatic logic top_on_x(input logic [SWITCHES-1:0] on, input int g);
    return on[SW_TX + g];
  endfunction

  // bottom plate of group g on VIN (1), on Y (2), on the DAC (3), elsewhere (0)
  function automatic int bottom_node(input logic [SWITCHES-1:0] on, input int g);
    case (g)
      0:       return on[SW_A_VIN] ? 1 : on[SW_A_Y] ? 2 : (on[SW_A_VRP] | on[SW_A_VCM] | on[SW_A_VRN]) ? 3 : 0;
      1:       return on[SW_B_VIN] ? 1 : on[SW_B_Y] ? 2 : 0;
      2:       return on[SW_C_VIN] ? 1 : on[SW_C_Y] ? 2 : 0;
      3:       return on[SW_D_VIN] ? 1 : on[SW_D_Y] ? 2 : 0;
      4:       return on[SW_E_Y] ? 2 : 0;
      5:       return on[SW_F_Y] ? 2 : 0;
      default: return on[SW_G_VIN] ? 1 : 0;
    endcase
  endfunction

  // capacitance from the tops on X to the bottoms on one node, and all of X
  function automatic real on_x(input logic [SWITCHES-1:0] on, input int node);
    real sum = 0.0;
    for (int t = 0; t < GROUPS; t++)
      if (top_on_x(on, t))
        for (int b = 0; b < GROUPS; b++)
          if (bottom_node(on, b) == node) sum += capacitance[t][b];
    return sum;
  endfunction

  function automatic real x_total(input logic [SWITCHES-1:0] on);
    real sum = 0.0;
    for (int t = 0; t < GROUPS; t++)
      if (top_on_x(on, t)) begin
        sum += top_ground[t];
        for (int b = 0; b < GROUPS; b++) sum += capacitance[t][b];
      end
    return sum;
  endfunction

  typedef enum {HOLD, RESET_LOOP, SIGNAL_PHASE, PARK_PHASE, SAMPLE_PHASE, AMPLIFY_PHASE} analog_t;

  function automatic analog_t arrangement(input logic [SWITCHES-1:0] on);
    if (on[SW_RST])                                                  return RESET_LOOP;
    if (on[SW_A_VIN] && on[SW_TX])                                   return SIGNAL_PHASE;
    if (on[SW_TX] && (on[SW_A_VRP] || on[SW_A_VCM] || on[SW_A_VRN])) return AMPLIFY_PHASE;
    if (on[SW_TV] && on[SW_A_Y])                                     return SAMPLE_PHASE;
    if (on[SW_TV] && on[SW_A_VCM])                                   return PARK_PHASE;
    return HOLD;
  endfunction

  function automatic real dac_level(input logic [SWITCHES-1:0] on);
    return on[SW_A_VRP] ? vrp : on[SW_A_VRN] ? vrn : vcm;
  endfunction

  // Capacitor ratio of the driven bottoms to the feedback, and the closed-loop
  // factor 1 / (1 + 1 / (A beta)) with beta the feedback over all of X. The
  // sums are redone only when the arrangement changes, because they dominate
  // the run time of a long ramp in Icarus.
  logic [SWITCHES-1:0] summed;
  real                 ratio, loop;

  task automatic sum_array(input logic [SWITCHES-1:0] on, input int driven_node);
    if (on !== summed) begin
      summed = on;
      ratio  = on_x(on, driven_node) / on_x(on, 2);
      loop   = 1.0 / (1.0 + x_total(on) / (on_x(on, 2) * ota_gain));
    end
  endtask

  // ---------------------------------------------------------------- residue
  // Each rising edge ends the arrangement that the enables held through the
  // clock before it, and Y takes the value that it had settled to by then.
  logic [SWITCHES-1:0] held;
  real                 reset_level;   // pixel level frozen on the input caps
  real                 a_bottom;      // level on A's bottom before it samples Y
  real                 sampled;       // residue held on A and B
  real                 y;

  initial begin
    held        = IDLE_PATTERN;
    residue     = 0.0;
    reset_level = 0.0;
    a_bottom    = 0.0;
    sampled     = 0.0;
  end

  always @(posedge clock) begin
    case (arrangement(held))
      RESET_LOOP: begin
        residue     = vcmi + cds_offset;
        reset_level = pixel_reset;
      end

      SIGNAL_PHASE: begin
        sum_array(held, 1);
        residue  = vcmi + cds_offset + loop * ratio * (reset_level - pixel_signal);
        a_bottom = residue;
      end

      PARK_PHASE:
        a_bottom = vcm;

      // A's bottom leaves its last level for Y, which the OTA has not quite
      // restored at the end of the phase.
      SAMPLE_PHASE: begin
        sampled  = residue + settle_sample * (a_bottom - residue);
        a_bottom = sampled;
      end

      // Y' - VCM = (1 + CA/CB) (Y - VCM) - (CA/CB) (Vdac - VCM), short of its
      // final value by the loop-gain error and the settling error.
      AMPLIFY_PHASE: begin
        sum_array(held, 3);
        y        = vcm + loop * ((1.0 + ratio) * (sampled - vcm) - ratio * (dac_level(held) - vcm));
        residue  = y - settle_amplify * (y - sampled);
        a_bottom = dac_level(held);
      end

      default: ;
    endcase

    if (residue > vdd) residue = vdd;
    if (residue < 0.0) residue = 0.0;
    held <= enable;
  end

  // ---------------------------------------------------------------- comparators
  // Both strobe while CLK is low in a sampling phase and hold between strobes.
  // In S10 the high comparator's threshold is VCM.
  always @(negedge clock or negedge reset_n)
    if (!reset_n) begin
      high <= 1'b0;
      low  <= 1'b0;
    end else if (strobe_enable) begin
      high <= residue > (enable[SW_THR_V] ? vcm : vthp) + offset_high;
      low  <= residue < vthn + offset_low;
    end

endmodule
