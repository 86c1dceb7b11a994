alevin-column residue settling of an amplify phase and the sample phase after it
* ============================================================================
* settle.sp  Residue settling in A2 and S2 after a gain-1 row
* ============================================================================

* run_decks.py puts the drivers of every switch that moves, their enables, the
* strobes, the pixel source and the ramped supply in place of the drives line.
* The row runs RST, SIG and S1 at gain 1 to bring Y to the level of the case,
* 10 mV past a bench threshold, then A2 and S2.

.include "$ROOT/benches/include/frozen_sources.sp"
.include "$ROOT/benches/include/frozen_column.sp"

* ---------------------------------------------------------------- strobe loads
* Each break and make line feeds up to 32 driver inputs.
Cbrk_t_n  brk_t_n   0         100f
Cbrk_b_n  brk_b_n   0         100f
Cmk       mk        0         100f

{drives}

* ---------------------------------------------------------------- options
* The figure is read to 0.04 mV, ten times finer than its limit, so the
* relative tolerance is 3e-5 of a residue near 1.3 V at most.
.options method=gear reltol=3e-5

.control
set num_threads=1
save y x hi lo

* With the reset switch on, Y rests at VCMI plus the offset.
alter vlevel dc = 0

* ---------------------------------------------------------------- A2 and S2
* Times in ns: the amplify edge, the sample edge and the end of the run.
tran 0.1n {stop_ns}n 0 2n

let t_before   = ({amplify_edge_ns} - 5) * 1e-9
let t_a90      = ({amplify_edge_ns} + 90) * 1e-9
let t_a_end    = ({sample_edge_ns} - 5) * 1e-9
let t_s90      = ({sample_edge_ns} + 90) * 1e-9
let t_s_end    = ({stop_ns} - 5) * 1e-9
meas tran y_before    find v(y)  at=$&t_before
meas tran hi_before   find v(hi) at=$&t_before
meas tran lo_before   find v(lo) at=$&t_before
meas tran y_a90       find v(y)  at=$&t_a90
meas tran y_a_end     find v(y)  at=$&t_a_end
meas tran y_s90       find v(y)  at=$&t_s90
meas tran y_s_end     find v(y)  at=$&t_s_end
echo "y_before = $&y_before" > settle.txt
echo "hi = $&hi_before" >> settle.txt
echo "lo = $&lo_before" >> settle.txt
echo "y_a90 = $&y_a90" >> settle.txt
echo "y_a_end = $&y_a_end" >> settle.txt
echo "y_s90 = $&y_s90" >> settle.txt
echo "y_s_end = $&y_s_end" >> settle.txt
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
