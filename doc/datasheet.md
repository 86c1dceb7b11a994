# alevin-column datasheet

## 1. Description

alevin-column is a 10-bit cyclic ADC for one column of a CMOS image sensor, on SKY130 at 1.8 V. Its
MIM capacitor array of units 9C, 9C, 4C, 4C, 4C, 4C and 6C (C = 75 fF) is reconnected for gains of 1,
2, 4 and 8, so one single-ended folded-cascode OTA first does correlated double sampling (CDS) with
gain and then runs ten cycles of a gain-of-two multiplying DAC with a 1.5-bit sub-ADC of two
preamplified StrongARM comparators. The conversion control `column_ctrl` sequences the switches and
corrects the redundant digits to a binary code. A row takes 43 clocks of a 10 MHz clock (4.3 µs):
reset 10, signal 10, transfer 3 and two clocks for each of the ten cycles. The technique follows "A
Column Parallel Cyclic ADC with an Embedded Programmable Gain Amplifier for CMOS Image Sensors",
sections 2 and 3.

```
pixel SF ─ VIN ─[tg]──┐  bottom plates    ┌─────────── caparray ────────────┐   top plates
VRP VCM VRN ───[tg]───┴──────────────────►│ A 9C  B 9C  C D E F 4C  G 6C    │◄──[nsw]── X, VCMI
                                          └─────────────────────────────────┘
        VCMI ─► + ┐                                              nsw_rst between X and Y
           X  ─► - ┘ ota ─────────────── Y (residue) ─┬─► cmp hi (VTHP, VCM in S10) ─┐
IBIAS ─► bias ─► ota, comparators                      └─► cmp lo (VTHN) ─────────────┤
CLK ─► nov ─► break and make strobes ─► swdrv (one per switch) ─► switch gates       │
VDD ─► vtopreg (gate held from RST) ─► supply of the top-plate and reset drivers     │
CLK RST_N START GAIN[1:0] ─► column_ctrl ─► enables ◄───────────── HI LO ────────────┘
                                         └─► D[9:0] VALID FLAG
```

## 2. Ports

The column has the ports below. The references and the bias current come from the chip, shared by
every column. The top-plate and reset switch drivers take their supply from `vtopreg` inside the
column, a native-NMOS follower whose gate is held at VDD while the reset switch is on, so the column
has no second supply pin. The noise figures take VIN from a column line of 5 kΩ onto 2 pF, standing
for the pixel source follower, whose own noise is not included.

| port | direction | value | use |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | analog core and bottom-plate switch drivers |
| VIN | input | 0.4 to 1.2 V | column line from the pixel source follower, 5 kΩ onto 2 pF for the noise row |
| VRP, VCM, VRN | reference | 1.30, 0.86, 0.42 V | ADC span 0.88 V (Vref 0.44 V) |
| VTHP, VTHN | reference | 0.97, 0.75 V | comparator thresholds at VCM ± Vref/4 |
| VCMI | reference | 0.46 V | OTA input level and top-plate sampling level |
| IREF | input | 10 µA | bias reference current |
| CLK | input | 10 MHz | conversion clock |
| RST_N, START | input | logic | asynchronous reset, start of a row |
| GAIN[1:0] | input | 0 to 3 | gain 1, 2, 4 or 8, sampled with START |
| D[9:0], VALID, FLAG | output | logic | code, code valid, both decisions high in a cycle |

## 3. Operating conditions

The figures of section 4 hold over the conditions below.

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | −20 to 85 °C |
| clock | 10 MHz, two 100 ns phases a cycle |
| full scale | 0.8 V at gain 1, 0.4, 0.2 and 0.1 V at gains 2, 4 and 8 |
| LSB | 0.859 mV at the CDS output |
| process corners | tt at 1.8 V and 27 °C, ss at 1.71 V at −20 and 85 °C, ff at 1.89 V at 85 °C |

## 4. Performance

The table below gives every row of the specification with its limit, its figure at tt and at its
worst corner, and where the figure comes from. The figures come from the CI run of 2026-12-23 on a
clean clone of commit 4deb79f, whose circuits and benches the final commit carries unchanged.
Transistor rows simulate the OTA and the capacitor array from their extracted layouts and every
other block from its schematic. Model rows run the real-number model on parameters that the same run
simulated at each corner. Only the stretch row psr_5m is missed.

