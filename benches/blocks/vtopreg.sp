vtopreg drop, start-up, load steps, supply rejection and noise
* ============================================================================
* vtopreg.sp  Held supply of the top-plate drivers under its own loads
* ============================================================================

* ---------------------------------------------------------------- supply
* The supply ramps from zero in 200 ns, as in the column benches.
Vdd   vdd   0   PWL(0 0  200n {vdd})
Vcmi  cmi   0   0.46

* ---------------------------------------------------------------- strobes
* Rising clock edges at 50 ns + k 100 ns, strobe widths as nov gives them at
* tt. The break strobe is active low and rises with the supply.
Vbrk  brks  0   PULSE({vdd} 0 50.4n 0.2n 0.2n 2.7n 100n)
Vmk   mks   0   PULSE(0 {vdd} 55.6n 0.2n 0.2n 2.2n 100n)
Rbrk  brks  brk_n 200
Rmk   mks   mk  200

* ---------------------------------------------------------------- enables
* The reset enable is high from power-up, as in the control's idle pattern,
* and falls at 1400 ns, which ends the refresh ahead of the break at 1450 ns. The load
* drivers then make at 1750, 1950 and 2150 ns and break at 1850, 2050 and
* 2250 ns.
Vrst  rsts  0   PWL(0 0  200n {vdd}  1400n {vdd}  1400.2n 0)
Vld   lds   0   PULSE(0 {vdd} 1700n 0.2n 0.2n 99.8n 200n 3)
Rrst  rsts  en_rst 200
Rld   lds   en_load 200

* ---------------------------------------------------------------- regulator and drivers
* The reset enable refreshes the regulator. Fourteen more
* drivers stand for the column's other top-plate drivers, which all take every
* strobe. Six of them switch together, more than any column edge moves, and
* four each stay on and off.
Xreg  vdd en_rst vtop 0  vtopreg
Xd0   en_rst  brk_n mk g_rst gb_rst vtop 0  swdrv
Xs0   cmi cmi g_rst gb_rst 0  nsw_rst
Xd1   en_load brk_n mk g1 gb1 vtop 0  swdrv
Xd2   en_load brk_n mk g2 gb2 vtop 0  swdrv
Xd3   en_load brk_n mk g3 gb3 vtop 0  swdrv
Xd4   en_load brk_n mk g4 gb4 vtop 0  swdrv
Xd5   en_load brk_n mk g5 gb5 vtop 0  swdrv
Xd6   en_load brk_n mk g6 gb6 vtop 0  swdrv
Xs1   cmi cmi g1 gb1 0  nsw
Xs2   cmi cmi g2 gb2 0  nsw
Xs3   cmi cmi g3 gb3 0  nsw
Xs4   cmi cmi g4 gb4 0  nsw
Xs5   cmi cmi g5 gb5 0  nsw
Xs6   cmi cmi g6 gb6 0  nsw
Ven_on  en_on  0  PWL(0 0  200n {vdd})
Ven_off en_off 0  0
Xd7   en_on   brk_n mk g7  gb7  vtop 0  swdrv
Xd8   en_on   brk_n mk g8  gb8  vtop 0  swdrv
Xd9   en_on   brk_n mk g9  gb9  vtop 0  swdrv
Xd10  en_on   brk_n mk g10 gb10 vtop 0  swdrv
Xd11  en_off  brk_n mk g11 gb11 vtop 0  swdrv
Xd12  en_off  brk_n mk g12 gb12 vtop 0  swdrv
Xd13  en_off  brk_n mk g13 gb13 vtop 0  swdrv
Xd14  en_off  brk_n mk g14 gb14 vtop 0  swdrv
Xs7   cmi cmi g7  gb7  0  nsw
Xs8   cmi cmi g8  gb8  0  nsw
Xs9   cmi cmi g9  gb9  0  nsw
Xs10  cmi cmi g10 gb10 0  nsw
Xs11  cmi cmi g11 gb11 0  nsw
Xs12  cmi cmi g12 gb12 0  nsw
Xs13  cmi cmi g13 gb13 0  nsw
Xs14  cmi cmi g14 gb14 0  nsw
Cw0   g_rst  0  5f
Cwb0  gb_rst 0  5f

