alevin-column one conversion from power-up
* ============================================================================
* one.sp  One whole-column conversion from power-up
* ============================================================================

.include "$ROOT/benches/include/column_sources.sp"
.include "$ROOT/benches/include/column_clock.sp"
.include "$ROOT/build/stim/one.sp"
.include "$ROOT/benches/include/column_dut.sp"

* ---------------------------------------------------------------- options
* The bridges of d_cosim would force trtol to 1 and double the run time.
* Gear integration keeps Y within 0.1 mV of such a run.
.options method=gear xtrtol=7

* ---------------------------------------------------------------- measures
* Each row goes to rows.txt for scripts/column_post.py: Y at the end of SIG
* and of S1, the lowest X in S1, the references and the code.
.control
set num_threads=1
save xcore.y xcore.x vrp vcm vrn gain1 gain0 valid flag vdd
+    code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vsupply#branch
tran 1n $&t_stop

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
echo "code = $&code"

let t_end = t_first + rows * t_row
meas tran supply_current avg vsupply#branch from=$&t_first to=$&t_end
meas tran supply_voltage avg v(vdd) from=$&t_first to=$&t_end
let p_mw = -supply_current * supply_voltage * 1e3
echo "p_mw = $&p_mw"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
