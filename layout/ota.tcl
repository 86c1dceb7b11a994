# ============================================================================
# ota.tcl  Gain-boosted folded-cascode OTA in guard-ringed rows
# ============================================================================

# ---------------------------------------------------------------- drawing helpers
# Coordinates snap to Magic's 5 nm grid. Magic's own grid and snap commands
# must not be redefined, because the device generators call them.
proc on_grid {value} { expr {round($value * 200) / 200.0} }
proc at {x y} {
    set point [list [format %.3fum [on_grid $x]] [format %.3fum [on_grid $y]]]
    box values {*}$point {*}$point
}
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum [on_grid $v]}]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} { square m1 $x $y 0.18; square m2 $x $y 0.18; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.2;  square m3 $x $y 0.2;  square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16 }

# Tracks (metal2) and capacitor straps (metal4) are listed by net and drawn
# once their spines are placed.
proc track {net y west east} { lappend ::tracks($net) [list $y $west $east m2] }
proc strap {net y east}      { lappend ::tracks($net) [list $y $east $east m4] }

# ---------------------------------------------------------------- devices
# A cell is {kind w l stripes gates}: one generator device of nf = [llength gates]
# fingers on one diffusion, with the net of each contact stripe from west to east
# and of each gate. Gate contacts are on the south side only, which leaves the
# stripes free to run north to their tracks.
array set model {
    n  sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p  sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
}
proc device {kind w l nf} {
    global model made
    set key "$kind $w $l $nf"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$model($kind) \
            w $w l $l nf $nf m 1 guard 0 topc 0 botc 1]
    }
    return $made($key)
}

# fingers in pairs round a shared drain, a shorted dummy at each end
proc paired {kind w l source pairs} {
    set stripes [list $source $source]
    set gates   [list $source]
    foreach pair $pairs {
        lassign $pair drain gate
        lappend stripes $drain $source
        lappend gates $gate $gate
    }
    lappend stripes $source
    lappend gates $source
    list $kind $w $l $stripes $gates
}

# ---------------------------------------------------------------- rows
# Each row sits in a tap ring of its own. Gate tracks (metal2) run south of the
# devices and stripe tracks north, and every track runs west to a metal3 spine
# of its net, which joins the rows.
set pitch   0.6
set margin  0.7
set row_y   0

# Tracks follow this order within a row, so that quiet nets stand between the
# sensitive ones.
set order {
    inp fold_minus tail vss vdd inn fold_plus bias_n mirror casc_n ib out
    load_plus casc_p load_minus tail_top boost_p bias_low boost_p_mirror
    boost_n_tail shift_plus boost_p_tail shift_minus boost_n boost_n_mirror
}
proc in_order {nets} {
    concat [lmap net $::order {expr {$net in $nets ? $net : [continue]}}] \
           [lmap net $nets {expr {$net in $::order ? [continue] : $net}}]
}

