cmp decisions at 1 and 100 mV
* ============================================================================
* cmp_decide.sp  Decision delay and correctness of the comparator
* ============================================================================

* ---------------------------------------------------------------- supply and bias
Vdd   vdd    0      {vdd}
Ib    ib     0      10u

* ---------------------------------------------------------------- strobe
* High for the second half of each 100 ns period, as in a sampling phase.
Vstb  stb_s  0      pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rstb  stb_s  stb    100

* ---------------------------------------------------------------- inputs
* inn holds the threshold and inp steps 5 ns after each strobe falls.
* Period 0 sets out low, then each common mode runs +1 -1 +100 -1 +1 -100 +1 -1 mV,
* so that every decision flips out.
Vp    inp_s  0      pwl(
+ 0n 0.7550 105n 0.7550 106n 0.7510 205n 0.7510 206n 0.7490 305n 0.7490 306n 0.8500 405n 0.8500
+ 406n 0.7490 505n 0.7490 506n 0.7510 605n 0.7510 606n 0.6500 705n 0.6500 706n 0.7510
+ 805n 0.7510 806n 0.7490 905n 0.7490 906n 0.8610 1005n 0.8610 1006n 0.8590 1105n 0.8590
+ 1106n 0.9600 1205n 0.9600 1206n 0.8590 1305n 0.8590 1306n 0.8610 1405n 0.8610 1406n 0.7600
+ 1505n 0.7600 1506n 0.8610 1605n 0.8610 1606n 0.8590 1705n 0.8590 1706n 0.9710 1805n 0.9710
+ 1806n 0.9690 1905n 0.9690 1906n 1.0700 2005n 1.0700 2006n 0.9690 2105n 0.9690 2106n 0.9710
+ 2205n 0.9710 2206n 0.8700 2305n 0.8700 2306n 0.9710 2405n 0.9710 2406n 0.9690 )
Rp    inp_s  inp    200
Vn    inn_s  0      pwl(0n 0.860 105n 0.860 106n 0.750 905n 0.750 906n 0.860 1705n 0.860 1706n 0.970)
Rn    inn_s  inn    200

* ---------------------------------------------------------------- device
Xdut  inp inn stb out ib vdd 0  cmp
Cout  out    0      10f

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save vdd stb out

* Keep the step at 20 ps or less. At 200 ps ngspice lets the latch regenerate the wrong way.
tran 10p 2500n 0 20p
let half = v(vdd)[0] / 2

compose pattern values 1 (-1) 100 (-1) 1 (-100) 1 (-1)
let dmv = vector(24)
let dly = vector(24)
let wrong = 0
let strobe_high = v(stb) gt half
let out_high = v(out) gt half

* Each decision is judged between 10 ns before its strobe and 1 ns before the strobe falls.
* Edge times come from the first sample past half swing, good to the 20 ps step.
let k = 1
while k <= 24
  let dd = pattern[k - 1 - 8 * floor((k - 1) / 8)]
  let dmv[k - 1] = dd
  let want = dd gt 0
  let window = (time gt (k * 100n + 40n)) * (time lt (k * 100n + 99n))
  let hit = strobe_high * window
  let ts = vecmin(time * hit + (1 - hit))
  let hit = (out_high eq want) * window
  let to = vecmin(time * hit + (1 - hit))
  let last = (time gt (k * 100n + 98n)) * window
  let ok = vecmax((out_high eq want) * last)
  let wrong = wrong + 1 - ok
  let dly[k - 1] = ((to - ts) * 1e9) * ok + 50 * (1 - ok)
  let k = k + 1
end

* delays by group, 1 mV decisions are those with |dmv| = 1
let small = abs(dmv) eq 1
let d1 = dly * small
let d100 = dly * (1 - small)
let dly_1mv_755_ns = vecmax(d1[0,7])
let dly_1mv_860_ns = vecmax(d1[8,15])
let dly_1mv_965_ns = vecmax(d1[16,23])
let dly_1mv_ns = vecmax(d1)
let dly_100mv_ns = vecmax(d100)

* out edges after the first period, one per decision
let hb = (v(out) gt half) * (time gt 100n)
let n = length(hb)
let edges = mean(abs(hb[1,n - 1] - hb[0,n - 2])) * (n - 1)
let extra_edges = abs(edges - 24)

echo "dly_1mv_ns = $&dly_1mv_ns"
echo "dly_1mv_755_ns = $&dly_1mv_755_ns"
echo "dly_1mv_860_ns = $&dly_1mv_860_ns"
echo "dly_1mv_965_ns = $&dly_1mv_965_ns"
echo "dly_100mv_ns = $&dly_100mv_ns"
echo "wrong = $&wrong"
echo "extra_edges = $&extra_edges"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
