alevin-column residue settling in A2 and S2
* ============================================================================
* settle.sp  Residue settling of the first amplify and sample phases
* ============================================================================

* run_decks.py sets the bench threshold and adds the clock, which either runs
* as usual or stretches A2 and S2 to {phase_ns} ns for the settled values.

.include "$ROOT/benches/include/column_sources.sp"
.include "$ROOT/build/stim/settle.sp"
.include "$ROOT/benches/include/column_dut.sp"

* ---------------------------------------------------------------- options
.options method=gear xtrtol=7

* ---------------------------------------------------------------- measures
.control
set num_threads=1
alter @vvthp[pwl] = [ 0 0 200e-9 {vthp_bench} ]
save xcore.y hi
let phase = {phase_ns} * 1e-9
let t_amplify = t_first + 2300e-9
let t_sample = t_amplify + phase
let t_stop = t_sample + phase + 10e-9
tran 1n $&t_stop

let t_before = t_amplify - 5e-9
let t_read_amplify = t_amplify + 90e-9
let t_read_sample = t_sample + 90e-9
if phase gt 200e-9
  let t_read_amplify = t_sample - 5e-9
  let t_read_sample = t_stop - 15e-9
end
let t_before_sample = t_sample - 5e-9
meas tran hi_s1 find v(hi) at=$&t_before
meas tran y_before_amplify find v(xcore.y) at=$&t_before
meas tran y_amplify find v(xcore.y) at=$&t_read_amplify
meas tran y_before_sample find v(xcore.y) at=$&t_before_sample
meas tran y_sample find v(xcore.y) at=$&t_read_sample
echo "hi = $&hi_s1" > settle.txt
echo "y_before_amplify = $&y_before_amplify" >> settle.txt
echo "y_amplify = $&y_amplify" >> settle.txt
echo "y_before_sample = $&y_before_sample" >> settle.txt
echo "y_sample = $&y_sample" >> settle.txt
.endc
.end
