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
VDD ─► vtopreg (gate held from RST) ─► supply of the top-plate and reset drivers     │
CLK RST_N START GAIN[1:0] ─► column_ctrl ─► enables ◄───────────── HI LO ────────────┘
                                         └─► D[9:0] VALID
```

## 2. Results

The table below gives each row of the specification with its limit, its figure at the typical
corner and at its worst corner. Every figure comes from the CI run of 2026-12-23 (`.ci/run` on a
clean clone of commit 4deb79f, `signoff run signoff/column.toml`), whose circuits and benches the
final commit carries unchanged, and the table was written from that run's `values.csv` by
`scripts/results_table.py`. The transistor rows simulate the OTA and the capacitor array from their
extracted layouts and every other block from its schematic. The model rows come from the
real-number model on parameters that the same run simulated at each corner.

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

The same run gave the whole-column figures below at tt, from `column` (dark and full scale at each
gain, each gain's offset the mean error of its rows against the real-valued ideal conversion).

| gain | dark code | full-scale code | offset (LSB) |
|---|---|---|---|
| 1 | 45 | 976 | −0.83 |
| 2 | 45 | 976 | −0.76 |
| 4 | 45 | 976 | −0.55 |
| 8 | 46 | 977 | 0.83 |

psr_100k is met at every corner with VDD moving every supply-level node, the top-plate drivers'
supply through `vtopreg`. It is the worst single term of frozen-column decks (the .ac in hold, the
weighted .ac of RST and SIG, and the held change after a DC supply step). With a 100 kHz tone on VDD
the whole column moves its held residue more than these terms at ff_hot, because VDD also moves
during S1 and the terms add, so its margin over 40 dB there is smaller than the table shows
(`doc/notes.md`, entry 64). The stretch row psr_5m is missed at about 22 dB. That run ended in
SIGNOFF FAIL for `column` only because `signoff/pending` still listed `s1_step_g8`, which read 0.093
mV at worst; the row was removed after it. Its other open rows are `psr_step_agreement` (2.79 dB at
ss_cold against 2) and, in `blocks`, the reset switch's resistance, the switch charge row and the
fault that depends on it. The run took 51.5 minutes on 8 cores and 389 CPU-minutes of user time,
against the 30 minutes and 200 CPU-minutes aimed at, so the budget stands in `signoff/pending`.

## 3. Use

The commands are:

```
make              # builds netlists, layouts, stimulus and the control, then converts dark and full scale at gain 8 at typical
make check        # the test command: build, script tests, signoff run on every configuration, pending list
make sweeps       # whole-column sweeps too long for CI, at typical (doc/sweeps.md)
make crossings    # each block's shortest bench at the crossing corners (doc/crossings.md)
make psr_tone     # a VDD tone over 16 gain-8 rows, read in the code spectrum (doc/psr_tone.md)
make psr_column   # the frozen supply deck against two whole-column rows at S1 (doc/psr_column.md)
make flow         # the OpenROAD flow of the control alone
make pictures     # the layout pictures in doc/
```

The curves of `doc/datasheet.md` are drawn from a run of `signoff/column.toml` by
`python3 scripts/datasheet_plots.py build/signoff/column`, which needs matplotlib.

The conversion of `make` runs `benches/conversion.toml`, and `make sweeps`, `make crossings`,
`make psr_tone` and `make psr_column` run `benches/sweeps.toml`, `benches/crossings.toml`,
`benches/tone.toml` and `benches/psr_column.toml`, none of which CI runs. `.ci/run` installs what
the checks use (scipy and pytest from PyPI) and runs `make check`. It needs ngspice 45 with XSPICE,
xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, and the SKY130 kit under `$PDK_ROOT`.
After each configuration, `make check` prints the CPU and wall time of every bench run from the runs
themselves (`scripts/bench_times.py`); a run that timed out or failed shows no CPU time.

## 4. Sign-off

The project's sign-off is the `signoff` command, a tool that this project needs and does not
provide. `make check` runs `signoff run` on each configuration in `signoff/`. `column.toml` holds the
specification's rows (its limits are the locked `signoff/column.limits.toml`) and takes the OTA and
the array from their extracted layouts. `blocks.toml` holds the project's own rows on the leaf cells.
Each drawn block has a configuration of its own, judged on its extracted layout: `caparray.toml`
holds the DRC, LVS, group-ratio and coupling checks of the MIM array, and `ota.toml` the DRC, LVS,
gain and phase-margin checks of the OTA. Only a last line of SIGNOFF PASS is signed off. Until then
a run ends in SIGNOFF OPEN, and every row or part not yet met is listed, with its reason, in
`signoff/pending`, which CI prints.

The whole-column benches (`column`, `column_ramp`, `mismatch_column`, `s1_step`) run the core with
the control through d_cosim from a VDD ramp. Each samples every enable at the break and make strobes
of every edge and counts the patterns that the control cannot make, and checks each cycle's residue
against 2 Y − VDAC from its own decisions (`scripts/cycle_check.py`). At tt `column` also converts
its rows at 9 and 11 µA of reference current. `s1_step` runs each dark and full-scale row of gains 1
and 8 up to the end of S1 at reltol 1e-5. The PGA, settling and sampled supply benches (`pga`, `settle`,
`psr`) run the frozen column of `benches/include/frozen_column.sp` from a supply ramp, with the real
driver of every switch that moves in the run, its enable from the bench at the falling edge before
its strobes, and break, make and comparator strobes from the bench. Each of these benches first runs
`nov` on its column loads (`benches/nov_strobes.sp`) at its own corner and at every supply level that
it uses, and its strobe sources take the measured half-supply times with straight edges of the
measured 20 to 80 % times. The times are printed with the bench's figures (`nov_*`, and `nov_step_*`
for the moved supply of `psr`). The switch states of every phase come from the one table in
`benches/stab.sp`. The control's flow (`flow`) runs
OpenROAD-flow-scripts on `column_ctrl` with the slow and fast sky130hd corners and a 5 % derate.

## 5. Ports

The core has the ports below. The supply, references, bias current and clock come from the chip; in
the benches they come from bench sources through a real source impedance.
The top-plate and reset switch drivers run from `vtopreg` inside the core, so the core has one
supply. The pin VTOP of earlier versions, which the benches held quiet while VDD moved, is gone.

| port | direction | value | use |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | core, switch drivers and, through `vtopreg`, the top-plate drivers |
| vin | input | 0.4 to 1.2 V | column line from the pixel source follower |
| vrp, vcm, vrn | reference | 1.30, 0.86, 0.42 V | ADC span 0.88 V (Vref 0.44 V, LSB 0.859 mV) |
| vthp, vthn | reference | 0.97, 0.75 V | comparator thresholds at VCM ± Vref/4 |
| vcmi | reference | 0.46 V | OTA input level and top-plate sampling level |
| iref | input | 10 µA | bias reference current, into the bias diode |
| clk | input | 10 MHz | break and make strobes, comparator strobe |
| en_* | input | 0 or VDD | switch enables from `column_ctrl` |
| change | input | 0 or VDD | break and make strobe enable from `column_ctrl` |
| cmp_en | input | 0 or VDD | comparator strobe enable from `column_ctrl` |
| hi, lo | output | 0 or VDD | latched decisions |

The control `column_ctrl` takes CLK, RST_N, START and GAIN[1:0] (0 to 3 for gains 1, 2, 4 and 8),
with the decisions HI and LO, and gives the enables, CHANGE, D[9:0], VALID and FLAG. A row takes 43
clocks (4.3 µs): reset 10, signal 10, S1 3 with a one-clock park of A and B on VCM, and ten cycles.
GAIN is sampled with START, which must be high from the falling edge before the rising edge that
takes it. A START in the last clock of a row starts the next row at once. RST_N returns the control
to idle at once. Every switch enable is launched at the falling clock edge, half a clock before the
break and make strobes that act on it. CHANGE is launched with them and is high when the next rising
edge changes any enable, and `nov` gives break and make strobes only at such edges (23 of the 43
edges of a row). After RST_N, CHANGE stays high until a rising edge has passed, so the drivers take
the idle pattern.

## 6. Files

The sources are laid out as follows.

| path | contents |
|---|---|
| `xschem/` | leaf cells: ota, bias, caparray, nsw, nsw_min, nsw_plain, nsw_rst, tg, swdrv, nov, cmp, vtopreg |
| `layout/` | Magic Tcl scripts of the drawn OTA and array, built by `make layout` into `build/layout/` |
| `spice/column_core.spice` | switch matrix, blocks and the estimated routing loads of X and Y |
| `rtl/` | `column_ctrl` with `column_seq` and `column_digital`, and the d_cosim wrapper |
| `flow/` | OpenROAD-flow-scripts setup, constraints and corner reports of `column_ctrl` |
| `benches/` | column benches, frozen-configuration benches, `blocks/` for leaf cells, `levels/` for the pixel levels of each bench, and the configurations of the runs outside CI |
| `scripts/` | stimulus writer, deck driver of the command benches, figure scripts |
| `tests/` | tests of the figure scripts, the control's cycle trace and reset test in Icarus, planted faults in `faults/`, and their inputs in `cases/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | design review, design notes, crossings, sweeps and pictures of the drawn blocks (`make pictures`) |

The control runs in ngspice through d_cosim under Verilator, built by ngspice's `vlnggen` script.
Icarus Verilog was the planned simulator, but under d_cosim it stalled at time zero on this design
(see `doc/notes.md`).
