# alevin-column crossing corners

## 1. Purpose

The four corners of CI (tt, ss_cold, ss_hot, ff_hot) pair each process corner with one supply, one
temperature and one skew of the passives. The crossing corners take the other ends of the
specification's ranges (1.71 to 1.89 V, -20 to 85 C), skew the passives against the transistors, and
move the bench reference current to 9 and 11 uA. Each leaf block runs its shortest bench there once,
with the rows and limits of `signoff/blocks.toml`, and the frozen column runs its PGA gain bench with
the rows of `signoff/column.toml`.

The run is `make crossings` (configuration `benches/crossings.toml`, outside CI) of 2026-12-23. Every
block is simulated from its xschem schematic with junction areas, except the MIM array, which is the
drawn `caparray` extracted by Magic (capacitance only). All figures below come from that run unless
stated otherwise.

## 2. Corners

The corners below are those of the run. ss keeps res and cap high and ff keeps them low, as in CI, so
ss_cold_1v71 and ff_hot_1v89 repeat the CI corners ss_cold and ff_hot.

| Corner           | Process | VDD (V) | Temp (C) | res, cap | Iref (uA) | Case                              |
|------------------|---------|---------|----------|----------|-----------|-----------------------------------|
| ss_cold_1v71     | ss      | 1.71    | -20      | high     | 10        | slow and cold, low supply         |
| ss_cold_1v89     | ss      | 1.89    | -20      | high     | 10        | slow and cold, high supply        |
| ff_hot_1v71      | ff      | 1.71    | 85       | low      | 10        | fast and hot, low supply          |
| ff_hot_1v89      | ff      | 1.89    | 85       | low      | 10        | fast and hot, high supply         |
| ss_passives_low  | ss      | 1.71    | 85       | low      | 10        | small capacitors, slow devices    |
| ff_passives_high | ff      | 1.71    | 85       | high     | 10        | large capacitors, fast devices    |
| iref_9u          | ss      | 1.71    | 85       | high     | 9         | least bias current                |
| iref_11u         | ss      | 1.71    | 85       | high     | 11        | most bias current                 |

The column contains no kit resistor, so the res skew moves nothing and the cap skew moves the MIM
capacitors alone (the array, and the OTA's load and booster capacitors). Both passive corners are
taken at 85 C and 1.71 V. For slow devices this is where mobility, and so the OTA's inner poles, is
lowest while the small load raises its crossover, and for fast devices it is where the largest loads
meet the least gm and headroom of that process. Both reference currents are taken at ss, 85 C and
1.71 V, where the OTA has the least gm and the bias block's output cascodes the least headroom (the
first run of this configuration put 11 uA at -20 C, where the bias margin was 0.131 V, against
0.005 V at 85 C with 10 uA). The decks that hold an `Iref` source read the parameter `iref`, whose
default of 10 uA leaves the CI decks unchanged (the `pga` bench at tt gave the same gains before and
after the change).

## 3. Benches

Each block's shortest bench at tt that holds a row was chosen, because signoff runs no bench without
a row. The CPU time at tt below is from `signoff sim signoff/blocks.toml BENCH --corner tt`.

| Block                    | Bench          | CPU at tt (s) | Rows                                      |
|--------------------------|----------------|---------------|-------------------------------------------|
| ota                      | ota_op         | 0.6           | ota_headroom                              |
| ota                      | ota_psr        | 0.6           | ota_supply                                |
| bias                     | bias_out       | 0.5           | bias_headroom                             |
| cmp                      | cmp_gain       | 0.6           | cmp_preamp_gain, cmp_headroom             |
| tg                       | tg_ron         | 0.3           | tg_resistance                             |
| nsw, nsw_min, nsw_rst    | nsw_ron        | 0.4           | reset_switch_resistance                   |
| swdrv                    | nsw_charge     | 9.4           | switch_supply_charge                      |
| nov                      | nov_timing     | 21.3          | make_gap                                  |
| caparray                 | caparray_ratio | 0.2           | caparray_ratio                            |
| frozen column            | pga            | 31            | pga_gain_1, pga_gain_2, pga_gain_4, pga_gain_8 |

