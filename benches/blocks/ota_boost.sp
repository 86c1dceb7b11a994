ota cascode boosters at both ends of the output range
* ============================================================================
* ota_boost.sp  Booster levels and headroom
* ============================================================================

* ---------------------------------------------------------------- sources
* The servo moves inn until Y sits at the level set by Vlevel, as in ota_op.
Vdd     vdd     0   {vdd}
Iib     ib      0   10u
Vcmi    cmi_s   0   0.46
Rcmi    cmi_s   inp 200
Vlevel  level   0   0.86
Bservo  servo_s 0   v = 0.46 + v(out) - v(level)
Rservo  servo_s inn 200

* ---------------------------------------------------------------- device
Xdut    inp inn out ib vdd 0  ota
Cload   out 0   0.8p

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save out xdut.boost_n xdut.boost_p xdut.fold_minus xdut.load_minus xdut.shift_minus xdut.boost_p_tail xdut.boost_n_tail
let margin_min = 10

foreach tag 042 086 130
  let target = $tag / 100
  alter vlevel dc = target
  op

  * booster outputs and the nodes they hold
  let boost_n = v(xdut.boost_n)
  let boost_p = v(xdut.boost_p)
  let fold    = v(xdut.fold_minus)
  let load    = v(xdut.load_minus)
  let shift   = v(xdut.shift_minus)
  let tail_p  = v(xdut.boost_p_tail)
  let tail_n  = v(xdut.boost_n_tail)
  echo "ota_boost_n_v_$tag = $&boost_n"
  echo "ota_boost_p_v_$tag = $&boost_p"
  echo "ota_boost_fold_v_$tag = $&fold"
  echo "ota_boost_load_v_$tag = $&load"
  echo "ota_boost_shift_v_$tag = $&shift"
  echo "ota_boost_p_tail_v_$tag = $&tail_p"
  echo "ota_boost_n_tail_v_$tag = $&tail_n"

  * margins of every booster device
  let low = 10
  foreach dev xm13 xm14 xm18 xm19 xm20 xm21 xm24
    let vds   = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let m = vds - vdsat
    echo "ota_boost_margin_{$dev}_$tag = $&m"
    if m < low
      let low = m
    end
  end
  foreach dev xm11 xm12 xm15 xm22 xm23
    let vds   = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    let m = vds - vdsat
    echo "ota_boost_margin_{$dev}_$tag = $&m"
    if m < low
      let low = m
    end
  end
  foreach dev xm16 xm17
    let vds   = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])
    let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let m = vds - vdsat
    echo "ota_boost_margin_{$dev}_$tag = $&m"
    if m < low
      let low = m
    end
  end
  echo "ota_boost_margin_low_$tag = $&low"
  if low < margin_min
    let margin_min = low
  end
end
echo "ota_boost_margin_min = $&margin_min"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
