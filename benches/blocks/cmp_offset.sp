cmp offset by bisection on single decisions
* ============================================================================
* cmp_offset.sp  Input offset of the comparator at each threshold
* ============================================================================

* ---------------------------------------------------------------- supply and bias
Vdd   vdd    0      {vdd}
Ib    ib     0      10u

* ---------------------------------------------------------------- strobe
* Each trial is one decision from the operating point, strobe high 1 to 11 ns.
Vstb  stb_s  0      pulse(0 {vdd} 1n 0.2n 0.2n 10n 100n)
Rstb  stb_s  stb    100

* ---------------------------------------------------------------- inputs
Vp    inp_s  0      0.86
Rp    inp_s  inp    200
Vn    inn_s  0      0.86
Rn    inn_s  inn    200

* ---------------------------------------------------------------- device
Xdut  inp inn stb out ib vdd 0  cmp
Cout  out    0      10f

* ---------------------------------------------------------------- measures
* Nine decisions halve a search of +-16 mV around the threshold down to
* 0.0625 mV. A trip point at the edge of the search is out of reach and is
* printed as 1000 mV. Decisions that follow an opposite one are left to
* cmp_decide.
.control
set num_threads=1
set worst = 0
set missed = 0

foreach tag 755 860 965
  let vt = $tag / 1000
  set vt = "$&vt"
  alter vn dc = $vt

  let low = $vt - 0.016
  let high = $vt + 0.016
  set low = "$&low"
  set high = "$&high"
  set below = $low
  set above = $high

  * bisection on single decisions
  * Values cross plots as strings, because each tran makes a plot of its own.
  delete all
  save out vdd
  let step = 0
  while step < 9
    let middle = ($below + $above) / 2
    set middle = "$&middle"
    alter vp dc = $middle
    tran 10p 12n 0 20p
    let high_out = v(out)[length(v(out)) - 1] gt (v(vdd)[0] / 2)
    if high_out
      set above = $middle
    else
      set below = $middle
    end
    destroy
    let step = step + 1
  end

  let offset = (($below + $above) / 2 - $vt) * 1000
  let edge = ($below = $low) | ($above = $high)
  if edge
    echo "warning: trip point at $vt V outside the search"
    let offset = 1000
    let missed = $missed + 1
    set missed = "$&missed"
  end
  echo "offset_mv_$tag = $&offset"
  let larger = abs(offset) gt abs($worst)
  if larger
    set worst = "$&offset"
  end
end

* The largest offset keeps its sign, for the spread over samples.
let offset_mv = $worst
echo "offset_mv = $&offset_mv"
echo "missed = $missed"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
