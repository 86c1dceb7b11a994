# ============================================================================
# caparray.tcl  Common-centroid MIM array with a ring of dummies
# ============================================================================

# ---------------------------------------------------------------- plan
# Rows run north to south. d is a dummy, a letter is a group.
set plan {
    dddddddddddd
    dFDGBABBACEd
    dFDGBAABACEd
    dECABGABGDFd
    dECABGABGDFd
    dddddddddddd
}
set groups {A B C D E F G}
set columns 12
set rows    6

# Magic's capm.11 keeps unrelated metal3 1.34 um from a cap, which sets the row pitch.
# The column pitch adds the kit's bottom contact and a channel of bottom tracks and a shield.
# Offsets are for a column whose bottom contacts face east. Even columns are mirrored, so
# that the contacts of a column pair face one channel and the next channel holds no bottom.
set pitch_x   9.75
set pitch_y   7.52
set top_slot  {-3.48 0.42}
set bot_slot  {3.65 4.25}
set track     0.26
set top_width 1.6
set bus_gap   0.5
set plate     {-3.97 3.02 3.2}
set cover     {4.2 5.55}
set plain     {4.37 5.38}

# Coordinates snap to Magic's 5 nm grid.
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum [expr {round($v * 200) / 200.0}]}]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc side {column} {
    expr {$column % 2 ? 1 : -1}
}
proc mrect {layer column a1 y1 a2 y2} {
    global pitch_x
    set x  [expr {$column * $pitch_x}]
    set s  [side $column]
    set x1 [expr {$x + $s * $a1}]
    set x2 [expr {$x + $s * $a2}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}
proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.23}] [expr {$x + 0.18}] [expr {$y + 0.23}]
    square m3 $x $y 0.23
}
proc site {column row} {
    global plan rows
    string index [lindex $plan [expr {$rows - 1 - $row}]] $column
}

# ---------------------------------------------------------------- units
# Magic can't stack a via4 on the cap contact, so the contact covers the middle 40 %
# and each track lands on the plate beside it.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5.975 l 5.975 ccov 40]
load caparray
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box values ${x}um ${y}um ${x}um ${y}um
        if {[side $column] > 0} {
            getcell $unit child 0 0
        } else {
            getcell $unit h child 0 0
        }
        identify u${column}_$row
        # Metal4 on the top plate covers its bottom plate up to the contact, which hides the
        # bottom plate from the top tracks above it. Every unit is alike whichever track it takes.
        lassign $plate back front half
        mrect m4 $column $back [expr {$y - $half}] $front [expr {$y + $half}]
        set group [site $column $row]
        if {$group eq "d"} {
            mrect m4 $column 1.9 [expr {$y - 1}] 3.6 [expr {$y + 1}]   ;# top to bottom
        } else {
            lappend units($group) [list $column $row]
        }
    }
}

# ---------------------------------------------------------------- centroids
set centre_x [expr {($columns - 1) / 2.0}]
set centre_y [expr {($rows - 1) / 2.0}]
foreach group $groups {
    set sum_x 0
    set sum_y 0
    foreach place $units($group) {
        lassign $place column row
        set sum_x [expr {$sum_x + $column}]
        set sum_y [expr {$sum_y + $row}]
    }
    set count [llength $units($group)]
    set dx [expr {($sum_x / double($count) - $centre_x) * $pitch_x}]
    set dy [expr {($sum_y / double($count) - $centre_y) * $pitch_y}]
    set off [expr {hypot($dx / $pitch_x, $dy / $pitch_y)}]
    puts [format "CENTROID %s units %d dx %+.3f um dy %+.3f um (%.3f pitch)" $group $count $dx $dy $off]
    if {$off > 1} { error "group $group is off centre" }
}

# ---------------------------------------------------------------- dummy ring
# Dummies are shorted and join the shields, which a substrate tap grounds.
set west  -3.92
set east  [expr {($columns - 1) * $pitch_x + 3.92}]
set north [expr {($rows - 1) * $pitch_y}]
foreach y [list 0 $north] {
    rect m3 $west [expr {$y - 3.19}] $east [expr {$y + 3.19}]
}
foreach x [list 0 [expr {($columns - 1) * $pitch_x}]] {
    rect m3 [expr {$x - 3.92}] 0 [expr {$x + 3.92}] $north
}

# ---------------------------------------------------------------- shields
# Grounded metal4 covers each channel, and bars between rows reach across the array,
# so that no top track looks down on a bottom wire. Metal5 over each contact channel
# stands between the kit's metal4 bottom contacts and the nearest top tracks.
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $pitch_x}]
    if {[side $column] > 0} {
        lassign $cover first last
    } else {
        lassign $plain first last
    }
    rect m4 [expr {$x + $first}] -0.3 [expr {$x + $last}] [expr {$north + 0.3}]
    set middle [expr {$x + ($first + $last) / 2}]
    foreach y [list 0 $north] { square via3 $middle $y 0.16 }
    if {[side $column] > 0} {
        rect m5 [expr {$x + 3.62}] -0.3 [expr {$x + $pitch_x - 3.62}] [expr {$north + 0.3}]
        foreach y [list 1.5 [expr {$north - 1.5}]] { square via4 $middle $y 0.59 }
    }
}
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect m4 $west [expr {$y + 3.6}] $east [expr {$y + $pitch_y - 3.6}]
}

