alevin-column supply rejection from VDD to the held residue
* ============================================================================
* psr_ac.sp  Supply rejection from VDD to Y in hold and through CDS
* ============================================================================

.include "$ROOT/benches/include/frozen_sources.sp"
.include "$ROOT/benches/include/frozen_column.sp"

* The operating points of transfers near 60 dB need a tighter tolerance than
* the default.
.options reltol=1e-5

* The 1 GH inductor of the sources closes the capacitive loop for DC only, and
* Vlevel sets the residue level. Gates held on follow VTOP or VDD, as their
* drivers do. VTOP follows VDD through the regulator, whose held node is
* refreshed only in the RST configurations, where the reset switch is on.

.control
set num_threads=1
save y x

setplot new
set work = $curplot

* ---------------------------------------------------------------- switch states
* Columns: hold (the sample clock, B holding Y and A sampling it), then RST and
* SIG at gains 1, 2, 4 and 8, as in stab.sp. Switches left out stay off.
set configs = ( hold rst_g1 rst_g2 rst_g4 rst_g8 sig_g1 sig_g2 sig_g4 sig_g8 )
set switches = ( rst tx_a tx_b tx_c tx_d tx_e tx_f tx_g tv_a tv_b tv_c tv_d tv_e tv_f tv_g a_vin a_y b_vin b_y c_vin c_y d_vin d_y e_y f_y g_vin thr_p )

*                      hold  rst         sig
compose on_rst   values  0   1 1 1 1     0 0 0 0
compose on_tx_a  values  0   1 1 1 1     1 1 1 1
compose on_tx_b  values  1   1 1 1 1     1 1 1 1
compose on_tx_c  values  0   0 1 1 1     0 1 1 1
compose on_tx_d  values  0   0 1 1 1     0 1 1 1
compose on_tx_e  values  0   0 1 1 1     0 1 1 1
compose on_tx_f  values  0   0 0 1 0     0 0 1 0
compose on_tx_g  values  0   0 1 1 1     0 1 1 1
compose on_tv_a  values  1   0 0 0 0     0 0 0 0
compose on_tv_b  values  0   0 0 0 0     0 0 0 0
compose on_tv_c  values  1   1 0 0 0     1 0 0 0
compose on_tv_d  values  1   1 0 0 0     1 0 0 0
compose on_tv_e  values  1   1 0 0 0     1 0 0 0
compose on_tv_f  values  1   1 1 0 1     1 1 0 1
compose on_tv_g  values  1   1 0 0 0     1 0 0 0
compose on_a_vin values  0   1 1 1 1     1 1 1 1
compose on_a_y   values  1   0 0 0 0     0 0 0 0
compose on_b_vin values  0   0 1 1 1     0 1 1 1
compose on_b_y   values  1   1 0 0 0     1 0 0 0
compose on_c_vin values  0   0 0 1 1     0 0 1 1
compose on_c_y   values  0   1 1 0 0     1 1 0 0
compose on_d_vin values  0   0 0 1 1     0 0 1 1
compose on_d_y   values  0   1 1 0 0     1 1 0 0
compose on_e_y   values  0   1 1 1 1     1 1 1 1
compose on_f_y   values  0   1 1 1 1     1 1 1 1
compose on_g_vin values  0   0 1 1 1     0 1 1 1
compose on_thr_p values  1   1 1 1 1     1 1 1 1

* ---------------------------------------------------------------- CDS weights
* Y at the signal sample moves with the supply change since the reset sample,
* T = 1 us earlier, so the SIG transfer is weighted by 2 |sin(pi f T)|. At
* 5 MHz that is zero because T is exactly five periods, and the bound 2 is
* taken instead for a tone whose phase is not locked to the samples. The RST
* transfer adds the OTA's own supply gain at the reset sample, where X = Y,
* which the difference of the SIG transfer does not hold. The two are added
* as magnitudes.
let weight_100k = 2 * abs(sin(pi * 100e3 * 1e-6))
let weight_5m = 2
alter vsupply ac = 1

* ---------------------------------------------------------------- sweeps
* Every configuration but RST runs at three residue levels, set from X at the
* first operating point. The 50 points fall on 100 kHz and 5 MHz. A second
* sweep of ten points a decade from 1 kHz to 10 MHz gives the curves.
let rst_100k = unitvec(4) * 0
let rst_5m = unitvec(4) * 0
let cds_100k = unitvec(4) * 0
let cds_5m = unitvec(4) * 0
let hold_100k = 0
let hold_5m = 0

