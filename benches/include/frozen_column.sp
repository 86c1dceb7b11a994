* ============================================================================
* frozen_column.sp  Column core with every switch frozen by the bench
* ============================================================================

* ---------------------------------------------------------------- bias and amplifier
* Vn_inp is the source that .noise refers the OTA's input noise to. Vprobe and
* Iprobe form the Tian probe between the OTA output and Y, idle unless set.
xbias     iref      ibota     ibhi      iblo      vdd  0  bias
xota      ota_inp   x         ota_out   ibota     vdd  0  ota
Vn_inp    ota_inp   vcmi      dc 0  ac 0
Vprobe    y         ota_out   dc 0  ac 0
Iprobe    0         y         dc 0  ac 0

* ---------------------------------------------------------------- top-plate driver supply
* The reset enable refreshes the held supply, as in the core. Erst_en sets it
* at VDD while the reset gate is on and near zero while it is off. A bench
* that drives the reset switch from a real driver takes its enable instead.
xvtop     vdd       rst_en    vtop      0    vtopreg
Erst_en   rst_en_set g_rst_set vdd      vtop  1
Rrst_en   rst_en_set rst_en   1m         noisy=0

* ---------------------------------------------------------------- capacitor array
xarray    t_a b_a t_b b_b t_c b_c t_d b_d t_e b_e t_f b_f t_g b_g  0  caparray

* ---------------------------------------------------------------- top-plate switches
* Zero-volt sources on the plate side of each X switch, on the VCMI side of each
* VCMI switch and on the Y side of the reset switch carry the channel current
* that the noise bench integrates into frozen charge.
xs_rst    x         rst_y     g_rst     gb_rst    0  nsw_rst
Vs_rst    rst_y     y         0

xs_tx_a   x         tx_a_t    g_tx_a    gb_tx_a   0  nsw
Vs_tx_a   tx_a_t    t_a       0
xs_tx_b   x         tx_b_t    g_tx_b    gb_tx_b   0  nsw_min
Vs_tx_b   tx_b_t    t_b       0
xs_tx_c   x         tx_c_t    g_tx_c    0  nsw_plain
Vs_tx_c   tx_c_t    t_c       0
xs_tx_d   x         tx_d_t    g_tx_d    0  nsw_plain
Vs_tx_d   tx_d_t    t_d       0
xs_tx_e   x         tx_e_t    g_tx_e    gb_tx_e   0  nsw
Vs_tx_e   tx_e_t    t_e       0
xs_tx_f   x         tx_f_t    g_tx_f    gb_tx_f   0  nsw
Vs_tx_f   tx_f_t    t_f       0
xs_tx_g   x         tx_g_t    g_tx_g    0  nsw_plain
Vs_tx_g   tx_g_t    t_g       0

xs_tv_a   t_a       tv_a_c    g_tv_a    gb_tv_a   0  nsw
Vs_tv_a   tv_a_c    vcmi      0
xs_tv_b   t_b       tv_b_c    g_tv_b    gb_tv_b   0  nsw
Vs_tv_b   tv_b_c    vcmi      0
xs_tv_c   t_c       tv_c_c    g_tv_c    gb_tv_c   0  nsw
Vs_tv_c   tv_c_c    vcmi      0
xs_tv_d   t_d       tv_d_c    g_tv_d    gb_tv_d   0  nsw
Vs_tv_d   tv_d_c    vcmi      0
xs_tv_e   t_e       tv_e_c    g_tv_e    gb_tv_e   0  nsw
Vs_tv_e   tv_e_c    vcmi      0
xs_tv_f   t_f       tv_f_c    g_tv_f    gb_tv_f   0  nsw
Vs_tv_f   tv_f_c    vcmi      0
xs_tv_g   t_g       tv_g_c    g_tv_g    gb_tv_g   0  nsw
Vs_tv_g   tv_g_c    vcmi      0

* ---------------------------------------------------------------- bottom-plate switches
xs_a_vin   b_a       vin       g_a_vin   gb_a_vin   vdd  0  tg
xs_a_y     b_a       y         g_a_y     gb_a_y     vdd  0  tg
xs_a_vrp   b_a       vrp       g_a_vrp   gb_a_vrp   vdd  0  tg
xs_a_vcm   b_a       vcm       g_a_vcm   gb_a_vcm   vdd  0  tg
xs_a_vrn   b_a       vrn       g_a_vrn   gb_a_vrn   vdd  0  tg
xs_b_vin   b_b       vin       g_b_vin   gb_b_vin   vdd  0  tg
xs_b_y     b_b       y         g_b_y     gb_b_y     vdd  0  tg
xs_b_vcm   b_b       vcm       g_b_vcm   gb_b_vcm   vdd  0  tg
xs_c_vin   b_c       vin       g_c_vin   gb_c_vin   vdd  0  tg
xs_c_y     b_c       y         g_c_y     gb_c_y     vdd  0  tg
xs_d_vin   b_d       vin       g_d_vin   gb_d_vin   vdd  0  tg
xs_d_y     b_d       y         g_d_y     gb_d_y     vdd  0  tg
xs_e_y     b_e       y         g_e_y     gb_e_y     vdd  0  tg
xs_f_y     b_f       y         g_f_y     gb_f_y     vdd  0  tg
xs_g_vin   b_g       vin       g_g_vin   gb_g_vin   vdd  0  tg

* ---------------------------------------------------------------- sub-ADC
* Strobes held low keep both latches in their reset state.
xs_thr_p  thr       vthp      g_thr_p   gb_thr_p  vdd  0  tg
xs_thr_v  thr       vcm       g_thr_v   gb_thr_v  vdd  0  tg
xcmp_hi   y         thr       strobe    hi        ibhi  vdd  0  cmp
xcmp_lo   vthn      y         strobe    lo        iblo  vdd  0  cmp
Vstrobe   strobe    0         0

