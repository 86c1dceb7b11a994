alevin-column input-referred noise at each gain from .noise in each phase
* ============================================================================
* noise.sp  Input-referred noise at each gain, summed over sampling instants
* ============================================================================

.include "$ROOT/benches/include/frozen_sources.sp"
.include "$ROOT/benches/include/frozen_column.sp"

* ngspice has no periodic noise analysis, so this is an estimate from .noise in
* each frozen phase. The 1 GH inductor of the sources closes the capacitive
* loop for DC only. The pixel follower is the noiseless 5 kohm of the sources.

* ---------------------------------------------------------------- frozen charge
* The switches that open at a sampling instant carry the channel current into
* or out of the island they leave behind. The F sources sum those currents into
* a 1 pF integrator, so v(charge) is the frozen charge over 1 pF. The 1 Tohm
* sets its DC level and puts its corner near 0.2 Hz.
Fq_rst    0         charge    Vs_rst    0
Fq_tx_a   0         charge    Vs_tx_a   0
Fq_tx_b   0         charge    Vs_tx_b   0
Fq_tx_c   0         charge    Vs_tx_c   0
Fq_tx_d   0         charge    Vs_tx_d   0
Fq_tx_e   0         charge    Vs_tx_e   0
Fq_tx_f   0         charge    Vs_tx_f   0
Fq_tx_g   0         charge    Vs_tx_g   0
Fq_tv_a   0         charge    Vs_tv_a   0
Fq_tv_b   0         charge    Vs_tv_b   0
Cq        charge    0         1p
Rq        charge    0         1T        noisy=0

* ---------------------------------------------------------------- unit capacitor
* A spare array under AC sets the unit at the corner, for referring charge.
* The charge that the input moves onto the island crosses from A's bottom plate
* to its top, so the unit is the current into the held top with the bottom
* driven. The top plate's own current also carries its wiring to ground and to
* the other tops, and the bottom plate's carries the bottom wiring.
xunit     unit_t    unit_b  0 0  0 0  0 0  0 0  0 0  0 0  0  caparray
Vunit_top     unit_t    0     dc 0  ac 0
Vunit_bottom  unit_b    0     dc 0  ac 0

.control
set num_threads=1
* A save list stops .noise, so each noise run clears it first.
save y x i(vprobe) i(vunit_top) i(vunit_bottom)

setplot new
set work = $curplot

* ---------------------------------------------------------------- switch states
* Columns: SIG, RST and the transfer clock of S1 at gains 1, 2, 4 and 8, as in
* stab.sp, then sample and amplify, which are the same at every gain.
set switches = ( rst tx_a tx_b tx_c tx_d tx_e tx_f tx_g tv_a tv_b tv_c tv_d tv_e tv_f tv_g a_vin a_y a_vcm b_vin b_y c_vin c_y d_vin d_y e_y f_y g_vin thr_p )
set senses = ( rst tx_a tx_b tx_c tx_d tx_e tx_f tx_g tv_a tv_b )

*                       sig         rst         transfer    smp amp
compose on_rst    values  0 0 0 0     1 1 1 1     0 0 0 0     0   0
compose on_tx_a   values  1 1 1 1     1 1 1 1     0 0 0 0     0   1
compose on_tx_b   values  1 1 1 1     1 1 1 1     1 0 0 0     1   1
compose on_tx_c   values  0 1 1 1     0 1 1 1     0 1 0 0     0   0
compose on_tx_d   values  0 1 1 1     0 1 1 1     0 1 0 0     0   0
compose on_tx_e   values  0 1 1 1     0 1 1 1     0 1 1 1     0   0
compose on_tx_f   values  0 0 1 0     0 0 1 0     0 0 1 0     0   0
compose on_tx_g   values  0 1 1 1     0 1 1 1     0 0 0 0     0   0
compose on_tv_a   values  0 0 0 0     0 0 0 0     1 1 1 1     1   0
compose on_tv_b   values  0 0 0 0     0 0 0 0     0 1 1 1     0   0
compose on_tv_c   values  1 0 0 0     1 0 0 0     1 0 1 1     1   1
compose on_tv_d   values  1 0 0 0     1 0 0 0     1 0 1 1     1   1
compose on_tv_e   values  1 0 0 0     1 0 0 0     1 0 0 0     1   1
compose on_tv_f   values  1 1 0 1     1 1 0 1     1 1 0 1     1   1
compose on_tv_g   values  1 0 0 0     1 0 0 0     1 1 1 1     1   1
compose on_a_vin  values  1 1 1 1     1 1 1 1     0 0 0 0     0   0
compose on_a_y    values  0 0 0 0     0 0 0 0     1 1 1 1     1   0
compose on_a_vcm  values  0 0 0 0     0 0 0 0     0 0 0 0     0   1
compose on_b_vin  values  0 1 1 1     0 1 1 1     0 0 0 0     0   0
compose on_b_y    values  1 0 0 0     1 0 0 0     1 1 1 1     1   1
compose on_c_vin  values  0 0 1 1     0 0 1 1     0 0 0 0     0   0
compose on_c_y    values  1 1 0 0     1 1 0 0     1 1 0 0     0   0
compose on_d_vin  values  0 0 1 1     0 0 1 1     0 0 0 0     0   0
compose on_d_y    values  1 1 0 0     1 1 0 0     1 1 0 0     0   0
compose on_e_y    values  1 1 1 1     1 1 1 1     1 1 1 1     0   0
compose on_f_y    values  1 1 1 1     1 1 1 1     1 1 1 1     0   0
compose on_g_vin  values  0 1 1 1     0 1 1 1     0 0 0 0     0   0
compose on_thr_p  values  1 1 1 1     1 1 1 1     1 1 1 1     1   1

