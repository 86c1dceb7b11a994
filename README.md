# alevin-column

alevin-column is a 10-bit column-parallel cyclic ADC for CMOS image sensors, on SKY130 at 1.8 V
(1.71 to 1.89 V, −20 to 85 °C). Its MIM capacitor array also forms the column's programmable gain
amplifier, so one single-ended folded-cascode OTA does correlated double sampling (CDS) with a gain of
1, 2, 4 or 8 and then runs ten cycles of a gain-of-two multiplying DAC with a 1.5-bit sub-ADC. No
separate column PGA is needed. The column is meant to be tiled under a pixel array, beside counters
and SRAM, one per pixel column.

The technique follows "A Column Parallel Cyclic ADC with an Embedded Programmable Gain Amplifier for
CMOS Image Sensors" (Shizuoka University), sections 2 and 3.

## 1. Block diagram

The analog core (`spice/column_core.spice`) holds the blocks below. The conversion control
(`rtl/column_ctrl.sv`) reaches it through one enable a switch.

```
pixel SF ─ VIN ─[tg]──┐  bottom plates    ┌─────────── caparray ────────────┐   top plates
VRP VCM VRN ───[tg]───┴──────────────────►│ A 9C  B 9C  C D E F 4C  G 6C    │◄──[nsw]── X, VCMI
                                          └─────────────────────────────────┘
        VCMI ─► + ┐                                              nsw_rst between X and Y
           X  ─► - ┘ ota ─────────────── Y (residue) ─┬─► cmp hi (VTHP, VCM in S10) ─┐
IBIAS ─► bias ─► ota, comparators                      └─► cmp lo (VTHN) ─────────────┤
CLK ─► nov ─► break and make strobes ─► swdrv (one per switch) ─► switch gates       │
CLK RST_N START GAIN[1:0] ─► column_ctrl ─► enables ◄───────────── HI LO ────────────┘
                                         └─► D[9:0] VALID
```

## 2. Results

RESULTS_TABLE

## 3. Use

The two commands are:

```
make          # builds netlists, stimulus and the control, then converts one level at typical
make check    # the test command: build, script tests, signoff run on every configuration, pending list
```

`.ci/run` installs what the checks use (scipy and pytest from PyPI) and runs `make check`. It needs
ngspice 45 with XSPICE, xschem, Verilator, Icarus Verilog, Python 3 with numpy, and the SKY130 kit
under `$PDK_ROOT`.

## 4. Sign-off

The project's sign-off is the `signoff` command, a tool that this project needs and does not
provide. `make check` runs `signoff run` on each configuration in `signoff/`: `column.toml` holds the
specification's rows (its limits are the locked `signoff/column.limits.toml`), and `blocks.toml` holds
the project's own rows on the leaf cells. Only a last line of SIGNOFF PASS is signed off. Until then a
run ends in SIGNOFF OPEN, and every row or part not yet met is listed, with its reason, in
`signoff/pending`, which CI prints.

## 5. Ports

The core has the ports below. The supply, references, bias current and clock come from the chip; in
the benches they come from bench sources through a real source impedance.

| port | direction | value | use |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | core and switch drivers |
| vin | input | 0.4 to 1.2 V | column line from the pixel source follower |
| vrp, vcm, vrn | reference | 1.28, 0.86, 0.44 V | ADC span 0.84 V (Vref 0.42 V, LSB 0.820 mV) |
| vthp, vthn | reference | 0.965, 0.755 V | comparator thresholds at VCM ± Vref/4 |
| vcmi | reference | 0.46 V | OTA input level and top-plate sampling level |
| iref | input | 10 µA | bias reference current, into the bias diode |
| clk | input | 10 MHz | break and make strobes, comparator strobe |
| en_* | input | 0 or VDD | switch enables from `column_ctrl` |
| cmp_en | input | 0 or VDD | comparator strobe enable from `column_ctrl` |
| hi, lo | output | 0 or VDD | latched decisions |

The control `column_ctrl` takes CLK, RST_N, START and GAIN[1:0] (0 to 3 for gains 1, 2, 4 and 8),
with the decisions HI and LO, and gives the enables, D[9:0], VALID and FLAG. A row takes 43 clocks
(4.3 µs): reset 10, signal 10, S1 3 with a one-clock park of A and B on VCM, and ten cycles. GAIN is
sampled with START, which must be high from the falling edge before the rising edge that takes it.
A START in the last clock of a row starts the next row at once. RST_N returns the control to idle
at once. Every switch enable is launched at the falling clock edge, half a clock before the break
and make strobes that act on it.

## 6. Files

The sources are laid out as follows.

| path | contents |
|---|---|
| `xschem/` | leaf cells: ota, bias, caparray, nsw, nsw_min, nsw_rst, tg, swdrv, nov, cmp |
| `spice/column_core.spice` | switch matrix, blocks and estimated wire loads |
| `rtl/` | `column_ctrl` with `column_seq` and `column_digital`, and the d_cosim wrapper |
| `benches/` | column benches, frozen-configuration benches, `blocks/` for leaf cells, `levels/` for the pixel levels of each bench |
| `scripts/` | stimulus writer, deck driver of the command benches, figure scripts |
| `tests/` | tests of the figure scripts, with their inputs in `tests/cases/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | design review and design notes |

The control runs in ngspice through d_cosim under Verilator, built by ngspice's `vlnggen` script.
Icarus Verilog was the planned simulator, but under d_cosim it stalled at time zero on this design
(see `doc/notes.md`).
