alevin-column step of Y from SIG to S1 in one row from power-up
* ============================================================================
* s1_step.sp  Step of Y from the end of SIG to the end of S1
* ============================================================================

.include "$ROOT/benches/include/column_sources.sp"
.include "$ROOT/benches/include/column_clock.sp"
.include "$ROOT/build/stim/column.sp"
.include "$ROOT/benches/include/column_dut.sp"

* ---------------------------------------------------------------- options
* The step spreads by about 0.1 mV over the signal range, where Y at reltol
* 1e-4 moved by as much between tolerances (doc/notes.md, 49), so this deck
* runs at 1e-5 and stops after S1.
.options method=gear xtrtol=7 reltol=1e-5 klu bypass=1

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save xcore.y xcore.x vdd
+    en_rst en_tx_a en_tx_b en_tx_c en_tx_d en_tx_e en_tx_f en_tx_g
+    en_tv_a en_tv_b en_tv_c en_tv_d en_tv_e en_tv_f en_tv_g
+    en_a_vin en_a_y en_a_vrp en_a_vcm en_a_vrn en_b_vin en_b_y en_b_vcm
+    en_c_vin en_c_y en_d_vin en_d_y en_e_y en_f_y en_g_vin en_thr_p en_thr_v
let t_s1 = t_first + 2295e-9
let t_short = t_first + 2310e-9
tran 1n $&t_short 0 5n

let t_signal = t_first + 1995e-9
let t_s1_start = t_first + 2000e-9
meas tran y_signal find v(xcore.y) at=$&t_signal
meas tran y_s1 find v(xcore.y) at=$&t_s1
meas tran x_min min v(xcore.x) from=$&t_s1_start to=$&t_s1
echo "y_signal = $&y_signal" > s1.txt
echo "y_s1 = $&y_s1" >> s1.txt
echo "x_min = $&x_min" >> s1.txt

* enables at the break and make strobes of the 23 edges up to S1
set tplot = $curplot
set wr_singlescale
set wr_vecnames
set enables = ( en_rst en_tx_a en_tx_b en_tx_c en_tx_d en_tx_e en_tx_f en_tx_g en_tv_a en_tv_b en_tv_c en_tv_d en_tv_e en_tv_f en_tv_g en_a_vin en_a_y en_a_vrp en_a_vcm en_a_vrn en_b_vin en_b_y en_b_vcm en_c_vin en_c_y en_d_vin en_d_y en_e_y en_f_y en_g_vin en_thr_p en_thr_v )

setplot new
let t_break = t_first + vector(23) * 100e-9 + 1e-9
setscale t_break
let vdd = interpolate({$tplot}.vdd)
foreach name $enables
  let $name = interpolate({$tplot}.$name)
end
wrdata samples_break.txt vdd $enables

setplot new
let t_make = t_first + vector(23) * 100e-9 + 7e-9
setscale t_make
let vdd = interpolate({$tplot}.vdd)
foreach name $enables
  let $name = interpolate({$tplot}.$name)
end
wrdata samples_make.txt vdd $enables
setplot $tplot

shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
