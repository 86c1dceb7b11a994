alevin-column break, make and comparator strobes on their column loads
* ============================================================================
* nov_strobes.sp  Strobe edges of nov at one corner and supply
* ============================================================================

* run_decks.py runs this deck at each corner and supply level of a frozen
* bench and builds that bench's strobe sources from what it prints.

* ---------------------------------------------------------------- supply and clock
* The clock is the column bench's own. CHANGE and CMP_EN stay high, so every
* rising edge strobes the lines and every low clock strobes the comparators.
Vsupply   vdd         0           {vdd}
Vclock    clk_source  0           PULSE(0 {vdd} 49.5n 1n 1n 49n 100n)
Rclock    clk_source  clk         100
Vchange   change_hi   0           {vdd}
Rchange   change_hi   change      200
Vcmp_en   cmp_en_hi   0           {vdd}
Rcmp_en   cmp_en_hi   cmp_en      200

* ---------------------------------------------------------------- strobe generator
Xnov      clk cmp_en change brk_t_n brk_b_n mk strobe vdd 0  nov

* ---------------------------------------------------------------- column loads
* The lines carry no wire load in the column core, only its driver inputs:
* 15 top-plate drivers on brk_t_n, 17 bottom-plate drivers on brk_b_n, all
* 32 on mk, and both comparators on strobe. Every load runs from VDD. The
* top-plate drivers run from VTOP in the column, which sits within 10 mV of
* it here and moves a gate load by far less than a femtofarad. The enables
* alternate, as the column holds some switches closed and others open.
Ven_on    en_on       0           {vdd}
Ven_off   en_off      0           0
Xt1       en_on   brk_t_n mk gt1  gbt1  vdd 0  swdrv
Xt2       en_off  brk_t_n mk gt2  gbt2  vdd 0  swdrv
Xt3       en_on   brk_t_n mk gt3  gbt3  vdd 0  swdrv
Xt4       en_off  brk_t_n mk gt4  gbt4  vdd 0  swdrv
Xt5       en_on   brk_t_n mk gt5  gbt5  vdd 0  swdrv
Xt6       en_off  brk_t_n mk gt6  gbt6  vdd 0  swdrv
Xt7       en_on   brk_t_n mk gt7  gbt7  vdd 0  swdrv
Xt8       en_off  brk_t_n mk gt8  gbt8  vdd 0  swdrv
Xt9       en_on   brk_t_n mk gt9  gbt9  vdd 0  swdrv
Xt10      en_off  brk_t_n mk gt10 gbt10 vdd 0  swdrv
Xt11      en_on   brk_t_n mk gt11 gbt11 vdd 0  swdrv
Xt12      en_off  brk_t_n mk gt12 gbt12 vdd 0  swdrv
Xt13      en_on   brk_t_n mk gt13 gbt13 vdd 0  swdrv
Xt14      en_off  brk_t_n mk gt14 gbt14 vdd 0  swdrv
Xt15      en_on   brk_t_n mk gt15 gbt15 vdd 0  swdrv
Xb1       en_off  brk_b_n mk gb1  gbb1  vdd 0  swdrv
Xb2       en_on   brk_b_n mk gb2  gbb2  vdd 0  swdrv
Xb3       en_off  brk_b_n mk gb3  gbb3  vdd 0  swdrv
Xb4       en_on   brk_b_n mk gb4  gbb4  vdd 0  swdrv
Xb5       en_off  brk_b_n mk gb5  gbb5  vdd 0  swdrv
Xb6       en_on   brk_b_n mk gb6  gbb6  vdd 0  swdrv
Xb7       en_off  brk_b_n mk gb7  gbb7  vdd 0  swdrv
Xb8       en_on   brk_b_n mk gb8  gbb8  vdd 0  swdrv
Xb9       en_off  brk_b_n mk gb9  gbb9  vdd 0  swdrv
Xb10      en_on   brk_b_n mk gb10 gbb10 vdd 0  swdrv
Xb11      en_off  brk_b_n mk gb11 gbb11 vdd 0  swdrv
Xb12      en_on   brk_b_n mk gb12 gbb12 vdd 0  swdrv
Xb13      en_off  brk_b_n mk gb13 gbb13 vdd 0  swdrv
Xb14      en_on   brk_b_n mk gb14 gbb14 vdd 0  swdrv
Xb15      en_off  brk_b_n mk gb15 gbb15 vdd 0  swdrv
Xb16      en_on   brk_b_n mk gb16 gbb16 vdd 0  swdrv
Xb17      en_off  brk_b_n mk gb17 gbb17 vdd 0  swdrv

* Comparator inputs at VCM against the thresholds, each bias leg at IREF.
.param iref = 10u
Vy        y           0           0.86
Vthr      thr         0           0.97
Vvthn     vthn        0           0.75
Ibhi      ibhi        0           {iref}
Iblo      iblo        0           {iref}
Xcmp_hi   y     thr   strobe hi ibhi vdd 0  cmp
Xcmp_lo   vthn  y     strobe lo iblo vdd 0  cmp

* ---------------------------------------------------------------- options
.options method=gear

* ---------------------------------------------------------------- measures
* Each edge is read at half supply and at 20 and 80 % of it, after the rising
* clock edge at 150 ns and the falling one at 200 ns. The strobe sources of
* the frozen benches take a straight edge of the measured 20 to 80 % time
* over the whole swing, centred on the half-supply crossing.
.control
set num_threads=1
save vdd clk brk_t_n brk_b_n mk strobe
tran 10p 260n 0 50p

