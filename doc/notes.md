# Design notes

Each entry is a failure met while building the column, with its cause and its fix. Every figure
here is from the schematic netlists, run by hand with `signoff sim` outside CI at the corner given,
with the bench named in the entry, unless the entry names the CI run.

## 1. Control stalled at time zero under Icarus

The control compiled with Icarus and loaded by d_cosim (`simulation="ivlng"`) never left time zero,
while the same code ran in plain `vvp`. Moving the switch pattern from a function called inside the
falling-edge register into `always_comb` did not cure it once the sequencer was added. The cause was
not found. The control now runs under Verilator through ngspice's `vlnggen` script, which builds
`build/rtl/column_ctrl.so`.

## 2. Enables above bit 30 read wrongly

Under Verilator the group F, G, threshold and sign enables came out wrong. The shim that `vlnggen`
compiles tests each output bit with a 32-bit integer shift, so bit 31 and above are read from the
wrong word. `column_ctrl_cosim` now splits the outputs into three ports under 31 bits, named so that
their sorted order is their declared order.

## 3. Power-up failed on the bias current

The first whole-column run stopped at 6 ns with "timestep too small" in the bias block. The bench
forced 10 µA into the bias diode while VDD was still near zero. The bench current now ramps with the
supply.

## 4. A comparison in `let` became an output redirect

`let gain = 2 ^ (2 * (g1 > 0.5) + ...)` failed, because ngspice's control language takes `>` as a
redirect. The decks use `gt`.

## 5. Whole-column runs twice as long as needed

XSPICE devices make ngspice cut trtol to 1, which doubled the time of a conversion (177 s at tt).
The column decks set `xtrtol=7` with Gear integration, which took 103 s and kept Y at the end of SIG
within 0.1 mV of the trtol=1 run (bench `one`, one conversion at gain 8, tt).

## 6. Loading Y in S1 pulled X to 0.08 V

To keep a load on Y in the park clock, groups C, D and F were first connected to Y at the start of
S1. Their bottoms still held the pixel level, so Y stepped and X, coupled through E, fell to 0.08 V at
gain 8 full scale (bench `one` at tt). Idle groups now keep their bottoms on Y, with their tops on VCMI, from reset until
the cycles start, so they track Y and add no step. Input groups other than A and B are left open in
S1.

## 7. Comparator kept its previous answer

In the first comparator the SR latch hung straight on the StrongARM outputs. Its held state loaded
one side more than the other, and after a +100 mV decision a −1 mV decision came out wrong (`benches/blocks/cmp_decide.sp`, tt). Two
inverters now buffer the StrongARM outputs, so both sides see the same load at every strobe.

## 8. Multi-finger devices in the kit models

Some `nf > 1` geometries stop ngspice with a model error (nfet_01v8 W=4 L=1 nf=2) or come out far off
(pfet_01v8 W=5 L=1 nf=5 by about 0.3 V) with the continuous models. The comparator uses `nf=1`
throughout, and the geometries left in the OTA and reset switch were checked against their
single-finger equivalents at tt (within 1 to 15 mV of Vgs, in scratch decks not kept).

## 9. OTA phase margin at light load

The first OTA had 41 to 47 degrees with unity feedback and 0.3 pF over the four corners
(`benches/blocks/ota_loop.sp`), because the pole of its PMOS mirror
load sat at 30 to 35 MHz, at the crossover. Shorter loads with a quarter of the gate area, shorter
PMOS cascodes and 300 fF of MIM on Y brought the worst case to 57 degrees at ff_hot.

## 10. OTA gain below 70 dB

The folded cascode reached 61 to 63 dB mid-range and 50 dB at the ends of the output range at
ss_hot (`benches/blocks/ota_swing.sp`), against 70 dB planned, and the whole column at tt showed a
2 LSB gain error at full scale (bench `column`).
The sinks and loads sit 40 to 50 mV above Vdsat at 1.71 V, so their output resistance is low, and
longer sinks, a longer input pair and longer cascodes each gained about 1 dB at a cost in phase
margin or noise. Both output cascodes are now gain boosted: an NMOS booster of 3 µA with a
standard-threshold PMOS pair for M6, and a PMOS booster of 5 µA behind lvt NMOS level shifters for
M8. The smaller M6 that the booster allows moved its loop past the main crossover. In the CI run of
2026-12-22 (`signoff/blocks.toml`) the gain is 77 to 85 dB over 0.42 to 1.30 V at the four corners
and the worst margin 60.6 degrees (ff_hot). The OTA draws about 121 µA (`ota_op`).

## 11. Supply rejection in hold at 38 dB

The .ac of the hold configuration gave 36.6 to 39.4 dB at 100 kHz over the corners
(`benches/psr_ac.sp`). In hold the off X
switches and the off reset switch have their antiphase dummies on, with gates at VDD, which puts about
9 fF of VDD coupling onto X against 675 fF of feedback. With those dummy gates on a quiet source the
same bench gave 55.7 dB at tt. The attempts, each run with `benches/psr_ac.sp` at tt:

1. Dummies of 0.42 µm on 0.84 µm top switches and a 2 µm reset switch with a 1 µm dummy: 40.7 dB.
2. No dummies on any X switch: 51.3 dB, but the charge of the input tops leaving X in S1 is then
   sampled with VDD.
3. No dummies on the tops of C, D and G, which leave X once a row, at the least gate area (0.42 µm),
   with the reset switch of attempt 1 and dummies kept on A, B, E and F: 43.0 dB at tt and 41.6 dB at
   ff_hot. The park clock at gain 4 fell to 54.1 degrees (bench `stab`) while E and F had plain
   switches, so they keep theirs with dummies. This is the circuit now. With the gain-boosted OTA the
   CI run of 2026-12-22 gave psr_100k of 42.4 dB at tt and 40.9 dB at ff_hot.

## 12. Simulator tolerance at the LSB

At ngspice's default relative tolerance of 1e-3, the held residue at gain 8 moved by up to 0.9 mV
between runs of the same deck that differed only in the nodes saved, which is an LSB (the decks of
bench `psr` at tt, rerun by hand). With 1e-4 a 10 mV supply step moved it by 0.05 mV, a change that
1e-3 could not resolve, at 2.3 times the run time. The column and supply decks use 1e-4. The PGA,
settling and one-conversion decks, which judge larger errors, keep 1e-3.

## 13. Codes lost when rows ran back to back

The first `column` run at tt gave code 0 in every row but the last. In `column_digital` a START
taken at the last clock of a row had priority over the output register, so the code was never
stored when the next row began at the same edge. The last clock now takes precedence.

## 14. A control library that did not load let the run go on

The first `settle` decks gave Y near 2 mV. Their `.model` line for d_cosim still held `$ROOT`, which
ngspice expands only in `.include` paths, so the library did not load, d_cosim printed an error and
the transient ran with no control. `scripts/run_decks.py` now inlines the project's includes with
`$ROOT` resolved, as signoff does for its own decks, and fails any deck whose log shows an error, a
library that failed to load or an aborted run.

## 15. Booster loops short of their margins