* Switches whose opening freezes each sample: the input tops at the signal
* sample, and the feedback tops with the tops of A and B at the transfer. At
* gain 1 B stays in feedback, so only A's top leaves at the transfer.
compose opens_rst   values  0 0 0 0     1 1 1 1     0 0 0 0     0   0
compose opens_tx_a  values  1 1 1 1     0 0 0 0     0 0 0 0     0   1
compose opens_tx_b  values  0 1 1 1     0 0 0 0     0 0 0 0     0   0
compose opens_tx_c  values  0 0 1 1     0 0 0 0     0 1 0 0     0   0
compose opens_tx_d  values  0 0 1 1     0 0 0 0     0 1 0 0     0   0
compose opens_tx_e  values  0 0 0 0     0 0 0 0     0 1 1 1     0   0
compose opens_tx_f  values  0 0 0 0     0 0 0 0     0 0 1 0     0   0
compose opens_tx_g  values  0 1 1 1     0 0 0 0     0 0 0 0     0   0
compose opens_tv_a  values  0 0 0 0     0 0 0 0     1 1 1 1     1   0
compose opens_tv_b  values  0 0 0 0     0 0 0 0     0 1 1 1     0   0

* ---------------------------------------------------------------- unit capacitor
alter vunit_top ac = 1
ac lin 1 1meg 1meg
set top_plot = $curplot
alter vunit_top ac = 0
alter vunit_bottom ac = 1
ac lin 1 1meg 1meg
set bottom_plot = $curplot
alter vunit_bottom ac = 0
setplot $work
let top_current    = {$top_plot}.i(vunit_top)
let bottom_current = {$bottom_plot}.i(vunit_bottom)
let plate_current  = {$bottom_plot}.i(vunit_top)
destroy $top_plot $bottom_plot
let unit_top_ff    = abs(top_current) / (2 * pi * 1e6 * 9) * 1e15
let unit_bottom_ff = abs(bottom_current) / (2 * pi * 1e6 * 9) * 1e15
let unit_ff        = abs(plate_current) / (2 * pi * 1e6 * 9) * 1e15
let unit           = unit_ff * 1e-15
echo "unit_top_ff = $&unit_top_ff"
echo "unit_bottom_ff = $&unit_bottom_ff"
echo "unit_ff = $&unit_ff"

* ---------------------------------------------------------------- referral
* Charge to input volts. The reset and signal charges meet the feedback caps
* and are divided by the gain, so they refer through the input array (9C, 24C,
* 32C and 32C at gains 1, 2, 4 and 8). The transfer charge lands on B in A1
* and the residue there counts half. A cycle's charge on B counts 2^-i at
* residue i, summed in power over A1 to A9 and over S2 to S9.
compose input_units values 9 24 32 32
let c_hold  = 9 * unit
let cycles_amplify = sqrt((1 - 4 ^ (-9)) / 3)
let cycles_sample  = sqrt((1 - 4 ^ (-8)) / 12)

let boltzmann = 1.380649e-23
let cds_interval = 1e-6