# A PMOS island in an NMOS row: a well and a tap ring round the diffusion from
# x1 to x2, with the ring on local interconnect only, so that the stripes and
# gate stubs cross it on metal1. Its north-west corner takes the tie.
proc island {body x1 y1 x2 y2} {
    set x1 [expr {$x1 - 0.6}]
    set x2 [expr {$x2 + 0.6}]
    rect nwell [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect nsd [expr {$a - 0.235}] [expr {$b - 0.235}] [expr {$c + 0.235}] [expr {$d + 0.235}]
        rect li  [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
        if {$b == $d} {
            rect nsc [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        } else {
            rect nsc [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        }
    }
    square mcon $x1 $y2 0.085
    square m1 $x1 $y2 0.15
}

proc row {name body cells} {
    global row_y pitch margin extent

    # track order and height
    set nets(south) {}
    set nets(north) {}
    set tall 0
    foreach cell $cells {
        lassign $cell kind w l stripes gates island
        foreach side {south north} members [list $gates [concat $stripes $island]] {
            foreach net $members {
                if {$net ni $nets($side)} { lappend nets($side) $net }
            }
        }
        set tall [expr {max($tall, $w)}]
    }
    foreach side {south north} {
        set nets($side) [in_order $nets($side)]
    }
    set pmos  [string match p* [lindex $cells 0 0]]
    set gpc   [expr {$pmos ? 0.32 : 0.275}]
    set south_ring [expr {$row_y + 0.5}]
    set first [expr {$south_ring + $margin}]
    set pad_y [expr {$first + [llength $nets(south)] * $pitch}]
    set base  [expr {$pad_y + $gpc}]
    set top   [expr {$base + $tall + $pitch}]
    set north_ring [expr {$top + ([llength $nets(north)] - 1) * $pitch + $margin}]
    foreach side {south north} start [list $first $top] {
        foreach net $nets($side) {
            set track_y($side,$net) $start
            set start [expr {$start + $pitch}]
        }
    }

    # devices and their stubs
    # A change of device type adds space for the threshold implants.
    set x $margin
    set previous ""
    foreach cell $cells {
        lassign $cell kind w l stripes gates island
        set nf [llength $gates]
        if {$previous ne "" && $previous ne $kind} { set x [expr {$x + 0.6}] }
        set previous $kind
        set step   [expr {$l + 0.29}]
        set width  [expr {$nf * $step + 0.29}]
        if {$island ne ""} {
            set x [expr {$x + 0.8}]
            island $island $x [expr {$pad_y - 0.55}] [expr {$x + $width}] [expr {$base + $w + 0.65}]
            set corner [expr {$x - 0.6}]
            rect m1 [expr {$corner - 0.13}] [expr {$base + $w + 0.65}] [expr {$corner + 0.13}] $track_y(north,$island)
            via1 $corner $track_y(north,$island)
            lappend reach(north,$island) $corner
        }
        set centre [expr {$x + $width / 2}]
        at $centre [expr {$base + $w / 2 - ($gpc + 0.035) / 2}]
        getcell [device $kind $w $l $nf] child 0 0
        set index 0
        foreach net $stripes {
            set sx [expr {$centre + ($index - $nf / 2.0) * $step}]
            rect m1 [expr {$sx - 0.115}] [expr {$base + $w / 2}] [expr {$sx + 0.115}] $track_y(north,$net)
            via1 $sx $track_y(north,$net)
            lappend reach(north,$net) $sx
            incr index
        }
        set index 0
        foreach net $gates {
            set gx [expr {$centre + ($index - ($nf - 1) / 2.0) * $step}]
            rect m1 [expr {$gx - 0.13}] $track_y(south,$net) [expr {$gx + 0.13}] [expr {$pad_y + 0.05}]
            via1 $gx $track_y(south,$net)
            lappend reach(south,$net) $gx
            incr index
        }
        set x [expr {$x + $width + ($island ne "" ? 1.4 : 0.6)}]
    }
    set east [expr {$x - 0.6 + $margin}]

    # tap ring and well
    if {$pmos} {
        lassign {nsd nsc} tap cut
        rect nwell -0.6 [expr {$south_ring - 0.6}] [expr {$east + 0.6}] [expr {$north_ring + 0.6}]
    } else {
        lassign {psd psc} tap cut
    }
    foreach {x1 y1 x2 y2} [list 0 $south_ring $east $south_ring  0 $north_ring $east $north_ring \
                                0 $south_ring 0 $north_ring  $east $south_ring $east $north_ring] {
        rect $tap [expr {$x1 - 0.235}] [expr {$y1 - 0.235}] [expr {$x2 + 0.235}] [expr {$y2 + 0.235}]
        rect li   [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
        rect m1   [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
        if {$y1 == $y2} {
            set cuts [list [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]]
        } else {
            set cuts [list [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]]
        }
        rect $cut {*}$cuts
        rect mcon {*}$cuts
    }
    via1 0 $south_ring
    track $body $south_ring 0 0

    foreach side {south north} {
        foreach net $nets($side) {
            set xs [lsort -real $reach($side,$net)]
            track $net $track_y($side,$net) [lindex $xs 0] [lindex $xs end]
        }
    }
    set extent($name) [list $east $south_ring $north_ring $base $tall]
    set row_y [expr {$north_ring + 2.2}]
}

# ---------------------------------------------------------------- rows, south to north
# Rows that share sensitive nets are neighbours. The NMOS booster sits in the
# sink row, its PMOS pair on an island well of its own, just south of the
# cascode that it drives.
lappend rows supply vdd [list \
    [paired p 4 1 vdd {{tail_top ib} {tail_top ib} {ib ib} {tail_top ib} {bias_n ib} {tail_top ib} {tail_top ib}}] \
    [paired p 5 0.5 tail_top {{tail casc_p} {tail casc_p} {tail casc_p} {tail casc_p} {tail casc_p} {tail casc_p}}] \
    {p 2   1   {casc_n vdd} {ib}} \
    {p 2.5 1   {boost_n_tail vdd} {ib}} \
    {p 0.7 0.8 {casc_p vdd} {casc_p}} \
]

# The pair has a well of its own on its common source.
set pairs {}
foreach unit {a b b a a b b a a b b a a b b a a b b a} {
    lappend pairs [expr {$unit eq "a" ? {fold_plus inp} : {fold_minus inn}}]
}
lappend rows pair tail [list [paired pl 5 0.7 tail $pairs]]

lappend rows sinks vss [list \
    {n 0.5 0.5 {boost_n_mirror vss boost_n} {boost_n_mirror boost_n_mirror}} \
    {p 4 0.5 {boost_n_mirror boost_n_tail boost_n} {fold_plus fold_minus} boost_n_tail} \
    [paired n 5 2 vss {{fold_plus bias_n} {fold_minus bias_n} {fold_minus bias_n} {fold_plus bias_n}}] \
    {n 5 2 {bias_low vss} {bias_n}} \
    {n 5 1 {bias_n bias_low bias_n bias_low} {casc_n casc_n casc_n}} \
    {n 0.9 4 {casc_n vss} {casc_n}} \
]

lappend rows cascodes vss {
    {n 12 0.5 {out fold_minus} {boost_n}}
    {n 6  1   {mirror fold_plus mirror fold_plus mirror} {casc_n casc_n casc_n casc_n}}
}

# The cascodes of the load are single fingers on diffusions of their own,
# because their sources differ.
set plus  {p 6 0.5 {mirror load_plus} {casc_p}}
set minus {p 6 0.5 {out load_minus} {boost_p}}
set dummy {p 6 0.5 {vdd vdd} {vdd}}
set loads [list [paired pl 4 1 vdd {{load_plus mirror} {load_minus mirror} {load_minus mirror} {load_plus mirror}}] $dummy]
foreach unit {plus minus minus plus plus minus minus plus plus minus minus plus} {
    lappend loads [set $unit]
}
lappend loads $dummy {p 2 0.5 {boost_p_mirror vdd boost_p} {boost_p_mirror boost_p_mirror}}
lappend rows loads vdd $loads

lappend rows followers vss {
    {nl 24  0.5 {shift_plus vdd shift_minus} {load_plus load_minus}}
    {n  8   0.5 {boost_p_mirror boost_p_tail boost_p} {shift_plus shift_minus}}
    {n  1.5 2   {shift_plus vss shift_minus} {bias_n bias_n}}
    {n  2.5 2   {boost_p_tail vss casc_p} {bias_n bias_n}}
}

# ---------------------------------------------------------------- drawing
# Magic places a generated cell only once the edit cell is loaded again, so
# every device is generated first.
foreach {name body cells} $rows {
    foreach cell $cells {
        lassign $cell kind w l stripes gates
        device $kind $w $l [llength $gates]
    }
}
foreach size {12 1} {
    set capacitor($size) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
}
load ota
foreach {name body cells} $rows {
    row $name $body $cells
}

# ---------------------------------------------------------------- capacitors
# The output capacitor and the PMOS booster's stand east of their rows. The NMOS
# booster's sits over the sink row beside the island, on a short strap. Both
# plates come out on metal4, the top straight west and the bottom from its strip
# round the south side.
set places {}
foreach {row size} {cascodes 12  followers 1} {
    lassign $extent($row) east south north
    lappend places [expr {$east + $size / 2.0 + 2}] [expr {($south + $north) / 2 + 0.6}]
}
lassign $extent(sinks) east south north base tall
lappend places 6.8 [expr {$base + $tall / 2}]
foreach {x y} $places {size top bottom} {12 out vss  1 boost_p vdd  1 boost_n vss} {
    set x [on_grid $x]
    set y [on_grid $y]
    at $x $y
    getcell $capacitor($size) child 0 0
    set plate [expr {$x - 0.73}]
    set strip [expr {$x + $size / 2.0 - 0.73 + 1.4}]
    set low   [expr {$y - $size / 2.0 - 1.2}]
    rect m4 [expr {$strip - 0.24}] [expr {$low - 0.3}] [expr {$strip + 0.24}] [expr {$y - $size / 2.0}]
    strap $top $y $plate
    strap $bottom $low $strip
}

# ---------------------------------------------------------------- channel
# Nets met on one track only keep it as their port and get no spine. The NMOS
# booster's nodes take short spines beside its island, because their
# capacitance slows the booster loop.
array set local {boost_n_mirror 3.0 boost_n 3.8}
set spines {}
foreach net [in_order [array names tracks]] {
    if {[llength $tracks($net)] == 1} {
        lassign [lindex $tracks($net) 0] y west east
        rect m2 $west [expr {$y - 0.15}] $east [expr {$y + 0.15}]
        set port($net) [list m2 $west $y]
        continue
    }
    set ys [lsort -real [lmap item $tracks($net) {lindex $item 0}]]
    lappend spines [list $net [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 1.0}]]
}

# Spines whose spans do not meet share a channel column, the lowest first.
set columns {}
foreach spine [lsort -real -index 1 $spines] {
    lassign $spine net low high
    if {[info exists local($net)]} {
        set spine_x $local($net)
    } else {
        set column 0
        while {$column < [llength $columns] && [lindex $columns $column] > $low - 1.0} { incr column }
        if {$column == [llength $columns]} { lappend columns $high } else { lset columns $column $high }
        set spine_x [expr {-1.5 - $column * 1.0}]
    }
    foreach item $tracks($net) {
        lassign $item y west east layer
        set west [expr {min($west, $spine_x)}]
        set east [expr {max($east, $spine_x)}]
        if {$layer eq "m2"} {
            rect m2 $west [expr {$y - 0.15}] $east [expr {$y + 0.15}]
            via2 $spine_x $y
        } else {
            rect m4 $west [expr {$y - 0.3}] $east [expr {$y + 0.3}]
            via3 $spine_x $y
        }
    }
    rect m3 [expr {$spine_x - 0.2}] $low [expr {$spine_x + 0.2}] $high
    set port($net) [list m3 $spine_x [expr {$high - 0.3}]]
}

# ---------------------------------------------------------------- ports
foreach net {inp inn out ib vdd vss} {
    lassign $port($net) layer x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

# ---------------------------------------------------------------- output
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] times: $why [lrange $boxes 0 1]" }
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