The first loop gains of the two cascode boosters (`benches/blocks/ota_boost_loop.sp`, a Tian probe
between each booster output and its cascode gate in the amplify, sample and gain-8 settings with Y at
0.46, 0.86 and 1.26 V) gave the NMOS booster 42.3 degrees at ss_cold (44.6 at tt) against 45, and
the PMOS booster 49.5 degrees at tt and ss_cold against the 50 that the schematic gives it. Each
booster output carries little more than its cascode gate, so the boosters crossed at 100 to 200 MHz,
near the poles of the fold and level-shift nodes. About 2.6 fF of MIM (1 by 1 µm) on each booster
output now gives 48.5 degrees (NMOS, ss_cold) and 51.7 degrees (PMOS, tt) at worst. A 2 by 2 µm
MIM gave 56 to 60 degrees, but the slower boosters took up to 2.9 degrees from the main loop, and
`stab` then gave pm_transfer 54.8 degrees at ff_hot with Y at 1.26 V. The 1 by 1 µm MIM takes 0.7
to 1.0 degrees (pm_transfer 56.4 degrees at ff_hot). A few fF of wiring on boost_n or boost_p moves
both margins by degrees, so the extracted OTA must be run through `ota_boost_loop` and `stab` again.
Every figure here is from `signoff sim` at the four corners.

## 16. Comparator offset out of reach of its ramp

The first `cmp_offset` ramped each threshold's input by ±2 mV at 0.1 mV per 40 ns strobe. That took
10.8 µs of 20 ps steps, or 141 CPU-seconds at tt, and could not reach the offsets that mismatch gives
(3.6 mV sigma over 20 samples at tt). It now bisects a ±16 mV search with nine single decisions per
threshold, each from its own operating point, down to 0.0625 mV, in about 6 CPU-seconds. A trip point
at the edge of the search is printed as 1000 mV, so the row fails.

## 17. Values lost between ngspice plots

In the control language `$&name` reads the current plot, and every `tran`, `ac` or `op` makes a new
one. The first bisection in `cmp_offset` lost its bounds after its first `tran`, and the first read
of the noise gain indexed a one-point .ac result, which ngspice holds as a scalar. The decks now carry
values between plots as strings (`set`) and read one-point results without an index.

## 18. Array pitch above the planned 7.3 µm

The plan took the MIM units at 7.3 µm pitch and the array at about 3900 µm². Magic's full rules keep
metal3 of another net 1.34 µm from a cap (its capm.11), which sets the row pitch to 7.52 µm, and the
kit generator's bottom-plate contact adds 1.66 µm of metal3 beside each cap, which alone sets 8.98 µm
between columns. With a channel for two bottom tracks and a shield, the columns are 9.75 µm apart,
and the array with its dummy ring, buses and substrate tap covers 7338 µm²
(`signoff run signoff/caparray.toml`). The array is drawn at those pitches.

## 19. The first drawn array failed Magic's DRC

The first `layout/caparray.tcl` left 289 errors in Magic's full rules. A via4 cannot stand on the MIM
contact, which the kit generator spreads over the whole top plate, so the generator now covers the
middle 40 % (`ccov 40`), each top track lands on metal4 beside the contact, and metal4 covers every
plate in full so that all units stay alike. Via3 needs metal4 5 nm beyond its 0.32 µm pad, and metal4
beside a plate wider than 3 µm needs 0.4 µm, so tracks are 0.34 µm wide and the channel shields keep
0.4 µm from the plates.

## 20. Group names in the ratio deck

`benches/blocks/caparray_ratio.sp` first printed zero for every capacitance. In ngspice's control
language `@vt$group[acmag]` indexes the variable `group`, so no source was driven; `{$group}` ends
the name. Each `ac` run also opens a plot of its own, in which the vectors of the last run are
missing, so the group values are carried between runs in variables.

## 21. Column bench past its time limit

The `column` bench at tt had not finished its eight rows after 60 minutes and 3531 CPU-seconds
(run by hand with `signoff sim` beside other runs). A profile of the first 1.6 µs of bench `one`
showed 79 % of the time in device loading, 4.8 Newton iterations per accepted point and a quarter of
the points rejected, crowded at the clock edges. KLU, device bypass and a 5 ns largest step brought
the same eight rows to 2655 CPU-seconds at tt with the full-scale codes unchanged and the dark codes
one lower at every gain. The eight rows now run as two decks side by side. The PGA, settling and
sampled supply figures moved to the frozen column, with the real drivers of the switches that move
in the run and every other gate held on its source (`scripts/run_decks.py`). The PGA gains at tt
agree with the whole-column run within 1e-5.

## 22. Frozen transients stalled at their first step

The first frozen transients started at full supply and stopped with "timestep too small" in their
first picoseconds, with `.ic` on the drivers' latches, with `.nodeset` or with neither (benches
`settle` and `pga`, tt). The same decks ran by hand, without signoff's start-up file that sets
`ngbehavior=hsa`, so the failure was first missed. Each driver's latch has two stable states at
full supply, and the operating point took neither. The supply, references and bias of the frozen
transients now ramp from zero, as in the whole-column benches, and the first rising edges set every
latch before the reset phase ends.

## 23. KLU slowed the frozen transients

The first 300 ns of a frozen supply deck took 89 CPU-seconds with KLU and 16 without, at reltol 1e-4
(42512 against 5908 iterations). Only the whole-column deck selects KLU.

## 24. Driver break at 1 ns at ss_cold

The ten-transistor `swdrv`, which sets its latch node through an NMOS stack and resets it through a
PMOS stack, first had 1.5 µm PMOS against a keeper NMOS of 0.5 µm length. At ss_cold the stack
fought the keeper and the break took 1.0 ns against 0.39 ns for the old driver
(`benches/blocks/swdrv_step.sp`). A 2 µm PMOS stack and a 0.8 µm keeper NMOS brought it to 0.35 ns.

## 25. A gate input joined to the wrong net in `nov`

The first gated `nov` placed the third input of each pulse gate on the same spot as the second
input's PMOS. xschem joins labels by position, so the second PMOS took CHANGE as its gate, and
xschem exited with status 10, which stopped `make build`. The new devices now sit apart from the old
ones, and the netlist of `nov` was checked device by device.

## 26. Supply rejection through CDS at 32 dB

The hold .ac met psr_100k, but VDD moving between the reset sample and the signal sample reached Y
through every gate held at VDD on X or on a top plate joined to X in SIG: the on top switches, the
reset switch's dummy, F's dummy and the dummies of the VCMI switches, about 8.2 µm of width at gain
8. The .ac of SIG, weighted by 2 sin(π f T) with T = 1 µs, gave 32.2 dB at gain 8 at tt and 30.7 dB
at ff_hot (`benches/psr_ac.sp`, `psr_cds_100k_db_g8`, schematic). A 100 mV step halfway between the
samples moved Y by −3.93 mV (28.1 dB) against 28.2 dB predicted by the .ac (`benches/psr_step.sp`,
tt). Moving the drive of each gate onto a quiet source in turn showed about 5 mV/V at Y per µm of
gate width (scratch copy of `psr_ac.sp`, SIG at gain 8, tt). The attempts, each at gain 8 with
`psr_ac.sp` on the schematic:

1. Least gate area, in a scratch copy not kept: every dummy on X and on the tops taken out, and the
   X switches of A, E and F at 0.42 µm: 43.0 dB at tt and 41.2 dB at ff_hot. The on switches alone
   set this floor, the switch charge on X would then follow VDD (row `switch_supply_charge`), and
   plain switches on E and F cost the park clock its margin (entry 11).
