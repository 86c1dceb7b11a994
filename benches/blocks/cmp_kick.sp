cmp kickback onto its inputs
* ============================================================================
* cmp_kick.sp  Kickback of the comparator onto Y and the threshold
* ============================================================================

* ---------------------------------------------------------------- supply and bias
Vdd   vdd    0      {vdd}
Ib    ib     0      10u

* ---------------------------------------------------------------- strobe
Vstb  stb_s  0      pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rstb  stb_s  stb    100

* ---------------------------------------------------------------- inputs
* inp stands for Y, the OTA output, as 5 kohm onto 1 pF. inn is a threshold through 200 ohm.
* inp steps 15 ns into each period, six time constants before the strobe, and runs
* +1 -1 +1 -1 mV at each threshold.
Vp    inp_s  0      pwl(
+ 0n 0.8540 115n 0.8540 116n 0.7510 215n 0.7510 216n 0.7490 315n 0.7490 316n 0.7510 415n 0.7510
+ 416n 0.7490 515n 0.7490 516n 0.8610 615n 0.8610 616n 0.8590 715n 0.8590 716n 0.8610
+ 815n 0.8610 816n 0.8590 915n 0.8590 916n 0.9710 1015n 0.9710 1016n 0.9690 1115n 0.9690
+ 1116n 0.9710 1215n 0.9710 1216n 0.9690 )
Rp    inp_s  inp    5k
Cp    inp    0      1p
Vn    inn_s  0      pwl(0n 0.860 115n 0.860 116n 0.750 515n 0.750 516n 0.860 915n 0.860 916n 0.970)
Rn    inn_s  inn    200

* ---------------------------------------------------------------- device
Xdut  inp inn stb out ib vdd 0  cmp
Cout  out    0      10f

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save inp inp_s inn inn_s
tran 10p 1300n 0 20p

* Each window runs from 5 ns before the strobe rises to 14 ns after it falls.
* The first decision at each threshold is skipped, since the 0.1 V step onto 1 pF
* has not settled to the microvolt by then.
let kick_p = abs(v(inp) - v(inp_s))
let kick_n = abs(v(inn) - v(inn_s))
let kick_inp_mv = 0
let kick_inn_mv = 0
foreach k 2 3 4 6 7 8 10 11 12
  let window = (time gt ($k * 100n + 45n)) * (time lt ($k * 100n + 114n))
  let peak = vecmax(kick_p * window) * 1000
  let kick_inp_mv = kick_inp_mv + (peak - kick_inp_mv) * (peak gt kick_inp_mv)
  let peak = vecmax(kick_n * window) * 1000
  let kick_inn_mv = kick_inn_mv + (peak - kick_inn_mv) * (peak gt kick_inn_mv)
end

echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
