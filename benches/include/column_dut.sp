* ============================================================================
* column_dut.sp  Column core and its control under test
* ============================================================================

.include "$ROOT/spice/column_core.spice"
.include "$ROOT/benches/include/column_control.sp"

xcore  vin vrp vcm vrn vthp vthn vcmi iref clk
+      en_rst en_tx_a en_tx_b en_tx_c en_tx_d en_tx_e en_tx_f en_tx_g
+      en_tv_a en_tv_b en_tv_c en_tv_d en_tv_e en_tv_f en_tv_g
+      en_a_vin en_a_y en_a_vrp en_a_vcm en_a_vrn en_b_vin en_b_y en_b_vcm
+      en_c_vin en_c_y en_d_vin en_d_y en_e_y en_f_y en_g_vin en_thr_p en_thr_v
+      cmp_en change hi lo vdd 0  column_core
