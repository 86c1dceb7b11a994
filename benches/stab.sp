alevin-column loop-gain phase margin in each frozen configuration
* ============================================================================
* stab.sp  OTA loop gain in every frozen configuration of the column
* ============================================================================

.include "$ROOT/benches/include/frozen_sources.sp"
.include "$ROOT/benches/include/frozen_column.sp"

* The Tian probe sits between the OTA output and Y. The 1 GH inductor of the
* sources closes each capacitive loop for DC only, and Vlevel holds Y at the
* level asked for. With the reset switch on, Y rests at VCMI plus the offset.

.control
set num_threads=1
save y x i(vprobe)

setplot new
set work = $curplot

* ---------------------------------------------------------------- switch states
* Columns: idle, RST at gains 1 2 4 8, SIG, park and transfer of S1 at the
* same gains, then sample and amplify. Switches left out stay off.
set configs = ( idle rst_g1 rst_g2 rst_g4 rst_g8 sig_g1 sig_g2 sig_g4 sig_g8 park_g1 park_g2 park_g4 park_g8 transfer_g1 transfer_g2 transfer_g4 transfer_g8 sample amplify )
set switches = ( rst tx_a tx_b tx_c tx_d tx_e tx_f tx_g tv_a tv_b tv_c tv_d tv_e tv_f tv_g a_vin a_y a_vcm b_vin b_y b_vcm c_vin c_y d_vin d_y e_y f_y g_vin thr_p )

*                      idle  rst         sig         park        transfer    smp amp
compose on_rst   values  1   1 1 1 1     0 0 0 0     0 0 0 0     0 0 0 0     0   0
compose on_tx_a  values  0   1 1 1 1     1 1 1 1     0 0 0 0     0 0 0 0     0   1
compose on_tx_b  values  0   1 1 1 1     1 1 1 1     1 0 0 0     1 0 0 0     1   1
compose on_tx_c  values  0   0 1 1 1     0 1 1 1     0 1 0 0     0 1 0 0     0   0
compose on_tx_d  values  0   0 1 1 1     0 1 1 1     0 1 0 0     0 1 0 0     0   0
compose on_tx_e  values  0   0 1 1 1     0 1 1 1     0 1 1 1     0 1 1 1     0   0
compose on_tx_f  values  0   0 0 1 0     0 0 1 0     0 0 1 0     0 0 1 0     0   0
compose on_tx_g  values  0   0 1 1 1     0 1 1 1     0 0 0 0     0 0 0 0     0   0
compose on_tv_a  values  1   0 0 0 0     0 0 0 0     1 1 1 1     1 1 1 1     1   0
compose on_tv_b  values  1   0 0 0 0     0 0 0 0     0 1 1 1     0 1 1 1     0   0
compose on_tv_c  values  1   1 0 0 0     1 0 0 0     1 0 1 1     1 0 1 1     1   1
compose on_tv_d  values  1   1 0 0 0     1 0 0 0     1 0 1 1     1 0 1 1     1   1
compose on_tv_e  values  1   1 0 0 0     1 0 0 0     1 0 0 0     1 0 0 0     1   1
compose on_tv_f  values  1   1 1 0 1     1 1 0 1     1 1 0 1     1 1 0 1     1   1
compose on_tv_g  values  1   1 0 0 0     1 0 0 0     1 1 1 1     1 1 1 1     1   1
compose on_a_vin values  0   1 1 1 1     1 1 1 1     0 0 0 0     0 0 0 0     0   0
compose on_a_y   values  0   0 0 0 0     0 0 0 0     0 0 0 0     1 1 1 1     1   0
compose on_a_vcm values  0   0 0 0 0     0 0 0 0     1 1 1 1     0 0 0 0     0   1
compose on_b_vin values  0   0 1 1 1     0 1 1 1     0 0 0 0     0 0 0 0     0   0
compose on_b_y   values  0   1 0 0 0     1 0 0 0     1 0 0 0     1 1 1 1     1   1
compose on_b_vcm values  0   0 0 0 0     0 0 0 0     0 1 1 1     0 0 0 0     0   0
compose on_c_vin values  0   0 0 1 1     0 0 1 1     0 0 0 0     0 0 0 0     0   0
compose on_c_y   values  1   1 1 0 0     1 1 0 0     1 1 0 0     1 1 0 0     0   0
compose on_d_vin values  0   0 0 1 1     0 0 1 1     0 0 0 0     0 0 0 0     0   0
compose on_d_y   values  1   1 1 0 0     1 1 0 0     1 1 0 0     1 1 0 0     0   0
compose on_e_y   values  1   1 1 1 1     1 1 1 1     1 1 1 1     1 1 1 1     0   0
compose on_f_y   values  1   1 1 1 1     1 1 1 1     1 1 1 1     1 1 1 1     0   0
compose on_g_vin values  0   0 1 1 1     0 1 1 1     0 0 0 0     0 0 0 0     0   0
compose on_thr_p values  1   1 1 1 1     1 1 1 1     1 1 1 1     1 1 1 1     1   1