| row | limit | tt | worst corner | met | view |
|---|---|---|---|---|---|
| pga_gain_1 | ≥ 0.99 and ≤ 1.01 V/V | 1 | 1 at ff_hot | yes | schematic, OTA and array extracted |
| pga_gain_2 | ≥ 1.98 and ≤ 2.02 V/V | 2 | 1.999 at ff_hot | yes | schematic, OTA and array extracted |
| pga_gain_4 | ≥ 3.96 and ≤ 4.04 V/V | 3.999 | 3.999 at ff_hot | yes | schematic, OTA and array extracted |
| pga_gain_8 | ≥ 7.92 and ≤ 8.08 V/V | 7.997 | 7.995 at ff_hot | yes | schematic, OTA and array extracted |
| residue_settling | ≤ 0.5 mV | 0.011 | 0.08 at ss_cold | yes | schematic, OTA and array extracted |
| pm_reset | ≥ 55 deg | 81.21 | 77.51 at ff_hot | yes | schematic, OTA and array extracted |
| pm_pga | ≥ 55 deg | 83.93 | 73.77 at ss_cold | yes | schematic, OTA and array extracted |
| pm_transfer | ≥ 55 deg | 59.47 | 56.48 at ss_cold | yes | schematic, OTA and array extracted |
| pm_sample | ≥ 55 deg | 76.46 | 60.02 at ss_cold | yes | schematic, OTA and array extracted |
| pm_amplify | ≥ 55 deg | 74.28 | 64.74 at ss_cold | yes | schematic, OTA and array extracted |
| noise_gain8 | ≤ 180 uV rms | 128.7 | 160.9 at ff_hot | yes | schematic, OTA and array extracted |
| psr_100k | ≥ 40 dB | 48.74 | 45.94 at ff_hot | yes | schematic, OTA and array extracted |
| psr_5m (stretch) | ≥ 40 dB | 23.17 | 21.83 at ff_hot | no | schematic, OTA and array extracted |
| power | ≤ 0.8 mW | 0.3502 | 0.3502 at tt | yes | schematic, OTA and array extracted |
| column_typical | ≤ 1 LSB | 0.4051 | 0.4051 at tt | yes | schematic, OTA and array extracted |
| column_corners | ≤ 1.5 LSB | 0.1665 | 0.3754 at ss_cold | yes | schematic, OTA and array extracted |
| dnl | ≤ 0.9 LSB | 0.05014 | 0.1004 at ss_hot | yes | model |
| missing_codes | ≤ 0 codes | 0 | 0 at tt | yes | model |
| dnl_mismatch | ≤ 0.9 LSB | 0.1006 | 0.1006 at tt sample 5 | yes | model |
| missing_codes_mismatch | ≤ 0 codes | 0 | 0 at tt sample 1 | yes | model |
| dnl_stretch (stretch) | ≤ 0.5 LSB | 0.05014 | 0.1004 at ss_hot | yes | model |
| model_agreement | ≤ 0.5 % | 0.02263 | 0.09468 at ss_hot | yes | schematic, OTA and array extracted |
| logic_bench | ≤ 0 failures | 0 | 0 at tt | yes | RTL |
| logic_reset | ≤ 0 outputs | 0 | 0 at tt | yes | RTL |
| flow_setup_slow | ≥ 0 ns | 24.84 | 24.84 at tt | yes | routed logic |
| flow_hold_slow | ≥ 0 ns | 0.6284 | 0.6284 at tt | yes | routed logic |
| flow_setup_fast | ≥ 0 ns | 28.07 | 28.07 at tt | yes | routed logic |
| flow_hold_fast | ≥ 0 ns | 0.1821 | 0.1821 at tt | yes | routed logic |
| flow_route_drc | ≤ 0 violations | 0 | 0 at tt | yes | routed logic |
| flow_antenna | ≤ 0 violations | 0 | 0 at tt | yes | routed logic |

The noise row is an estimate from `.noise` in each phase, since ngspice has no periodic noise
analysis. Power is the mean over a whole row, with the bias reference current.

psr_100k is the worst single term of frozen-column decks (the .ac in hold, the weighted .ac of RST
and SIG, and the held change after a DC supply step). With a 100 kHz tone on VDD the whole column
moves its held residue more than these terms at ff_hot, because VDD also moves during S1 and the
terms add, so its margin over 40 dB there is smaller than the table shows (`doc/notes.md`, entry
64).

## 5. Area and power

The drawn blocks take their area from their layouts. The switches, drivers, comparators, bias and
delay line are not drawn, so their area is an estimate, and the control's comes from its routed
layout.

| part | area (µm²) | source |
|---|---|---|
| OTA | 6 784 | drawn, `signoff/ota.toml` |
| capacitor array with its dummy ring | 7 338 | drawn, `signoff/caparray.toml` |
| switches, drivers, comparators, bias, delay line | about 9 700 (estimate) | device area of the schematics times 7.2, the ratio of the drawn OTA's area to its own device area |
| driver supply `vtopreg` | about 390 (estimate) | gate area times 7.2, and its MOS capacitors at 1.3 times their gate area |
| control `column_ctrl` | 8 977 (4 188 in cells) | `flow`, routed on sky130hd |
| column | about 33 200 | |

The power of the column is given below.

| part | power | source |
|---|---|---|
| analog core with its bias reference and `vtopreg`, over a whole row | 0.350 mW at tt | `column` (`p_mw`) of the CI run of 4deb79f, transistors |
| control `column_ctrl` | 112 µW at the slow corner | `flow`, OpenSTA's default switching activity |

## 6. Curves

The transfer at each gain comes from the whole-column benches at tt, with the OTA and the array
extracted and every other block from its schematic.

![Transfer at each gain](transfer.png)

The gain-1 DNL and INL come from the real-number model on the parameters of the corner benches at tt,
with the capacitor ratios of the extracted array.

![DNL and INL at gain 1](linearity.png)

The drawn blocks are shown below, the OTA first.

![OTA layout](ota.png)

![Capacitor array layout](caparray.png)

The input-referred noise against gain comes from `noise` at every corner, beside the trend that the
reference paper reports (218 µV at gain 1 falling to 128 µV at gain 8). At tt gain 8 reads 128.7 µV rms
in the CI run of 4deb79f, and the plot gives the other gains from the same run.

![Input-referred noise against gain](noise.png)

The supply rejection against frequency comes from the weighted .ac of `psr` at every corner, with
every supply-level node moving with VDD through `vtopreg`. That .ac reads high against the whole
column (section 4), and 1.2 to 2.8 dB above the gain-8 supply step of `psr_step` at every corner
(`doc/notes.md`, entry 57).

![Supply rejection against frequency](supply.png)

Every plot of this section was drawn by `scripts/datasheet_plots.py` from the CI run of 4deb79f.

## 7. Model

`model/column_model.sv` serves chip simulations in Icarus and Verilator. Its ports, equations and
parameter file are described in `doc/model.md`.
