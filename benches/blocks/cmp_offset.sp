cmp offset by slow ramps
* ============================================================================
* cmp_offset.sp  Systematic offset and hysteresis of the comparator
* ============================================================================

* ---------------------------------------------------------------- supply and bias
Vdd   vdd    0      {vdd}
Ib    ib     0      10u

* ---------------------------------------------------------------- strobe
* A 40 ns period keeps the run short. Each decision still takes under 1 ns.
Vstb  stb_s  0      pulse(0 {vdd} 20n 1n 1n 19n 40n)
Rstb  stb_s  stb    100

* ---------------------------------------------------------------- inputs
* Each 3.6 us segment holds inn at one threshold and ramps inp from -2 to +2 mV
* and back at 0.1 mV per strobe.
Vp    inp_s  0      pwl(
+ 0u 0.7530 0.2u 0.7530 1.8u 0.7570 2u 0.7570 3.6u 0.7530 3.601u 0.8580 3.8u 0.8580 5.4u 0.8620
+ 5.6u 0.8620 7.2u 0.8580 7.201u 0.9630 7.4u 0.9630 9u 0.9670 9.2u 0.9670 10.8u 0.9630 )
Rp    inp_s  inp    200
Vn    inn_s  0      pwl(0u 0.755 3.6u 0.755 3.601u 0.860 7.2u 0.860 7.201u 0.965)
Rn    inn_s  inn    200

* ---------------------------------------------------------------- device
Xdut  inp inn stb out ib vdd 0  cmp
Cout  out    0      10f

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save vdd out

* Keep the step at 20 ps or less. At 200 ps ngspice lets the latch regenerate the wrong way.
tran 10p 10.8u 0 20p
let half = v(vdd)[0] / 2
let out_high = v(out) gt half
let slope = 4m / 1.6u
let missed = 0
let hysteresis = 0

* trip points, first out edge in each ramp
* Strobes fall on the 0.1 mV grid offset by 0.05 mV, so an offset reads to about 0.05 mV.
foreach tag 755 860 965
  let t0 = 3.6u * (($tag - 755) gt 0) + 3.6u * (($tag - 860) gt 0)

  let window = (time gt (t0 + 0.2u)) * (time lt (t0 + 1.84u))
  let hit = out_high * window
  let t_up = vecmin(time * hit + (1 - hit))
  let v_up = -2m + (t_up - t0 - 0.2u) * slope

  let window = (time gt (t0 + 2u)) * (time lt (t0 + 3.6u))
  let hit = (1 - out_high) * window
  let t_down = vecmin(time * hit + (1 - hit))
  let v_down = 2m - (t_down - t0 - 2u) * slope

  let missed = missed + (t_up gt 0.5) + (t_down gt 0.5)
  let offset = (v_up + v_down) / 2 * 1000
  let width = (v_up - v_down) * 1000
  let hysteresis = hysteresis + (width - hysteresis) * (width gt hysteresis)
  echo "offset_mv_$tag = $&offset"
end

echo "hysteresis_mv = $&hysteresis"
echo "missed = $&missed"
.endc
.end
