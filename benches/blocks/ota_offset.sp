ota input offset of four instances in the reset loop
* ============================================================================
* ota_offset.sp  OTA input offset with Y tied to X at VCMI
* ============================================================================

* ---------------------------------------------------------------- supply and references
Vdd    vdd    0     {vdd}
Vcmi   cmi_s  0     0.46
Rcmi   cmi_s  cmi   200

* ---------------------------------------------------------------- devices
* Four separate instances, so that each draws its own mismatch. Y is tied to
* X as the reset switch ties them, so Y - VCMI is the offset that CDS stores.
Ib1    ib1    0     10u
Ib2    ib2    0     10u
Ib3    ib3    0     10u
Ib4    ib4    0     10u
Xota1  cmi y1 y1 ib1 vdd 0  ota
Xota2  cmi y2 y2 ib2 vdd 0  ota
Xota3  cmi y3 y3 ib3 vdd 0  ota
Xota4  cmi y4 y4 ib4 vdd 0  ota

* ---------------------------------------------------------------- measures
* A Y outside 0.3 to 0.6 V means a lost operating point and is printed as
* 1000 mV, so the row fails.
.control
set num_threads=1
save cmi y1 y2 y3 y4
op

set worst = 0
foreach index 1 2 3 4
  let offset = (v(y{$index}) - v(cmi)) * 1000
  let lost = (v(y{$index}) lt 0.3) | (v(y{$index}) gt 0.6)
  if lost
    echo "warning: ota $index lost its operating point"
    let offset = 1000
  end
  echo "ota_offset_mv_$index = $&offset"
  let larger = abs(offset) gt abs($worst)
  if larger
    set worst = "$&offset"
  end
end

* The signed worst is for the whole-column run that takes the largest offset.
let ota_offset_worst_mv = $worst
let ota_offset_mv = abs(ota_offset_worst_mv)
echo "ota_offset_worst_mv = $&ota_offset_worst_mv"
echo "ota_offset_mv = $&ota_offset_mv"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