let k = 0
foreach cfg $configs
  setplot $work
  foreach sw $switches
    let state = on_{$sw}[k]
    alter eg_{$sw} gain = $&state
  end
  let closed = on_rst[k]

  if closed = 1
    alter vlevel dc = 0
  else
    alter vlevel dc = 0.4
    op
    set oplot = $curplot
    setplot $work
    let x_level = {$oplot}.v(x)
    destroy $oplot
  end

  let curve = 0
  foreach level 044 086 128
    setplot $work
    let wanted = 1
    if (closed = 1) & ($level <> 086)
      let wanted = 0
    end
    if wanted = 1
      if closed = 0
        let shift = $level / 100 - x_level
        alter vlevel dc = $&shift
      end
      ac lin 50 100k 5meg
      set aplot = $curplot
      setplot $work
      let response = abs({$aplot}.v(y))
      let gain_100k = response[0]
      let gain_5m = response[49]
      destroy $aplot

      ac dec 10 1k 10meg
      set cplot = $curplot
      setplot $work
      let sweep = abs({$cplot}.v(y))
      let curve_frequency = real({$cplot}.frequency)
      destroy $cplot
      let curve = (curve + sweep + abs(curve - sweep)) / 2

      if k = 0
        let rejection_100k = -db(gain_100k)
        let rejection_5m = -db(gain_5m)
        echo "psr_ac_100k_db_y$level = $&rejection_100k"
        echo "psr_ac_5m_db_y$level = $&rejection_5m"
        if gain_100k gt hold_100k
          let hold_100k = gain_100k
        end
        if gain_5m gt hold_5m
          let hold_5m = gain_5m
        end
      end
      if (k ge 1) & (k le 4)
        let index = k - 1
        let rst_100k[index] = gain_100k
        let rst_5m[index] = gain_5m
        let rejection_100k = -db(gain_100k)
        echo "$cfg supply gain at the reset sample: $&rejection_100k dB at 100 kHz"
      end
      if k ge 5
        let index = k - 5
        let rejection_100k = -db(gain_100k)
        let rejection_5m = -db(gain_5m)
        echo "$cfg at Y $level: $&rejection_100k dB at 100 kHz, $&rejection_5m dB at 5 MHz, unweighted"
        if gain_100k gt cds_100k[index]
          let cds_100k[index] = gain_100k
        end
        if gain_5m gt cds_5m[index]
          let cds_5m[index] = gain_5m
        end
      end
    end
  end
  let curve_{$cfg} = curve
  let k = k + 1
end

* ---------------------------------------------------------------- figures
setplot $work
let rejection_100k = -db(hold_100k)
let rejection_5m = -db(hold_5m)
echo "psr_ac_100k_db = $&rejection_100k"
echo "psr_ac_5m_db = $&rejection_5m"

let total_100k = weight_100k * cds_100k + rst_100k
let total_5m = weight_5m * cds_5m + rst_5m
let index = 0
foreach gain 1 2 4 8
  let rejection_100k = -db(total_100k[index])
  let rejection_5m = -db(total_5m[index])
  echo "psr_cds_100k_db_g$gain = $&rejection_100k"
  echo "psr_cds_5m_db_g$gain = $&rejection_5m"
  let index = index + 1
end
let rejection_100k = -db(vecmax(total_100k))
let rejection_5m = -db(vecmax(total_5m))
echo "psr_cds_100k_db = $&rejection_100k"
echo "psr_cds_5m_db = $&rejection_5m"

* ---------------------------------------------------------------- curves
* The CDS weight of the curves is 2 |sin(pi f T)| up to 500 kHz, where it
* reaches 2, and the bound 2 above, as the 5 MHz figure takes it. Each point
* takes the worst of the three residue levels, and the worst gain is picked
* point by point.
let points = length(curve_frequency)
let weight_curve = 2 * abs(sin(pi * curve_frequency * 1e-6))
let i = 0
while i < points
  if curve_frequency[i] ge 500e3
    let weight_curve[i] = 2
  end
  let i = i + 1
end
let cds_worst_curve = 0 * curve_frequency
foreach gain 1 2 4 8
  let cds_curve = weight_curve * curve_sig_g$gain + curve_rst_g$gain
  let cds_worst_curve = (cds_worst_curve + cds_curve + abs(cds_worst_curve - cds_curve)) / 2
end

let frequency_hz = curve_frequency
let hold_db = -db(curve_hold)
let cds_worst_db = -db(cds_worst_curve)
let cds_g8_db = -db(cds_curve)
setscale frequency_hz
set wr_singlescale
set wr_vecnames
wrdata psr_curve.txt hold_db cds_worst_db cds_g8_db
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
