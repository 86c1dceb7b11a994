nsw on-resistance and released charge of the top-plate switches
* ============================================================================
* nsw_ron.sp  Top-plate switch resistance and charge left on a
* ============================================================================

* ---------------------------------------------------------------- sources
Vdd   vdd  0   {vdd}
Vcm   cm   0   0.46
Vcm1  cm1  0   0.45

* gate drive with 0.3 ns edges, opening at 50 ns
Vgo   gon  0   PWL(0 {vdd}  50n {vdd}  50.3n 0)
Vgbo  gbon 0   PWL(0 0      50n 0      50.3n {vdd})
Rgo   gon  g   100
Rgbo  gbon gb  100
Vhi   hi   0   {vdd}
Vlo   lo   0   0

* ---------------------------------------------------------------- resistance at 0.46 V
Xr1   cm r1 hi lo 0  nsw
Xr2   cm r2 hi lo 0  nsw_min
Xr3   cm r3 hi lo 0  nsw_rst
Vr1   r1 cm1 0
Vr2   r2 cm1 0
Vr3   r3 cm1 0

* ---------------------------------------------------------------- charge onto 675 fF
* b returns to 0.46 V through 200 ohm. The second copy of each holds its dummy off.
Rb    cm   bb  200
Xq1   q1 bb g gb 0  nsw
Xq2   q2 bb g gb 0  nsw_min
Xq3   q3 bb g gb 0  nsw_rst
Xn1   n1 bb g lo 0  nsw
Xn2   n2 bb g lo 0  nsw_min
Xn3   n3 bb g lo 0  nsw_rst
Cq1   q1 0  675f
Cq2   q2 0  675f
Cq3   q3 0  675f
Cn1   n1 0  675f
Cn2   n2 0  675f
Cn3   n3 0  675f

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save i(Vr1) i(Vr2) i(Vr3) q1 q2 q3 n1 n2 n3 bb
op
let ron_nsw     = 0.01 / abs(i(Vr1))
let ron_nsw_min = 0.01 / abs(i(Vr2))
let ron_nsw_rst = 0.01 / abs(i(Vr3))
echo "ron_nsw = $&ron_nsw"
echo "ron_nsw_min = $&ron_nsw_min"
echo "ron_nsw_rst = $&ron_nsw_rst"

tran 20p 90n
meas tran vq1 find v(q1) at=85n
meas tran vq2 find v(q2) at=85n
meas tran vq3 find v(q3) at=85n
meas tran vn1 find v(n1) at=85n
meas tran vn2 find v(n2) at=85n
meas tran vn3 find v(n3) at=85n
meas tran v0  find v(bb) at=49n
let q_nsw_fc            = (vq1 - v0) * 675
let q_nsw_min_fc        = (vq2 - v0) * 675
let q_nsw_rst_fc        = (vq3 - v0) * 675
let q_nsw_nodummy_fc    = (vn1 - v0) * 675
let q_nsw_min_nodummy_fc = (vn2 - v0) * 675
let q_nsw_rst_nodummy_fc = (vn3 - v0) * 675
echo "q_nsw_fc = $&q_nsw_fc"
echo "q_nsw_min_fc = $&q_nsw_min_fc"
echo "q_nsw_rst_fc = $&q_nsw_rst_fc"
echo "q_nsw_nodummy_fc = $&q_nsw_nodummy_fc"
echo "q_nsw_min_nodummy_fc = $&q_nsw_min_nodummy_fc"
echo "q_nsw_rst_nodummy_fc = $&q_nsw_rst_nodummy_fc"
.endc
.end
