swdrv make, break and hold with the largest gate loads
* ============================================================================
* swdrv_step.sp  Switch driver delays and hold through five clock edges
* ============================================================================

* ---------------------------------------------------------------- supply and enable
Vdd   vdd   0   {vdd}
Vref  mid   0   0.86

* en changes at falling clock edges. Edges at 50, 150, 250, 350 and 450 ns
* give break, make, hold on, break and hold off.
Ven   ens   0   PWL(0 0  100n 0  100.2n {vdd}  300n {vdd}  300.2n 0)
Ren   ens   en  200

* ---------------------------------------------------------------- strobes
* Strobes narrower than nov makes at tt, for margin. The break strobe is
* active low.
Vbrk  brks  0   PULSE({vdd} 0 50.5n 0.2n 0.2n 1.5n 100n)
Vmk   mks   0   PULSE(0 {vdd} 54.5n 0.2n 0.2n 1.8n 100n)
Rbrk  brks  brk_n 200
Rmk   mks   mk  200

* ---------------------------------------------------------------- drivers and loads
* One driver switches a bottom-plate gate, the other the reset switch.
Xdt   en brk_n mk gt gbt vdd 0  swdrv
Xtg   mid mid gt gbt vdd 0  tg
Cwt   gt    0   5f
Cwbt  gbt   0   5f

Xdr   en brk_n mk gr gbr vdd 0  swdrv
Xrst  mid mid gr gbr 0  nsw_rst
Cwr   gr    0   5f
Cwbr  gbr   0   5f

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save vdd mk brk_n gt gbt gr gbr
tran 10p 480n

meas tran vsup find v(vdd) at=10n
let v_half = vsup * 0.5
let v_low  = vsup * 0.1
let v_high = vsup * 0.9

* make at the second edge
meas tran t_make_g     trig v(mk) val=$&v_half rise=1 td=150n targ v(gt)  val=$&v_high rise=1 td=150n
meas tran t_make_gb    trig v(mk) val=$&v_half rise=1 td=150n targ v(gbt) val=$&v_low  fall=1 td=150n
meas tran t_make_rst   trig v(mk) val=$&v_half rise=1 td=150n targ v(gr)  val=$&v_high rise=1 td=150n

* break at the fourth edge
meas tran t_break_g    trig v(brk_n) val=$&v_half fall=1 td=350n targ v(gt)  val=$&v_low  fall=1 td=350n
meas tran t_break_gb   trig v(brk_n) val=$&v_half fall=1 td=350n targ v(gbt) val=$&v_high rise=1 td=350n
meas tran t_break_rst  trig v(brk_n) val=$&v_half fall=1 td=350n targ v(gr)  val=$&v_low  fall=1 td=350n

* dummy turns on after the main gate is off
meas tran t_g_off   when v(gr)=$&v_half  fall=1 td=350n
meas tran t_gb_on   when v(gbr)=$&v_half rise=1 td=350n
let dummy_lag_ns = (t_gb_on - t_g_off) * 1e9

* hold through the third and fifth edges
meas tran g_on_min   min v(gt)  from=245n to=290n
meas tran gb_on_max  max v(gbt) from=245n to=290n
meas tran g_off_max  max v(gt)  from=445n to=480n
meas tran gb_off_min min v(gbt) from=445n to=480n
let glitch    = vector(4)
let glitch[0] = vsup - g_on_min
let glitch[1] = gb_on_max
let glitch[2] = g_off_max
let glitch[3] = vsup - gb_off_min
let hold_glitch_mv = 1000 * vecmax(glitch)

let make_g_ns     = t_make_g * 1e9
let make_gb_ns    = t_make_gb * 1e9
let make_rst_ns   = t_make_rst * 1e9
let break_g_ns    = t_break_g * 1e9
let break_gb_ns   = t_break_gb * 1e9
let break_rst_ns  = t_break_rst * 1e9
echo "make_g_ns = $&make_g_ns"
echo "make_gb_ns = $&make_gb_ns"
echo "make_rst_ns = $&make_rst_ns"
echo "break_g_ns = $&break_g_ns"
echo "break_gb_ns = $&break_gb_ns"
echo "break_rst_ns = $&break_rst_ns"
echo "dummy_lag_ns = $&dummy_lag_ns"
echo "hold_glitch_mv = $&hold_glitch_mv"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
