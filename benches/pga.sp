alevin-column PGA gain with CDS at one setting and pixel level
* ============================================================================
* pga.sp  CDS output at the end of SIG from the frozen RST state
* ============================================================================

* run_decks.py puts the reset switch's driver, its enable, the strobes, the
* pixel source and the ramped supply in place of the drives line, and sets the
* sample times. Every other switch holds its RST state of the gain through the
* frozen bench's gate sources, which is also its SIG state.

.include "$ROOT/benches/include/frozen_sources.sp"
.include "$ROOT/benches/include/frozen_column.sp"

* ---------------------------------------------------------------- strobe loads
* Each break and make line feeds up to 32 driver inputs.
Cbrk_t_n  brk_t_n   0         100f
Cbrk_b_n  brk_b_n   0         100f
Cmk       mk        0         100f

{drives}

* ---------------------------------------------------------------- options
.options method=gear

.control
set num_threads=1
save y vin

* With the reset switch on, Y rests at VCMI plus the offset.
alter vlevel dc = 0
tran 0.1n {stop_ns}n 0 2n

let t_reset  = {reset_ns} * 1e-9
let t_signal = {signal_ns} * 1e-9
meas tran y_signal   find v(y)   at=$&t_signal
meas tran vin_reset  find v(vin) at=$&t_reset
meas tran vin_signal find v(vin) at=$&t_signal
echo "y_signal = $&y_signal" > pga.txt
echo "vin_reset = $&vin_reset" >> pga.txt
echo "vin_signal = $&vin_signal" >> pga.txt
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
