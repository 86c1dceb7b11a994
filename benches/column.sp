alevin-column whole-column conversions at each gain
* ============================================================================
* column.sp  Whole-column conversions at each gain from power-up
* ============================================================================

.include "$ROOT/benches/include/column_sources.sp"
.include "$ROOT/benches/include/column_clock.sp"
.include "$ROOT/build/stim/column.sp"
.include "$ROOT/benches/include/column_dut.sp"

* ---------------------------------------------------------------- options
* The bridges of d_cosim would force trtol to 1 and double the run time.
* At the default relative tolerance of 1e-3, Y at gain 8 moved by up to 0.9 mV
* between runs that differed only in their saved nodes. KLU, device bypass and
* a 5 ns largest step save a third of the run time with the same codes.
* A charge tolerance of 1e-13 C cut the run time by 40 % at tt with the same
* codes, but converted wrong codes at ff_hot (doc/notes.md, 41).
.options method=gear xtrtol=7 reltol=1e-4 klu bypass=1

* ---------------------------------------------------------------- measures
* Each row goes to rows.txt for scripts/column_post.py: Y at the end of SIG
* and of S1, the lowest X in S1, the references and the code.
.control
set num_threads=1
save xcore.y xcore.x vrp vcm vrn gain1 gain0 valid flag vdd hi lo
+    code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vsupply#branch
+    en_rst en_tx_a en_tx_b en_tx_c en_tx_d en_tx_e en_tx_f en_tx_g
+    en_tv_a en_tv_b en_tv_c en_tv_d en_tv_e en_tv_f en_tv_g
+    en_a_vin en_a_y en_a_vrp en_a_vcm en_a_vrn en_b_vin en_b_y en_b_vcm
+    en_c_vin en_c_y en_d_vin en_d_y en_e_y en_f_y en_g_vin en_thr_p en_thr_v
tran 1n $&t_stop 0 5n

echo "row gain y_signal y_s1 x_min vrp vcm vrn code flag" > rows.txt
let row = 0
while row < rows
  let begin = t_first + row * t_row
  let t_signal = begin + 1995e-9
  let t_s1 = begin + 2295e-9
  let t_s1_start = begin + 2000e-9
  let t_code = begin + t_row + 50e-9
  meas tran y_signal find v(xcore.y) at=$&t_signal
  meas tran y_s1 find v(xcore.y) at=$&t_s1
  meas tran x_min min v(xcore.x) from=$&t_s1_start to=$&t_s1
  meas tran ref_p find v(vrp) at=$&t_signal
  meas tran ref_m find v(vcm) at=$&t_signal
  meas tran ref_n find v(vrn) at=$&t_signal
  meas tran g1 find v(gain1) at=$&begin
  meas tran g0 find v(gain0) at=$&begin
  meas tran b9 find v(code9) at=$&t_code
  meas tran b8 find v(code8) at=$&t_code
  meas tran b7 find v(code7) at=$&t_code
  meas tran b6 find v(code6) at=$&t_code
  meas tran b5 find v(code5) at=$&t_code
  meas tran b4 find v(code4) at=$&t_code
  meas tran b3 find v(code3) at=$&t_code
  meas tran b2 find v(code2) at=$&t_code
  meas tran b1 find v(code1) at=$&t_code
  meas tran b0 find v(code0) at=$&t_code
  meas tran fl find v(flag) at=$&t_code
  let gain = 2 ^ (2 * (g1 gt 0.5) + (g0 gt 0.5))
  let code = 512*(b9 gt 0.5) + 256*(b8 gt 0.5) + 128*(b7 gt 0.5) + 64*(b6 gt 0.5) + 32*(b5 gt 0.5) + 16*(b4 gt 0.5) + 8*(b3 gt 0.5) + 4*(b2 gt 0.5) + 2*(b1 gt 0.5) + (b0 gt 0.5)
  let flagged = fl gt 0.5
  echo "$&row $&gain $&y_signal $&y_s1 $&x_min $&ref_p $&ref_m $&ref_n $&code $&flagged" >> rows.txt
  let row = row + 1
end

let t_end = t_first + rows * t_row
meas tran supply_current avg vsupply#branch from=$&t_first to=$&t_end
meas tran supply_voltage avg v(vdd) from=$&t_first to=$&t_end
let p_mw = -supply_current * supply_voltage * 1e3
echo "p_mw = $&p_mw"

* ---------------------------------------------------------------- cycle samples
* Every rising edge of every row, inside its break strobes (1 ns after it) and
* its make strobe (7 ns), for the enable check, and 5 ns before it and 50 ns
* after it for the residue of each cycle and the decisions that made it. The
* edges follow one another at 100 ns for all rows of a deck.
set tplot = $curplot
let y_node = v(xcore.y)
let edges = rows * 43
set wr_singlescale
set wr_vecnames
set enables = ( en_rst en_tx_a en_tx_b en_tx_c en_tx_d en_tx_e en_tx_f en_tx_g en_tv_a en_tv_b en_tv_c en_tv_d en_tv_e en_tv_f en_tv_g en_a_vin en_a_y en_a_vrp en_a_vcm en_a_vrn en_b_vin en_b_y en_b_vcm en_c_vin en_c_y en_d_vin en_d_y en_e_y en_f_y en_g_vin en_thr_p en_thr_v )

setplot new
let t_break = t_first + vector({$tplot}.edges) * 100e-9 + 1e-9
setscale t_break
let vdd = interpolate({$tplot}.vdd)
foreach name $enables
  let $name = interpolate({$tplot}.$name)
end
wrdata samples_break.txt vdd $enables

setplot new
let t_make = t_first + vector({$tplot}.edges) * 100e-9 + 7e-9
setscale t_make
let vdd = interpolate({$tplot}.vdd)
foreach name $enables
  let $name = interpolate({$tplot}.$name)
end
wrdata samples_make.txt vdd $enables

setplot new
let t_end = t_first + vector({$tplot}.edges) * 100e-9 - 5e-9
setscale t_end
let y = interpolate({$tplot}.y_node)
let vrp = interpolate({$tplot}.vrp)
let vcm = interpolate({$tplot}.vcm)
let vrn = interpolate({$tplot}.vrn)
wrdata samples_end.txt y vrp vcm vrn

setplot new
let t_middle = t_first + vector({$tplot}.edges) * 100e-9 + 50e-9
setscale t_middle
let vdd = interpolate({$tplot}.vdd)
let hi = interpolate({$tplot}.hi)
let lo = interpolate({$tplot}.lo)
let en_a_vrp = interpolate({$tplot}.en_a_vrp)
let en_a_vcm = interpolate({$tplot}.en_a_vcm)
let en_a_vrn = interpolate({$tplot}.en_a_vrn)
wrdata samples_middle.txt vdd hi lo en_a_vrp en_a_vcm en_a_vrn
setplot $tplot

shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