* ---------------------------------------------------------------- held copy
* A second regulator in the hold state, its refresh low, carries the .ac and
* the .noise. Its load is the drivers' mean current over a row.
Vdd_h  vdd_h  0  dc {vdd}  ac 1
Xhold  vdd_h  0  vtop_h  0  vtopreg
Iload  vtop_h 0  0.41u

* ---------------------------------------------------------------- measures
.control
set num_threads=1
option method=gear

* supply rejection and noise, held copy
* Kept in variables, which outlive the plots.
op
let drop_hold_mv = 1000 * (v(vdd_h) - v(vtop_h))
set drop_hold_mv = "$&drop_hold_mv"
ac lin 50 100k 5meg
let response = abs(v(vtop_h))
let psr_100k_db = -db(response[0])
let psr_5m_db = -db(response[49])
set psr_100k_db = "$&psr_100k_db"
set psr_5m_db = "$&psr_5m_db"
noise v(vtop_h) vdd_h dec 20 1k 100meg
setplot noise2
let noise_uv = 1e6 * onoise_total
set noise_uv = "$&noise_uv"

* ---------------------------------------------------------------- transient
save vdd vtop gb_rst g_rst g1
tran 0.1n 2450n 0 1n

* start-up, and drop in hold
meas tran vtop_settled find v(vtop) at=1400n
meas tran vdd_settled find v(vdd) at=1400n
meas tran vtop_held find v(vtop) at=1700n
let drop_mv = 1000 * (vdd_settled - vtop_held)
let near = vtop_settled - 0.01
meas tran t_start when v(vtop)=$&near rise=1
let startup_ns = 1e9 * t_start - 200

* step at the end of the refresh
meas tran vtop_released find v(vtop) at=1540n
let release_mv = 1000 * (vtop_released - vtop_settled)

* load edges: dip, and the error left 90 ns after each edge
let ripple = vector(6)
let recovery = vector(6)
let index = 0
foreach edge 1750 1850 1950 2050 2150 2250
  let before = ($edge - 5) * 1e-9
  let after = ($edge + 90) * 1e-9
  let stop = ($edge + 95) * 1e-9
  meas tran v_before find v(vtop) at=$&before
  meas tran v_after find v(vtop) at=$&after
  meas tran v_low min v(vtop) from=$&before to=$&stop
  meas tran v_high max v(vtop) from=$&before to=$&stop
  let ripple[index] = 1000 * max(v_before - v_low, v_high - v_before)
  let recovery[index] = 1000 * abs(v_after - v_before)
  let index = index + 1
end
let ripple_mv = vecmax(ripple)
let recovery_mv = vecmax(recovery)

* every gate reached its level
meas tran g_rst_on find v(g_rst) at=1400n
meas tran gb_rst_off find v(gb_rst) at=1540n
meas tran g_load_on find v(g1) at=1840n
meas tran g_load_off find v(g1) at=1940n
let switched = (g_rst_on gt 0.9 * vtop_settled) & (gb_rst_off gt 0.9 * vtop_released)
let switched = switched & (g_load_on gt 0.9 * vtop_released) & (g_load_off lt 0.1 * vtop_released)

if switched
  echo "drop_mv = $&drop_mv"
  echo "drop_hold_mv = $drop_hold_mv"
  echo "startup_ns = $&startup_ns"
  echo "release_mv = $&release_mv"
  echo "ripple_mv = $&ripple_mv"
  echo "recovery_mv = $&recovery_mv"
  echo "psr_100k_db = $psr_100k_db"
  echo "psr_5m_db = $psr_5m_db"
  echo "noise_uv = $noise_uv"
else
  echo "error: a driver on the regulated supply did not reach its level"
end
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