2. The drivers of every top-plate switch, of the reset switch and of their dummies run from VTOP, a
   new reference port at the DC level of the supply, so no gate on X or on a top plate follows VDD:
   56.6 dB at tt, 54.2 dB at ss_cold, 56.5 dB at ss_hot and 59.1 dB at ff_hot, and 54.2 dB or more
   at every gain and corner. The hold .ac rose from 40.9 to 71.1 dB at its worst corner. The step
   moved Y by 0.13 mV (57.6 dB) against 55.0 dB predicted. With it the worst term of psr_100k at
   tt is the held change with VDD, 51.1 dB at gain 8 after A2 (`psr`). This is the circuit now.

`column_core` takes VTOP as a port, and every column bench drives it from a quiet source of its own
through 200 Ω. At 5 MHz the CDS term stays near 24 dB, because the OTA's own supply gain in SIG at gain 8 rises from 1.6 mV/V at 1 kHz to
39 mV/V at 10 MHz (tt), so the stretch row psr_5m is still missed.

## 27. A two-point linear .ac gave one point

`ac lin 2 100k 5meg` returned only the 100 kHz point, so indexing the 5 MHz one failed. The deck now
sweeps 50 points, which fall on both frequencies.

## 28. A check on another plot's vector went on as true

In `psr_step.sp` an `if` on `{$tplot}.g_reset` printed "not available" and went on, so the check
that the reset switch had opened could not fail. The deck now copies each measure into its own plot
before the test.

## 29. Hand runs of a deck disagreed with signoff by 1 dB

Running a deck of `build/signoff` with plain `ngspice -b` gave 55.7 dB where `signoff sim` gave
56.6 dB for the SIG residue at gain 8, because signoff's start-up file sets `ngbehavior=hsa`. Hand
runs now set `SPICE_USERINIT_DIR` to the `spice` folder of the signoff run, which gives the same
figures.

## 30. Held change with VDD at ss_cold

With VTOP in place the held residue still moved with VDD at ss_cold: after A2 at gain 8 it fell by
0.19 mV for 10 mV of VDD (34.3 dB), against 56.5 dB at tt, 40.2 dB at ss_hot and 41.3 dB at ff_hot
(bench `psr`, sampled term, clean-clone CI run of 2026-12-23, schematic). In that run the frozen
supply decks raised VTOP with VDD. VTOP is a reference like VCMI and the ADC references, so the
decks now hold it at the corner's supply level while VDD moves, which gave 39.7 dB at ss_cold
(`signoff sim` of `psr` at ss_cold, schematic). The attempts on psr_100k, each at gain 8:

1. Least gate area on X, every dummy taken out (entry 26): 43.0 dB at tt and 41.2 dB at ff_hot for
   the weighted CDS term, with the switch charge then following VDD. Not kept.
2. Top-plate and reset drivers on VTOP (entry 26): the weighted CDS term 54.2 dB or more at every
   corner, the hold .ac 71 dB or more. Kept.
3. VTOP held quiet in the sampled term: 39.7 dB at ss_cold by hand, with the S1 change at 45.4 dB
   and the change doubled by A2. In the clean-clone CI run of 2026-12-23 the same bench gave
   41.4 dB at ss_cold and 39.4 dB at ss_hot. A change of 0.1 mV for 10 mV of VDD is near what
   reltol 1e-4 resolves, so the figure moves by about 2 dB between runs. Its cause is not found
   yet.

The bench was also run at ss_hot with VDD steps of 25 and 50 mV in place of 10 mV (`signoff sim`
of `psr`, schematic): the sampled term after A2 at gain 8 read 40.0 and 40.8 dB, against 39.4 dB
at 10 mV in CI. The figure grows with the step, so a larger step would read a large-signal figure
above the small-signal one. The bench keeps the 10 mV step. The row stands in `signoff/pending` with
the CI figure.

## 31. The extracted array left its substrate untied

With the drawn array named in `column.toml`, the extracted `caparray` put its wiring capacitance to
substrate (25 to 35 fF a top-plate net) on a node of its own, `untied_substrate`, because the array
has no ground port (`signoff sim` of `stab`, netlist read before the run was stopped). A floating
node joined to every plate net couples them all in series. The substrate tap under the array's spine
already tied its dummies and shields, but carried no label. A `vss` label on the spine and a
matching port in `caparray.sch` now name the node, and every instance ties it to ground. The array
passes DRC, LVS and its ratio row alone (0.035 % worst, ff_hot), and the column takes the extracted
array in place of the 14 estimated plate loads. `pga` and `settle` at tt gave the same figures within
0.09 % and 0.01 mV (`signoff sim`, extracted array, other blocks schematic).

## 32. The strobe delay line toggled on every clock edge

A count of the time points of one conversion at gain 8 (options of `column.sp`, tt, schematic)
showed about 130 points after every clock edge, rising and falling, and only a handful between
edges. The 13 inverters of `nov`'s delay line toggled on every edge, also on the 40 or so edges of a
row where no enable changes. The first stage is now a NAND with CHANGE, so the line rests while
CHANGE is low and only the clock buffers move on an idle edge. The conversion went from 186 to
143 CPU-seconds and from 17 172 to 13 178 time points, with the same code and Y at the end of SIG
within 0.1 mV. The strobe edges of `nov_timing` at tt moved by less than 10 ps. Two-thirds of the
points now sit in the ten cycles, where every rising edge changes an enable.

## 33. The OTA's offset clipped full scale at gain 8

With the kit's mismatch models the OTA's input offset came to 2.5 to 9.8 mV over ten fixed-seed
samples (`ota_offset`, tt, schematic). The input pair alone is about 2.7 mV sigma at 70 µm² a device,
and the mirror loads add 1.8 mV. With the worst offset, 9.83 mV, in series with the OTA's VCMI input,
a gain-8 conversion read 55 at dark and 1023 at full scale (`mismatch_column`, tt, schematic): the
range had 20 mV at each end, and the offset moves both ends by 2.6 times its value. Three times the
gate area on X would bring the offset within those margins, at the cost of the noise gain, the
settling and the X pole. The references were moved out instead: VRP 1.30 V and VRN 0.42 V (Vref
0.44 V), with the thresholds at 0.97 and 0.75 V. The OTA's gain and swing rows already covered Y from
0.42 to 1.30 V, and the comparator's preamp was sized for 0.75 to 0.97 V. With the worst offset the
same conversion now reads 76 and 1006. The LSB grows from 0.820 to 0.859 mV. This departs from the
plan's 0.84 V span, which left no room for the OTA's offset.

## 34. The drawn OTA's booster nets cost phase margin

The first drawing of the OTA gave 46 to 49 degrees in unity feedback with 0.3 pF (`ota_loop` on the
extracted OTA). The NMOS booster's output `boost_n` carried 36 fF of wiring against its own 2.6 fF
capacitor, which slowed the booster loop. The booster was moved next to M6 with short spines of its
own, and its pair onto an island well in the sink row, which gave 56.1 degrees at ff_hot against
60.0 on the schematic (`signoff run signoff/ota.toml`). The drawing script first named a helper
`snap`, which replaced Magic's own command of that name and broke every generated device, so the
helper is now `on_grid`.

## 35. The bias cascodes left saturation at 11 µA

At ss, 85 °C and 1.71 V with a reference of 11 µA, the cascode-gate diode MN7 of `bias` set the
cascode gates so high that the output cascodes lost saturation (`bias_out`, margin −25 mV, `make
crossings`). MN7 was widened from 0.5 to 0.7 µm, which leaves at least 85 mV at every corner from 9
to 11 µA. The output resistance fell from 106 to 72 MΩ at tt.

