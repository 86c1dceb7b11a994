ota open-loop gain across the residue range
* ============================================================================
* ota_gain.sp  OTA open-loop gain from 0.44 to 1.28 V
* ============================================================================

* ---------------------------------------------------------------- sources
* The servo holds Y at the level of Vlevel through 1 GH, and the 1 F capacitor
* grounds inn for the signal, as in ota_swing.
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

foreach tag 044 048 056 064 072 080 086 092 100 108 116 124 128
  let target = $tag / 100
  alter vlevel dc = target
  ac lin 1 10 10
  let gain = db(v(out) / v(inp))
  echo "ota_range_gain_db_$tag = $&gain"
  if gain < gain_min
    let gain_min = gain
  end
end
echo "ota_range_gain_min_db = $&gain_min"
.endc
.end
