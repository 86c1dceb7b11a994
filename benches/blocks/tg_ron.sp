tg on-resistance over the bottom-plate range
* ============================================================================
* tg_ron.sp  Transmission gate on-resistance from 0.4 to 1.3 V
* ============================================================================

* ---------------------------------------------------------------- sources
* b follows 10 mV below a, so the current at each level reads the resistance there.
Vdd   vdd  0   {vdd}
Vg    g    0   {vdd}
Vgb   gb   0   0
Va    a    0   dc 0.4
Bb    b    0   v = v(a) - 0.01

* ---------------------------------------------------------------- device
Xdut  a b g gb vdd 0  tg

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save a i(Va)
dc Va 0.4 1.3 0.005
let ron = 0.01 / abs(i(Va))
meas dc ron_max  max ron
meas dc ron_0v4  find ron at=0.4
meas dc ron_0v86 find ron at=0.86
meas dc ron_1v3  find ron at=1.295

* worst level and the time constant with 9C
let ron_max_kohm = ron_max / 1000
let tau_9c_ns    = ron_max * 675e-15 * 1e9
echo "ron_max_kohm = $&ron_max_kohm"
echo "tau_9c_ns = $&tau_9c_ns"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