## 36. Seven delay stages in place of thirteen

Every strobed edge still rippled through all 13 stages of the delay line and back, about seven time
points a stage. The line now has seven stages: the taps that the pulse gates use (s2, s5, s7, s8
and s13) stay, the three stages before s5 are one stage of L = 2.9 µm, the five before s13 one of
L = 5.5 µm, and the stages that drive them are shortened to carry their gates. At tt the strobes
moved by at most 0.16 ns (top break 0.40 to 3.26 ns, bottom break 1.77 to 4.64 ns, make 5.64 to
8.00 ns, `nov_timing`), and `edge_order_check` passed at tt and ss_hot. One conversion at gain 8
went from 73 335 to 68 036 Newton iterations (options of `column.sp`, tt, schematic). The frozen
decks take the new strobe times. Raising the truncation tolerance was also tried: `xtrtol=40` cut
the same conversion by 34 % in iterations and the 8-row `column` at tt by 29 % in CPU time with the
same codes, but moved Y at the end of SIG at gain 8 by up to 0.32 mV, so the column decks keep 7.

## 37. Top plates saw other groups' bottom plates

With the drawn array in the column, the S1 step at gain 1 spread by 0.8 mV between dark and full
scale (`column`, tt, extracted array), and `column_typical` read 1.017 LSB against 1.0
(`column_ramp`, tt). At gain 1 B's top stays on X while A's bottom moves from the pixel level to Y,
up to 1.6 V, and the extraction coupled tb to ba by 0.365 fF, 0.8 mV on B's 710 fF. The other
couplings from a top to another group's bottom reached 0.64 fF. Magic counts fringe to metal on
another layer several micrometres away, and a grounded line beside a track barely cuts it, so
widening the shields changed nothing. The bottom tracks were moved to metal2 under grounded metal4,
every bottom plate is covered by its own top plate, and column pairs are mirrored so that a channel
holds the contact strips of one pair alone. The largest coupling fell to 0.079 fF (tg to ba) and
tb to ba to 0.007 fF (`signoff run signoff/caparray.toml`). The array's own row `caparray_coupling`
holds it at 0.1 fF, and the column's `s1_step_g1` and `s1_step_g8` hold the step's spread at
0.2 mV.

## 38. The dark row's own quantization widened err_lsb

With the S1 step flat, `column_typical` still read 1.016 LSB (`column_ramp`, tt, extracted array
and OTA). Against Y at the end of S1 the seven gain-1 codes erred by −1.75 to −0.77 LSB, a spread of
0.98 LSB, which is the quantization of a converter with no other error. Each gain's offset was the
error of its dark row, which carries that row's own quantization, so the figure could reach 1 LSB
for a perfect converter, as the integer ideal did before (review finding R3). Each gain's offset is now the
mean error of its rows, a best fit with unit slope. On the same runs `column_typical` reads 0.52 LSB
and `column_corners` 0.15 LSB at tt. A gain error now shows as half its size at the ends, and the
PGA gain rows hold the gain within 1 %.

## 39. Supply rejection with the drawn OTA and array

With the extracted OTA and array in the column, the sampled term of `psr` after A2 at gain 8 fell to
36.4 dB at ss_hot (`signoff sim`) and 35.9 dB at ss_cold (`signoff run` of `column.toml`), against
39.4 and 41.4 dB on the schematic blocks. The S1 term fell by the same 3 dB (42.7 against 45.4 dB at
ss_hot), so more VDD-following charge is left on X at the end of SIG. The extracted X sees 13 fF to
the OTA's tail and 5 fF to its folding node, which the schematic did not carry, and the drawn array
hangs 36 to 44 fF of shield capacitance on each top plate. Which of these follows VDD is not traced
yet. The row stays in `signoff/pending`. The weighted CDS term is 56.0 dB at ss_hot and the hold
term 68.8 dB.

## 40. CI time with the drawn blocks, the model and the flow

The clean-clone CI run of commit a186f6d passed in 41 minutes on 8 cores with 282 CPU-minutes of
user time, against 30 minutes and 200 CPU-minutes. The whole-column benches took 164 CPU-minutes
(`column` 28 a corner, `column_ramp` 43, `mismatch_column` 6), the model 37 over its four corners and
ten samples, `psr` 23 and the leaf blocks 12. The same 8-row `column` at tt took 21 CPU-minutes with
about five simulators on the machine and 29 with 8 to 14, so contention alone adds about 40 %. One
deck a corner for `column` (one simulator a core) was tried in a whole run: it gave the same CPU time
(24 CPU-minutes a corner) and a 27-minute critical path, so the column went back to two decks. The
attempts on the budget are entries 32 (delay line parked, −24 % Newton iterations), 36 (seven stages,
−7 %, and a larger truncation tolerance, not kept) and this one. A 2-core machine would run two
simulators at a time, which the runs above suggest costs about 20 CPU-minutes a corner of `column`;
no run on 2 cores has been made.

## 41. The charge tolerance of the column decks

A charge tolerance of 1e-13 C in place of the default 1e-14 C was tried in `column.sp`. At tt the
8-row `column` kept its codes and Y stayed within 0.084 mV of a run at 1e-15 C (the default read
within 0.23 mV), and a two-row deck took 224 CPU-seconds against 366. The clean-clone CI run of
commit fb4e1f5 then took 29.8 minutes and 197 CPU-minutes, but at ff_hot it converted gain 2 dark
to 64, gain 4 dark to 128 and gain 8 full scale to 982 (45, 45 and 977 expected), so
`column_corners` read 40.8 LSB. The looser tolerance breaks decisions at the fast corner, and
`column.sp` is back at the default. This is the fourth attempt on the CI budget.

The model's ramp of 21 644 conversions took about a minute of Icarus in each of the model's 14 runs.
Verilator builds and runs it in about 16 CPU-seconds with the same rows, byte for byte (tt
parameters of the same CI run), so `model` now runs the ramp in Verilator. The logic bench keeps the
model under Icarus.


## 42. The S1 step at gain 8 at the hot corners

`s1_step_g8` read 0.258 mV at ff_hot against 0.2 (clean-clone CI run of commit 5d580eb). Two gain-8
rows were run at ff_hot with Y traced through S1, dark (reset and signal 1.2 V) and full scale
(0.6 and 0.5 V), from scratch copies of that run's decks (OTA and array extracted). The spread forms
within 30 ns of the edge that opens S1, where the input tops leave X, and stands at 0.26 mV at the
end of the park clock (0.20 mV at tt). The transfer onto Y at the next clock brings it down to
0.09 mV at tt but not at ff_hot (0.245 mV). The step follows the pixel level on the input bottoms
when they break, not Y. It read 1.81, 1.74, 1.57 and 1.57 mV for levels of 1.2, 1.1, 0.6 and 0.5 V,
with Y at 0.46, 1.26, 0.46 and 1.26 V. With A and B left off VCM through the park, the spread read
0.28 mV, so the park's move does not cause it. With every VIN switch doubled (a second `tg` beside
those of A, B, C, D and G, sharing their gates), it read 0.257 mV, so neither the switches'
resistance nor their own charge sets it. The cause is not found. A later `signoff sim` of `column` at
ff_hot at commit 0d1508c read 0.176 mV, and the CI run of 5d580eb read 0.196 mV at ss_hot, so
the figure scatters by about 0.08 mV between runs and sits close to its 0.2 mV limit at the hot
corners. On those runs nothing fails, so the row has left `signoff/pending`.

