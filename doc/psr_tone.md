# alevin-column supply tone in the code spectrum

## 1. Measurement

The whole column converts 16 rows at gain 8 while a sine tone on VDD moves the supply, and the tone
is read as a line in the spectrum of the 16 codes. The pixel sits at mid-scale (reset 0.9 V, signal
0.85 V, the gain-8 level of `psr`), and a dither of a quarter LSB a row, repeating every four rows,
is added to the signal level so that a tone of less than an LSB still moves codes. The tone makes 7
cycles over the 16 rows, so it falls on bin 7 while the dither falls on bins 4 and 8. Its amplitude
in LSB, times the LSB at Y, gives the tone on the held residue, and the ratio of the supply tone to
it is `psr_tone_db`. The same spectrum is taken of Y at the end of S1, which carries no
quantization, as a cross-check.

The rows are shared over four decks of four consecutive rows that run side by side, each from
power-up. Each deck's tone has the phase that one continuous tone would have at its first row.
Every row starts from a full reset of the column, so a row's code depends only on the supply during
that row, and the four decks give the codes of one long run.

The floor beside the tone is the largest line on the bins that carry neither the tone nor the
dither, and is never taken below 0.144 LSB, the line of uniform quantization error over 16 rows
(2/√(12·16)). Where the tone is not above the floor, `psr_tone_db` is the bound that the floor sets.

## 2. Run

The figures below come from `make psr_tone` (configuration `benches/tone.toml`, outside CI) of
2026-12-23 at commit e1c902b, which ended in SIGNOFF PASS. The OTA and the capacitor array are
extracted from their drawn layouts (capacitance only), and every other block is simulated from its
schematic. The conditions of the run are listed below.

| parameter | value |
|---|---|
| rows | 16 at gain 8, 4300 ns each, in four decks of four |
| pixel levels | reset 0.9 V, signal 0.85 V less 0, 27, 54 and 81 µV in turn |
| LSB at Y | 0.859 mV, from the references (Vref 0.44 V) |
| tone | 101.744 kHz (7/16 of the row rate of 232.56 kHz), 40 mV peak, in series with the supply source from the end of its ramp |
| supply at tt | tt, 27 C, centred on 1.80 V (1.76 to 1.84 V) |
| supply at ss_cold | ss, −20 C, res and cap high, centred on 1.75 V (1.71 to 1.79 V) |
| VTOP, clock, logic levels | quiet, at the supply's centre |

The ss_cold corner is that of the specification's limits, except that the supply is centred 40 mV
above its 1.71 V so that the tone stays within 1.71 to 1.89 V.

## 3. Results

The table gives the line at the tone's bin and the floor beside it, for the codes and for Y at the
end of S1.

| corner | code line (LSB) | code floor (LSB) | `psr_tone_db` | Y line (mV) | Y floor (mV) | from Y (dB) |
|---|---|---|---|---|---|---|
| tt | 0.125 | 0.144 | ≥ 50.2 (floor) | 0.050 | 0.048 | 58.1 |
| ss_cold | 0 | 0.144 | ≥ 50.2 (floor) | 0.031 | 0.042 | ≥ 59.5 (floor) |

The tone is not resolved at either corner. At tt one code of the 16 differs from the dither's
pattern, which puts 0.125 LSB on every bin. At ss_cold the codes repeat the dither's pattern exactly
(511, 511, 512, 512), so every line beside the dither is zero and the figure is the quantization
bound. From Y the tt line stands 0.3 dB above the largest other line, so it too is no more than a
bound. The transient carries no noise, so the floor on Y (5 to 50 µV over the other bins) is numerical scatter at reltol 1e-4. The
row `psr_tone` holds the figure at 40 dB, the specification's limit, and is met at both corners.

## 4. Comparison with `psr`

The `psr` bench was run with `signoff sim signoff/column.toml psr` on the same branch (its plan is
unchanged), with the same drawn blocks. The table gives its terms at gain 8 beside the tone.

| run | supply | hold .ac | weighted CDS | sampled, end of S1 | sampled, after A2 | `psr_100k_db` | tone from Y |
|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 69.3 | 57.5 | 74.0 | 60.9 | 57.5 | 58.1 |
| ss_cold | 1.71 V | 70.7 | 54.3 | 41.5 | 35.9 | 35.9 | — |
| ss_cold, `--at vdd=1.75` | 1.75 V | 70.5 | 56.0 | 45.4 | 39.7 | 39.7 | ≥ 59.5 |

At tt the terms and the tone agree. The weighted CDS term predicts 0.053 mV on Y, against a line of
0.050 mV at the floor, and 0.06 LSB in the codes, under the quantization bound.

At ss_cold they do not agree. At the same 1.75 V the sampled term of `psr` at the end of S1
(5.4 mV/V) predicts 0.22 mV on Y, or 0.25 LSB, which a quarter-LSB dither would show in the codes,
while the whole column puts no more than 0.042 mV there, at least 14 dB less. The after-A2 term of
`psr` adds 6 dB to this, because it counts the residue after the gain of two against VDD without
referring it back to the residue at S1. Two hand runs at ss_cold bear on the gap. The `psr` bench
at 1.75 V (third line above) rejects 3.8 to 3.9 dB better than at 1.71 V, so the lower supply explains
part of the 35.9 dB alone. A scratch whole-column deck of one row at a DC supply of 1.75 V and one
at 1.79 V, with VTOP, the clock and the logic levels at 1.75 V, moved Y at the end of S1 by
−0.108 mV (51.4 dB) and left the code at 511, a change near what reltol 1e-4 resolves. The whole
column therefore rejects the supply better than the frozen column of `psr_sampled.sp` says. Where
the frozen column takes its extra VDD-following charge is not traced. One difference is that its
switch enables follow VDD, where in the whole column they come from the logic at a quiet level.

## 5. CPU time

The CPU time is the sum of the four decks of each corner, from `scripts/bench_times.py`.

| corner | CPU (min) | per row (min) | wall (min) |
|---|---|---|---|
| tt | 48.5 | 3.0 | 12.7 |
| ss_cold | 58.4 | 3.6 | 27.7 |

The run took 106.8 CPU-minutes in all. The corners run one after the other (`signoff run -j 1`), so
at most four simulators are busy at once. The ss_cold wall time shows contention with other work on
the machine.
