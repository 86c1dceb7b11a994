ota operating point and headroom at both ends of the output range
* ============================================================================
* ota_op.sp  OTA headroom, current and noise factor
* ============================================================================

* ---------------------------------------------------------------- sources
* The servo moves inn until Y sits at the level set by Vlevel, as the column's loop does through X.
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
save out inn i(Vdd)
let margin_min = 10

foreach tag 042 086 130
  let target = $tag / 100
  alter vlevel dc = target
  op
  let idd = -i(vdd) * 1e6
  echo "ota_idd_ua_$tag = $&idd"
  let low = 10

  * margins of every device
  foreach dev xm3 xm4 xm5 xm6 xmb3 xmb3c xmb5 xmb6
    let vds   = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let m = vds - vdsat
    echo "ota_vds_margin_{$dev}_$tag = $&m"
    if m < low
      let low = m
    end
  end
  foreach dev xm7 xm8 xmb1 xmb2 xmb4 xmb7 xmt xmtc
    let vds   = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    let m = vds - vdsat
    echo "ota_vds_margin_{$dev}_$tag = $&m"
    if m < low
      let low = m
    end
  end
  foreach dev xm1 xm2 xm9 xm10
    let vds   = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let m = vds - vdsat
    echo "ota_vds_margin_{$dev}_$tag = $&m"
    if m < low
      let low = m
    end
  end
  echo "ota_vds_margin_low_$tag = $&low"
  if $tag = 086
    continue
  end
  if low < margin_min
    let margin_min = low
  end
end
echo "ota_vds_margin_min = $&margin_min"

* noise factor at mid-scale, gamma of 2/3
alter vlevel dc = 0.86
op
let gm_in   = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_sink = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[gm]
let gm_load = @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_in   = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let id_sink = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[id])
let id_load = abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[id])
let gmid_in   = gm_in / id_in
let gmid_sink = gm_sink / id_sink
let gmid_load = gm_load / id_load
let f_noise = 4 / 3 * (1 + gm_sink / gm_in + gm_load / gm_in)
let gm_in_us = gm_in * 1e6
let id_in_ua = id_in * 1e6
let id_sink_ua = id_sink * 1e6
let id_load_ua = id_load * 1e6
echo "ota_gm_in_us = $&gm_in_us"
echo "ota_id_in_ua = $&id_in_ua"
echo "ota_id_sink_ua = $&id_sink_ua"
echo "ota_id_load_ua = $&id_load_ua"
echo "ota_gmid_in = $&gmid_in"
echo "ota_gmid_sink = $&gmid_sink"
echo "ota_gmid_load = $&gmid_load"
echo "ota_noise_factor = $&f_noise"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
