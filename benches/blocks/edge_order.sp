edge order of switch gates through strobed enable changes
* ============================================================================
* edge_order.sp  Break and make order of every gate at each edge
* ============================================================================

* ---------------------------------------------------------------- supplies
* The supplies ramp from zero, because each driver latch has two states at full
* supply. VTOP, the top-plate driver supply, comes from the regulator, which
* top a refreshes as the reset switch does in the column.
Vdd   vdd    0   PWL(0 0 100n {vdd})
Xvtop vdd en_top_a vtop 0  vtopreg
Vcmi  cmi_s  0   PWL(0 0 100n 0.46)
Rcmi  cmi_s  cmi 200
Vcm   cm_s   0   PWL(0 0 100n 0.86)
Rcm   cm_s   cm  200

* ---------------------------------------------------------------- clock and change
* Rising edges at 150 ns + k 100 ns, falling edges 50 ns later. Change and the
* enables move at the falling edge ahead of their rising edge, as the control
* launches them. Change is low for the edge at 850 ns alone.
Vclk  clk_s  0   PULSE(0 {vdd} 149.5n 1n 1n 49n 100n)
Rclk  clk_s  clk 100
Vchg  chg_s  0   PWL(0 {vdd}  800n {vdd}  800.2n 0  900n 0  900.2n {vdd})
Rchg  chg_s  change 100
Vcen  cmp_en 0   0

* ---------------------------------------------------------------- strobe generator
* The strobe lines carry the column's 15, 17 and 32 driver inputs as in
* nov_timing, on top of the drivers here.
Xnov  clk cmp_en change brk_t_n brk_b_n mk strobe vdd 0  nov
Cbt   brk_t_n  0  100f
Cbb   brk_b_n  0  100f
Cmk   mk       0  100f
Cst   strobe   0  40f

* ---------------------------------------------------------------- enable sequence
* edge (ns)  350          450          550          650    750    850  950
* top        a off, b on  -            a on, b off  b on   a off  -    -
* bottom     a off, b on  a on, b off  -            b on   a off  -    -
* DAC        on           -            -            -      off    -    -
* The first rising edge sets every latch after power-up and is not judged. The
* edge at 950 ns is strobed with nothing to change, as an amplify phase can be.
Ven_ta  en_ta_s  0  PWL(0 {vdd}  300n {vdd}  300.2n 0  500n 0  500.2n {vdd}  700n {vdd}  700.2n 0)
Ven_tb  en_tb_s  0  PWL(0 0  300n 0  300.2n {vdd}  500n {vdd}  500.2n 0  600n 0  600.2n {vdd})
Ven_ba  en_ba_s  0  PWL(0 {vdd}  300n {vdd}  300.2n 0  400n 0  400.2n {vdd}  700n {vdd}  700.2n 0)
Ven_bb  en_bb_s  0  PWL(0 0  300n 0  300.2n {vdd}  400n {vdd}  400.2n 0  600n 0  600.2n {vdd})
Ven_bd  en_bd_s  0  PWL(0 0  305n 0  305.2n {vdd}  700n {vdd}  700.2n 0)
Ren_ta  en_ta_s  en_top_a       100
Ren_tb  en_tb_s  en_top_b       100
Ren_ba  en_ba_s  en_bottom_a    100
Ren_bb  en_bb_s  en_bottom_b    100
Ren_bd  en_bd_s  en_bottom_dac  100
Ven_ton en_top_on      0  {vdd}
Ven_tof en_top_off     0  0
Ven_bon en_bottom_on   0  {vdd}
Ven_bof en_bottom_off  0  0

