alevin-column held residue against the supply
* ============================================================================
* psr_sampled.sp  Held residue after S1 and A2 at each gain
* ============================================================================

* run_decks.py runs this deck at VDD and at VDD + 10 mV. The charge that
* opening switches leave on X follows VDD and is held, which .ac cannot see.

.include "$ROOT/benches/include/column_sources.sp"
.include "$ROOT/benches/include/column_clock.sp"
.include "$ROOT/build/stim/psr.sp"
.include "$ROOT/benches/include/column_dut.sp"

* ---------------------------------------------------------------- options
* At the default relative tolerance of 1e-3, Y at gain 8 moved by up to 0.9 mV
* between runs that differed only in their saved nodes.
.options method=gear xtrtol=7 reltol=1e-4

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save xcore.y gain1 gain0
tran 1n $&t_stop

echo "row gain y_s1 y_a2" > rows.txt
let row = 0
while row < rows
  let begin = t_first + row * t_row
  let t_s1 = begin + 2295e-9
  let t_a2 = begin + 2395e-9
  meas tran y_s1 find v(xcore.y) at=$&t_s1
  meas tran y_a2 find v(xcore.y) at=$&t_a2
  meas tran g1 find v(gain1) at=$&begin
  meas tran g0 find v(gain0) at=$&begin
  let gain = 2 ^ (2 * (g1 gt 0.5) + (g0 gt 0.5))
  echo "$&row $&gain $&y_s1 $&y_a2" >> rows.txt
  let row = row + 1
end
.endc
.end