ota_op and ota_psr tie, so both run. The driver's own bench `swdrv_step` (6.7 s) and the array's
`caparray_c` (0.2 s) have no row, so the drivers are judged through `nsw_charge` and the array
through its row of `signoff/caparray.toml`.

## 4. Results

The table below gives every row's figure at every crossing corner. Every figure meets its limit
except the reset switch resistance, which is missed at all eight corners.

| Row                     | Limit        | Unit  | ss_cold_1v71 | ss_cold_1v89 | ff_hot_1v71 | ff_hot_1v89 | ss_passives_low | ff_passives_high | iref_9u  | iref_11u | Result        |
|-------------------------|--------------|-------|--------------|--------------|-------------|-------------|-----------------|------------------|----------|----------|---------------|
| ota_headroom            | >= 0         | V     | 0.0251       | 0.0298       | 0.0210      | 0.0237      | 0.0343          | 0.0210           | 0.0343   | 0.0343   | met           |
| ota_supply              | >= 40        | dB    | 84.0         | 79.7         | 74.6        | 81.5        | 80.8            | 74.6             | 80.8     | 80.8     | met           |
| bias_headroom           | >= 0         | V     | 0.111        | 0.115        | 0.116       | 0.120       | 0.114           | 0.116            | 0.131    | 0.089    | met           |
| cmp_preamp_gain         | >= 5         | V/V   | 9.37         | 9.46         | 9.36        | 9.44        | 8.74            | 9.36             | 8.74     | 8.74     | met           |
| cmp_headroom            | >= 0         | V     | 0.060        | 0.100        | 0.161       | 0.162       | 0.101           | 0.161            | 0.101    | 0.101    | met           |
| tg_resistance           | <= 3.0       | kohm  | 2.92         | 1.86         | 1.47        | 1.21        | 2.26            | 1.47             | 2.26     | 2.26     | met           |
| reset_switch_resistance | <= 500       | ohm   | 829          | 630          | 778         | 636         | 1044            | 778              | 1044     | 1044     | missed at all |
| switch_supply_charge    | <= 5         | mV/V  | 2.72         | 3.22         | 3.31        | 3.73        | 2.58            | 3.31             | 2.58     | 2.58     | met           |
| make_gap                | 2 to 6       | ns    | 4.76         | 3.69         | 3.89        | 3.24        | 5.36            | 3.89             | 5.36     | 5.36     | met           |
| caparray_ratio          | <= 0.1       | %     | 0.027        | 0.027        | 0.035       | 0.035       | 0.035           | 0.027            | 0.027    | 0.027    | met           |
| pga_gain_1              | 0.99 to 1.01 | V/V   | 0.99999      | 0.99997      | 0.99994     | 0.99995     | 0.99997         | 0.99993          | 0.99995  | 0.99996  | met           |
| pga_gain_2              | 1.98 to 2.02 | V/V   | 1.9997       | 1.9997       | 1.9995      | 1.9995      | 1.9996          | 1.9995           | 1.9996   | 1.9996   | met           |
| pga_gain_4              | 3.96 to 4.04 | V/V   | 4.0004       | 4.0003       | 4.0001      | 4.0003      | 4.0004          | 3.9998           | 4.0001   | 4.0001   | met           |
| pga_gain_8              | 7.92 to 8.08 | V/V   | 7.9940       | 7.9937       | 7.9905      | 7.9912      | 7.9917          | 7.9918           | 7.9930   | 7.9930   | met           |

Note that the leaf benches of the OTA and the comparator feed their bias input from an ideal 10 uA
sink, so their figures at iref_9u and iref_11u equal those at ss, 85 C, 1.71 V with 10 uA. The
reference current reaches the OTA and the comparator only through `bias_out` and `pga`.