## 43. The frozen supply deck sampled its reset before the column settled

The sampled term of `psr` read 35.9 dB at ss_cold, while the whole column read 51.4 dB at the end of
S1 for a DC step of VDD from 1.75 to 1.79 V (two rows of `column.sp` at gain 8, reset 0.9 V and
signal 0.85 V, ss_cold, scratch decks), and `make psr_tone` put no tone above its floor (50.2 dB or
more, doc/psr_tone.md). The frozen decks broke the reset switch at 450 ns, 250 ns after the supply
ramp, while X and Y were still settling from power-up, and the rest of that settling moved with
VDD. Gain 8 carried it to Y at the end of SIG, where nearly all of the change already stood (−209 µV
for 40 mV of VDD). With the break at 1450 ns the frozen deck's X at the end of RST equals the whole
column's within 1 µV at both supplies. Holding the enable and strobe levels quiet, a smaller step
and reltol 1e-5 each changed the figure by less than 1 dB. `psr` now gives RST 1.25 µs after the
ramp, as the first row of a column has. At ss_cold the sampled term after A2 at gain 8 rose to
52.8 dB and at tt to 70.5 dB (`signoff sim` of `psr`).

The frozen deck now reads better than the whole column at the end of S1: −19 µV against −108 µV for
the same step at ss_cold. The whole column moves Y by a further −42 µV in the park clock and −52 µV
in the transfer, where the frozen deck moves it by −14 and −1 µV. The frozen deck takes the strobe
times of tt at every corner and supply, while at ss_cold the real strobes fall up to 0.9 ns later
and move by 0.1 to 0.5 ns with VDD. That is the next suspect, not yet tried. Until the frozen deck
agrees with the whole column, `psr_100k` stays in `signoff/pending`.

## 44. Noise referred through the top plate's wiring

`noise` referred the frozen charge through a unit taken from the AC current into A's top plate of a
spare array, with every other node grounded. That current also carries the top plate's extracted
wiring to ground and to the other tops, so the unit read 86.7 fF at tt and 76.4 fF at ff_hot where
the capacitance between A's plates gives 79.7 and 69.4 fF, and every figure of the bench read about
9 % low in voltage. The bench now drives A's bottom plate with the top held and takes the unit from
the current into the top. It prints that unit (`unit_ff`) beside the top-plate unit (`unit_top_ff`)
and the bottom-plate unit (`unit_bottom_ff`, 85.6 fF at tt, which carries the bottom's wiring to
ground and to the bottoms of B and G). noise_gain8 moved from 121.7 to 130.1 µV rms at tt and from
148.4 to 161.0 µV rms at ff_hot, with the 1 Hz start of entry 45 included (`signoff sim` of `noise`
at commit 59de876, OTA and array extracted).

## 45. Charge runs from 1 Hz met the DC closure

With every .noise run of `noise` started at 1 Hz in place of 1 kHz, the transfer charge at gain 8
read 65 fC rms at tt and noise_gain8 read 5693 µV rms. The 1 GH inductor that closes the capacitive
loop for DC resonates with the capacitance around X near 10 Hz, where the noise gain of SIG reached
45 against 9.87 at 10 kHz, so the spectra below a few tens of Hz are the closure's. In a hand run of
the same deck with the closure at 1e15 H, the charge of every phase from 1 Hz came within 0.8 % of
the 1 kHz start, so the charge runs start at 1 kHz again. The SIG run, whose input-referred density
sets the flicker and low-frequency terms, starts at 1 Hz. Its density at 1 Hz differed by 1.5 %
between the two closures, because the closure moves the gain and the input-referred density divides
it out. From 1 Hz the low-frequency term at gain 8 rose from 12.6 to 14.3 µV at tt, and the CDS
weight kept the flicker term at 47.39 µV. The noise gain had been read at the 21st point, which is
10 kHz only for a 1 kHz start, and is now read at the first point from 10 kHz.

## 46. An enable change lost between the control and the column

Four back-to-back rows (gain 1 dark and full scale, then gain 2 dark and full scale) at tt with 9 µA
of reference current, at a relative tolerance of 1e-3, closed `en_a_vrp` and `en_a_vrn` together at
the make strobe of the amplify phase at count 37 of the third row. The residue of that cycle came out
861 mV from 2 Y − VDAC, yet the row still read 45. The same deck at 10 µA and every deck at 1e-4 were
clean (scratch decks of `column.sp`, OTA and array extracted). `eprint` of the bridge nodes showed
the sequence. The clock fell and the control launched VRN, then LO went through the bridges' unknown
band to 0 while HI went through it to 1, 8 ps apart. The control's VRP rose, but no fall of VRN ever
reached the event queue.

d_cosim cannot take a change back once the co-simulation has made it. When an output comes later
than its delay after the input that caused it, it truncates the time step to place the output and
drops the inputs still queued for that step, to be found again on the step that follows. The
Verilator shim reports only the outputs that differ from those it last reported. After such a
truncation with both decisions queued, the fall of VRN was made inside the shim but never handed to
ngspice, and the shim did not report it again. The decode of the control cannot give both enables.

The control's `delay` in `column_control.sp` went from 10 ps to 5 ns, the largest time step of the
column decks, so an output never comes later than its delay and d_cosim never truncates. The enables
still reach the drivers 45 ns before the strobes that act on them. With it the failing deck and the
same rows at 10 and 11 µA, all at 1e-3, were clean. At tt with the default options of `column.sp`
the codes stayed the same within a code (gain-1 full scale 975 against 976), and err_lsb went from
0.52 to 0.14 LSB, since the many truncated steps had added their own error to Y.

Every whole-column bench now samples its enables 1 ns and 7 ns after every rising edge, inside the
break and the make strobes, and Y, the decisions and the DAC enables of every cycle
(`scripts/cycle_check.py`). It counts patterns that the control cannot make and the amplify phases
whose DAC enable differs from the decisions (rows `enables_*`, zero), and the largest error of each
residue against 2 Y − VDAC from its own decisions (rows `residue_*`). That error read 1.03 to
1.20 mV at tt, most of it the charge step of the first amplify after S1. The rows of `column` also
run at 9 and 11 µA at tt (`column_iref9`, `column_iref11`). In `mismatch_column` the OTA offset of 9.83 mV moved every residue by about twice as much (20.0 mV worst at tt), which its own row allows. `make` now converts through the same deck,
dark and full scale at gain 8.

## 47. The frozen benches took the strobe times of tt at every corner

`pga`, `settle` and `psr` drove their switch drivers with break and make strobes at fixed times,
read from `nov_timing` at tt with 100 fF on each line, at every corner and supply. On its loads in
the column (15, 17 and 32 driver inputs and the two comparators, no wire) `nov` gives the times
below, in ns after the rising clock edge at half supply (`benches/nov_strobes.sp`, `signoff sim` of
`psr`, schematic, working tree of commit 7d3d5cf).

| corner and supply | top break | bottom break | make |
|---|---|---|---|
| fixed times before | 0.40 to 3.30 | 1.80 to 4.60 | 5.60 to 8.00 |
| tt, 1.80 V | 0.32 to 3.15 | 1.68 to 4.54 | 5.53 to 7.92 |
| tt, 1.81 V | 0.31 to 3.12 | 1.66 to 4.50 | 5.46 to 7.84 |
| ss_cold, 1.71 V | 0.43 to 3.95 | 2.26 to 5.58 | 6.93 to 9.77 |
| ss_cold, 1.72 V | 0.43 to 3.89 | 2.22 to 5.49 | 6.82 to 9.64 |

