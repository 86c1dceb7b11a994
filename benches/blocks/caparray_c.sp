caparray unit and group capacitances
* ============================================================================
* caparray_c.sp  Unit and group capacitances of the MIM array
* ============================================================================

* ---------------------------------------------------------------- sources
* The array draws nothing from the supply, which is set only to follow the corner.
* Each group is read in its own array so that the others stay grounded.
.param rs = 200
Vdd   vdd  0   {vdd}
Vac   src  0   dc 0 ac 1

* ---------------------------------------------------------------- devices
Ra    src  ta1  {rs}
Xa    ta1 0  0 0  0 0  0 0  0 0  0 0  0 0  0  caparray
Rb    src  tb2  {rs}
Xb    0 0  tb2 0  0 0  0 0  0 0  0 0  0 0  0  caparray
Rc    src  tc3  {rs}
Xc    0 0  0 0  tc3 0  0 0  0 0  0 0  0 0  0  caparray
Rd    src  td4  {rs}
Xd    0 0  0 0  0 0  td4 0  0 0  0 0  0 0  0  caparray
Re    src  te5  {rs}
Xe    0 0  0 0  0 0  0 0  te5 0  0 0  0 0  0  caparray
Rf    src  tf6  {rs}
Xf    0 0  0 0  0 0  0 0  0 0  tf6 0  0 0  0  caparray
Rg    src  tg7  {rs}
Xg    0 0  0 0  0 0  0 0  0 0  0 0  tg7 0  0  caparray

* ---------------------------------------------------------------- measures
.control
set num_threads=1
ac lin 1 1meg 1meg
let w     = 2 * pi * 1e6
let ca_ff = imag((v(src) - v(ta1)) / v(ta1)) / 200 / w * 1e15
let cb_ff = imag((v(src) - v(tb2)) / v(tb2)) / 200 / w * 1e15
let cc_ff = imag((v(src) - v(tc3)) / v(tc3)) / 200 / w * 1e15
let cd_ff = imag((v(src) - v(td4)) / v(td4)) / 200 / w * 1e15
let ce_ff = imag((v(src) - v(te5)) / v(te5)) / 200 / w * 1e15
let cf_ff = imag((v(src) - v(tf6)) / v(tf6)) / 200 / w * 1e15
let cg_ff = imag((v(src) - v(tg7)) / v(tg7)) / 200 / w * 1e15
let unit_ff = (ca_ff + cb_ff + cc_ff + cd_ff + ce_ff + cf_ff + cg_ff) / 40
echo "unit_ff = $&unit_ff"
echo "ca_ff = $&ca_ff"
echo "cb_ff = $&cb_ff"
echo "cc_ff = $&cc_ff"
echo "cd_ff = $&cd_ff"
echo "ce_ff = $&ce_ff"
echo "cf_ff = $&cf_ff"
echo "cg_ff = $&cg_ff"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
