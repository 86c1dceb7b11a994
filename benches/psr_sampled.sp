alevin-column held residue against the supply
* ============================================================================
* psr_sampled.sp  Held residue after S1 and A2 from the frozen RST state
* ============================================================================

* run_decks.py runs this deck at VDD and at VDD + 10 mV for each gain, with the
* drivers of every switch that moves from RST to A2 in place of the drives
* line. The charge that opening switches leave on X follows VDD and is held,
* which .ac cannot see.

.include "$ROOT/benches/include/frozen_sources.sp"
.include "$ROOT/benches/include/frozen_column.sp"

* ---------------------------------------------------------------- strobe loads
* Each break and make line feeds up to 32 driver inputs.
Cbrk_t_n  brk_t_n   0         100f
Cbrk_b_n  brk_b_n   0         100f
Cmk       mk        0         100f

{drives}

* ---------------------------------------------------------------- options
* At the default relative tolerance of 1e-3, Y at gain 8 moved by up to 0.9 mV
* between runs that differed only in their saved nodes. With the regulated
* driver supply, 1e-4 still left 0.15 mV of such scatter at ss_cold.
.options method=gear reltol=1e-5

.control
set num_threads=1
save y

* With the reset switch on, Y rests at VCMI plus the offset.
alter vlevel dc = 0
tran 0.1n {stop_ns}n 0 2n

let t_s1 = {s1_ns} * 1e-9
let t_a2 = {a2_ns} * 1e-9
meas tran y_s1 find v(y) at=$&t_s1
meas tran y_a2 find v(y) at=$&t_a2

* A measure keeps seven digits (0.1 uV at Y), where echo prints six.
set numdgt=10
print y_s1 > psr.txt
print y_a2 >> psr.txt
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
