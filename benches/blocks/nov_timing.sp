nov break and make strobe timing
* ============================================================================
* nov_timing.sp  Strobe timing after the rising clock edge
* ============================================================================

* ---------------------------------------------------------------- clock and enables
* Rising edges cross half supply at 50 ns + k 100 ns, falling edges 50 ns later.
* change falls at the falling edge at 300 ns, so the edge at 350 ns must give
* no break or make strobe. It rises again at the falling edge at 400 ns, 0.2 ns
* after the clock, earlier than the control launches it, and that edge must
* stay quiet too.
Vdd   vdd   0   {vdd}
Vclk  clks  0   PULSE(0 {vdd} 49.5n 1n 1n 49n 100n)
Rclk  clks  clk 100
Ven   ens   0   PWL(0 0  252n 0  252.2n {vdd}  352n {vdd}  352.2n 0)
Ren   ens   cmp_en 200
Vchg  chgs  0   PWL(0 {vdd}  300n {vdd}  300.2n 0  400.1n 0  400.3n {vdd})
Rchg  chgs  change 200

* ---------------------------------------------------------------- strobe generator and loads
* The break lines are active low and feed 15 and 17 driver inputs of about
* 3.5 fF, the make line 32 of about 2 fF, plus wire.
Xnov  clk cmp_en change brk_t_n brk_b_n mk strobe vdd 0  nov
Cbt   brk_t_n  0  100f
Cbb   brk_b_n  0  100f
Cmk   mk       0  100f
Cst   strobe   0  40f

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save vdd clk brk_t_n brk_b_n mk strobe
tran 10p 460n

meas tran vsup find v(vdd) at=10n
let v_half = vsup * 0.5

* pulse edges after the clock edge at 250 ns
meas tran t_clk      when v(clk)=$&v_half   rise=1 td=240n
meas tran t_bt_start when v(brk_t_n)=$&v_half fall=1 td=240n
meas tran t_bt_end   when v(brk_t_n)=$&v_half rise=1 td=240n
meas tran t_bb_start when v(brk_b_n)=$&v_half fall=1 td=240n
meas tran t_bb_end   when v(brk_b_n)=$&v_half rise=1 td=240n
meas tran t_mk_rise  when v(mk)=$&v_half    rise=1 td=240n
meas tran t_mk_fall  when v(mk)=$&v_half    fall=1 td=240n
let brk_t_start_ns = (t_bt_start - t_clk) * 1e9
let brk_t_end_ns   = (t_bt_end - t_clk) * 1e9
let brk_b_start_ns = (t_bb_start - t_clk) * 1e9
let brk_b_end_ns   = (t_bb_end - t_clk) * 1e9
let mk_start_ns    = (t_mk_rise - t_clk) * 1e9
let mk_end_ns      = (t_mk_fall - t_clk) * 1e9
let break_lag_ns   = brk_b_start_ns - brk_t_start_ns
let make_gap_ns    = mk_start_ns - brk_b_start_ns
let make_clear_ns  = mk_start_ns - brk_b_end_ns

* quiet through the falling edge at 300 ns
meas tran bt_fall_min min v(brk_t_n) from=295n to=345n
meas tran bb_fall_min min v(brk_b_n) from=295n to=345n
meas tran mk_fall_max max v(mk)      from=295n to=345n
let quiet    = vector(3)
let quiet[0] = vsup - bt_fall_min
let quiet[1] = vsup - bb_fall_min
let quiet[2] = mk_fall_max
let falling_edge_mv = 1000 * vecmax(quiet)

* quiet through the rising edge with change low, and the falling edge where it rises
meas tran bt_gated_min min v(brk_t_n) from=345n to=445n
meas tran bb_gated_min min v(brk_b_n) from=345n to=445n
meas tran mk_gated_max max v(mk)      from=345n to=445n
let gated    = vector(3)
let gated[0] = vsup - bt_gated_min
let gated[1] = vsup - bb_gated_min
let gated[2] = mk_gated_max
let gated_edge_mv = 1000 * vecmax(gated)
let quiet_edge_mv = 1000 * vecmax(quiet)
if gated_edge_mv > quiet_edge_mv
  let quiet_edge_mv = gated_edge_mv
end

* strobe while the clock is low with cmp_en high, and never with it low
meas tran t_clk_fall  when v(clk)=$&v_half    fall=1 td=290n
meas tran t_st_rise   when v(strobe)=$&v_half rise=1 td=290n
meas tran t_clk_rise  when v(clk)=$&v_half    rise=1 td=340n
meas tran t_st_fall   when v(strobe)=$&v_half fall=1 td=340n
meas tran st_off_max  max v(strobe) from=395n to=455n
let strobe_on_ns   = (t_st_rise - t_clk_fall) * 1e9
let strobe_off_ns  = (t_st_fall - t_clk_rise) * 1e9
let strobe_idle_mv = 1000 * st_off_max

echo "brk_t_start_ns = $&brk_t_start_ns"
echo "brk_t_end_ns = $&brk_t_end_ns"
echo "brk_b_start_ns = $&brk_b_start_ns"
echo "brk_b_end_ns = $&brk_b_end_ns"
echo "mk_start_ns = $&mk_start_ns"
echo "mk_end_ns = $&mk_end_ns"
echo "break_lag_ns = $&break_lag_ns"
echo "make_gap_ns = $&make_gap_ns"
echo "make_clear_ns = $&make_clear_ns"
echo "falling_edge_mv = $&falling_edge_mv"
echo "gated_edge_mv = $&gated_edge_mv"
echo "quiet_edge_mv = $&quiet_edge_mv"
echo "strobe_on_ns = $&strobe_on_ns"
echo "strobe_off_ns = $&strobe_off_ns"
echo "strobe_idle_mv = $&strobe_idle_mv"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