meas tran supply find v(vdd) at=10n
let v_half = supply * 0.5
let v_low  = supply * 0.2
let v_high = supply * 0.8
meas tran t_clk_rise  when v(clk)=$&v_half rise=1 td=140n
meas tran t_clk_fall  when v(clk)=$&v_half fall=1 td=190n
meas tran t_clk_next  when v(clk)=$&v_half rise=1 td=240n

* break lines, active low
meas tran bt_start   when v(brk_t_n)=$&v_half fall=1 td=140n
meas tran bt_start_h when v(brk_t_n)=$&v_high fall=1 td=140n
meas tran bt_start_l when v(brk_t_n)=$&v_low  fall=1 td=140n
meas tran bt_end     when v(brk_t_n)=$&v_half rise=1 td=140n
meas tran bt_end_l   when v(brk_t_n)=$&v_low  rise=1 td=140n
meas tran bt_end_h   when v(brk_t_n)=$&v_high rise=1 td=140n
meas tran bb_start   when v(brk_b_n)=$&v_half fall=1 td=140n
meas tran bb_start_h when v(brk_b_n)=$&v_high fall=1 td=140n
meas tran bb_start_l when v(brk_b_n)=$&v_low  fall=1 td=140n
meas tran bb_end     when v(brk_b_n)=$&v_half rise=1 td=140n
meas tran bb_end_l   when v(brk_b_n)=$&v_low  rise=1 td=140n
meas tran bb_end_h   when v(brk_b_n)=$&v_high rise=1 td=140n

* make line
meas tran mk_start   when v(mk)=$&v_half rise=1 td=140n
meas tran mk_start_l when v(mk)=$&v_low  rise=1 td=140n
meas tran mk_start_h when v(mk)=$&v_high rise=1 td=140n
meas tran mk_end     when v(mk)=$&v_half fall=1 td=140n
meas tran mk_end_h   when v(mk)=$&v_high fall=1 td=140n
meas tran mk_end_l   when v(mk)=$&v_low  fall=1 td=140n

* comparator strobe, from the falling edge to after the next rising edge
meas tran st_start   when v(strobe)=$&v_half rise=1 td=190n
meas tran st_start_l when v(strobe)=$&v_low  rise=1 td=190n
meas tran st_start_h when v(strobe)=$&v_high rise=1 td=190n
meas tran st_end     when v(strobe)=$&v_half fall=1 td=240n
meas tran st_end_h   when v(strobe)=$&v_high fall=1 td=240n
meas tran st_end_l   when v(strobe)=$&v_low  fall=1 td=240n

let brk_t_n_start_ns      = (bt_start - t_clk_rise) * 1e9
let brk_t_n_end_ns        = (bt_end - t_clk_rise) * 1e9
let brk_t_n_start_edge_ns = (bt_start_l - bt_start_h) * 1e9 / 0.6
let brk_t_n_end_edge_ns   = (bt_end_h - bt_end_l) * 1e9 / 0.6
let brk_b_n_start_ns      = (bb_start - t_clk_rise) * 1e9
let brk_b_n_end_ns        = (bb_end - t_clk_rise) * 1e9
let brk_b_n_start_edge_ns = (bb_start_l - bb_start_h) * 1e9 / 0.6
let brk_b_n_end_edge_ns   = (bb_end_h - bb_end_l) * 1e9 / 0.6
let mk_start_ns           = (mk_start - t_clk_rise) * 1e9
let mk_end_ns             = (mk_end - t_clk_rise) * 1e9
let mk_start_edge_ns      = (mk_start_h - mk_start_l) * 1e9 / 0.6
let mk_end_edge_ns        = (mk_end_l - mk_end_h) * 1e9 / 0.6
let strobe_start_ns       = (st_start - t_clk_fall) * 1e9
let strobe_end_ns         = (st_end - t_clk_next) * 1e9
let strobe_start_edge_ns  = (st_start_h - st_start_l) * 1e9 / 0.6
let strobe_end_edge_ns    = (st_end_l - st_end_h) * 1e9 / 0.6

echo "brk_t_n_start_ns = $&brk_t_n_start_ns" > strobes.txt
echo "brk_t_n_end_ns = $&brk_t_n_end_ns" >> strobes.txt
echo "brk_t_n_start_edge_ns = $&brk_t_n_start_edge_ns" >> strobes.txt
echo "brk_t_n_end_edge_ns = $&brk_t_n_end_edge_ns" >> strobes.txt
echo "brk_b_n_start_ns = $&brk_b_n_start_ns" >> strobes.txt
echo "brk_b_n_end_ns = $&brk_b_n_end_ns" >> strobes.txt
echo "brk_b_n_start_edge_ns = $&brk_b_n_start_edge_ns" >> strobes.txt
echo "brk_b_n_end_edge_ns = $&brk_b_n_end_edge_ns" >> strobes.txt
echo "mk_start_ns = $&mk_start_ns" >> strobes.txt
echo "mk_end_ns = $&mk_end_ns" >> strobes.txt
echo "mk_start_edge_ns = $&mk_start_edge_ns" >> strobes.txt
echo "mk_end_edge_ns = $&mk_end_edge_ns" >> strobes.txt
echo "strobe_start_ns = $&strobe_start_ns" >> strobes.txt
echo "strobe_end_ns = $&strobe_end_ns" >> strobes.txt
echo "strobe_start_edge_ns = $&strobe_start_edge_ns" >> strobes.txt
echo "strobe_end_edge_ns = $&strobe_end_edge_ns" >> strobes.txt
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
