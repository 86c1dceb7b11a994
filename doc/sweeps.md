# alevin-column whole-column sweeps

## 1. Runs

Two sweeps of the whole column are too long for CI, so `make sweeps` runs them at the typical corner
from `benches/sweeps.toml`, with the OTA and the capacitor array taken from their extracted layouts
and every other block from its schematic. Each converts its levels from a VDD ramp, as the CI column
benches do, in three decks side by side. The figures below come from the run of 2026-12-23, which
ended in SIGNOFF PASS and took 71 CPU-minutes and 12 minutes of wall time on 8 cores.

| sweep | levels | row | limit | figure |
|---|---|---|---|---|
| `range_end` | gain 1, reset 1.2 V, dark and 0.76 to 0.80 V in 4 mV steps | `range_end_top` | code at 0.80 V at most 1022 | 976 |
| `range_end` | the same | `range_end_error` | at most 1.0 LSB | 0.59 LSB |
| `threshold_ramp` | the `column_ramp` levels, VTHP at 1.07 V and VTHN at 0.65 V | `threshold_ramp_error` | at most 1.0 LSB | 0.65 LSB |

Errors are taken against the unclipped ideal conversion 512 (Y − VCM)/Vref + 511.5 of the held CDS
output, with each gain's mean error removed, as in the CI column benches.

## 2. Top of the gain-1 range

The table gives the code at each signal of the range-end sweep. A 4 mV step is 4.66 LSB, and the
largest signal converts 47 codes below the top of the range.

| signal (V) | 0.760 | 0.764 | 0.768 | 0.772 | 0.776 | 0.780 | 0.784 | 0.788 | 0.792 | 0.796 | 0.800 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 929 | 934 | 938 | 943 | 948 | 952 | 957 | 962 | 966 | 971 | 976 |

The dark level at the same gain converts to 44.

## 3. Thresholds moved

With VTHP moved 100 mV up and VTHN 100 mV down, the first decision is taken at ±0.21 V from VCM
instead of ±0.11 V, and the redundancy of the 1.5-bit stages absorbs it. The twelve codes of the
ramp differ from those with the nominal thresholds by at most one code, at the gain-1 level of
0.95 V (336 against 335).
