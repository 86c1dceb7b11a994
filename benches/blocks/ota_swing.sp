ota open-loop gain across the output range
* ============================================================================
* ota_swing.sp  OTA open-loop gain against the output level
* ============================================================================

* ---------------------------------------------------------------- sources
* The servo holds Y at the level of Vlevel through 1 GH, and the 1 F capacitor
* grounds inn for the signal, so the .ac reads the open-loop gain at that level.
Vdd     vdd     0   {vdd}
Iib     ib      0   10u
Vcmi    cmi_s   0   dc 0.46 ac 1
Rcmi    cmi_s   inp 200
Vlevel  level   0   0.86
Bservo  servo   0   v = 0.46 + v(out) - v(level)
Lservo  servo   inn 1G
Cservo  inn     0   1

* ---------------------------------------------------------------- device
Xdut    inp inn out ib vdd 0  ota
Cload   out 0   1p

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save out inp
let gain_min = 200

foreach tag 042 050 060 070 080 090 100 110 120 130
  let target = $tag / 100
  alter vlevel dc = target
  ac lin 1 10 10
  let gain = db(v(out) / v(inp))
  echo "ota_gain_db_$tag = $&gain"
  if gain < gain_min
    let gain_min = gain
  end
end
echo "ota_gain_min_db = $&gain_min"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