* ---------------------------------------------------------------- top-plate drivers and switches
* Top a carries the reset switch, the largest top gate.
Xd_ta   en_top_a    brk_t_n mk g_top_a    gb_top_a    vtop 0  swdrv
Xd_tb   en_top_b    brk_t_n mk g_top_b    gb_top_b    vtop 0  swdrv
Xd_ton  en_top_on   brk_t_n mk g_top_on   gb_top_on   vtop 0  swdrv
Xd_tof  en_top_off  brk_t_n mk g_top_off  gb_top_off  vtop 0  swdrv
Xs_ta   cmi cmi g_top_a   gb_top_a   0  nsw_rst
Xs_tb   cmi cmi g_top_b   gb_top_b   0  nsw
Xs_ton  cmi cmi g_top_on  0  nsw_plain
Xs_tof  cmi cmi g_top_off gb_top_off 0  nsw

* ---------------------------------------------------------------- bottom-plate drivers and switches
* The DAC enable arrives 5 ns after its falling edge, as a decision does.
Xd_ba   en_bottom_a    brk_b_n mk g_bottom_a    gb_bottom_a    vdd 0  swdrv
Xd_bb   en_bottom_b    brk_b_n mk g_bottom_b    gb_bottom_b    vdd 0  swdrv
Xd_bd   en_bottom_dac  brk_b_n mk g_bottom_dac  gb_bottom_dac  vdd 0  swdrv
Xd_bon  en_bottom_on   brk_b_n mk g_bottom_on   gb_bottom_on   vdd 0  swdrv
Xd_bof  en_bottom_off  brk_b_n mk g_bottom_off  gb_bottom_off  vdd 0  swdrv
Xs_ba   cm cm g_bottom_a    gb_bottom_a    vdd 0  tg
Xs_bb   cm cm g_bottom_b    gb_bottom_b    vdd 0  tg
Xs_bd   cm cm g_bottom_dac  gb_bottom_dac  vdd 0  tg
Xs_bon  cm cm g_bottom_on   gb_bottom_on   vdd 0  tg
Xs_bof  cm cm g_bottom_off  gb_bottom_off  vdd 0  tg

* ---------------------------------------------------------------- gate wiring
Cw_ta   g_top_a       0  5f
Cw_tb   g_top_b       0  5f
Cw_ton  g_top_on      0  5f
Cw_tof  g_top_off     0  5f
Cw_ba   g_bottom_a    0  5f
Cw_bb   g_bottom_b    0  5f
Cw_bd   g_bottom_dac  0  5f
Cw_bon  g_bottom_on   0  5f
Cw_bof  g_bottom_off  0  5f
Cwb_ba  gb_bottom_a   0  5f
Cwb_bb  gb_bottom_b   0  5f
Cwb_bd  gb_bottom_dac 0  5f
Cwb_bon gb_bottom_on  0  5f
Cwb_bof gb_bottom_off 0  5f

* ---------------------------------------------------------------- waveforms
* scripts/edge_order.py reads gates.txt and judges every edge after the first.
* It pairs each gate with its enable by name (g_, gb_ and en_, then top or
* bottom, then the switch). The antiphase dummy gates of the tops are left out,
* because they carry no signal.
.control
set num_threads=1
option method=gear
save clk vdd vtop brk_b_n en_top_a en_top_b en_top_on en_top_off en_bottom_a en_bottom_b en_bottom_dac en_bottom_on en_bottom_off g_top_a g_top_b g_top_on g_top_off g_bottom_a g_bottom_b g_bottom_dac g_bottom_on g_bottom_off gb_bottom_a gb_bottom_b gb_bottom_dac gb_bottom_on gb_bottom_off
tran 10p 1010n 0 0.1n

set wr_singlescale
set wr_vecnames
wrdata gates.txt clk vdd vtop brk_b_n en_top_a en_top_b en_top_on en_top_off en_bottom_a en_bottom_b en_bottom_dac en_bottom_on en_bottom_off g_top_a g_top_b g_top_on g_top_off g_bottom_a g_bottom_b g_bottom_dac g_bottom_on g_bottom_off gb_bottom_a gb_bottom_b gb_bottom_dac gb_bottom_on gb_bottom_off
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