* ---------------------------------------------------------------- results
let count = length(on_rst)
let margin = unitvec(count) * 360
let crossing = unitvec(count) * 0
let margin_low = unitvec(count) * 360
let crossing_low = unitvec(count) * 0
let margin_high = unitvec(count) * 360
let crossing_high = unitvec(count) * 0

* ---------------------------------------------------------------- sweeps
* Y sits at 0.86 V in the first pass and at 0.46 and 1.26 V in the others,
* which skip the configurations where the reset switch holds Y.
foreach target 0.86 0.46 1.26
  let k = 0
  foreach cfg $configs
    setplot $work
    let closed = on_rst[k]
    let wanted = 1
    if (closed = 1) & ($target <> 0.86)
      let wanted = 0
    end
    if wanted = 1
      foreach sw $switches
        let state = on_{$sw}[k]
        alter eg_{$sw} gain = $&state
      end

      if closed = 1
        alter vlevel dc = 0
      else
        alter vlevel dc = 0.4
        op
        let level = $target - v(x)
        alter vlevel dc = $&level
      end

      alter vprobe ac = 1
      alter iprobe ac = 0
      ac dec 40 1k 3G
      set vplot = $curplot
      alter vprobe ac = 0
      alter iprobe ac = 1
      ac dec 40 1k 3G
      set iplot = $curplot
      alter iprobe ac = 0

      setplot $work
      let v1 = {$vplot}.v(y)
      let i1 = {$vplot}.i(vprobe)
      let v2 = {$iplot}.v(y)
      let i2 = {$iplot}.i(vprobe)
      let freq = real({$vplot}.frequency)
      let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
      let loop_db = db(loop)
      let loop_phase = 180 / pi * cph(loop)
      destroy $vplot $iplot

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
        echo "warning: loop gain of $cfg below unity at the lowest frequency"
      end
      if fc = 0
        echo "warning: no unity crossing found for $cfg"
        let pm = -360
      end

      let fc_mhz = fc / 1e6
      let gain_low = loop_db[0]
      echo "$cfg at Y $target V: margin $&pm deg, crossover $&fc_mhz MHz, gain at 1 kHz $&gain_low dB"
      if $target = 0.86
        let margin[k] = pm
        let crossing[k] = fc
      end
      if $target = 0.46
        let margin_low[k] = pm
        let crossing_low[k] = fc
      end
      if $target = 1.26
        let margin_high[k] = pm
        let crossing_high[k] = fc
      end
    end
    let k = k + 1
  end
end

* ---------------------------------------------------------------- figures
* Each configuration counts at its worst Y level. The reset configurations ran
* at 0.86 V alone, because the reset switch holds Y at VCMI there.
setplot $work
let worst_margin = margin
let worst_crossing = crossing
let k = 0
while k < count
  if margin_low[k] < worst_margin[k]
    let worst_margin[k] = margin_low[k]
    let worst_crossing[k] = crossing_low[k]
  end
  if margin_high[k] < worst_margin[k]
    let worst_margin[k] = margin_high[k]
    let worst_crossing[k] = crossing_high[k]
  end
  let k = k + 1
end

let k = 0
foreach cfg $configs
  if k < 17
    let pm = worst_margin[k]
    echo "pm_$cfg = $&pm"
  end
  let k = k + 1
end

let pm_reset    = vecmin(margin[0,4])
let pm_pga      = vecmin(worst_margin[5,8])
let pm_transfer = vecmin(worst_margin[9,16])
let pm_sample   = worst_margin[17]
let pm_amplify  = worst_margin[18]
echo "pm_reset = $&pm_reset"
echo "pm_pga = $&pm_pga"
echo "pm_transfer = $&pm_transfer"
echo "pm_sample = $&pm_sample"
echo "pm_amplify = $&pm_amplify"

let worst = 0
let k = 0
while k < count
  if worst_margin[k] < worst_margin[worst]
    let worst = k
  end
  let k = k + 1
end
let pm_worst = worst_margin[worst]
let fc_worst_mhz = worst_crossing[worst] / 1e6
echo "pm_worst = $&pm_worst"
echo "fc_worst_mhz = $&fc_worst_mhz"

let pm_worst_y046 = vecmin(margin_low[5,18])
let pm_worst_y126 = vecmin(margin_high[5,18])
echo "pm_worst_y046 = $&pm_worst_y046"
echo "pm_worst_y126 = $&pm_worst_y126"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
