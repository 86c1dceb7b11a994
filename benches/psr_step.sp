alevin-column supply step between the two CDS samples at gain 8
* ============================================================================
* psr_step.sp  VDD step between the reset and signal samples, gain 8
* ============================================================================

.include "$ROOT/benches/include/frozen_column.sp"

* ---------------------------------------------------------------- supply
* Estep adds 100 mV with a 10 ns edge halfway between the reset sample at
* 351 ns and the signal sample at 1351 ns. Bottom-plate gates held on follow
* VDD, and top-plate gates VTOP, which the regulator holds from the break.
Vsupply       vdd_dc       0            {vdd}
Estep         vdd_step     vdd_dc       wave       0   0
Vwave         wave         0            PWL(0 0  846n 0  856n 0.1)
Rsupply       vdd_step     vdd          1
Egate         vgate        0            vdd        0   1

* ---------------------------------------------------------------- references
Vvrp          vrp_source   0            1.30
Vvcm          vcm_source   0            0.86
Vvrn          vrn_source   0            0.42
Vvthp         vthp_source  0            0.97
Vvthn         vthn_source  0            0.75
Vvcmi         vcmi_source  0            0.46
Rvrp          vrp_source   vrp          200
Rvcm          vcm_source   vcm          200
Rvrn          vrn_source   vrn          200
Rvthp         vthp_source  vthp         200
Rvthn         vthn_source  vthn         200
Rvcmi         vcmi_source  vcmi         200

* ---------------------------------------------------------------- bias
* A corner that sets iref overrides this default, since signoff places the
* corner's parameters after the deck.
.param iref = 10u
Iref          vdd          iref         {iref}

* ---------------------------------------------------------------- pixel line
* The added line current drops VIN by 50 mV at the start of SIG, so Y ends
* near 0.86 V.
Vpixel        pixel        0            0.9
Rpixel        pixel        vin          5k
Cline         vin          0            2p
Isink         vin          0            5u
Isignal       vin          0            PWL(0 0  400n 0  410n 10u)

* ---------------------------------------------------------------- DC closure
Lclose        y            close        1G
Vlevel        close        x            0

* ---------------------------------------------------------------- reset switch driver
* The clock rises at 50 ns + k 100 ns. The enable falls at the falling edge at
* 300 ns, so the break at 350.5 ns opens the reset switch. The break line is
* active low. The driver reaches
* the gates through Rdrive_g and Rdrive_gb, and its enable reaches the
* regulator's refresh through Rdrive_en, all open for the .ac.
Ven           en_source    0            PWL(0 {vdd}  300n {vdd}  301n 0)
Vbrk          brk_source   0            PULSE({vdd} 0 50n 1n 1n 1.5n 100n)
Vmk           mk_source    0            PULSE(0 {vdd} 54n 1n 1n 1.8n 100n)
Ren           en_source    en_rst       200
Rbrk          brk_source   brk_n        200
Rmk           mk_source    mk           200
xd_rst        en_rst       brk_n        mk         drive_g   drive_gb  vtop  0  swdrv
Rdrive_g      drive_g      g_rst        1T
Rdrive_gb     drive_gb     gb_rst       1T
Rdrive_en     en_rst       rst_en       1T

* ---------------------------------------------------------------- options
* A 0.1 mV change at the end of SIG needs a tight tolerance, and the operating
* point of the prediction moved it by 2 dB at ss_cold between 1e-4 and 1e-5.
.options method=gear reltol=1e-5

.control
set num_threads=1
save y x g_rst gb_rst vtop

setplot new
set work = $curplot

* ---------------------------------------------------------------- gain 8
* RST and SIG at gain 8 differ only in the reset switch.
foreach sw tx_a tx_b tx_c tx_d tx_e tx_g tv_f a_vin b_vin c_vin d_vin e_y f_y g_vin thr_p
  alter eg_{$sw} gain = 1
end

* ---------------------------------------------------------------- prediction
* The .ac of SIG with Y at 0.86 V. A step between the samples has weight 1.
alter vsupply ac = 1
alter vlevel dc = 0.4
op
let shift = 0.86 - v(x)
alter vlevel dc = $&shift
ac lin 1 100k 100k
set aplot = $curplot
setplot $work
let predicted = abs({$aplot}.v(y))
destroy $aplot
alter vsupply ac = 0
alter vlevel dc = 0

* ---------------------------------------------------------------- transients
* The real driver takes the reset gates over from the frozen sources.
alter rg_rst = 1e12
alter rgb_rst = 1e12
alter rdrive_g = 1e-3
alter rdrive_gb = 1e-3
alter rrst_en = 1e12
alter rdrive_en = 1e-3

let y_end = vector(2)
let opened = 1
let index = 0
foreach step 0 1
  alter estep gain = $step
  tran 0.5n 1352n
  meas tran y_sample find v(y) at=1350n
  meas tran g_reset find v(g_rst) at=340n
  meas tran g_signal find v(g_rst) at=1340n
  meas tran gb_signal find v(gb_rst) at=1340n
  meas tran vtop_reset find v(vtop) at=340n
  meas tran vtop_signal find v(vtop) at=1340n
  set tplot = $curplot
  setplot $work
  let y_end[index] = {$tplot}.y_sample
  let g_reset = {$tplot}.g_reset
  let g_signal = {$tplot}.g_signal
  let gb_signal = {$tplot}.gb_signal
  let vtop_reset = {$tplot}.vtop_reset
  let vtop_signal = {$tplot}.vtop_signal
  let vtop_change_mv = 1000 * (vtop_signal - vtop_reset)
  if (g_reset lt 0.9 * vtop_reset) | (g_signal gt 0.1) | (gb_signal lt 0.9 * vtop_signal)
    let opened = 0
  end
  destroy $tplot
  let index = index + 1
end

* ---------------------------------------------------------------- figures
setplot $work
if opened = 0
  echo "error: the reset switch did not open at the break"
else
  let y_end_v = y_end[0]
  let change_mv = 1000 * (y_end[1] - y_end[0])
  let psr_step_db_g8 = -db(abs(y_end[1] - y_end[0]) / 0.1)
  let psr_step_predicted_db_g8 = -db(predicted)
  echo "y_end_v = $&y_end_v"
  echo "y_change_mv_g8 = $&change_mv"
  echo "psr_step_db_g8 = $&psr_step_db_g8"
  echo "psr_step_predicted_db_g8 = $&psr_step_predicted_db_g8"
  echo "vtop_change_mv = $&vtop_change_mv"
end
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
