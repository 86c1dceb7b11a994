caparray group ratios and top-plate parasitics
* ============================================================================
* caparray_ratio.sp  Group ratios and top-plate parasitics of the array
* ============================================================================

* ---------------------------------------------------------------- sources
* The array draws nothing from the supply, which is set only to follow the corner.
* Every port sits on a source of its own, and each run drives one top at 1 V ac,
* so each source's current gives the capacitance from that top to its port.
Vdd   vdd  0   {vdd}
Vta   ta   0   dc 0 ac 0
Vba   ba   0   dc 0 ac 0
Vtb   tb   0   dc 0 ac 0
Vbb   bb   0   dc 0 ac 0
Vtc   tc   0   dc 0 ac 0
Vbc   bc   0   dc 0 ac 0
Vtd   td   0   dc 0 ac 0
Vbd   bd   0   dc 0 ac 0
Vte   te   0   dc 0 ac 0
Vbe   be   0   dc 0 ac 0
Vtf   tf   0   dc 0 ac 0
Vbf   bf   0   dc 0 ac 0
Vtg   tg   0   dc 0 ac 0
Vbg   bg   0   dc 0 ac 0

* ---------------------------------------------------------------- device
Xdut  ta ba  tb bb  tc bc  td bd  te be  tf bf  tg bg  0  caparray

* ---------------------------------------------------------------- measures
.control
set num_threads=1
let w   = 2 * pi * 1e6

* one run per driven top
* The sources' currents sum to minus the current into ground, which is the vss port.
foreach group a b c d e f g
  alter @vt{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  alter @vt{$group}[acmag] = 0
  let all_ports = 0
  let bottoms   = 0
  foreach port a b c d e f g
    let c_{$port} = imag(i(vb{$port})) / w * 1e15
    let bottoms   = bottoms + c_{$port}
    let all_ports = all_ports + imag(i(vt{$port})) + imag(i(vb{$port}))
  end
  let own     = c_{$group}
  let bottoms = bottoms - own
  let ground  = -all_ports / w * 1e15
  set own_{$group} = "$&own"
  echo "t$group to ba bb bc bd be bf bg (fF): $&c_a $&c_b $&c_c $&c_d $&c_e $&c_f $&c_g"
  echo "t{$group}_ground_ff = $&ground"
  echo "t{$group}_bottoms_ff = $&bottoms"

  * largest coupling to another group's bottom
  * The own bottom is cleared only once the ratio has taken it.
  let c_{$group} = 0
  let largest = 0
  foreach port a b c d e f g
    let size    = abs(c_{$port})
    let largest = (largest + size + abs(largest - size)) / 2
  end
  set largest_{$group} = "$&largest"
end

* ratios against the mean unit
* Each ac run opens a plot of its own, so the group values are carried in variables.
compose own values $own_a $own_b $own_c $own_d $own_e $own_f $own_g
compose count values 9 9 4 4 4 4 6
let unit  = mean(own) * 7 / 40
let ratio = own / unit
let error = abs(ratio - count) / count * 100
let ratio_err_pct = vecmax(error)
echo "unit_ff = $&unit"
echo "ratio a b c d e f g: $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"

* worst top to other bottom coupling, from the extracted netlist
compose largest values $largest_a $largest_b $largest_c $largest_d $largest_e $largest_f $largest_g
let coupling_max_ff = vecmax(largest)
echo "coupling_max_ff = $&coupling_max_ff"
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
