* ============================================================================
* column_control.sp  Conversion control under Verilator through d_cosim
* ============================================================================

* ---------------------------------------------------------------- logic inputs
* clk, rst_n, start, gain1, gain0, hi and lo are analog nodes of the bench.
a_logic_in  [clk rst_n start gain1 gain0 hi lo]
+           [d_clk d_rst_n d_start d_gain1 d_gain0 d_hi d_lo]  logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=1.1 rise_delay=10p fall_delay=10p)

* ---------------------------------------------------------------- control
* Port lists map onto the wrapper's vectors most significant bit first.
a_control   [d_clk d_rst_n d_start d_gain1 d_gain0 d_hi d_lo]
+           [d_thr_v d_thr_p d_g_vin d_f_y d_e_y d_d_y d_d_vin d_c_y d_c_vin
+            d_b_vcm d_b_y d_b_vin d_a_vrn d_a_vcm d_a_vrp d_a_y d_a_vin
+            d_tv_g d_tv_f d_tv_e d_tv_d d_tv_c d_tv_b d_tv_a
+            d_tx_g d_tx_f d_tx_e d_tx_d d_tx_c d_tx_b d_tx_a d_rst
+            d_change d_cmp_en d_flag d_valid
+            d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+           control
* d_cosim cannot take back a change that it has handed out. It truncates the
* time step to place an output that comes later than its delay after the
* input, and after such a truncation with decisions still queued an enable
* change was lost (doc/notes.md, 46). A delay of 5 ns, the largest time step
* of the column decks, leaves it nothing to truncate. The enables still reach
* the drivers 45 ns before the strobes that act on them.
.model control d_cosim(simulation="$ROOT/build/rtl/column_ctrl.so" delay=5n)

* ---------------------------------------------------------------- logic outputs
* Edges of 0.2 ns, as from a standard-cell output stage.
a_logic_out [d_thr_v d_thr_p d_g_vin d_f_y d_e_y d_d_y d_d_vin d_c_y d_c_vin
+            d_b_vcm d_b_y d_b_vin d_a_vrn d_a_vcm d_a_vrp d_a_y d_a_vin
+            d_tv_g d_tv_f d_tv_e d_tv_d d_tv_c d_tv_b d_tv_a
+            d_tx_g d_tx_f d_tx_e d_tx_d d_tx_c d_tx_b d_tx_a d_rst d_change d_cmp_en]
+           [en_thr_v en_thr_p en_g_vin en_f_y en_e_y en_d_y en_d_vin en_c_y en_c_vin
+            en_b_vcm en_b_y en_b_vin en_a_vrn en_a_vcm en_a_vrp en_a_y en_a_vin
+            en_tv_g en_tv_f en_tv_e en_tv_d en_tv_c en_tv_b en_tv_a
+            en_tx_g en_tx_f en_tx_e en_tx_d en_tx_c en_tx_b en_tx_a en_rst change cmp_en]  logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)

* code, read by the measures only
a_code_out  [d_flag d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+           [flag valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]  code_out
.model code_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=0.2n t_fall=0.2n)