At ss_cold the make ends 1.8 ns later than the fixed time and 0.14 ns earlier for 10 mV more VDD.
Each of these benches now runs `nov_strobes.sp` first, at its own corner and at every supply level
that it uses, and builds its strobe sources from the measured half-supply times with straight
edges of the measured 20 to 80 % times (0.10 to 0.24 ns). The comparator strobe of `settle` is
taken the same way. The times are printed with each bench's figures, and a missing or implausible
time stops the bench. A strobe deck costs 10 to 17 CPU-seconds (`pga` took 32.7 CPU-seconds at tt against 22.8 before,
and 39.1 at ss_cold against 22.4).

The figures moved as follows (`signoff sim` of each bench, OTA and array extracted, before at
commit 56f017d, after at commits 7d3d5cf and bf7f836). `psr` now prints held levels to 0.1 µV,
where it printed 1 µV before, so its sampled figures at gain 8 were read to about ±1 dB before.

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| pga gain 8 (V/V) | 7.99672 | 7.99676 | 7.99716 | 7.99725 |
| settling error (mV) | 0.011 | 0.012 | 0.010 | 0.010 |
| psr sampled, S1, gain 8 (dB) | 80 (floor) | 74.0 | 64.4 | 73.2 |
| psr sampled, A2, gain 8 (dB) | 70.5 | 61.4 | 54.4 | 60.3 |
| psr sampled, worst (dB) | 60.0 | 60.0 | 54.4 | 58.5 |
| psr_100k (dB) | 57.48 | 57.48 | 54.34 | 54.34 |

The frozen decks run at reltol 1e-4, whose scatter is several µV on a 10 mV step (entry 30), so a
move of a few dB in one sampled figure is not resolved. psr_100k is set by the weighted CDS term at
both corners and did not move.

## 48. The whole column's held change at S1 was within its own scatter

Entry 43 read −108 µV at the end of S1 for 40 mV of VDD at ss_cold from two whole-column rows at
reltol 1e-4, where Y at gain 8 scatters by up to 0.08 mV between runs. The same rows at reltol
1e-6 (`psr_column` at ss_cold, schematic, working tree of commit bf7f836) moved Y at the end of S1
by −11 µV for 50 mV and by −25 µV for 80 mV (70.1 dB, ±0.7 dB), and the frozen deck at the same
tolerance, step and strobes of its own supply by −4 µV and −10.2 µV (77.9 dB, ±1.6 dB). Both stand
far above the 40 dB of psr_100k, but the frozen deck still reads 7.8 dB better than the whole
column, more than the 2.3 dB that the two resolutions allow.

The frozen deck holds VTOP at the corner's supply level, while the whole-column deck of a moved
supply raises VTOP with VDD. A scratch copy of the frozen deck at 1.79 V with VTOP at 1.79 V moved
Y by −16.0 µV (74.0 dB), which halves the difference to 3.9 dB. VTOP is about to become internal to
the column core, after which both decks move it the same way. The rest of the difference is not
explained yet. `make psr_column` (`doc/psr_column.md`) holds the agreement to 2 dB outside CI.

Note that ngspice's `echo` of a measure prints six digits (1 µV at Y) while a measure keeps seven,
so `psr_sampled.sp` now writes its levels with `print` at `numdgt=10`.

## 49. The S1 step at gain 8 measured at its resolution

`s1_step_g8` had read 0.258, 0.196 and 0.176 mV against 0.2 mV in three runs of one design at
reltol 1e-4, and with the control's delay of entry 46 it read 0.077 mV at ff_hot. Two rows of gain 8
at ff_hot (dark, reset and signal 1.2 V, and full scale, 0.6 and 0.5 V), each a deck of its own from
power-up, gave these steps of Y from the end of SIG to the end of S1 (scratch decks of `column.sp`,
OTA and array extracted):

| reltol | dark (mV) | full scale (mV) | spread (mV) |
|---|---|---|---|
| 1e-4, two rows in one deck | 1.727 | 1.620 | 0.107 |
| 1e-5, two rows in one deck | 1.765 | 1.530 | 0.235 |
| 1e-5, a deck each | 1.765 | 1.520 | 0.245 |
| 1e-6, a deck each | 1.792 | 1.570 | 0.222 |

So reltol 1e-4 cannot resolve the row, and 1e-5 resolves it to about 0.025 mV. The bench `s1_step`
now runs each dark and full-scale row of gains 1 and 8 as a deck that stops after S1, at reltol
1e-5, and prints 0.025 mV as its resolution. At ff_hot it reads 0.245 mV at gain 8 and 0.054 mV at
gain 1 (`signoff sim` of `s1_step`, commit 30d12c3), so the row is missed and stands in
`signoff/pending`.

The lead that an input top might still conduct when its bottom opens was traced at ff_hot at 1e-5.
After the rising edge that opens S1 the gate of `tx_a` falls below 0.1 V by 0.47 ns, while the gate
of `a_vin` starts to fall at 1.45 ns and is below 0.1 V by 1.6 ns, so every input top is off about
a nanosecond before its bottom opens. With the array's schematic in place of its extraction the
spread rose to 0.56 mV, so the array's wiring does not cause it either. Together with entry 42 (the
park and the size of the VIN switches ruled out), that leaves the cause open.

With the drivers on `vtopreg` (entries 50 to 62) the same bench read 0.093 mV at ff_hot, 0.075 mV at
tt, 0.050 mV at ss_cold and 0.033 mV at ss_hot in the clean-clone CI run of commit 4deb79f, so the
row is met on the final design and has left `signoff/pending`. The top switches' gates now swing to
the regulated level, 0.09 to 0.25 V below VDD, which leaves less channel charge. The cause of the
0.245 mV on the former supply was not found.

## 50. Supply rejection with the drivers' supply moving with VDD

`psr_100k` now moves every supply-level node of the column with VDD, and a level that the column
filters or regulates itself moves through what the column contains. VTOP, a bench source at the
corner's supply level, no longer qualifies. In a whole-column gain-8 row at tt (reset 0.9 V, signal
0.85 V, a 100 mV VDD step halfway through SIG, OTA and array extracted, reltol 1e-4, scratch deck of
`column.sp`), Y at the end of S1 moved by +0.08 mV with VTOP held (62 dB) and by −3.68 mV with VTOP
stepped with VDD (28.7 dB), about 32 dB for a 100 kHz tone. The drivers draw 0.41 µA from VTOP over
a row (`make`, tt). Every figure below is from `signoff sim signoff/column.toml psr` on the working
tree of 2026-12-23, OTA and array extracted, other blocks from their schematics. The attempts:

1. A plain RC from VDD, worked by hand and not simulated. With 50 kΩ and 2 pF (τ = 100 ns) a 100 kHz
   tone passes at 99.8 % and a step 0.5 µs before the signal sample passes whole. A τ of 5 µs on 2 pF
   needs 2.5 MΩ, which drops 1.0 V at 0.41 µA. Not built.
