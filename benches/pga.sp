alevin-column PGA gain with CDS at each setting
* ============================================================================
* pga.sp  PGA gain with CDS from two pixel levels a gain
* ============================================================================

.include "$ROOT/benches/include/column_sources.sp"
.include "$ROOT/benches/include/column_clock.sp"
.include "$ROOT/build/stim/pga.sp"
.include "$ROOT/benches/include/column_dut.sp"

* ---------------------------------------------------------------- options
* The bridges of d_cosim would force trtol to 1 and double the run time.
* Gear integration keeps Y within 0.1 mV of such a run.
.options method=gear xtrtol=7

* ---------------------------------------------------------------- measures
* Each row gives Y at the end of SIG and the line at the end of RST and SIG,
* for scripts/pga_post.py.
.control
set num_threads=1
save xcore.y vin gain1 gain0
tran 1n $&t_stop

echo "row gain y_signal vin_reset vin_signal" > rows.txt
let row = 0
while row < rows
  let begin = t_first + row * t_row
  let t_reset = begin + 995e-9
  let t_signal = begin + 1995e-9
  meas tran y_signal find v(xcore.y) at=$&t_signal
  meas tran vin_reset find v(vin) at=$&t_reset
  meas tran vin_signal find v(vin) at=$&t_signal
  meas tran g1 find v(gain1) at=$&begin
  meas tran g0 find v(gain0) at=$&begin
  let gain = 2 ^ (2 * (g1 gt 0.5) + (g0 gt 0.5))
  echo "$&row $&gain $&y_signal $&vin_reset $&vin_signal" >> rows.txt
  let row = row + 1
end
.endc
.end
