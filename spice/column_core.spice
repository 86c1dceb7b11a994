* ============================================================================
* column_core.spice  Analog core of one column: array, switches, OTA, sub-ADC
* ============================================================================

.subckt column_core vin vrp vcm vrn vthp vthn vcmi iref clk
+ en_rst en_tx_a en_tx_b en_tx_c en_tx_d en_tx_e en_tx_f en_tx_g
+ en_tv_a en_tv_b en_tv_c en_tv_d en_tv_e en_tv_f en_tv_g
+ en_a_vin en_a_y en_a_vrp en_a_vcm en_a_vrn en_b_vin en_b_y en_b_vcm
+ en_c_vin en_c_y en_d_vin en_d_y en_e_y en_f_y en_g_vin en_thr_p en_thr_v
+ cmp_en change hi lo vdd vss

* ---------------------------------------------------------------- bias and amplifier
xbias  iref ibota ibhi iblo vdd vss  bias
xota   vcmi x y ibota vdd vss        ota

* ---------------------------------------------------------------- capacitor array
xarray t_a b_a t_b b_b t_c b_c t_d b_d t_e b_e t_f b_f t_g b_g vss  caparray

* ---------------------------------------------------------------- strobes
xnov   clk cmp_en change brk_t_n brk_b_n mk strobe vdd vss  nov

* ---------------------------------------------------------------- top-plate switches
* Tops break on brk_t_n, ahead of the bottoms. C, D and G leave X once a row and
* have no dummy, because a dummy held on through the cycles couples VDD into X.
* The top-plate and reset drivers run from VTOP, which vtopreg holds at the
* level VDD had when the reset enable last fell, so the gates on X and on the
* top plates follow VDD between the samples only through its followers. The
* refresh takes the enable, not the driver, so it does not rely on the drivers'
* own supply at power-up.
xvtop    vdd      en_rst  vtop vss  vtopreg

xd_rst   en_rst   brk_t_n mk g_rst   gb_rst   vtop vss  swdrv
xs_rst   x   y    g_rst   gb_rst   vss  nsw_rst

xd_tx_a  en_tx_a  brk_t_n mk g_tx_a  gb_tx_a  vtop vss  swdrv
xd_tx_b  en_tx_b  brk_t_n mk g_tx_b  gb_tx_b  vtop vss  swdrv
xd_tx_c  en_tx_c  brk_t_n mk g_tx_c  gb_tx_c  vtop vss  swdrv
xd_tx_d  en_tx_d  brk_t_n mk g_tx_d  gb_tx_d  vtop vss  swdrv
xd_tx_e  en_tx_e  brk_t_n mk g_tx_e  gb_tx_e  vtop vss  swdrv
xd_tx_f  en_tx_f  brk_t_n mk g_tx_f  gb_tx_f  vtop vss  swdrv
xd_tx_g  en_tx_g  brk_t_n mk g_tx_g  gb_tx_g  vtop vss  swdrv
xs_tx_a  x   t_a  g_tx_a  gb_tx_a  vss  nsw
xs_tx_b  x   t_b  g_tx_b  gb_tx_b  vss  nsw_min
xs_tx_c  x   t_c  g_tx_c  vss  nsw_plain
xs_tx_d  x   t_d  g_tx_d  vss  nsw_plain
xs_tx_e  x   t_e  g_tx_e  gb_tx_e  vss  nsw
xs_tx_f  x   t_f  g_tx_f  gb_tx_f  vss  nsw
xs_tx_g  x   t_g  g_tx_g  vss  nsw_plain

xd_tv_a  en_tv_a  brk_t_n mk g_tv_a  gb_tv_a  vtop vss  swdrv
xd_tv_b  en_tv_b  brk_t_n mk g_tv_b  gb_tv_b  vtop vss  swdrv
xd_tv_c  en_tv_c  brk_t_n mk g_tv_c  gb_tv_c  vtop vss  swdrv
xd_tv_d  en_tv_d  brk_t_n mk g_tv_d  gb_tv_d  vtop vss  swdrv
xd_tv_e  en_tv_e  brk_t_n mk g_tv_e  gb_tv_e  vtop vss  swdrv
xd_tv_f  en_tv_f  brk_t_n mk g_tv_f  gb_tv_f  vtop vss  swdrv
xd_tv_g  en_tv_g  brk_t_n mk g_tv_g  gb_tv_g  vtop vss  swdrv
xs_tv_a  t_a vcmi g_tv_a  gb_tv_a  vss  nsw
xs_tv_b  t_b vcmi g_tv_b  gb_tv_b  vss  nsw
xs_tv_c  t_c vcmi g_tv_c  gb_tv_c  vss  nsw
xs_tv_d  t_d vcmi g_tv_d  gb_tv_d  vss  nsw
xs_tv_e  t_e vcmi g_tv_e  gb_tv_e  vss  nsw
xs_tv_f  t_f vcmi g_tv_f  gb_tv_f  vss  nsw
xs_tv_g  t_g vcmi g_tv_g  gb_tv_g  vss  nsw

