ota supply rejection from VDD to Y in hold
* ============================================================================
* ota_psr.sp  Supply rejection of the held residue
* ============================================================================

* Y is held on 9C alone. The 1 GH inductor sets the residue level for the
* operating point and leaves the loop closed through Cf for the signal.

* ---------------------------------------------------------------- sources
Vdd     vdd     0   dc {vdd} ac 1
Iib     ib      0   10u
Vcmi    cmi_s   0   0.46
Rcmi    cmi_s   inp 200

* ---------------------------------------------------------------- network
Cf      y       x   675f
Cp      x       0   30f
Cl      y       0   800f
Lfb     y       lev 1G
Vlevel  lev     x   0.4

* ---------------------------------------------------------------- device
Xdut    inp x y ib vdd 0  ota

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save y
let psrr_min = 200

foreach tag 044 086 128
  let shift = $tag / 100 - 0.46
  alter vlevel dc = shift
  ac lin 1 100k 100k
  let psrr = -db(v(y))
  echo "ota_psrr_100k_db_$tag = $&psrr"
  if psrr < psrr_min
    let psrr_min = psrr
  end
end
echo "ota_psrr_100k_db = $&psrr_min"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
