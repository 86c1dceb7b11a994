# alevin-column frozen supply deck against the whole column

## 1. Measurement

The sampled term of `psr` comes from frozen decks of the column, which are far shorter than a
whole-column row. `psr_column` checks that such a deck sees the same held change with VDD as the
whole column does. One gain-8 row (reset 0.9 V, signal 0.85 V, the gain-8 levels of `psr`) is
converted by `benches/column.sp` at the corner's VDD and at VDD moved by 80 mV, and the frozen deck
of `psr` runs the same levels at the same two supplies, each with the strobes that `nov` gives on its
column loads at that supply. The figure is the difference in dB between the two changes of Y at
the end of S1, and the project's row `psr_column_s1` holds it to 2 dB.

The step is 80 mV upwards, or downwards where that would leave 1.71 to 1.89 V (ff_hot). Every deck
runs at a relative tolerance of 1e-6. At the default 1e-4 the whole column's Y at gain 8 scatters by
up to 0.08 mV between runs, which no step inside the supply range resolves to 2 dB at 60 dB. Each
reading of Y is taken as good to the tolerance times Y and to its last printed digit (1 µV for the
whole column, 0.1 µV for the frozen deck). The resolution printed with each figure is the most
that these errors move it, and a change no larger than its error stops the bench.

The check is not part of CI. A corner costs 12 to 15 CPU-minutes (two whole-column rows of 5 to
6.6 CPU-minutes each, two frozen decks and two strobe decks), against a CI budget of 200
CPU-minutes that is already exceeded (`signoff/pending`, `ci_cpu_budget`). `make psr_column` runs
`benches/psr_column.toml` at the four corners of the specification, one corner at a time with two
decks side by side.

## 2. Results

The figures below come from `signoff sim benches/psr_column.toml psr_column --corner C` at ss_cold
and tt on the working tree of commit bf7f836, with the OTA and the array extracted from their drawn
layouts (capacitance only) and every other block from its schematic. The row `psr_column_s1` was
missed at both corners.

| figure | ss_cold | tt |
|---|---|---|
| supply | 1.71 V and 1.79 V | 1.80 V and 1.88 V |
| whole column, change of Y at S1 | −25 µV | −5 µV |
| whole column, rejection at S1 | 70.1 dB ± 0.7 dB | 84.1 dB ± 4.4 dB |
| frozen deck, change of Y at S1 | −10.2 µV | +10.5 µV |
| frozen deck, rejection at S1 | 77.9 dB ± 1.6 dB | 77.6 dB ± 1.6 dB |
| difference | 7.8 dB ± 2.3 dB | 6.4 dB ± 6.0 dB |
| CPU time | 737 s | 925 s |

Every figure stands far above the 40 dB of psr_100k. At ss_cold the frozen deck reads better than
the whole column by more than the resolution allows. At tt the whole column's change is barely
above its error, so the difference is not resolved, and the two changes have opposite signs, which
the figure in dB does not show. The frozen deck holds VTOP at the corner's supply level,
while the whole-column deck of a moved supply raises it with VDD. With VTOP raised in a scratch copy
of the frozen deck the difference fell to 3.9 dB (`doc/notes.md`, entry 48). The corners ss_hot and
ff_hot have not been run.