* ---------------------------------------------------------------- results by gain
* Index 0 to 3 is gain 1 to 8.
let signal_by_gain     = unitvec(4) * 0
let reset_by_gain      = unitvec(4) * 0
let transfer_by_gain   = unitvec(4) * 0
let cycles_by_gain     = unitvec(4) * 0
let quant_by_gain      = unitvec(4) * 0
let flicker_by_gain    = unitvec(4) * 0
let lowfreq_by_gain    = unitvec(4) * 0
let noise_gain_by_gain = unitvec(4) * 0
let vin_by_gain        = unitvec(4) * 0
let line_term_4        = unitvec(2) * 0
let line_term_8        = unitvec(2) * 0
let grid_ok = 1

* ---------------------------------------------------------------- phases
* Gain 8 runs first and all five phases. Sample and amplify have the same
* switch states at every gain, so their spectra from the gain-8 pass are
* reused, each time less the flicker of that gain's own SIG run.
let stage = 0
foreach selected 8 4 2 1
  let gain = $selected
  let column = 3 - stage
  let c_input = input_units[column] * unit
  compose refer values 1 1 1 1 1
  let refer[0] = 1 / c_input
  let refer[1] = 1 / c_input
  let refer[2] = 1 / (2 * gain * c_hold)
  let refer[3] = cycles_sample / (gain * c_hold)
  let refer[4] = cycles_amplify / (gain * c_hold)
  let term = unitvec(5) * 0

  let k = 0
  foreach phase sig rst transfer sample amplify
    setplot $work
    let index = k * 4 + column
    let rerun = 1
    if k ge 3
      let index = k + 9
      if stage gt 0
        let rerun = 0
      end
    end

    if rerun = 1
      foreach sw $switches
        let state = on_{$sw}[index]
        alter eg_{$sw} gain = $&state
      end
      foreach sw $senses
        let state = opens_{$sw}[index]
        alter fq_{$sw} gain = $&state
      end

      let closed = on_rst[index]
      if closed = 1
        alter vlevel dc = 0
      else
        alter vlevel dc = 0.4
        op
        let level = 0.86 - v(x)
        alter vlevel dc = $&level
      end
      setplot $work
    end

    * OTA input noise in SIG. Its excess over the white floor is the flicker,
    * counted once with the CDS weight and taken out of every sample term. The
    * gain from Vn_inp to Y at the first point from 10 kHz is the noise gain,
    * which counts the input gates and the parasitics on X.
    * This run starts at 1 Hz because the low-frequency term integrates the
    * flicker without CDS and grows with each decade below 1 kHz. The CDS weight
    * keeps the flicker term itself within a fraction of a percent of a 1 kHz
    * start. The 1 GH closure moves the gain below a few tens of Hz, but this
    * density is referred to the input, which divides the gain out.
    if k = 0
      alter vn_inp ac = 1
      delete all
      noise v(y) vn_inp dec 20 1 10G
      save y x i(vprobe)
      setplot previous
      set splot = $curplot
      setplot $work
      let freq = real({$splot}.frequency)
      let ota_density = real({$splot}.inoise_spectrum) ^ 2
      let output_density = real({$splot}.onoise_spectrum) ^ 2
      destroy $splot
      let i = 0
      while freq[i] < 9.99e3
        let i = i + 1
      end
      let noise_gain_sig = sqrt(output_density[i] / ota_density[i])
      let noise_gain_freq = freq[i]
      echo "noise gain taken at $&noise_gain_freq Hz"
      alter vn_inp ac = 0
      let n = length(freq)
      let floor_index = 0
      let i = 1
      while i < n
        if (freq[i] <= 100e6) & (ota_density[i] < ota_density[floor_index])
          let floor_index = i
        end
        let i = i + 1
      end
      let white = ota_density[floor_index]
      let f_floor = freq[floor_index]
      let excess = ota_density - white
      let i = 0
      while i < n
        if (i >= floor_index) | (excess[i] < 0)
          let excess[i] = 0
        end
        let i = i + 1
      end
      let cds = (2 * sin(pi * freq * cds_interval)) ^ 2
      let flicker_cds = excess * cds
      let lo = freq[0, n - 2]
      let hi = freq[1, n - 1]
      let a = flicker_cds[0, n - 2]
      let b = flicker_cds[1, n - 1]
      let flicker = sqrt(mean((a + b) / 2 * (hi - lo)) * (n - 1))
      let a = excess[0, n - 2]
      let b = excess[1, n - 1]
      let lowfreq = sqrt(mean((a + b) / 2 * (hi - lo)) * (n - 1)) * 2.5 / gain
      let white_nv = sqrt(white) * 1e9
      let f_floor_khz = f_floor / 1e3
      echo "gain $selected OTA input white floor $&white_nv nV/rtHz at $&f_floor_khz kHz"
    end

    * reset loop crossover for the F kT/C_L check at gain 8
    if (k = 1) & (stage = 0)
      alter vprobe ac = 1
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
      let loop_freq = real({$vplot}.frequency)
      let loop_db = db(-1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2)))
      destroy $vplot $iplot
      let crossover = 0
      let i = 1
      while i < length(loop_db)
        if (crossover = 0) & (loop_db[i - 1] >= 0) & (loop_db[i] < 0)
          let r = loop_db[i - 1] / (loop_db[i - 1] - loop_db[i])
          let crossover = loop_freq[i - 1] * (loop_freq[i] / loop_freq[i - 1]) ^ r
        end
        let i = i + 1
      end

      * The OTA's white input density is 4kT F/gm and the reset loop crosses
      * unity at gm/(2 pi C_L), so F kT/C_L is pi/2 times the density times
      * the crossover.
      let noise_reset_check_uv = sqrt(pi / 2 * white * crossover) * 1e6
      let crossover_mhz = crossover / 1e6
    end

    * frozen charge less the OTA flicker that reaches it
    * The charge runs start at 1 kHz. Below a few tens of Hz the 1 GH closure
    * resonates with the capacitance on X and the charge spectra are no longer
    * the circuit's, while the sampled charge below 1 kHz is under 1 % of the
    * total. Gain 8 reruns SIG and RST on the heavier column lines.
    set lines = ( 2 )
    if (stage = 0) & (k le 1)
      set lines = ( 2 4 8 )
    end
    foreach line $lines
      if rerun = 1
        let line_farad = $line * 1e-12
        alter cline capacitance = $&line_farad
        alter vn_inp ac = 1
        delete all
        noise v(charge) vn_inp dec 20 1k 10G
        save y x i(vprobe)
        setplot previous
        set splot = $curplot
        setplot $work
        let charge_freq = real({$splot}.frequency)
        let density = real({$splot}.onoise_spectrum) ^ 2
        let ota_gain = density / real({$splot}.inoise_spectrum) ^ 2
        destroy $splot
        alter vn_inp ac = 0
        if $line = 2
          let kept_density_{$phase} = density
          let kept_ota_gain_{$phase} = ota_gain
        end
      else
        let density = kept_density_{$phase}
        let ota_gain = kept_ota_gain_{$phase}
      end

      let m = length(charge_freq)
      let first = n - m
      if abs(charge_freq[0] / freq[first] - 1) gt 1e-3
        let grid_ok = 0
      end
      let density = density - excess[first, n - 1] * ota_gain
      let i = 0
      while i < m
        if density[i] < 0
          let density[i] = 0
        end
        let i = i + 1
      end
      let a = density[0, m - 2]
      let b = density[1, m - 1]
      let width = charge_freq[1, m - 1] - charge_freq[0, m - 2]
      let charge_rms = sqrt(mean((a + b) / 2 * width) * (m - 1)) * 1e-12
      let charge_fc = charge_rms * 1e15
      if $line = 2
        let term[k] = charge_rms * refer[k]
        echo "$phase frozen charge $&charge_fc fC rms at gain $selected"
      else
        let line_term_{$line}[k] = charge_rms * refer[k]
        echo "$phase frozen charge $&charge_fc fC rms at gain $selected on $line pF"
      end
    end
    alter cline capacitance = 2e-12
    let k = k + 1
  end

  * The LSB at the input is Vref/512 over the gain. The CDS difference of the
  * OTA input is held on Y through (C_input + Cx)/C_feedback, the noise gain
  * less one. The one left over is the OTA's own level, which the
  * low-frequency term already counts with the conversion's weight of 2.5.
  let signal_by_gain[column]   = term[0] * 1e6
  let reset_by_gain[column]    = term[1] * 1e6
  let transfer_by_gain[column] = term[2] * 1e6
  let cycles_by_gain[column]   = sqrt(term[3] ^ 2 + term[4] ^ 2) * 1e6
  let quant_by_gain[column]    = 0.88 / 1024 / sqrt(12) / gain * 1e6
  let flicker_by_gain[column]  = flicker * (noise_gain_sig - 1) / gain * 1e6
  let lowfreq_by_gain[column]  = lowfreq * 1e6
  let noise_gain_by_gain[column] = noise_gain_sig
  let vin_by_gain[column] = sqrt(reset_by_gain[column] ^ 2 + signal_by_gain[column] ^ 2 + transfer_by_gain[column] ^ 2 + cycles_by_gain[column] ^ 2 + quant_by_gain[column] ^ 2 + flicker_by_gain[column] ^ 2 + lowfreq_by_gain[column] ^ 2)
  let stage = stage + 1
