nsw charge left on X and its change with VDD
* ============================================================================
* nsw_charge.sp  Switch charge on 675 fF at opening, against VDD
* ============================================================================

* ---------------------------------------------------------------- one supply set
* Each set has its own supply, strobes and drivers, so that the three sets differ
* in VDD alone. The switch closes at 54.5 ns and opens at 150.5 ns. b returns to
* 0.46 V through 200 ohm and holds 300 fF, like a 4C top plate or the load on Y.
.subckt qset q1 q2 q3 n1 n2 n3  vsup=1.8
Ven   en   0   PWL(0 {vsup}  100n {vsup}  100.2n 0)
Vbrk  brk_n 0   PULSE({vsup} 0 50.5n 0.2n 0.2n 2n 100n)
Vmk   mk   0   PULSE(0 {vsup} 54.5n 0.2n 0.2n 2.4n 100n)
Vs    vs   0   {vsup}
Vcm   cm   0   0.46
Vlo   lo   0   0
Rb    cm   b   200
Cb    b    0   300f

Xd1   en brk_n mk g1 gb1 vs 0  swdrv
Xd2   en brk_n mk g2 gb2 vs 0  swdrv
Xd3   en brk_n mk g3 gb3 vs 0  swdrv
Xq1   q1 b g1 gb1 0  nsw
Xq2   q2 b g2 gb2 0  nsw_min
Xq3   q3 b g3 gb3 0  nsw_rst
Cq1   q1 0  675f
Cq2   q2 0  675f
Cq3   q3 0  675f

* copies with the dummy held off
Xn1   n1 b g1 lo 0  nsw
Xn2   n2 b g2 lo 0  nsw_min
Xn3   n3 b g3 lo 0  nsw_rst
Cn1   n1 0  675f
Cn2   n2 0  675f
Cn3   n3 0  675f
.ends

* ---------------------------------------------------------------- three supplies
.param dv = 0.05
Vdd   vdd  0   {vdd}
Xlo   l1 l2 l3 ln1 ln2 ln3  qset  vsup={vdd - dv}
Xmid  m1 m2 m3 mn1 mn2 mn3  qset  vsup={vdd}
Xhi   h1 h2 h3 hn1 hn2 hn3  qset  vsup={vdd + dv}

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save l1 l2 l3 m1 m2 m3 h1 h2 h3 mn1 mn2 mn3
tran 20p 190n

* charge in fC from the step below 0.46 V, 40 ns after opening
foreach node l1 l2 l3 m1 m2 m3 h1 h2 h3 mn1 mn2 mn3
  meas tran v_$node find v($node) at=190n
end
let q_nsw     = (v_m1 - 0.46) * 675
let q_nsw_min = (v_m2 - 0.46) * 675
let q_nsw_rst = (v_m3 - 0.46) * 675
let q_nsw_nodummy     = (v_mn1 - 0.46) * 675
let q_nsw_min_nodummy = (v_mn2 - 0.46) * 675
let q_nsw_rst_nodummy = (v_mn3 - 0.46) * 675

* change with VDD in fC/V
let dq_nsw     = (v_h1 - v_l1) * 675 / (2 * 0.05)
let dq_nsw_min = (v_h2 - v_l2) * 675 / (2 * 0.05)
let dq_nsw_rst = (v_h3 - v_l3) * 675 / (2 * 0.05)

* reset and five input tops opening onto E (300 fF) at gain 8
let psr_switch_mv_per_v       = abs(dq_nsw_rst + dq_nsw_min + 4 * dq_nsw) / 300 * 1000
let psr_switch_worst_mv_per_v = (abs(dq_nsw_rst) + abs(dq_nsw_min) + 4 * abs(dq_nsw)) / 300 * 1000

* magnitudes for the rows, signed values for reading
let q_nsw_fc                    = abs(q_nsw)
let q_nsw_min_fc                = abs(q_nsw_min)
let q_nsw_rst_fc                = abs(q_nsw_rst)
let q_nsw_nodummy_fc            = abs(q_nsw_nodummy)
let q_nsw_min_nodummy_fc        = abs(q_nsw_min_nodummy)
let q_nsw_rst_nodummy_fc        = abs(q_nsw_rst_nodummy)
let dq_nsw_fc_per_v             = abs(dq_nsw)
let dq_nsw_min_fc_per_v         = abs(dq_nsw_min)
let dq_nsw_rst_fc_per_v         = abs(dq_nsw_rst)
echo "q_nsw_fc = $&q_nsw_fc"
echo "q_nsw_min_fc = $&q_nsw_min_fc"
echo "q_nsw_rst_fc = $&q_nsw_rst_fc"
echo "q_nsw_nodummy_fc = $&q_nsw_nodummy_fc"
echo "q_nsw_min_nodummy_fc = $&q_nsw_min_nodummy_fc"
echo "q_nsw_rst_nodummy_fc = $&q_nsw_rst_nodummy_fc"
echo "dq_nsw_fc_per_v = $&dq_nsw_fc_per_v"
echo "dq_nsw_min_fc_per_v = $&dq_nsw_min_fc_per_v"
echo "dq_nsw_rst_fc_per_v = $&dq_nsw_rst_fc_per_v"
echo "q_nsw_signed = $&q_nsw"
echo "q_nsw_min_signed = $&q_nsw_min"
echo "q_nsw_rst_signed = $&q_nsw_rst"
echo "dq_nsw_signed = $&dq_nsw"
echo "dq_nsw_min_signed = $&dq_nsw_min"
echo "dq_nsw_rst_signed = $&dq_nsw_rst"
echo "psr_switch_mv_per_v = $&psr_switch_mv_per_v"
echo "psr_switch_worst_mv_per_v = $&psr_switch_worst_mv_per_v"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