2. `vtopreg` with its held node refreshed through an hvt PMOS gated by the reset switch's dummy gate
   (gb_rst), sixteen native followers, a bleed and 1.4 pF of decoupling, 2 µm reset switch: 52.9 dB
   at tt, 41.2 dB at ss_cold (sampled term after A2 at gain 8), 54.5 dB at ss_hot and 49.0 dB at
   ff_hot, with the supply decks at reltol 1e-5 (entry 56). Its start-up failed (entry 58).
3. As 2 with the 4 µm reset switch (entry 61): 51.7 dB at tt, 54.0 dB at ss_cold and 53.3 dB at
   ss_hot. The ff_hot run was stopped when entry 58's failure was found.
4. The refresh taken from the reset enable through an inverter on VDD (entry 58), 4 µm reset switch:
   51.7 dB at tt, 49.6 dB at ss_cold and 53.3 dB at ss_hot, ff_hot not run. `residue_settling` then
   failed at ss_cold (entry 59).
5. As 4 with the held node lifted by about 4 % of VDD at the end of the refresh (entry 59): 48.7 dB
   at tt, 52.7 dB at ss_cold, 49.9 dB at ss_hot and 45.9 dB at ff_hot. This is the circuit now.

The worst term of psr_100k at each corner and gain of attempt 5 is given below. "CDS" is the weighted
.ac of the CDS configurations and "A2" the sampled change after A2. The hold .ac read 55.5, 57.6, 56.3
and 53.4 dB at tt, ss_cold, ss_hot and ff_hot. The .ac terms are computed at an operating point
without the lift (entry 60), and the gain-8 step read 1.2 to 2.8 dB below its .ac at every corner.

| corner | gain 1 | gain 2 | gain 4 | gain 8 |
|---|---|---|---|---|
| tt | 56.7 CDS | 56.5 CDS | 53.4 CDS | 48.7 CDS |
| ss_cold | 58.3 CDS | 59.1 CDS | 56.9 CDS | 52.7 CDS |
| ss_hot | 57.1 CDS | 57.2 CDS | 54.4 CDS | 49.9 CDS |
| ff_hot | 52.8 A2 | 54.2 CDS | 50.7 CDS | 45.9 CDS |

