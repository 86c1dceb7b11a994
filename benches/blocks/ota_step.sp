ota full-scale steps of the residue in the amplify and sample phases
* ============================================================================
* ota_step.sp  Slew and settling of the gain-of-two residue
* ============================================================================

* Four copies of the OTA, one for each step. The 1 GH inductors set the level
* of Y for the operating point and are open for the 1 us of transient.
* In the amplify steps A's bottom leaves mid-scale for VRP or VRN, so Y moves
* by Vref. In the sample steps A's bottom, parked at its DAC level, switches
* onto Y and B alone restores Y, so the OTA carries the 0.8 V across A.

* ---------------------------------------------------------------- sources
Vdd     vdd     0   {vdd}
Vcmi    cmi_s   0   0.46
Vmake   make    0   PWL(0 0  10n 0  10.2n 1.8)
Vbreak  brk     0   PWL(0 1.8  9.8n 1.8  10n 0)

.model  tgate   sw  vt=0.9 vh=0 ron=1k roff=1e12

* ---------------------------------------------------------------- amplify, Y from 0.86 up to 1.30
Xar     inp_ar  x_ar  y_ar  ib_ar  vdd 0  ota
Iar     ib_ar   0   10u
Rar     cmi_s   inp_ar  200
Vdac_ar dac_ar  0   PWL(0 0.86  10n 0.86  11n 0.42)
Rdac_ar dac_ar  bot_ar  200
Cs_ar   bot_ar  x_ar    675f
Cf_ar   y_ar    x_ar    675f
Cp_ar   x_ar    0       30f
Cl_ar   y_ar    0       100f
Ll_ar   y_ar    l_ar    1G
Vl_ar   l_ar    x_ar    0.4

* ---------------------------------------------------------------- amplify, Y from 0.86 down to 0.42
Xaf     inp_af  x_af  y_af  ib_af  vdd 0  ota
Iaf     ib_af   0   10u
Raf     cmi_s   inp_af  200
Vdac_af dac_af  0   PWL(0 0.86  10n 0.86  11n 1.30)
Rdac_af dac_af  bot_af  200
Cs_af   bot_af  x_af    675f
Cf_af   y_af    x_af    675f
Cp_af   x_af    0       30f
Cl_af   y_af    0       100f
Ll_af   y_af    l_af    1G
Vl_af   l_af    x_af    0.4

* ---------------------------------------------------------------- sample, A from VRN onto Y at 1.24
Xsr     inp_sr  x_sr  y_sr  ib_sr  vdd 0  ota
Isr     ib_sr   0   10u
Rsr     cmi_s   inp_sr  200
Vdac_sr dac_sr  0   0.42
Sdac_sr dac_sr  bot_sr  brk  0  tgate
Sy_sr   bot_sr  y_sr    make 0  tgate
Ca_sr   bot_sr  cmi_s   675f
Cb_sr   y_sr    x_sr    675f
Cp_sr   x_sr    0       35f
Cl_sr   y_sr    0       100f
Ll_sr   y_sr    l_sr    1G
Vl_sr   l_sr    x_sr    0.78

* ---------------------------------------------------------------- sample, A from VRP onto Y at 0.48
Xsf     inp_sf  x_sf  y_sf  ib_sf  vdd 0  ota
Isf     ib_sf   0   10u
Rsf     cmi_s   inp_sf  200
Vdac_sf dac_sf  0   1.30
Sdac_sf dac_sf  bot_sf  brk  0  tgate
Sy_sf   bot_sf  y_sf    make 0  tgate
Ca_sf   bot_sf  cmi_s   675f
Cb_sf   y_sf    x_sf    675f
Cp_sf   x_sf    0       35f
Cl_sf   y_sf    0       100f
Ll_sf   y_sf    l_sf    1G
Vl_sf   l_sf    x_sf    0.02

* ---------------------------------------------------------------- measures
.control
set num_threads=1
* A 0.5 mV error on a 0.8 V step is below the default relative tolerance, so tighten it.
option reltol=1e-5 vntol=1e-7
save y_ar y_af y_sr y_sf
foreach tag ar af sr sf
  save @m.x{$tag}.xm8.msky130_fd_pr__pfet_01v8[id] @m.x{$tag}.xm6.msky130_fd_pr__nfet_01v8[id]
end
tran 0.05n 1010n 0 0.25n

let err_max = 0
let islew_min = 1000
foreach tag ar af sr sf

  * settled level and error at 90 ns
  meas tran y_end_{$tag} avg v(y_{$tag}) from = 990n to = 1000n
  meas tran y_90_{$tag}  find v(y_{$tag}) at = 100n
  let y_end = y_end_{$tag}
  let err = abs(y_90_{$tag} - y_end) * 1e3
  echo "ota_error_90ns_mv_{$tag} = $&err"
  if err > err_max
    let err_max = err
  end

  * output current of the OTA, compensation included, at its plateau
  let iout = abs(@m.x{$tag}.xm8.msky130_fd_pr__pfet_01v8[id] - @m.x{$tag}.xm6.msky130_fd_pr__nfet_01v8[id])
  meas tran ipk_{$tag} max iout from = 10n to = 100n
  let islew = ipk_{$tag} * 1e6
  echo "ota_slew_current_ua_{$tag} = $&islew"
  if islew < islew_min
    let islew_min = islew
  end

  * last time outside 0.5 mV
  let dev = abs(v(y_{$tag}) - y_end)
  meas tran t_set_{$tag} when dev = 0.5m cross = LAST from = 10n to = 1000n
  let settle = (t_set_{$tag} - 10n) * 1e9
  echo "ota_settle_ns_{$tag} = $&settle"
end

echo "ota_error_90ns_mv = $&err_max"
echo "ota_slew_current_ua = $&islew_min"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