## 5. Bias cascode gate

The bias block's output cascodes (MN2C, MN3C, MN4C) left saturation at ss, 85 C, 1.71 V with 11 uA.
`bias_out` gave a margin of -25 mV with the outputs at 0.6 V, and its output resistance fell from 106
to 54 Mohm. The cascode gate ncas is the diode MN7 (4 um long) at half the reference current. Hot and
slow, its overdrive rises faster than the cascodes' Vgs, so the cascodes' sources rise and leave them
too little Vds while the mirror devices below keep 0.26 V. MN7 was widened from 0.5 to 0.7 um, which
moves about 0.1 V of margin from the mirror devices to the cascodes. The table below compares the
smallest margin before and after, from `bias_out` (the 11 uA case from `signoff sim` and this run,
the others from the same corner decks run by hand with ngspice).

| Case                       | MN7 0.5 um (V) | MN7 0.7 um (V) |
|----------------------------|----------------|----------------|
| tt, 27 C, 1.8 V, 10 uA     | 0.107          | 0.116          |
| ss, 85 C, 1.71 V, 11 uA    | -0.025         | 0.089          |
| ss, -20 C, 1.71 V, 9 uA    | 0.178          | 0.103          |
| ff, -20 C, 1.71 V, 9 uA    | 0.148          | 0.085          |

Over the corners of this run and of CI, and at ff, -20 C, 1.71 V, each at 9, 10 and 11 uA, the
smallest margin is now 85 mV (ff, -20 C, 9 uA, a corner that no configuration runs). The CI bench
`bias_out` at tt gives the same output currents (9.997 and 10.008 uA at 0.6 and 1.4 V) with a margin
of 0.116 V. Its output resistance is 72 Mohm in place of 106, so the current changes by 0.11 %
between those levels, against 0.08 % before. The CI bench `pga` at tt gives gains of 0.99999,
1.9997, 4.0005 and 7.9930, against 7.9931 at gain 8 before. The case stays as the row bias_headroom
at corner iref_11u of `benches/crossings.toml`.

## 6. Open rows

The reset switch resistance misses its 500 ohm at every crossing corner, as it does at every CI
corner (from 630 ohm at ss_cold_1v89 to 1044 ohm at ss, 85 C, 1.71 V). The switch was narrowed to
2 um for supply rejection, and psr_100k is itself still open, so a wider switch is not a mend within
this configuration. The row stays unmet and is listed.

## 7. Run time

`make crossings` runs the 80 bench runs two at a time (`signoff run -j 2`). The run of 2026-12-23
took 4 min 38 s of wall time and 548 CPU-seconds in all (user and system time of make), of which the
benches took 518 (pga 231, nov_timing 170, nsw_charge 89, the rest 28).

## 8. Second run

`make crossings` was run again on 2026-12-23 after the references moved to Vref = 0.44 V, the delay
line of `nov` went to seven stages and the array's top plates were shielded. Every row but the
reset switch resistance passed again, at the worst figures below, and the benches took 582
CPU-seconds.

| row | worst | corner |
|---|---|---|
| ota_headroom | 0.021 V | ff_hot_1v71 |
| ota_supply | 74.6 dB | ff_passives_high |
| bias_headroom | 0.089 V | iref_11u |
| cmp_preamp_gain | 8.73 V/V | ss_passives_low |
| cmp_headroom | 0.060 V | ss_cold_1v71 |
| tg_resistance | 2.92 kohm | ss_cold_1v71 |
| switch_supply_charge | 3.73 mV/V | ff_hot_1v89 |
| make_gap | 5.35 ns | ss_passives_low |
| caparray_ratio | 0.0098 % | ff_hot_1v71 |
| pga_gain_8 | 7.9948 | ff_hot_1v71 |
| reset_switch_resistance | 1044 ohm (missed) | ss_passives_low |
