cmp preamp gain and operating point
* ============================================================================
* cmp_gain.sp  Preamp gain and headroom of the comparator
* ============================================================================

* ---------------------------------------------------------------- sources
Vdd   vdd   0     {vdd}
Ib    ib    0     5u
Vstb  stb   0     0
Vthr  thr_s 0     0.965
Rthr  thr_s thr   200
Vy    y_s   0     0.965
Ry    y_s   y     2k
Cy    y     0     1p

* ---------------------------------------------------------------- device
Xdut  y thr stb out ib vdd 0  cmp
Cout  out 0   5f

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save v(xdut.pa_p) v(xdut.pa_n) v(xdut.tail) v(xdut.nb) v(ib) v(thr) v(y) i(vdd)

* gain at each threshold, threshold on inn
foreach tag 755 860 965
  let vt = $tag / 1000
  alter vthr dc = vt
  let lo = vt - 0.002
  let hi = vt + 0.002
  dc vy $&lo $&hi 0.0005
  let vd = v(xdut.pa_p) - v(xdut.pa_n)
  let gain = (vd[8] - vd[0]) / (v(y)[8] - v(y)[0])
  let pacm = (v(xdut.pa_p)[4] + v(xdut.pa_n)[4]) / 2
  let vtail = v(xdut.tail)[4]
  let idd = -i(vdd)[4] * 1e6
  echo "gain_$tag = $&gain"
  echo "pa_cm_$tag = $&pacm"
  echo "tail_$tag = $&vtail"
  echo "idd_ua_$tag = $&idd"
end

* tail headroom with the other input at each end
foreach tag 755 965
  let vt = $tag / 1000
  alter vthr dc = vt
  dc vy 0.42 1.30 0.44
  let t0 = v(xdut.tail)[0]
  let t2 = v(xdut.tail)[2]
  echo "tail_y042_$tag = $&t0"
  echo "tail_y130_$tag = $&t2"
end
.endc
.end