# ---------------------------------------------------------------- track places
# In each column the lower group takes the first top slot and bottom track, the upper
# group the second. Groups sit in row bands, so bottom tracks nest and never cross.
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $pitch_x}]
    set s [side $column]
    set order {}
    for {set row 1} {$row < $rows - 1} {incr row} {
        set group [site $column $row]
        if {$group ne [lindex $order end]} {
            if {$group in $order} { error "group $group of column $column is not in one band" }
            lappend order $group
        }
        set highest($column,$group) $row
    }
    if {[llength $order] > 2} { error "column $column holds more than two groups" }
    set bands($column) $order
    foreach group $order slot [lrange $top_slot 0 [expr {[llength $order] - 1}]] \
            channel [lrange $bot_slot 0 [expr {[llength $order] - 1}]] {
        set top_x($column,$group) [expr {$s > 0 ? $x + $slot : $x - $slot - $top_width}]
        set bot_x($column,$group) [expr {$x + $s * $channel}]
        lappend top_spread($group) $top_x($column,$group)
        lappend bot_spread($group) $bot_x($column,$group)
    }
}

# ---------------------------------------------------------------- buses
# Top buses lie north between shields, bottom buses south. Each bus spans only its
# group's tracks, to keep its load small, and carries the group's port at its west end.
set top_base [expr {$north + 4.33}]
set step     [expr {0.7 + 2 * $bus_gap}]
foreach group $groups index {0 1 2 3 4 5 6} {
    set top_bus($group) [expr {$top_base + 0.5 + $bus_gap + $index * $step}]
    set bot_bus($group) [expr {-4.53 - $index * 0.8}]
    set tops [lsort -real $top_spread($group)]
    set bots [lsort -real $bot_spread($group)]
    foreach plate {t b} y [list $top_bus($group) $bot_bus($group)] \
            west_end [list [expr {[lindex $tops 0] - 0.4}] [expr {[lindex $bots 0] - 0.4}]] \
            east_end [list [expr {[lindex $tops end] + $top_width + 0.4}] [expr {[lindex $bots end] + 0.4}]] {
        rect m3 $west_end [expr {$y - 0.2}] $east_end [expr {$y + 0.2}]
        box values {*}[lmap v [list $west_end [expr {$y - 0.2}] [expr {$west_end + 0.4}] [expr {$y + 0.2}]] {format %.3fum $v}]
        label $plate[string tolower $group] c m3
    }
}
set spine [expr {($columns - 1) * $pitch_x}]
for {set index 0} {$index <= 7} {incr index} {
    set y [expr {$top_base + $index * $step}]
    rect m3 $west $y [expr {$spine + 1}] [expr {$y + 0.3}]
}
rect m3 [expr {$spine - 1}] $north [expr {$spine + 1}] [expr {$top_base + 7 * $step + 0.3}]

# substrate tap under the spine, one cut and one metal at a time
set y [expr {$top_base + 1.5}]
foreach cut {via2 via1 mcon psc} metal {m2 m1 li psd} {
    rect $metal [expr {$spine - 0.6}] [expr {$y - 0.6}] [expr {$spine + 0.6}] [expr {$y + ($cut eq "psc" ? 0.6 : 2.1)}]
    square $cut $spine $y 0.4
    set y [expr {$y + 1.5}]
}

# ground port on the spine, which names the substrate in the extraction
set y [expr {$top_base + 7 * $step}]
box values {*}[lmap v [list [expr {$spine - 0.2}] $y [expr {$spine + 0.2}] [expr {$y + 0.3}]] {format %.3fum $v}]
label vss c m3

# ---------------------------------------------------------------- tracks
# A group's top is a metal5 track over its units. Its bottom is a metal2 track under
# the bottom plates and the channel cover, joined to each unit under the kit's contact.
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $pitch_x}]
    set s [side $column]
    foreach group $bands($column) {
        set lowest ""
        set middle [expr {$top_x($column,$group) + $top_width / 2}]
        set contact [expr {$x + $s * [lindex $bot_slot 0]}]
        for {set row 1} {$row < $rows - 1} {incr row} {
            if {[site $column $row] ne $group} continue
            set y [expr {$row * $pitch_y}]
            if {$lowest eq ""} { set lowest $y }
            square via4 $middle $y 0.59
            via2 $contact $y
            set ends [lsort -real [list $contact $bot_x($column,$group)]]
            rect m2 [lindex $ends 0] [expr {$y - 0.17}] [lindex $ends 1] [expr {$y + 0.17}]
        }
        rect m5 $top_x($column,$group) [expr {$lowest - 0.8}] \
            [expr {$top_x($column,$group) + $top_width}] [expr {$top_bus($group) + 0.8}]
        square via4 $middle $top_bus($group) 0.59
        square via3 $middle $top_bus($group) 0.16
        set left [expr {$bot_x($column,$group) - $track / 2}]
        rect m2 $left [expr {$bot_bus($group) - 0.3}] [expr {$left + $track}] \
            [expr {$highest($column,$group) * $pitch_y + 0.17}]
        via2 $bot_x($column,$group) $bot_bus($group)
    }
}

# ---------------------------------------------------------------- output
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] times: $why" }
file mkdir build/layout
gds write build/layout/caparray.gds
quit -noprompt
