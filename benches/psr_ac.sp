alevin-column supply rejection from VDD to the held residue
* ============================================================================
* psr_ac.sp  Supply rejection from VDD to Y while B holds the residue
* ============================================================================

.include "$ROOT/benches/include/frozen_sources.sp"
.include "$ROOT/benches/include/frozen_column.sp"

* The column sits in the sample clock, B holding Y and A sampling it. The 1 GH
* inductor of the sources closes the capacitive loop for DC only, and Vlevel
* sets the residue level. Gates held on follow VDD, as their drivers do.

.control
set num_threads=1
save y x

setplot new
set work = $curplot

* ---------------------------------------------------------------- sample clock
foreach sw tv_a a_y tx_b b_y tv_c tv_d tv_e tv_f tv_g thr_p
  alter eg_{$sw} gain = 1
end
alter vsupply ac = 1

* ---------------------------------------------------------------- residue levels
* The second pass puts the gate of B's X switch on a quiet source.
let worst_100k = 200
let worst_5m = 200
let quiet_100k = 200
let quiet_5m = 200
foreach quiet 0 1
  if $quiet = 1
    alter egate_follow gain = 0
    alter egate_quiet gain = 1
  end
  foreach level 044 086 128
    setplot $work
    alter vlevel dc = 0.4
    op
    let shift = $level / 100 - v(x)
    alter vlevel dc = $&shift
    ac lin 1 100k 100k
    set aplot = $curplot
    ac lin 1 5meg 5meg
    set bplot = $curplot
    setplot $work
    let rejection_100k = -db({$aplot}.v(y))
    let rejection_5m = -db({$bplot}.v(y))
    destroy $aplot $bplot
    if $quiet = 0
      echo "psr_ac_100k_db_y$level = $&rejection_100k"
      echo "psr_ac_5m_db_y$level = $&rejection_5m"
      if rejection_100k < worst_100k
        let worst_100k = rejection_100k
      end
      if rejection_5m < worst_5m
        let worst_5m = rejection_5m
      end
    else
      echo "psr_ac_quiet_gate_100k_db_y$level = $&rejection_100k"
      if rejection_100k < quiet_100k
        let quiet_100k = rejection_100k
      end
      if rejection_5m < quiet_5m
        let quiet_5m = rejection_5m
      end
    end
  end
end

* ---------------------------------------------------------------- figures
setplot $work
echo "psr_ac_100k_db = $&worst_100k"
echo "psr_ac_5m_db = $&worst_5m"
echo "psr_ac_quiet_gate_100k_db = $&quiet_100k"
echo "psr_ac_quiet_gate_5m_db = $&quiet_5m"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
