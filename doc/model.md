# alevin-column: real-number model

## 1. Design

`model/column_model.sv` is a real-number model of one column for chip simulations in Icarus and
Verilator. It contains the RTL control `column_ctrl`, which runs the sequence and the correction, and
computes the analog part from the switch enables at each rising clock edge. The CDS output is
VCMI + offset + G (Vreset − Vsignal), and each gain-of-two cycle gives
Y' − VCM = (1 + CA/CB) (Y − VCM) − (CA/CB) (Vdac − VCM). Both are reduced by the closed-loop factor
1 / (1 + 1/(Aβ)), and each amplify and sample phase leaves the OTA's settling error at 90 ns. G, CA/CB
and β are summed from the capacitance matrix of the groups as the enables connect them. The two
comparators decide on Y at VTHP and VTHN plus their offsets, and the high one at VCM in S10.

## 2. Ports

The model has the ports of `column_ctrl`, with the decisions as outputs and the pixel levels and Y
added, as listed below.

| port | direction | type | use |
|---|---|---|---|
| clock, reset_n, start, gain[1:0] | input | logic | as on `column_ctrl` |
| pixel_reset, pixel_signal | input | real | pixel levels in volts, taken at the ends of RST and SIG |
| high, low | output | logic | comparator decisions |
| residue | output | real | Y in volts, clipped to 0 and VDD |
| enable[31:0], change, strobe_enable | output | logic | switch enables and strobe gates from `column_ctrl` |
| code[9:0], valid, flag | output | logic | output code from `column_ctrl` |

## 3. Parameter file

The parameter file is named by the PARAMETER_FILE parameter and read at time zero. It holds one
`name value` pair a line, in the units below. A missing file, an unknown, repeated or missing name, a
value that is not a number or a group without capacitance stops the run with $fatal.

| name | unit | source in the `model` bench |
|---|---|---|
| vdd, vrp, vcm, vrn, vthp, vthn, vcmi | V | the corner's supply and the bench references |
| ota_gain_db | dB | `ota_swing`, lowest over Y from 0.42 to 1.30 V |
| cap_TB_ff | fF | `caparray_ratio`, top T to bottom B for groups a to g |
| ground_T_ff | fF | `caparray_ratio`, top T to ground |
| offset_high_mv, offset_low_mv | mV | `cmp_pair_offset` |
| cds_offset_mv | mV | the two gain-8 rows of `pga`, Y at equal pixel levels against VCMI |
| settle_amplify, settle_sample | fraction of the step | `ota_step`, error at 90 ns |

`tests/cases/model/ideal.par` holds ideal values, which the logic bench uses.

## 4. Benches

The `model` bench of `signoff/column.toml` runs the block decks above and the gain-8 rows of `pga`
through the corner's header and netlist, with the drawn OTA and array extracted. It writes the
parameter file, converts a gain-1 ramp of 20 hits per code in Verilator (`benches/model_ramp.sv`) and
prints the figures in the next table. Under a row with samples, the header turns on the kit's
mismatch, so the block decks and the DNL are those of each sample.

| figure | meaning |
|---|---|
| dnl_lsb, missing_codes, inl_lsb | code density of the ramp (`scripts/dnl.py`), end codes left out |
| gain8_model, gain8_transistors | PGA gain at gain 8 of the model and of the frozen column |
| g8_agree_pct | their difference in percent |

The `logic` bench (`benches/logic_tb.sv`) runs the model on ideal parameters around the control in
Icarus. It converts levels across the range and beyond at every gain, back-to-back rows, START at
every clock of a row and RST_N after every edge, and checks every code against
floor((Y − VRN) / LSB) and the enables before every rising edge against the phase table.
