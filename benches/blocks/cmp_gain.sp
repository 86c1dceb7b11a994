cmp preamp gain and operating point
* ============================================================================
* cmp_gain.sp  Preamp gain and device headroom of the comparator
* ============================================================================

* ---------------------------------------------------------------- sources
Vdd   vdd    0      {vdd}
Ib    ib     0      10u
Vstb  stb    0      0
Vthr  thr_s  0      0.97
Rthr  thr_s  thr    200
Vy    y_s    0      0.97
Ry    y_s    y      200

* ---------------------------------------------------------------- device
Xdut  y thr stb out ib vdd 0  cmp
Cout  out    0      10f

* ---------------------------------------------------------------- measures
* With the strobe low the operating point may put the SR latch at its
* metastable point.
.control
set num_threads=1
save v(xdut.pa_p) v(xdut.pa_n) v(xdut.tail) v(ib) v(y)

* gain around each threshold
set gain_min = 1000
foreach tag 750 860 970
  let vt = $tag / 1000
  alter vthr dc = vt
  let lo = vt - 0.002
  let hi = vt + 0.002
  dc vy $&lo $&hi 0.0005
  let vd = v(xdut.pa_p) - v(xdut.pa_n)
  let gain = (vd[8] - vd[0]) / (v(y)[8] - v(y)[0])
  let pacm = (v(xdut.pa_p)[4] + v(xdut.pa_n)[4]) / 2
  let vtail = v(xdut.tail)[4]
  echo "gain_$tag = $&gain"
  let lower = gain lt $gain_min
  if lower
    set gain_min = "$&gain"
  end
  echo "pa_cm_$tag = $&pacm"
  echo "tail_$tag = $&vtail"
end
let vib = v(ib)[4]
echo "ib_v = $&vib"
echo "gain_min = $gain_min"

* saturation margin Vds - Vdsat with Y at each end of its swing
* The input device that Y turns off is not reported at that end, and the loads
* are diodes or near them.
set margin_min = 10
foreach tag 750 970
foreach level 420 1300
  set case = t{$tag}_y{$level}
  let vt = $tag / 1000
  let vl = $level / 1000
  alter vthr dc = vt
  alter vy dc = vl
  op
  let mb3 = @m.xdut.xmb3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmb3.msky130_fd_pr__nfet_01v8[vdsat]
  let mb4 = @m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vdsat]
  let m1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let on_side = m1 * ($level gt $tag) + m2 * ($level le $tag)
  echo "vdsm_mb4_$case = $&mb4"
  echo "vdsm_pair_$case = $&on_side"
  echo "vdsm_mb3_$case = $&mb3"
  let lowest = mb3
  if mb4 < lowest
    let lowest = mb4
  end
  if on_side < lowest
    let lowest = on_side
  end
  let lower = lowest lt $margin_min
  if lower
    set margin_min = "$&lowest"
  end
end
end
echo "vdsm_min = $margin_min"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
