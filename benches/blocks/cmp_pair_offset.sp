cmp offsets of the high and low comparators as the column connects them
* ============================================================================
* cmp_pair_offset.sp  Offsets of both sub-ADC comparators at their thresholds
* ============================================================================

* ---------------------------------------------------------------- supply and bias
Vdd    vdd    0      {vdd}
Ibhi   ibhi   0      10u
Iblo   iblo   0      10u

* ---------------------------------------------------------------- strobe
* Each trial is one decision from the operating point, strobe high 1 to 11 ns.
Vstb   stb_s  0      pulse(0 {vdd} 1n 0.2n 0.2n 10n 100n)
Rstb   stb_s  stb    100

* ---------------------------------------------------------------- thresholds and residues
* Each comparator has a residue source of its own, so both searches share
* every transient.
Vthp   thp_s  0      0.97
Rthp   thp_s  thp    200
Vthn   thn_s  0      0.75
Rthn   thn_s  thn    200
Vyhi   yhi_s  0      0.97
Ryhi   yhi_s  yhi    200
Vylo   ylo_s  0      0.75
Rylo   ylo_s  ylo    200

* ---------------------------------------------------------------- devices
* The high comparator takes Y on its plus input, the low one on its minus input.
Xhi    yhi thp stb hi ibhi vdd 0  cmp
Xlo    thn ylo stb lo iblo vdd 0  cmp
Chi    hi     0      10f
Clo    lo     0      10f

* ---------------------------------------------------------------- measures
* Twelve decisions halve a search of +-128 mV around each threshold down to
* 0.0625 mV. A trip point at the edge of the search is printed as 1000 mV.
.control
set num_threads=1
save hi lo vdd

set hi_below = 0.837
set hi_above = 1.093
set lo_below = 0.627
set lo_above = 0.883

* bisection on single decisions
* Values cross plots as strings, because each tran makes a plot of its own.
let step = 0
while step < 12
  let hi_middle = ($hi_below + $hi_above) / 2
  let lo_middle = ($lo_below + $lo_above) / 2
  set hi_middle = "$&hi_middle"
  set lo_middle = "$&lo_middle"
  alter vyhi dc = $hi_middle
  alter vylo dc = $lo_middle
  tran 10p 12n 0 20p

  * HI rises for Y above its trip point, LO for Y below its own.
  let half = v(vdd)[0] / 2
  let hi_high = v(hi)[length(v(hi)) - 1] gt half
  let lo_high = v(lo)[length(v(lo)) - 1] gt half
  if hi_high
    set hi_above = $hi_middle
  else
    set hi_below = $hi_middle
  end
  if lo_high
    set lo_below = $lo_middle
  else
    set lo_above = $lo_middle
  end
  destroy
  let step = step + 1
end

let offset_hi_mv = (($hi_below + $hi_above) / 2 - 0.97) * 1000
let offset_lo_mv = (($lo_below + $lo_above) / 2 - 0.75) * 1000
let missed = 0
let hi_edge = ($hi_below = 0.837) | ($hi_above = 1.093)
let lo_edge = ($lo_below = 0.627) | ($lo_above = 0.883)
if hi_edge
  echo "warning: high comparator trip point outside the search"
  let offset_hi_mv = 1000
  let missed = missed + 1
end
if lo_edge
  echo "warning: low comparator trip point outside the search"
  let offset_lo_mv = 1000
  let missed = missed + 1
end

let offset_max_mv = abs(offset_hi_mv)
let larger = abs(offset_lo_mv) gt offset_max_mv
if larger
  let offset_max_mv = abs(offset_lo_mv)
end
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "missed = $&missed"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
