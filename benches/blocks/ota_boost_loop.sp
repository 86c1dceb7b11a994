ota cascode booster loop gains in the column's feedback settings
* ============================================================================
* ota_boost_loop.sp  Loop gain and phase margin of each cascode booster
* ============================================================================

* Run by scripts/boost_probe.py, which supplies ota_probe: the OTA under test
* with the gates of M6 and M8 on the ports gate_n and gate_p. A Tian probe sits
* between each booster output and its cascode gate, closed for DC. The OTA's
* own loop stays closed in three settings from ota_loop.sp. The 1 GH inductors
* close the capacitive loops for DC only, and each Vl source sets its Y.

* ---------------------------------------------------------------- sources
Vdd     vdd     0   {vdd}
Vcmi    cmi_s   0   0.46

* ---------------------------------------------------------------- amplify, 9C on 9C
Xamp    inp_amp x_amp y_amp ib_amp vdd 0 bn_amp gn_amp bp_amp gp_amp  ota_probe
Iamp    ib_amp  0       10u
Ramp    cmi_s   inp_amp 200
Vn_amp  gn_amp  bn_amp  dc 0 ac 0
In_amp  0       gn_amp  dc 0 ac 0
Vp_amp  gp_amp  bp_amp  dc 0 ac 0
Ip_amp  0       gp_amp  dc 0 ac 0
Cf_amp  y_amp   x_amp   675f
Cs_amp  x_amp   0       675f
Cx_amp  x_amp   0       30f
Cl_amp  y_amp   0       100f
Ll_amp  y_amp   l_amp   1G
Vl_amp  l_amp   x_amp   0.4

* ---------------------------------------------------------------- sample, residue held on 9C
Xsmp    inp_smp x_smp y_smp ib_smp vdd 0 bn_smp gn_smp bp_smp gp_smp  ota_probe
Ismp    ib_smp  0       10u
Rsmp    cmi_s   inp_smp 200
Vn_smp  gn_smp  bn_smp  dc 0 ac 0
In_smp  0       gn_smp  dc 0 ac 0
Vp_smp  gp_smp  bp_smp  dc 0 ac 0
Ip_smp  0       gp_smp  dc 0 ac 0
Cf_smp  y_smp   x_smp   675f
Cx_smp  x_smp   0       35f
Cl_smp  y_smp   0       775f
Ll_smp  y_smp   l_smp   1G
Vl_smp  l_smp   x_smp   0.4

* ---------------------------------------------------------------- gain 8, 4C on 32C
Xg8     inp_g8  x_g8  y_g8  ib_g8  vdd 0 bn_g8  gn_g8  bp_g8  gp_g8   ota_probe
Ig8     ib_g8   0       10u
Rg8     cmi_s   inp_g8  200
Vn_g8   gn_g8   bn_g8   dc 0 ac 0
In_g8   0       gn_g8   dc 0 ac 0
Vp_g8   gp_g8   bp_g8   dc 0 ac 0
Ip_g8   0       gp_g8   dc 0 ac 0
Cf_g8   y_g8    x_g8    300f
Cs_g8   x_g8    0       2.4p
Cx_g8   x_g8    0       30f
Cl_g8   y_g8    0       300f
Ll_g8   y_g8    l_g8    1G
Vl_g8   l_g8    x_g8    0.4

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save x_amp x_smp x_g8 y_amp y_smp y_g8 gn_amp gn_smp gn_g8 gp_amp gp_smp gp_g8
save i(vn_amp) i(vn_smp) i(vn_g8) i(vp_amp) i(vp_smp) i(vp_g8)

setplot new
set work = $curplot
set settings = ( amp smp g8 )
compose pm_min values 360 360
compose fc_min values 0 0

foreach level 046 086 126
  * ------------------------------------------------------------ Y level
  foreach tag $settings
    alter vl_{$tag} dc = 0.4
  end
  op
  foreach tag $settings
    let offset = $level / 100 - v(x_{$tag})
    alter vl_{$tag} dc = $&offset
  end
  op
  foreach tag $settings
    let y_level = v(y_{$tag})
    echo "boost_y_{$tag}_$level = $&y_level"
  end

  setplot $work
  let index = 0
  foreach loop n p
    * ---------------------------------------------------------- voltage, then current injection
    foreach tag $settings
      alter v{$loop}_{$tag} ac = 1
    end
    ac dec 40 1k 10G
    set vplot = $curplot
    foreach tag $settings
      alter v{$loop}_{$tag} ac = 0
      alter i{$loop}_{$tag} ac = 1
    end
    ac dec 40 1k 10G
    set iplot = $curplot
    foreach tag $settings
      alter i{$loop}_{$tag} ac = 0
    end

    foreach tag $settings
      setplot $work
      let v1 = {$vplot}.v(g{$loop}_{$tag})
      let i1 = {$vplot}.i(v{$loop}_{$tag})
      let v2 = {$iplot}.v(g{$loop}_{$tag})
      let i2 = {$iplot}.i(v{$loop}_{$tag})
      let freq = real({$vplot}.frequency)
      let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
      let loop_db = db(loop_gain)
      let loop_phase = 180 / pi * cph(loop_gain)

      * every downward unity crossing, the worst margin kept
      let n = length(loop_db)
      let pm = 360
      let fc = 0
      let i = 1
      while i < n
        let d0 = loop_db[i - 1]
        let d1 = loop_db[i]
        if (d0 >= 0) & (d1 < 0)
          let r = d0 / (d0 - d1)
          let p = 180 + loop_phase[i - 1] + r * (loop_phase[i] - loop_phase[i - 1])
          if p < pm
            let pm = p
            let fc = freq[i - 1] * (freq[i] / freq[i - 1]) ^ r
          end
        end
        let i = i + 1
      end
      if loop_db[0] < 0
        echo "warning: booster $loop loop gain in $tag below unity at 1 kHz"
      end
      if fc = 0
        echo "warning: no unity crossing of booster $loop in $tag"
        let pm = -360
      end

      let fc_mhz = fc / 1e6
      let gain_low = loop_db[0]
      echo "boost_{$loop}_pm_{$tag}_$level = $&pm"
      echo "boost_{$loop}_fc_mhz_{$tag}_$level = $&fc_mhz"
      echo "boost_{$loop}_gain_db_{$tag}_$level = $&gain_low"
      if pm < pm_min[index]
        let pm_min[index] = pm
        let fc_min[index] = fc_mhz
      end
    end
    destroy $vplot $iplot
    let index = index + 1
  end
end

* ---------------------------------------------------------------- figures
setplot $work
let boost_n_pm_min = pm_min[0]
let boost_n_fc_mhz = fc_min[0]
let boost_p_pm_min = pm_min[1]
let boost_p_fc_mhz = fc_min[1]
echo "boost_n_pm_min = $&boost_n_pm_min"
echo "boost_n_fc_mhz = $&boost_n_fc_mhz"
echo "boost_p_pm_min = $&boost_p_pm_min"
echo "boost_p_fc_mhz = $&boost_p_fc_mhz"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
