ota loop gain and phase margin in each feedback configuration
* ============================================================================
* ota_loop.sp  OTA loop gain, crossover and phase margin
* ============================================================================

* Each configuration is its own copy of the OTA with a Tian probe between its
* output and Y. The 1 GH inductors close the capacitive loops for DC only, and
* Y then rests at VCMI plus the level source in series with the inductor.

* ---------------------------------------------------------------- sources
Vdd     vdd     0   {vdd}
Vcmi    cmi_s   0   0.46

* ---------------------------------------------------------------- amplify, 9C on 9C
Xamp    inp_amp x_amp o_amp ib_amp vdd 0  ota
Iamp    ib_amp  0   10u
Ramp    cmi_s   inp_amp 200
Vp_amp  y_amp   o_amp   dc 0 ac 1
Ip_amp  0       y_amp   dc 0 ac 0
Cf_amp  y_amp   x_amp   675f
Cs_amp  x_amp   0       675f
Cp_amp  x_amp   0       30f
Cl_amp  y_amp   0       100f
Ll_amp  y_amp   l_amp   1G
Vl_amp  l_amp   x_amp   0.4

* ---------------------------------------------------------------- sample, residue held on 9C
Xsmp    inp_smp x_smp o_smp ib_smp vdd 0  ota
Ismp    ib_smp  0   10u
Rsmp    cmi_s   inp_smp 200
Vp_smp  y_smp   o_smp   dc 0 ac 1
Ip_smp  0       y_smp   dc 0 ac 0
Cf_smp  y_smp   x_smp   675f
Cp_smp  x_smp   0       35f
Cl_smp  y_smp   0       775f
Ll_smp  y_smp   l_smp   1G
Vl_smp  l_smp   x_smp   0.4

* ---------------------------------------------------------------- gain 8, 4C on 32C
Xg8     inp_g8  x_g8  o_g8  ib_g8  vdd 0  ota
Ig8     ib_g8   0   10u
Rg8     cmi_s   inp_g8  200
Vp_g8   y_g8    o_g8    dc 0 ac 1
Ip_g8   0       y_g8    dc 0 ac 0
Cf_g8   y_g8    x_g8    300f
Cs_g8   x_g8    0       2.4p
Cp_g8   x_g8    0       30f
Cl_g8   y_g8    0       300f
Ll_g8   y_g8    l_g8    1G
Vl_g8   l_g8    x_g8    0.4

* ---------------------------------------------------------------- unity feedback, 0.3 pF
Xu03    inp_u03 y_u03 o_u03 ib_u03 vdd 0  ota
Iu03    ib_u03  0   10u
Ru03    cmi_s   inp_u03 200
Vp_u03  y_u03   o_u03   dc 0 ac 1
Ip_u03  0       y_u03   dc 0 ac 0
Cl_u03  y_u03   0       0.3p

* ---------------------------------------------------------------- unity feedback, 1 pF
Xu10    inp_u10 y_u10 o_u10 ib_u10 vdd 0  ota
Iu10    ib_u10  0   10u
Ru10    cmi_s   inp_u10 200
Vp_u10  y_u10   o_u10   dc 0 ac 1
Ip_u10  0       y_u10   dc 0 ac 0
Cl_u10  y_u10   0       1p

* ---------------------------------------------------------------- unity feedback, 2.5 pF
Xu25    inp_u25 y_u25 o_u25 ib_u25 vdd 0  ota
Iu25    ib_u25  0   10u
Ru25    cmi_s   inp_u25 200
Vp_u25  y_u25   o_u25   dc 0 ac 1
Ip_u25  0       y_u25   dc 0 ac 0
Cl_u25  y_u25   0       2.5p

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save y_amp y_smp y_g8 y_u03 y_u10 y_u25 i(Vp_amp) i(Vp_smp) i(Vp_g8) i(Vp_u03) i(Vp_u10) i(Vp_u25)

* voltage injection
ac dec 40 100 2G

* current injection
foreach tag amp smp g8 u03 u10 u25
  alter vp_{$tag} ac = 0
  alter ip_{$tag} ac = 1
end
ac dec 40 100 2G

let pm_min = 180
foreach tag amp smp g8 u03 u10 u25
  let v1 = ac1.v(y_{$tag})
  let i1 = ac1.i(vp_{$tag})
  let v2 = ac2.v(y_{$tag})
  let i2 = ac2.i(vp_{$tag})
  let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  meas ac ugf_{$tag} when loop_db = 0
  meas ac ph_{$tag} find loop_ph at = ugf_{$tag}
  meas ac gain_{$tag} find loop_db at = 1k
  let pm = 180 + ph_{$tag}
  let ugf = ugf_{$tag} / 1e6
  let gain = gain_{$tag}
  echo "ota_loop_gain_db_{$tag} = $&gain"
  echo "ota_ugf_mhz_{$tag} = $&ugf"
  echo "ota_pm_{$tag} = $&pm"
  if pm < pm_min
    let pm_min = pm
  end
end
echo "ota_pm_min = $&pm_min"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