The regulator is a held source, not a reference, so VTOP follows VDD one for one at DC, and the
sampled term takes the top switches' charge at that level. In scratch copies of the gain-8 sampled
decks of attempt 2 at ss_cold (reltol 1e-5, the run's start-up file), a stiff source in place of the
regulator read 57.1 dB held at 1.456 V and 50.5 dB when it followed VDD with the same 0.254 V drop,
where the regulator read 41.2 dB. The regulator's own dips at the park and transfer edges were the
suspect. Attempts 3 to 5 raised that term to 53.2 dB at ss_cold without a change aimed at it, and its
cause was not traced further.

## 51. The native follower passed VDD at the 0.5 µm bins

With its gate refreshed to VDD and its drain on VDD, the follower's drain-source voltage is its own
Vgs. At 2 µA the 0.5 µm bins of `nfet_03v3_nvt` with W of 1 to 10 µm have Vgs of 0.01 to 0.08 V at
tt and less at ff_hot, so the device sits at the edge of saturation, and its source followed the
drain by −0.04 to −4.7 dB at ff_hot (scratch .op and .ac of single followers, 2 pF load, 0.5 to
5 µA). The 0.6 µm bin at W = 1 µm read −17.8 to −20.5 dB at tt, ss_cold and ff_hot at every
current, and the 0.8 µm bin (W = 0.42 µm) −20.6 to −25.1 dB with 0.25 to 0.6 V of drop. The
regulator takes sixteen 1/0.6 µm devices in parallel.

## 52. The drivers did not break on the first regulator at ss_cold

The first `vtopreg` had two followers, a bleed of four 0.42/8 µm NMOS in series (about 1.5 µA) and
0.95 pF of decoupling. At ss_cold it gave VTOP 1.41 V, an edge of seven drivers dipped it by 0.17 V,
and a load driver did not break (bench `vtopreg`). With a stiff 1.36 V supply the same drivers broke,
so the dip caused it. The error 90 ns after an edge was also 15 mV, since the followers' small-signal
time constant is C·n·Vt/I. Sixteen followers, one 0.42/8 µm bleed (3.7 to 6.5 µA from VDD) and
three 7/8 µm MOS capacitors (about 1.4 pF) bring the dip of an edge where 6 of 15 drivers switch to
0.14 V at worst and the error after 90 ns to 1.8 mV at worst (`vtopreg`, four corners).

## 53. Slow start-up through a small refresh switch

With a 0.42/1 µm hvt refresh PMOS the held node charged at about 3 µA, so VTOP came within 10 mV of
its level 290 ns after the supply ramp at ss_cold, and `edge_order_check` read six errors at its
first judged edge, 150 ns after its ramp, where VTOP was still rising (tt). The refresh PMOS is now
1/0.5 µm.

## 54. The 20 µm bin stopped ngspice at ss_cold

A bleed of one 0.42/20 µm `nfet_01v8` stopped the .ac at ss_cold with "Fatal: Pclm = −0.0043 is not
positive" from the BSIM4 parameter check of that bin. The bleed uses the 8 µm bin.

## 55. The supply step took a regulated gate for a switch that did not open

`psr_step.sp` judged the reset switch open by its gate above 1.5 V before the break and its dummy
above 1.5 V after it. With the regulated VTOP at 1.45 V at ss_cold that check would fail a switch that
worked. Both levels are now judged against VTOP at the same moment (90 %).

## 56. Supply decks at reltol 1e-4 with the regulated supply

At ss_cold with attempt 2 of entry 50, the sampled term of `psr` after A2 at gain 8 read 36.3 dB at
reltol 1e-4, 41.2 dB at 1e-5 and 42.7 dB at 1e-6 (`signoff sim` of `psr`, and its gain-8 decks rerun
by hand with the run's start-up file). The .ac prediction of `psr_step` read 61.9 dB at 1e-4 and
59.7 dB at 1e-5, 1e-6 and 1e-7, because the operating point of SIG had not converged, and
`psr_cds_100k_db_g8` moved from 61.0 to 59.6 dB. `psr_sampled.sp`, `psr_step.sp` and `psr_ac.sp` now
run at 1e-5. `psr` at ss_cold took 252 CPU-seconds against 210. Hand runs without
`SPICE_USERINIT_DIR` (entry 29) again read up to 0.1 mV apart from signoff's.

## 57. The supply step against its prediction

`psr_step` now runs at every corner and prints the difference from its prediction, which the
project's row `psr_step_agreement` holds to 2 dB. With attempt 2 of entry 50 the step read 57.4 dB at
ss_cold against 59.7 dB predicted, 2.26 dB apart, and within 0.43 dB at the other corners. With the
circuit now it reads 2.79 dB apart at ss_cold (47.4 against 50.2 dB) and 1.27, 1.83 and 1.24 dB at
tt, ss_hot and ff_hot, the step always below its prediction (entry 60). The row fails at ss_cold.

## 58. The reset driver held the regulator down at power-up

`settle` at ss_cold stopped with "case up decided −1, not 1", and Y sat at VCMI through SIG. The reset
driver's latch had powered up between its states with VTOP near 0.5 V, so gb_rst stood near 0.6 V,
and the hvt refresh PMOS, with about 1.1 V of gate drive at ss_cold, charged the held node to VDD
only after 500 to 800 ns. The break at 450 ns then found the driver unable to switch. A PMOS from VDD
gated by VTOP itself, tried as a start-up path (hvt 5/0.5 µm and regular 1/0.5 µm), left a copy of
the regulator that is never refreshed about 1 V below VDD 150 ns after the ramp, because such a path
stops at one threshold below VDD. The refresh now takes the reset enable, which the control's idle
pattern holds high from reset and which is a VDD-level signal, through a least-size inverter on
VDD. The refresh then ends at the falling edge 50 ns ahead of the reset break, and in hold the
refresh PMOS has its gate at VDD. Start-up takes 18 to 38 ns after the ramp (`vtopreg`), and `settle`
ran at ss_cold.

## 59. Residue settling at ss_cold with the regulated gate level

With entry 58's fix, `residue_settling` read 8.55 mV at ss_cold against 0.5 mV, in the amplify steps
that take Y up to 1.06 and 1.26 V. The top-plate switch gates sat at VTOP = 1.456 V. In the
`down_far` deck with VTOP from a stiff source, drops of 0.10, 0.15, 0.20, 0.225 and 0.254 V below VDD
gave 0.00, 0.02, 0.36, 0.37 and 9.3 mV at 90 ns. A 3.5 by 3.5 µm MIM from the refresh inverter's
output to the held node now lifts the node by about 4 % of VDD when the refresh ends. The drop in
hold is 90 to 169 mV over the corners, against 160 to 254 mV refreshed, and `settle` reads 0.070 mV
at ss_cold and 0.061 mV at ss_hot. The lift also couples VDD onto the held node, so the regulator's
rejection of VDD fell from 17.3 to 15.3 dB at ff_hot (`vtopreg`). The reset phase, where the
refresh is on, runs at the lower level. In `stab` pm_sample reads 60.0 degrees at ss_cold, against at least 74.3
degrees at every corner in the CI run of a186f6d, and pm_transfer reads 56.5 degrees there. The .ac of `stab` also sits at the unlifted level.

## 60. The .ac decks do not see the lifted level

The operating point of every .ac deck holds the regulator's node at VDD, where the transient holds it
about 4 % higher, so in SIG and in hold the .ac puts VTOP about 87 mV below the transient at ss_cold.
That is why the gain-8 step of `psr_step` reads 1.2 to 2.8 dB below its prediction. A test pin on the
held node, set for DC through a 1 GH inductor to the level the transient reaches, would let the .ac
decks see it. Not done.

## 61. The reset switch at 4 µm again

The reset switch was halved to 2 µm for supply rejection (entry 11). With its gate on the regulated
supply, `nsw_ron` (gates from `vtopreg` while refreshed) read 1015, 2123, 1552 and 751 Ω at tt,
ss_cold, ss_hot and ff_hot for 2 µm, and 478, 930, 705 and 363 Ω for 4 µm with a 2 µm dummy. With
4 µm, psr_100k stayed met at every corner where it ran (entry 50, attempts 3 to 5), so the switch is
4 µm again. `reset_switch_resistance` is still missed at ss_cold and ss_hot.

## 62. The whole column from power-up with the regulated supply

`signoff sim signoff/column.toml column --corner tt` on the working tree of 2026-12-23 (circuit of
entry 50, attempt 5, OTA and array extracted) converted dark to 45, 45, 45 and 46 and full scale to
976, 976, 976 and 977 at gains 1, 2, 4 and 8, against 44, 45, 45, 46 and 975, 976, 976, 977 in the
CI run of a186f6d. Gain 1 moved up by one code at both ends, and its offset from −1.84 to −0.82 LSB.
The other offsets read −0.78, −0.59 and 0.78 LSB, `column_corners` 0.18 LSB, `s1_step_g8` 0.061 mV
and `s1_step_g1` 0.065 mV, with no flagged row. Power counts only VDD now and read 0.350 mW against
0.340 mW, the difference being the regulator's bleed and followers (about 5.5 µA at tt). The two
decks took 906 CPU-seconds with another worker's simulations on the machine, against 593 for the
first regulator of attempt 2.

## 63. The reset switch and the charge of its gate

The clean-clone CI run of commit 97b833a, with the reset switch at 4 µm on the regulated supply
(entry 61), failed the project's row `switch_supply_charge` at ff_hot: 5.87 mV/V against 5, since the
wider switch and its dummy leave more channel charge per volt of gate level. The planted fault
`nsw_full_dummy` then had nothing to be told apart from. Back at 2 µm the charge read 2.72 mV/V at
ss_cold and 3.73 mV/V at ff_hot, but the resistance read 2123 Ω at ss_cold and 751 Ω at ff_hot, and
the supply rejection of the final regulator was measured only with the 4 µm switch. The switch stays
at 4 µm, and both rows and the fault stand in `signoff/pending`.

## 64. psr_100k is the worst frozen term, not the whole column's figure

The documents gave psr_100k at ff_hot, 45.94 dB in the clean-clone CI run of commit 4deb79f, as the
whole column's margin over 40 dB. That figure is the worst single term of frozen-column decks: the
.ac in hold, the .ac of RST and SIG weighted by 2 sin(π f T), and the held change after a DC supply
step (entry 50, where the weighted .ac at gain 8 is the worst term at ff_hot). Reading the decks
shows three ways in which a 100 kHz tone on VDD differs from them.

1. VDD moves during S1. `psr_ac.sp` has hold, RST and SIG, `psr_step.sp` reads Y at the end of SIG,
   and in the DC step of `psr_sampled.sp` `vtopreg` refreshes at the moved level.
2. The terms add within one row, where the figure takes the worst alone.
3. In `psr_sampled.sp` and `psr_ac.sp` the gate sources of `frozen_column.sp` draw nothing from
   VTOP, and in `psr_step.sp` only the reset driver loads `vtopreg`, where in the column every
   top-plate and reset driver does.

A whole-column run at ff_hot outside the benches of this repository (its deck is not committed and
no run here repeated it) shows what these leave out. It ran the OTA and the array extracted, every
other block from its schematic and `column_ctrl` from its RTL, the enables through sky130 hd buffers
on a quiet logic supply, the pixel through 5 kΩ onto 2 pF, each reference through 200 Ω and 10 µA of
reference current, at gain 8, reset 1.2 V and signal 1.15 V, with a 50 mV sine at 100 kHz in series
with VDD at four phases of the row against a row with a quiet VDD, and read Y 2 ns before the edge
that ends S1, at 0.5 ns steps. The held level moved by 0.393 mV, 42.1 dB; 42.3 dB at 20 mV and 0.25
ns steps; 41.2 and 42.6 dB at 0.1 and 0.9 of full scale; 45.8 dB at ss_hot (20 mV) and 48.3 dB at
tt. In the same column a −50 mV step with a 10 ns edge halfway between the CDS samples moved Y at
the end of SIG by 14.1 mV/V (37.0 dB) and VTOP by 31 % of the step, and a −50 mV step halfway
through the transfer clocks moved the level held at the end of S1 by 9.1 mV/V. At ff_hot the whole
column thus holds the 40 dB limit by about 2 dB, not 6.

No circuit, bench or row changed. The datasheet (sections 4 and 6), the README (section 2) and the
row `psr_step_agreement` in `signoff/pending` now call the figure the worst frozen term and say
that the whole column's margin at ff_hot is smaller. The rows `psr_step_agreement` and
`psr_column_s1` already stand in `signoff/pending` on the frozen decks' disagreement with the
transient and with the whole column.