* ---------------------------------------------------------------- bottom-plate switches
xd_a_vin en_a_vin brk_b_n mk g_a_vin gb_a_vin vdd vss  swdrv
xd_a_y   en_a_y   brk_b_n mk g_a_y   gb_a_y   vdd vss  swdrv
xd_a_vrp en_a_vrp brk_b_n mk g_a_vrp gb_a_vrp vdd vss  swdrv
xd_a_vcm en_a_vcm brk_b_n mk g_a_vcm gb_a_vcm vdd vss  swdrv
xd_a_vrn en_a_vrn brk_b_n mk g_a_vrn gb_a_vrn vdd vss  swdrv
xs_a_vin b_a vin  g_a_vin gb_a_vin vdd vss  tg
xs_a_y   b_a y    g_a_y   gb_a_y   vdd vss  tg
xs_a_vrp b_a vrp  g_a_vrp gb_a_vrp vdd vss  tg
xs_a_vcm b_a vcm  g_a_vcm gb_a_vcm vdd vss  tg
xs_a_vrn b_a vrn  g_a_vrn gb_a_vrn vdd vss  tg

xd_b_vin en_b_vin brk_b_n mk g_b_vin gb_b_vin vdd vss  swdrv
xd_b_y   en_b_y   brk_b_n mk g_b_y   gb_b_y   vdd vss  swdrv
xd_b_vcm en_b_vcm brk_b_n mk g_b_vcm gb_b_vcm vdd vss  swdrv
xs_b_vin b_b vin  g_b_vin gb_b_vin vdd vss  tg
xs_b_y   b_b y    g_b_y   gb_b_y   vdd vss  tg
xs_b_vcm b_b vcm  g_b_vcm gb_b_vcm vdd vss  tg

xd_c_vin en_c_vin brk_b_n mk g_c_vin gb_c_vin vdd vss  swdrv
xd_c_y   en_c_y   brk_b_n mk g_c_y   gb_c_y   vdd vss  swdrv
xs_c_vin b_c vin  g_c_vin gb_c_vin vdd vss  tg
xs_c_y   b_c y    g_c_y   gb_c_y   vdd vss  tg

xd_d_vin en_d_vin brk_b_n mk g_d_vin gb_d_vin vdd vss  swdrv
xd_d_y   en_d_y   brk_b_n mk g_d_y   gb_d_y   vdd vss  swdrv
xs_d_vin b_d vin  g_d_vin gb_d_vin vdd vss  tg
xs_d_y   b_d y    g_d_y   gb_d_y   vdd vss  tg

xd_e_y   en_e_y   brk_b_n mk g_e_y   gb_e_y   vdd vss  swdrv
xs_e_y   b_e y    g_e_y   gb_e_y   vdd vss  tg

xd_f_y   en_f_y   brk_b_n mk g_f_y   gb_f_y   vdd vss  swdrv
xs_f_y   b_f y    g_f_y   gb_f_y   vdd vss  tg

xd_g_vin en_g_vin brk_b_n mk g_g_vin gb_g_vin vdd vss  swdrv
xs_g_vin b_g vin  g_g_vin gb_g_vin vdd vss  tg

* ---------------------------------------------------------------- sub-ADC
* The high comparator's threshold moves to VCM for the last, sign-only decision.
xd_thr_p en_thr_p brk_b_n mk g_thr_p gb_thr_p vdd vss  swdrv
xd_thr_v en_thr_v brk_b_n mk g_thr_v gb_thr_v vdd vss  swdrv
xs_thr_p thr vthp g_thr_p gb_thr_p vdd vss  tg
xs_thr_v thr vcm  g_thr_v gb_thr_v vdd vss  tg

xcmp_hi  y    thr  strobe hi ibhi vdd vss  cmp
xcmp_lo  vthn y    strobe lo iblo vdd vss  cmp

* ---------------------------------------------------------------- estimated wire loads
* The routing of X and Y between the blocks is not drawn. The OTA's and the
* array's own wiring comes from their extracted layouts.
cw_x    x    vss  15f
cw_y    y    vss  25f

.ends