* ---------------------------------------------------------------- gate drives
* The control script sets each gain to 1 for on and 0 for off. The dummy or
* PMOS gate takes the complement, so a gate held on follows its supply as the
* real drivers make it do: the regulated VTOP for the top-plate switches, VDD
* for the rest. These sources draw nothing from VTOP, so only the drivers that
* a bench puts in load the regulator. A bench that drives the reset switch
* from a real driver opens Rg_rst and Rgb_rst.
Eg_rst     g_rst_set  0          vtop       0     0
Egb_rst    gb_rst_set vtop       g_rst_set  0    -1
Rg_rst     g_rst_set  g_rst      1m         noisy=0
Rgb_rst    gb_rst_set gb_rst     1m         noisy=0
Eg_tx_a    g_tx_a     0          vtop       0     0
Egb_tx_a   gb_tx_a    vtop       g_tx_a     0    -1
Eg_tx_b    g_tx_b     0          vtop       0     0
Egb_tx_b   gb_tx_b    vtop       g_tx_b     0    -1
Eg_tx_c    g_tx_c     0          vtop       0     0
Egb_tx_c   gb_tx_c    vtop       g_tx_c     0    -1
Eg_tx_d    g_tx_d     0          vtop       0     0
Egb_tx_d   gb_tx_d    vtop       g_tx_d     0    -1
Eg_tx_e    g_tx_e     0          vtop       0     0
Egb_tx_e   gb_tx_e    vtop       g_tx_e     0    -1
Eg_tx_f    g_tx_f     0          vtop       0     0
Egb_tx_f   gb_tx_f    vtop       g_tx_f     0    -1
Eg_tx_g    g_tx_g     0          vtop       0     0
Egb_tx_g   gb_tx_g    vtop       g_tx_g     0    -1
Eg_tv_a    g_tv_a     0          vtop       0     0
Egb_tv_a   gb_tv_a    vtop       g_tv_a     0    -1
Eg_tv_b    g_tv_b     0          vtop       0     0
Egb_tv_b   gb_tv_b    vtop       g_tv_b     0    -1
Eg_tv_c    g_tv_c     0          vtop       0     0
Egb_tv_c   gb_tv_c    vtop       g_tv_c     0    -1
Eg_tv_d    g_tv_d     0          vtop       0     0
Egb_tv_d   gb_tv_d    vtop       g_tv_d     0    -1
Eg_tv_e    g_tv_e     0          vtop       0     0
Egb_tv_e   gb_tv_e    vtop       g_tv_e     0    -1
Eg_tv_f    g_tv_f     0          vtop       0     0
Egb_tv_f   gb_tv_f    vtop       g_tv_f     0    -1
Eg_tv_g    g_tv_g     0          vtop       0     0
Egb_tv_g   gb_tv_g    vtop       g_tv_g     0    -1
Eg_a_vin   g_a_vin    0          vgate      0     0
Egb_a_vin  gb_a_vin   vgate      g_a_vin    0    -1
Eg_a_y     g_a_y      0          vgate      0     0
Egb_a_y    gb_a_y     vgate      g_a_y      0    -1
Eg_a_vrp   g_a_vrp    0          vgate      0     0
Egb_a_vrp  gb_a_vrp   vgate      g_a_vrp    0    -1
Eg_a_vcm   g_a_vcm    0          vgate      0     0
Egb_a_vcm  gb_a_vcm   vgate      g_a_vcm    0    -1
Eg_a_vrn   g_a_vrn    0          vgate      0     0
Egb_a_vrn  gb_a_vrn   vgate      g_a_vrn    0    -1
Eg_b_vin   g_b_vin    0          vgate      0     0
Egb_b_vin  gb_b_vin   vgate      g_b_vin    0    -1
Eg_b_y     g_b_y      0          vgate      0     0
Egb_b_y    gb_b_y     vgate      g_b_y      0    -1
Eg_b_vcm   g_b_vcm    0          vgate      0     0
Egb_b_vcm  gb_b_vcm   vgate      g_b_vcm    0    -1
Eg_c_vin   g_c_vin    0          vgate      0     0
Egb_c_vin  gb_c_vin   vgate      g_c_vin    0    -1
Eg_c_y     g_c_y      0          vgate      0     0
Egb_c_y    gb_c_y     vgate      g_c_y      0    -1
Eg_d_vin   g_d_vin    0          vgate      0     0
Egb_d_vin  gb_d_vin   vgate      g_d_vin    0    -1
Eg_d_y     g_d_y      0          vgate      0     0
Egb_d_y    gb_d_y     vgate      g_d_y      0    -1
Eg_e_y     g_e_y      0          vgate      0     0
Egb_e_y    gb_e_y     vgate      g_e_y      0    -1
Eg_f_y     g_f_y      0          vgate      0     0
Egb_f_y    gb_f_y     vgate      g_f_y      0    -1
Eg_g_vin   g_g_vin    0          vgate      0     0
Egb_g_vin  gb_g_vin   vgate      g_g_vin    0    -1
Eg_thr_p   g_thr_p    0          vgate      0     0
Egb_thr_p  gb_thr_p   vgate      g_thr_p    0    -1
Eg_thr_v   g_thr_v    0          vgate      0     0
Egb_thr_v  gb_thr_v   vgate      g_thr_v    0    -1

* ---------------------------------------------------------------- estimated wire loads
cw_x      x         0   15f
cw_y      y         0   25f