end

* ---------------------------------------------------------------- figures
* A charge run on another grid than SIG's would subtract the flicker at the
* wrong frequencies, so the bench then prints no figure.
setplot $work
if grid_ok = 0
  echo "error: the charge runs do not share the SIG run's frequencies"
else
  let noise_reset_uv    = reset_by_gain[3]
  let noise_signal_uv   = signal_by_gain[3]
  let noise_transfer_uv = transfer_by_gain[3]
  let noise_cycles_uv   = cycles_by_gain[3]
  let noise_quant_uv    = quant_by_gain[3]
  let noise_flicker_uv  = flicker_by_gain[3]
  let noise_gain_sig    = noise_gain_by_gain[3]
  let noise_lowfreq_uv  = lowfreq_by_gain[3]
  let vin_uv            = vin_by_gain[3]
  echo "noise_reset_uv = $&noise_reset_uv"
  echo "noise_signal_uv = $&noise_signal_uv"
  echo "noise_transfer_uv = $&noise_transfer_uv"
  echo "noise_cycles_uv = $&noise_cycles_uv"
  echo "noise_quant_uv = $&noise_quant_uv"
  echo "noise_flicker_uv = $&noise_flicker_uv"
  echo "noise_gain_sig = $&noise_gain_sig"
  echo "noise_lowfreq_uv = $&noise_lowfreq_uv"
  echo "vin_uv = $&vin_uv"

  * The other gains print their total as a figure and their terms as a line.
  let column = 0
  foreach selected 1 2 4
    let reset_uv    = reset_by_gain[column]
    let signal_uv   = signal_by_gain[column]
    let transfer_uv = transfer_by_gain[column]
    let cycles_uv   = cycles_by_gain[column]
    let quant_uv    = quant_by_gain[column]
    let flicker_uv  = flicker_by_gain[column]
    let lowfreq_uv  = lowfreq_by_gain[column]
    let noise_gain  = noise_gain_by_gain[column]
    let total_uv    = vin_by_gain[column]
    echo "gain $selected terms in uV rms: reset $&reset_uv, signal $&signal_uv, transfer $&transfer_uv, cycles $&cycles_uv, quantization $&quant_uv, flicker $&flicker_uv, low frequency $&lowfreq_uv, noise gain $&noise_gain"
    echo "vin_uv_g$selected = $&total_uv"
    let column = column + 1
  end

  * gain 8 against the column line
  let rest = noise_transfer_uv ^ 2 + noise_cycles_uv ^ 2 + noise_quant_uv ^ 2 + noise_flicker_uv ^ 2 + noise_lowfreq_uv ^ 2
  let noise_line_2p_uv = vin_uv
  let noise_line_4p_uv = sqrt(rest + (line_term_4[0] * 1e6) ^ 2 + (line_term_4[1] * 1e6) ^ 2)
  let noise_line_8p_uv = sqrt(rest + (line_term_8[0] * 1e6) ^ 2 + (line_term_8[1] * 1e6) ^ 2)
  let reset_4p_uv  = line_term_4[1] * 1e6
  let signal_4p_uv = line_term_4[0] * 1e6
  let reset_8p_uv  = line_term_8[1] * 1e6
  let signal_8p_uv = line_term_8[0] * 1e6
  echo "gain 8 on 4 pF: reset $&reset_4p_uv, signal $&signal_4p_uv uV rms"
  echo "gain 8 on 8 pF: reset $&reset_8p_uv, signal $&signal_8p_uv uV rms"
  echo "noise_line_2p_uv = $&noise_line_2p_uv"
  echo "noise_line_4p_uv = $&noise_line_4p_uv"
  echo "noise_line_8p_uv = $&noise_line_8p_uv"

  echo "reset loop crossover $&crossover_mhz MHz"
  echo "noise_reset_check_uv = $&noise_reset_check_uv"
end
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
