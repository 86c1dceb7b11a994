nsw on-resistance of the top-plate and reset switches
* ============================================================================
* nsw_ron.sp  Top-plate and reset switch resistance at 0.46 V
* ============================================================================

* ---------------------------------------------------------------- sources
Vdd   vdd  0   {vdd}
Vcm   cm   0   0.46
Vcm1  cm1  0   0.45
Vlo   lo   0   0

* ---------------------------------------------------------------- switches held on
* The gates sit at the regulated driver supply, refreshed as with the reset
* switch on.
Xreg  vdd vdd vtop 0  vtopreg
Xr1   cm r1 vtop lo 0  nsw
Xr2   cm r2 vtop lo 0  nsw_min
Xr3   cm r3 vtop lo 0  nsw_rst
Vr1   r1 cm1 0
Vr2   r2 cm1 0
Vr3   r3 cm1 0

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save i(Vr1) i(Vr2) i(Vr3)
op
let ron_nsw     = 0.01 / abs(i(Vr1))
let ron_nsw_min = 0.01 / abs(i(Vr2))
let ron_nsw_rst = 0.01 / abs(i(Vr3))
echo "ron_nsw = $&ron_nsw"
echo "ron_nsw_min = $&ron_nsw_min"
echo "ron_nsw_rst = $&ron_nsw_rst"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
