# The ring cell of spice/ring.spice, drawn from the kit's device generators.

# PAINT
# Coordinates are in um and land on the 5 nm grid.
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} { square mcon $x $y 0.17 }
proc via1 {x y} { square via1 $x $y 0.26 }
proc via2 {x y} { square via2 $x $y 0.28 }
proc via3 {x y} {
    square m3 $x $y 0.4
    square m4 $x $y 0.4
    square via3 $x $y 0.32
}

# Via 1 on a contact column, whose metal 1 is narrower than the via, or
# missing where the column is li only.
proc column_via {x y {from m1}} {
    if {$from eq "li"} {
        mcon $x $y
    }
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
}

# Via 2 with the metal 2 and metal 3 around it.
proc via2_pad {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

# A port: metal drawn in the top cell and labelled there.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# DEVICES
# Each device is a cell drawn once by the kit's generator, placed by the
# lower left corner of its diffusion. Magic's own idea of the cell being
# drawn follows the last selection, so the script keeps its own. A cell is
# created afresh in memory, so that a .mag file left by an earlier run is
# never read in its place.
array set diffusion {}
set editing {}
set drawn {}

proc edit {name} {
    global editing drawn
    if {$name ni $drawn} {
        cellname create $name
        lappend drawn $name
    }
    set editing $name
    load $name -silent
    select clear
}

proc device {type parameters diffusion_type} {
    global diffusion editing
    set name [string map {. p} "${type}_[join $parameters _]"]
    if {![info exists diffusion($name)]} {
        set here $editing
        edit $name
        sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $parameters]
        box values -1000um -1000um 1000um 1000um
        select clear
        select area $diffusion_type
        set diffusion($name) [lmap value [select bbox] {expr {$value * 0.005}}]
        edit $here
    }
    return $name
}

proc place {cell x y} {
    global diffusion
    lassign $diffusion($cell) x1 y1
    box values 0 0 0 0
    getcell $cell child ${x1}um ${y1}um parent [grid $x]um [grid $y]um
    select clear
}

# A cell of this script, its origin at (x, y), upright or flipped.
proc instance {cell x y {flip {}}} {
    box values 0 0 0 0
    getcell $cell {*}$flip child 0 0 parent [grid $x]um [grid $y]um
    select clear
}

# ROWS OF FINGERS
# A row is one generated device with its diffusion's lower left corner at
# (x, y). Contact column j is at x + 0.145 + j * pitch, gate i halfway
# between columns i and i + 1. The poly contacts go on the side given,
# except at L = 0.15, where the kit alternates them. Rows at L = 0.15 keep
# their contact columns on li, which couples less to the neighbouring
# columns than metal 1 would; metal 1 meets them only at straps and links.
proc row_cell {type w l count side} {
    if {$side eq "below"} {
        set sides {topc 0 botc 1}
    } else {
        set sides {topc 1 botc 0}
    }
    if {$l < 0.2} {
        lappend sides viasrc 0 viadrn 0
    }
    return [device $type [list w $w l $l nf $count guard 0 viagate 0 {*}$sides] [string index $type 0]diff]
}

proc row_pitch {type w l count} {
    global diffusion
    lassign $diffusion([row_cell $type $w $l $count below]) x1 y1 x2 y2
    return [expr {($x2 - $x1 - 0.29) / $count}]
}

proc row_width {type w l count} {
    return [expr {0.29 + $count * [row_pitch $type $w $l $count]}]
}

# Places a row and returns {pitch right_edge}.
proc fingers {type w l count x y {side below}} {
    place [row_cell $type $w $l $count $side] $x $y
    set step [row_pitch $type $w $l $count]
    return [list $step [expr {$x + 0.29 + $count * $step}]]
}

proc column {x step j} { return [expr {$x + 0.145 + $j * $step}] }
proc gate {x step i} { return [expr {$x + 0.145 + ($i + 0.5) * $step}] }

# Poly and li across the poly contacts on one side of a row, so that every
# finger is joined whichever side the kit put its contact on, and metal 1
# over them unless the bar is li only. Returns the height of the contacts.
proc gate_bar {type w l count step x y side {metal 1}} {
    set pad [expr {[string match p* $type] ? 0.32 : 0.275}]
    set half [expr {max($l, 0.33) / 2.0}]
    set first [expr {[gate $x $step 0] - $half}]
    set last [expr {[gate $x $step [expr {$count - 1}]] + $half}]
    if {$side eq "below"} {
        set level [expr {$y - $pad}]
        rect poly $first [expr {$level - 0.165}] $last [expr {$y - 0.075}]
    } else {
        set level [expr {$y + $w + $pad}]
        rect poly $first [expr {$y + $w + 0.075}] $last [expr {$level + 0.165}]
    }
    rect li $first [expr {$level - 0.085}] $last [expr {$level + 0.085}]
    if {$metal} {
        rect m1 $first [expr {$level - 0.115}] $last [expr {$level + 0.115}]
        for {set i 0} {$i < $count} {incr i} {
            mcon [gate $x $step $i] $level
        }
    }
    return $level
}

# Vias from a metal 1 gate bar to a metal 2 line at its height.
proc gate_taps {count step x level} {
    set taps {}
    for {set i 0} {$i < $count} {incr i 2} {
        lappend taps $i
    }
    if {$count % 2 == 0} {
        lappend taps [expr {$count - 1}]
    }
    foreach i $taps {
        set g [gate $x $step $i]
        rect m1 [expr {$g - 0.16}] [expr {$level - 0.13}] [expr {$g + 0.16}] [expr {$level + 0.13}]
        via1 $g $level
    }
}

# Metal 2 strap across the columns of one parity at height level.
proc strap {count step x parity level height left right {from m1}} {
    for {set j $parity} {$j <= $count} {incr j 2} {
        set c [column $x $step $j]
        column_via $c $level $from
        set left [expr {min($left, $c - 0.16)}]
        set right [expr {max($right, $c + 0.16)}]
    }
    set half [expr {$height / 2.0}]
    rect m2 $left [expr {$level - $half}] $right [expr {$level + $half}]
}

# Shares fingers among rows, larger shares first.
proc share {total rows} {
    set shares {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend shares [expr {($total + $rows - 1 - $k) / $rows}]
    }
    return $shares
}

# Metal 3 riser through the metal 2 of one node, with via 2 at each height.
proc riser {x levels} {
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    rect m3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {max($high + 0.25, $low + 0.75)}]
    foreach y $levels { via2 $x $y }
}

# A tap rail across the cell, contacted up to metal 1 or metal 2.
proc tap {diffusion contact y left right top} {
    rect $diffusion $left [expr {$y - 0.235}] $right [expr {$y + 0.235}]
    rect $contact [expr {$left + 0.1}] [expr {$y - 0.085}] [expr {$right - 0.1}] [expr {$y + 0.085}]
    rect li $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    rect mcon [expr {$left + 0.1}] [expr {$y - 0.085}] [expr {$right - 0.1}] [expr {$y + 0.085}]
    rect m1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    if {$top eq "m2"} {
        rect via1 [expr {$left + 0.1}] [expr {$y - 0.13}] [expr {$right - 0.1}] [expr {$y + 0.13}]
        rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
}


# ROW TEMPLATE
# Every cell of the two driver rows has these heights, from the channel side:
# substrate tap, push and pull rows of the inverter and its switches, three
# starving pfet rows, the well tap, two starving nfet rows and a far
# substrate tap. Supplies and starving gates run the full width on metal 2,
# so that the cells abut into a row; the near tap has metal 1 only, since
# the stubs of in and out cross it.
# The switch rows' kit contacts alternate above and below, so the first
# starving row keeps clear of the tall pfet switch's upper contacts.
array set level {
    ptap 0.5  push 1.7  pull 4.4  ntap 18.55  ptap_far 25.45  height 26.0
}
set p_rows {9.6 12.5 15.4}
set n_rows {19.45 22.35}
set left_edge 1.2

proc template {width gated} {
    global level p_rows n_rows
    set lines {}
    foreach y $p_rows { lappend lines [expr {$y - 0.32}] }
    foreach y $n_rows { lappend lines [expr {$y - 0.275}] }
    if {$gated} {
        lappend lines [expr {$level(pull) - 0.32}] [expr {$level(push) + 1.775}]
    }
    foreach y $lines { rect m2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}] }
    foreach y [concat $p_rows $n_rows] {
        rect m2 0 [expr {$y + 1.3}] $width [expr {$y + 1.8}]
    }
    tap nsd nsc $level(ntap) 0 $width m2
    tap psd psc $level(ptap_far) 0 $width m2
    tap psd psc $level(ptap) 0 $width m1
    rect nwell 0 [expr {$level(pull) - 0.5}] $width [expr {$level(ntap) + 0.45}]
}

# STARVED DRIVER
# The top node rises on metal 3 at the left, the bottom node at the right.
# The inverter sits at the channel, so that in and out leave on short stubs.
# Returns the cell's width, at least minimum; pins() keeps the stubs.
proc driver {name fingers starve_n starve_p gated {minimum 0}} {
    global level left_edge editing pins p_rows n_rows
    set here $editing
    edit $name
    set x $left_edge
    set top_x 0.65
    set pull_y $level(pull)
    set push_y $level(push)

    # WIDTH
    set right $x
    foreach count [share $starve_p 3] {
        set right [expr {max($right, $x + [row_width pfet_01v8 2 0.5 $count])}]
    }
    foreach count [share $starve_n 2] {
        set right [expr {max($right, $x + [row_width nfet_01v8 2 0.5 $count])}]
    }
    # A gated driver's inverter sits at its right end, nearer the next stage.
    set inverter_x $x
    set block [row_width pfet_01v8 2.5 0.15 $fingers]
    if {$gated} {
        set switches $fingers
        set switch_x [expr {max($x, $right - $block - 0.5 - [row_width pfet_01v8 3.75 0.15 $switches])}]
        set inverter_x [expr {$switch_x + [row_width pfet_01v8 3.75 0.15 $switches] + 0.5}]
    }
    set edge [expr {$inverter_x + $block}]
    set in_x [expr {$edge + 0.5}]
    set bottom_x [expr {max($right, $edge, $in_x) + 0.6}]
    set width [expr {max(ceil(($bottom_x + 0.2) * 10) / 10.0, $minimum)}]

    # STARVING ROWS
    set top_levels {}
    foreach y $p_rows count [share $starve_p 3] {
        lassign [fingers pfet_01v8 2 0.5 $count $x $y below] step row_edge
        gate_taps $count $step $x [gate_bar pfet 2 0.5 $count $step $x $y below]
        strap $count $step $x 0 [expr {$y + 1.55}] 0.5 $x $row_edge
        strap $count $step $x 1 [expr {$y + 0.45}] 0.5 [expr {$top_x - 0.25}] $row_edge
        lappend top_levels [expr {$y + 0.45}]
    }
    set bottom_levels {}
    foreach y $n_rows count [share $starve_n 2] {
        lassign [fingers nfet_01v8 2 0.5 $count $x $y below] step row_edge
        gate_taps $count $step $x [gate_bar nfet 2 0.5 $count $step $x $y below]
        strap $count $step $x 0 [expr {$y + 1.55}] 0.5 $x $row_edge
        strap $count $step $x 1 [expr {$y + 0.45}] 0.5 $x [expr {$bottom_x + 0.25}]
        lappend bottom_levels [expr {$y + 0.45}]
    }

    # SWITCHES
    # Their gate bars face each other in the inverter's gap, where the
    # enable and disable lines cross the row.
    if {$gated} {
        set x $switch_x
        lassign [fingers pfet_01v8 3.75 0.15 $switches $x $pull_y] step switch_edge
        gate_taps $switches $step $x [gate_bar pfet 3.75 0.15 $switches $step $x $pull_y below]
        strap $switches $step $x 0 [expr {$pull_y + 0.75}] 0.3 [expr {$top_x - 0.25}] $switch_edge li
        lappend top_levels [expr {$pull_y + 0.75}]
        fingers nfet_01v8 1.5 0.15 $switches $x $push_y
        gate_taps $switches $step $x [gate_bar nfet 1.5 0.15 $switches $step $x $push_y above]
        strap $switches $step $x 0 [expr {$push_y + 0.19}] 0.3 $x [expr {$bottom_x + 0.25}] li
        lappend bottom_levels [expr {$push_y + 0.19}]
        set source_left [expr {[column $x $step 1] - 0.16}]
        foreach y [list [expr {$pull_y + 1.75}] [expr {$push_y + 0.81}]] {
            strap $switches $step $x 1 $y 0.3 $source_left $edge li
        }
    }

    # INVERTER
    # Pull and push fingers line up, so that one poly sheet between them
    # takes the input and metal 1 links join the drains.
    set x $inverter_x
    set step [lindex [fingers pfet_01v8 2.5 0.15 $fingers $x $pull_y] 0]
    fingers nfet_01v8 1 0.15 $fingers $x $push_y above
    set first [expr {[gate $x $step 0] - 0.165}]
    set last [expr {[gate $x $step [expr {$fingers - 1}]] + 0.165}]
    rect poly $first [expr {$push_y + 1.075}] $last [expr {$pull_y - 0.075}]
    if {$gated} {
        strap $fingers $step $x 1 [expr {$pull_y + 1.75}] 0.3 $x $edge li
        strap $fingers $step $x 1 [expr {$push_y + 0.81}] 0.3 $x $edge li
    } else {
        strap $fingers $step $x 1 [expr {$pull_y + 1.75}] 0.3 [expr {$top_x - 0.25}] $edge li
        lappend top_levels [expr {$pull_y + 1.75}]
        strap $fingers $step $x 1 [expr {$push_y + 0.81}] 0.3 $x [expr {$bottom_x + 0.25}] li
        lappend bottom_levels [expr {$push_y + 0.81}]
    }
    set pins($name,out) [drains $fingers $step $x]
    set pins($name,in) [input $first $in_x]
    set pins($name,width) $width

    # INTERNAL NODES
    riser $top_x $top_levels
    riser $bottom_x $bottom_levels
    template $width $gated
    edit $here
    return $width
}
# OUTPUT
# Drain links run from the pull row through the push row to a bar below
# it, where the stub leaves on metal 2. Returns the stub's x.
proc drains {count step x} {
    global level
    set y [expr {$level(push) - 0.66}]
    for {set j 0} {$j <= $count} {incr j 2} {
        set drain [column $x $step $j]
        rect m1 [expr {$drain - 0.115}] [expr {$y - 0.14}] [expr {$drain + 0.115}] [expr {$level(pull) + 0.4}]
        mcon $drain [expr {$level(pull) + 0.2}]
        mcon $drain [expr {$level(push) + 0.5}]
    }
    rect m1 [expr {[column $x $step 0] - 0.115}] [expr {$y - 0.14}] [expr {$drain + 0.115}] [expr {$y + 0.14}]
    column_via $drain $y
    rect m2 [expr {$drain - 0.15}] 0 [expr {$drain + 0.15}] [expr {$y + 0.16}]
    return $drain
}

# INPUT
# A li bar over the push row's contacts on the poly sheet leaves to the
# right and turns down on metal 1 past the push row. Returns the stub's x.
proc input {left x} {
    global level
    set y [expr {$level(push) - 0.66}]
    set bar [expr {$level(push) + 1.275}]
    rect li $left [expr {$bar - 0.085}] [expr {$x + 0.2}] [expr {$bar + 0.085}]
    mcon $x $bar
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$bar + 0.16}]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.16}]
    return $x
}

# Contact stack from li, or from metal 1, up to metal 2 and via 2.
proc stack {x y {from li}} {
    if {$from eq "li"} {
        mcon $x $y
        square m1 $x $y 0.32
    }
    via1 $x $y
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    via2 $x $y
}

# Bounding box of one layer of a cell, in um.
proc extent {cell layer} {
    global editing
    set here $editing
    load $cell -silent
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layer
    set bounds [lmap value [select bbox] {expr {$value * 0.005}}]
    edit $here
    return $bounds
}

# COUPLING GATE
# The always-on pass gate from a0n to the spine, with the tap resistor on
# metal 4 above it. The gate bars are li in the inverter's gap: the pfet's
# leaves left and down to the near tap, the nfet's right and up to a supply
# strap. The cell carries the switch lines, since it stands between stage
# 0's gated drivers.
proc coupling {name reach} {
    global level left_edge editing pins p_rows
    set here $editing
    edit $name
    set x $left_edge
    set pull_y $level(pull)
    set push_y $level(push)
    lassign [fingers pfet_01v8 2 0.15 8 $x $pull_y] step edge
    fingers nfet_01v8 1 0.15 8 $x $push_y
    set vdd_x [expr {$edge + 0.5}]
    set spine_x [expr {$edge + 1.3}]
    # Wide enough for the balance load's MIM in the slot below, clear of the
    # neighbours' metal 3.
    set width [expr {max(ceil(($spine_x + 0.45) * 10) / 10.0, 10.5)}]

    # GATES
    # The pfet's bar drops in li to the near tap, under the enable and
    # disable lines that cross the cell to stage 0's keeper.
    set y [gate_bar pfet 2 0.15 8 $step $x $pull_y below 0]
    rect li 0.5 [expr {$y - 0.085}] [expr {$x + 0.5}] [expr {$y + 0.085}]
    rect li 0.565 $level(ptap) 0.735 $y
    set y [gate_bar nfet 1 0.15 8 $step $x $push_y above 0]
    rect li [expr {$edge - 0.5}] [expr {$y - 0.085}] [expr {$vdd_x + 0.2}] [expr {$y + 0.085}]
    stack $vdd_x $y
    riser $vdd_x [list $y [expr {[lindex $p_rows 0] + 1.55}]]

    # A0N AND SPINE
    set pins($name,out) [drains 8 $step $x]
    strap 8 $step $x 1 [expr {$pull_y + 1.5}] 0.3 $x [expr {$spine_x + 0.25}] li
    strap 8 $step $x 1 [expr {$push_y + 0.81}] 0.3 $x [expr {$spine_x + 0.25}] li
    # The spine turns on metal 3 above the supply riser to the resistor's
    # side, so that the spine and the tap leave together in a narrow gap.
    set spine_y [expr {[lindex $p_rows 0] + 2.65}]
    set turn_x 4.15
    riser $spine_x [list [expr {$push_y + 0.81}] [expr {$pull_y + 1.5}]]
    rect m3 [expr {$spine_x - 0.25}] [expr {$pull_y + 1.5}] [expr {$spine_x + 0.25}] [expr {$spine_y + 0.25}]
    rect m3 [expr {$turn_x - 0.25}] [expr {$spine_y - 0.25}] [expr {$spine_x + 0.25}] [expr {$spine_y + 0.25}]
    via3 $turn_x $spine_y

    # TAP RESISTOR
    # It reaches past the row into the gap left in the band capacitors above,
    # where the spine's port and the tap's output leave on metal 4.
    set resistor [device res_generic_m4 {w 2 l 10} m4]
    set center [expr {$spine_y + 5.35}]
    instance $resistor 2.4 $center
    rect m4 1.4 [expr {$spine_y - 0.35}] [expr {$turn_x + 0.35}] [expr {$center - 5}]
    rect m4 1.4 [expr {$center + 5}] 3.4 $reach
    rect m4 [expr {$turn_x - 0.35}] [expr {$spine_y - 0.35}] [expr {$turn_x + 0.35}] $reach
    set pins($name,spine) [expr {$turn_x + 0.15}]
    set pins($name,tap) 2.4
    set pins($name,width) $width
    template $width 1
    edit $here
    return $width
}

# BALANCE LOAD
# The MIM on b0n sits over the starving nfet rows, its bottom plate on their
# ground straps. The cell carries the switch lines to stage 0's driver. Its top plate comes down on metal 4 to the channel.
proc balance {name width} {
    global level editing pins n_rows
    set here $editing
    edit $name
    set capacitor [device cap_mim_m3_1 {w 5.9 l 5.9} mimcap]
    lassign [extent $capacitor m3] x1 y1 x2 y2
    set x [expr {1.5 - $x1}]
    set y [expr {[lindex $n_rows 0] + 2.3}]
    instance $capacitor $x $y
    set plate [expr {$x + ([lindex [extent $capacitor mimcap] 2] + [lindex [extent $capacitor via3] 0]) / 2.0}]
    foreach row $n_rows { via2 $plate [expr {$row + 1.55}] }
    lassign [extent $capacitor m4] x1 y1 x2 y2
    set top_x [expr {$x + $x1 + 1.0}]
    rect m4 [expr {$top_x - 0.5}] 0 [expr {$top_x + 0.5}] [expr {$y + $y1 + 0.5}]
    set pins($name,top) $top_x
    set pins($name,width) $width
    template $width 1
    edit $here
}

# DIODE ROW
# One row of a starving line's diode, 4 um fingers with gates and drains
# strapped to the line's riser and sources on the supply line of the
# template row they start in; returns the gate bar's height and the row's
# right edge.
proc diode_row {type count length x y riser_x} {
    lassign [fingers ${type}_01v8 4 $length $count $x $y below] step edge
    set bar [gate_bar $type 4 $length $count $step $x $y below]
    gate_taps $count $step $x $bar
    strap $count $step $x 0 [expr {$y + 1.55}] 0.5 $x $edge
    strap $count $step $x 1 [expr {$y + 0.45}] 0.5 [expr {$riser_x - 0.25}] $edge
    return [list $bar $edge]
}

# BAND CAPACITORS
# One node's seven MIM units above its seven unit switches, in the strip
# beyond the row's far tap. The units stand clear of the switches and the
# select lines, whose coupling an open unit would put on its node. The lower row holds the four units of bit 2,
# the upper row the two of bit 1 and, apart, the one of bit 0, since a MIM
# keeps 1.34 um from metal 3 of another net. Each bit's bottom plates share
# their metal 3 and come down at one via to the switch drains; the top
# plates are the node, joined by a metal 4 bar between the rows. The
# switches' rings reach the row's far tap in li, and their gates drop on
# metal 1 to the three select lines, which the ring draws across the strip.
set select_levels {0.3 0.75 1.2}
set band_unit 3.5
set band_width 22.6
# Height of the units above the switch row.
set band_lift 4.2
set band_height [expr {9.6 + $band_lift}]
# Centres of the node's top plates in the lower row, where the riser from
# the channel may land.
set band_columns {1.95 7.31 12.67 18.03}

proc band {name} {
    global editing select_levels band_unit band_lift
    set here $editing
    edit $name

    # SWITCHES
    # Two for bit 1, four for bit 2, one for bit 0, from the left. Each is
    # two fingers of 0.5 um with the plate on their shared middle column,
    # which halves the junction that an open unit puts on its node. A gate
    # bar below joins the kit's alternating gate contacts.
    set switch [device nfet_01v8 {w 0.5 l 0.15 nf 2 guard 1 topc 0 botc 1} ndiff]
    lassign [extent $switch li] r1 r2 r3 r4
    set centre [expr {1.65 - $r2}]
    foreach bit {1 1 2 2 2 2 0} i {0 1 2 3 4 5 6} {
        set x [expr {0.3 - $r1 + $i * 3.0}]
        instance $switch $x $centre
        rect li [expr {$x + $r1}] -0.635 [expr {$x + $r1 + 0.17}] [expr {$centre + $r2 + 0.17}]
        # The kit's upper gate contact alone is under metal 1's least area.
        rect m1 [expr {$x + 0.095}] [expr {$centre + 0.41}] [expr {$x + 0.425}] [expr {$centre + 0.7}]
        rect li [expr {$x + $r1}] [expr {$centre - 0.085}] [expr {$x - 0.395}] [expr {$centre + 0.085}]
        rect li [expr {$x + 0.395}] [expr {$centre - 0.085}] [expr {$x + $r3}] [expr {$centre + 0.085}]
        set level [gate_bar nfet_01v8 0.5 0.15 2 0.48 [expr {$x - 0.625}] [expr {$centre - 0.25}] below]
        rect m1 [expr {$x - 0.13}] [expr {[lindex $select_levels $bit] - 0.16}] [expr {$x + 0.13}] $level
        via1 $x [lindex $select_levels $bit]
        column_via $x $centre
        lappend drains($bit) $x
    }

    # CAPACITORS
    # The kit's unit is its metal 3 plate, 2 * half wide, centred. A top
    # plate reaches the bar on metal 4 clear of its bottom plate's via 3
    # column at the right. Bit 0's unit sits over its switch at the right.
    set unit [device cap_mim_m3_1 [list w $band_unit l $band_unit] mimcap]
    set half [expr {$band_unit / 2.0 + 0.93}]
    set lower [expr {$band_unit / 2.0 + 0.3 + $band_lift}]
    # Metal 4 beside a plate over 3 um wide keeps 0.4 um.
    set upper [expr {$lower + $band_unit + 1.75}]
    set bar [expr {$lower + $band_unit / 2.0 + 0.54}]
    set reach [expr {$band_unit / 2.0 - 0.195}]
    foreach {bit cx cy} [list 2 $half $lower 2 [expr {3 * $half}] $lower 2 [expr {5 * $half}] $lower \
            2 [expr {7 * $half}] $lower 1 $half $upper 1 [expr {3 * $half}] $upper 0 18.0 $upper] {
        instance $unit $cx $cy
        set left [expr {$cx - $half + 0.395}]
        set right [expr {$cx - $half + 0.2 + $band_unit - 0.195}]
        if {$cy < $upper} {
            rect m4 $left [expr {$cy + $reach}] $right $bar
        } else {
            rect m4 $left [expr {$bar + 0.55}] $right [expr {$cy - $reach}]
        }
        # Via 2 spot between the MIM and its via 3.
        set spot($bit) [expr {$cx + ($band_unit - 0.22) / 2.0}]
        set height($bit) [expr {$cy < $upper ? $lower - 1.5 : $upper - 1.5}]
    }
    rect m4 0 $bar [expr {8 * $half}] [expr {$bar + 0.55}]

    # PLATES
    foreach bit {1 2 0} spot_x [list [expr {$half + ($band_unit - 0.22) / 2.0}] [expr {3 * $half + ($band_unit - 0.22) / 2.0}] $spot(0)] {
        set spot_y $height($bit)
        set xs [concat $drains($bit) $spot_x]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$centre - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$centre + 0.15}]
        rect m2 [expr {$spot_x - 0.15}] [expr {min($spot_y, $centre) - 0.19}] [expr {$spot_x + 0.15}] [expr {max($spot_y, $centre) + 0.19}]
        via2 $spot_x $spot_y
    }
    edit $here
}

# LINE DIODES
# The last cell of each row: in row a the pstarve diode's unit at L = 2 over
# two template rows and the nstarve diode's two units, in row b the rows'
# lines alone. Gates and drains meet on a riser.
proc diodes {name p_count n_count minimum} {
    global level left_edge editing pins p_rows n_rows
    set here $editing
    edit $name
    set x $left_edge
    set width 0
    foreach type {pfet nfet} count [list $p_count $n_count] y [list [lindex $p_rows 0] [lindex $n_rows 0]] {
        if {$count > 0} {
            lassign [diode_row $type $count 2 $x $y 0.65] bar edge
            riser 0.65 [list $bar [expr {$y + 0.45}]]
            set width [expr {max($width, $edge)}]
        }
    }
    set width [expr {max(ceil(($width + 0.6) * 10) / 10.0, $minimum)}]
    set pins($name,width) $width
    template $width 0
    edit $here
    return $width
}

proc bus_strap {net x y} {
    global columns bus_levels bus_straps
    set column $columns($net)
    if {$column < $x} {
        set left [expr {$column - 0.25}]
        set right $x
    } else {
        set left $x
        set right [expr {$column + 0.25}]
    }
    foreach {other_net other_left other_right other_y} $bus_straps {
        set apart [expr {abs($other_y - $y)}]
        if {($other_net ne $net || $apart > 0.001) && $apart < 0.435 && $left < $other_right + 0.14 && $right > $other_left - 0.14} {
            error "bus straps of $net and $other_net cross at $y"
        }
    }
    lappend bus_straps $net $left $right $y
    rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    via2 $column $y
    lappend bus_levels($net) $y
}

# Whether a strap of net from x to its column at height y would meet no
# other net's strap.
proc strap_fits {net x y} {
    global columns bus_straps
    set column $columns($net)
    set left [expr {min($x, $column - 0.25)}]
    set right [expr {max($x, $column + 0.25)}]
    foreach {other_net other_left other_right other_y} $bus_straps {
        set apart [expr {abs($other_y - $y)}]
        if {($other_net ne $net || $apart > 0.001) && $apart < 0.435 && $left < $other_right + 0.14 && $right > $other_left - 0.14} {
            return 0
        }
    }
    return 1
}

# A guarded device from the kit, its ring's lower left corner at (x, y), or
# its lower right corner. Returns {diffusion pitch fingers ring pad type w
# l}, boxes in the caller's um.
proc diffusion_of {type} {
    return [expr {[string match p* $type] ? "pdiff" : ([string match *nvt $type] ? "mvndiff" : "ndiff")}]
}

# Places a guarded cell by its ring's lower left corner, or its lower right
# corner; returns the cell's offset and its ring.
proc guarded_place {cell x y align} {
    lassign [extent $cell li] r1 r2 r3 r4
    if {$align eq "right"} {
        set x [expr {$x - ($r3 - $r1)}]
    }
    set dx [expr {$x - $r1}]
    set dy [expr {$y - $r2}]
    instance $cell $dx $dy
    return [list $dx $dy [list $x $y [expr {$r3 + $dx}] [expr {$r4 + $dy}]]]
}

proc part {type parameters x y {align left}} {
    set diffusion_type [diffusion_of $type]
    set cell [device $type [concat $parameters guard 1] $diffusion_type]
    lassign [extent $cell $diffusion_type] d1 d2 d3 d4
    lassign [guarded_place $cell $x $y $align] dx dy ring
    set count [dict get $parameters nf]
    set diffusion [list [expr {$d1 + $dx}] [expr {$d2 + $dy}] [expr {$d3 + $dx}] [expr {$d4 + $dy}]]
    set pad [expr {[string match p* $type] ? 0.32 : 0.275}]
    return [list $diffusion [expr {($d3 - $d1 - 0.29) / $count}] $count $ring $pad \
        $type [dict get $parameters w] [dict get $parameters l]]
}

# Columns of one parity of a part to a bus net at height y.
proc part_strap {part parity y net} {
    global columns
    lassign $part diffusion step count
    set x [lindex $diffusion 0]
    set vias {}
    for {set j $parity} {$j <= $count} {incr j 2} {
        lappend vias [column $x $step $j]
        column_via [lindex $vias end] $y
    }
    if {$columns($net) < [lindex $vias 0]} {
        bus_strap $net [expr {[lindex $vias end] + 0.16}] $y
    } else {
        bus_strap $net [expr {[lindex $vias 0] - 0.16}] $y
    }
}

# The part's gate contacts on one side to a bus net. The kit draws them in
# metal 1 on every finger, except at L = 0.15 with several fingers, where a
# gate bar joins its alternating contacts.
proc part_gate {part side net} {
    global columns
    lassign $part diffusion step count ring pad type w l
    lassign $diffusion x1 y1 x2 y2
    if {$count > 1 && $l < 0.26} {
        gate_bar $type $w $l $count $step $x1 $y1 $side
    }
    set y [expr {$side eq "above" ? $y2 + $pad : $y1 - $pad}]
    set first [gate $x1 $step 0]
    set last [gate $x1 $step [expr {$count - 1}]]
    rect m1 [expr {$first - 0.16}] [expr {$y - 0.13}] [expr {$last + 0.16}] [expr {$y + 0.13}]
    if {$columns($net) < $first} {
        via1 $first $y
        bus_strap $net [expr {$first + 0.16}] $y
    } else {
        via1 $last $y
        bus_strap $net [expr {$last - 0.16}] $y
    }
}

# The part's ring, li, to a bus net at height y, on the side facing the bus.
proc part_ring {part y net} {
    global columns
    lassign [lindex $part 3] x1 y1 x2 y2
    if {$columns($net) < $x1} {
        mcon [expr {$x1 + 0.085}] $y
        rect m1 [expr {$x1 - 0.03}] [expr {$y - 0.16}] [expr {$x1 + 0.29}] [expr {$y + 0.16}]
        via1 [expr {$x1 + 0.13}] $y
        bus_strap $net [expr {$x1 + 0.29}] $y
    } else {
        mcon [expr {$x2 - 0.085}] $y
        rect m1 [expr {$x2 - 0.29}] [expr {$y - 0.16}] [expr {$x2 + 0.03}] [expr {$y + 0.16}]
        via1 [expr {$x2 - 0.13}] $y
        bus_strap $net [expr {$x2 - 0.29}] $y
    }
}

# Li from a part's first contact column to its ring, where the source is
# the ring's own net.
proc part_source {part} {
    lassign $part diffusion step count ring
    lassign $diffusion x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect li [lindex $ring 0] [expr {$y - 0.085}] [expr {[column $x1 $step 0] + 0.085}] [expr {$y + 0.085}]
}

# Height of a part's diffusion centre.
proc part_middle {part} {
    lassign [lindex $part 0] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Resistor units of the kit, nx side by side in one ring; returns the x of
# each unit, the heights of the lower and upper contact heads' centres and
# the ring.
proc units {type length count x y} {
    set cell [device $type [list l $length nx $count] xpolycontact]
    lassign [extent $cell li] r1 r2 r3 r4
    lassign [extent $cell xpolycontact] c1 c2 c3 c4
    set dx [expr {$x - $r1}]
    set dy [expr {$y - $r2}]
    instance $cell $dx $dy
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$dx + $c1 + 0.175 + $i * 0.83}]
    }
    return [list $xs [expr {$dy + $c2 + 1.08}] [expr {$dy + $c4 - 1.08}] [list $x $y [expr {$r3 + $dx}] [expr {$r4 + $dy}]]]
}

# Metal 1 link between two heads at height y.
proc head_link {x1 x2 y} {
    rect m1 [expr {min($x1, $x2) - 0.125}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.125}] [expr {$y + 0.15}]
}

# CONTROL BLOCK
# The amplifier, its bias, the replica and the force resistor of the control
# path. The bus of metal 3 columns runs up the block's middle: the nfets and
# the force resistor stand left of it, aligned to its left edge, the pfets
# right of it. Every terminal reaches its net's column on a metal 2 strap,
# and the rows' lines come into the bus from the left, across the nfets.
set control_nets {vss nbias mirror_in_source mirror_out_source tail vctrl nstarve drive mirror
    fold_plus fold_minus force force_middle sense fold_bias top_bias sense_source copy_source vdd}
array set columns {}
array set bus_levels {}
set bus_straps {}

# Straps of one resistor unit's head to a net, or li to the ring for vss.
proc head {x y net ring} {
    if {$net eq "vss"} {
        lassign $ring r1 r2 r3 r4
        set edge [expr {$y > ($r2 + $r4) / 2.0 ? $r4 - 0.17 : $r2 + 0.17}]
        rect li [expr {$x - 0.085}] [expr {min($y, $edge)}] [expr {$x + 0.085}] [expr {max($y, $edge)}]
    } else {
        column_via $x $y
        bus_strap $net [expr {$x < $::columns($net) ? $x - 0.16 : $x + 0.16}] $y
    }
}

# A guarded resistor of the kit other than the poly units, upright with its
# ring's lower left corner at (x, y), or its lower right corner. Returns the
# x of its contacts, the heights of its lower and upper contacts and its
# ring.
proc guarded {type parameters contact x y {align left}} {
    set cell [device $type $parameters $contact]
    lassign [extent $cell $contact] c1 c2 c3 c4
    lassign [guarded_place $cell $x $y $align] dx dy ring
    return [list [expr {$dx + ($c1 + $c3) / 2.0}] [expr {$dy + $c2 + 0.085}] [expr {$dy + $c4 - 0.085}] $ring]
}

# The lowest height from y at which a part's straps, to its ring, even and
# odd columns and gate, meet no other net's strap.
proc part_clear {type parameters x y align nets} {
    set diffusion_type [diffusion_of $type]
    set cell [device $type [concat $parameters guard 1] $diffusion_type]
    lassign [extent $cell li] r1 r2 r3 r4
    lassign [extent $cell $diffusion_type] d1 d2 d3 d4
    set pad [expr {[string match p* $type] ? 0.32 : 0.275}]
    lassign [strap_offsets $parameters] low half
    set edge [expr {$align eq "right" ? $x - ($r3 - $r1) : $x + ($r3 - $r1)}]
    lassign $nets ring even odd gate
    while 1 {
        set middle [expr {$y + ($d2 + $d4) / 2.0 - $r2}]
        set levels [list $ring [expr {$middle - $low}] $even [expr {$middle - $half}] \
            $odd [expr {$middle + $half}] $gate [expr {$y + $d4 - $r2 + $pad}]]
        set fits 1
        foreach {net level} $levels {
            if {![strap_fits $net $edge $level]} { set fits 0 }
        }
        if {$fits} { return $y }
        set y [expr {$y + 0.05}]
    }
}

# Place a stack of parts upwards from height y, aligned to x on the given
# side; each entry is type, parameters, the nets of even and odd columns,
# gate and ring. Returns the height above the last part.
proc part_stack {stack x y align} {
    set index 0
    set edge $x
    set well {}
    foreach {type parameters even odd gate ring} $stack {
        set next_type [lindex $stack [expr {$index + 6}]]
        incr index 6
        # Up until every strap of the part meets no other net's.
        set y [part_clear $type $parameters $x $y $align [list $ring $even $odd $gate]]
        set part [part $type $parameters $x $y $align]
        set middle [part_middle $part]
        # Straps inside the ring and the diffusion's contact columns.
        lassign [strap_offsets $parameters] low half
        part_ring $part [expr {$middle - $low}] $ring
        part_strap $part 0 [expr {$middle - $half}] $even
        part_strap $part 1 [expr {$middle + $half}] $odd
        part_gate $part above $gate
        lassign [lindex $part 3] r1 r2 r3 r4
        set edge [expr {$align eq "right" ? min($edge, $r1) : max($edge, $r3)}]
        # Pfets next to each other share one well, bridged across the gap.
        if {[string match p* $type]} {
            set cell [device $type [concat $parameters guard 1] pdiff]
            lassign [extent $cell nwell] w1 w2 w3 w4
            lassign [extent $cell li] l1 l2 l3 l4
            set this [list [expr {$r1 + $w1 - $l1}] [expr {$r2 + $w2 - $l2}] [expr {$r1 + $w3 - $l1}] [expr {$r2 + $w4 - $l2}]]
            if {$well ne {}} {
                rect nwell [expr {min([lindex $well 0], [lindex $this 0])}] [expr {[lindex $well 3] - 0.1}] \
                    [expr {max([lindex $well 2], [lindex $this 2])}] [expr {[lindex $this 1] + 0.1}]
            }
            set well $this
        } else {
            set well {}
        }
        set shared [expr {[string match p* $type] && [string match p* $next_type]}]
        set y [expr {$r4 + ([string match p* $type] && !$shared ? ([string match p* $next_type] ? 1.8 : 1.3) : 0.5)}]
    }
    return [list $y $edge]
}

# Heights of a part's ring strap below its middle and of its column straps
# either side of it, inside its ring and its contact columns.
proc strap_offsets {parameters} {
    if {[dict get $parameters w] < 2} {
        return {0.85 0.25}
    }
    return {1.5 0.6}
}

# Width of the ring of a group of resistor units.
proc units_width {type length count} {
    lassign [extent [device $type [list l $length nx $count] xpolycontact] li] r1 r2 r3 r4
    return [expr {$r3 - $r1}]
}

proc control {name reach} {
    global editing pins bus_levels bus_straps control_nets columns
    set here $editing
    edit $name
    array unset bus_levels
    array unset columns
    set bus_straps {}
    set bus_left 0
    foreach net $control_nets { set columns($net) [expr {$bus_left + 0.55 + 0.8 * [lsearch $control_nets $net]}] }
    set bus_right [expr {$bus_left + 0.8 * [llength $control_nets] + 0.3}]
    set left [expr {$bus_left - 0.6}]
    set right [expr {$bus_right + 0.6}]

    # NFETS
    # Above the left resistors, the tallest of which is the mirror's.
    lassign [extent [device res_high_po_0p35 {l 5 nx 2} xpolycontact] li] r1 r2 r3 r4
    set units_top [expr {0.3 + $r4 - $r2}]
    set stack {
        nfet_01v8 {w 4.5 l 2 nf 4} vss tail nbias vss
        nfet_03v3_nvt {w 4 l 0.6 nf 10} tail fold_plus vctrl vss
        nfet_03v3_nvt {w 4 l 0.6 nf 10} tail fold_minus force vss
        nfet_01v8 {w 4 l 3.5 nf 3} vss sense drive vss
        nfet_01v8 {w 1 l 0.5 nf 1} mirror_in_source mirror mirror vss
        nfet_01v8 {w 1 l 0.5 nf 1} mirror_out_source drive mirror vss
        nfet_01v8 {w 2 l 2 nf 1} vss fold_bias nbias vss
    }
    lassign [part_stack $stack $left [expr {$units_top + 1.3}] right] y stack_left

    # LINE RESISTOR
    # drive to nstarve, at the top of the nfets.
    lassign [guarded res_generic_po {w 1 l 4} pc $left $y right] x low high ring
    column_via $x $low
    bus_strap nstarve [expr {$x - 0.16}] $low
    column_via $x $high
    bus_strap drive [expr {$x - 0.16}] $high
    part_ring [list {} {} {} $ring] [expr {($low + $high) / 2.0}] vss
    set left_top [lindex $ring 3]

    # LEFT RESISTORS
    # From the bus leftwards: the mirror's two degeneration units, the force
    # resistor's poly head and the fold bias unit, each in its own ring, with
    # their straps at heights of their own.
    set x $left
    set width [units_width res_high_po_0p35 5 2]
    lassign [units res_high_po_0p35 5 2 [expr {$x - $width}] 0.3] xs low high ring
    foreach unit $xs net {mirror_in_source mirror_out_source} step {0.44 -0.44} {
        head $unit $low vss $ring
        head $unit [expr {$high + $step}] $net $ring
    }
    part_ring [list {} {} {} $ring] [expr {$low + 1.45}] vss
    set x [expr {$x - $width - 0.6}]
    set width [units_width res_high_po_0p35 1.62 1]
    lassign [units res_high_po_0p35 1.62 1 [expr {$x - $width}] 0.3] xs low high ring
    head [lindex $xs 0] [expr {$low + 0.44}] force_middle $ring
    head [lindex $xs 0] $high force $ring
    part_ring [list {} {} {} $ring] [expr {$low + 1.45}] vss
    set x [expr {$x - $width - 0.6}]
    set width [units_width res_xhigh_po_0p35 3 1]
    lassign [units res_xhigh_po_0p35 3 1 [expr {$x - $width}] 0.3] xs low high ring
    head [lindex $xs 0] [expr {$low - 0.44}] fold_bias $ring
    head [lindex $xs 0] [expr {$high + 0.44}] top_bias $ring
    part_ring [list {} {} {} $ring] [expr {$low + 1.45}] vss
    set x [expr {min($x - $width, $stack_left) - 0.6}]

    # FORCE RESISTOR
    # The n diffusion upright at the block's left edge, force_middle at its
    # lower end and its upper end in li to its own ring.
    lassign [guarded res_generic_nd {w 0.42 l 33.3} ndc $x 0.3 right] x low high ring
    rect li [expr {$x - 0.085}] $high [expr {$x + 0.085}] [lindex $ring 3]
    column_via $x $low
    bus_strap force_middle [expr {$x - 0.16}] $low
    # Its ring reaches vss at the first height from the top where the
    # strap meets no other.
    set y [expr {[lindex $ring 3] - 0.3}]
    while {![strap_fits vss [lindex $ring 2] $y]} { set y [expr {$y - 0.05}] }
    part_ring [list {} {} {} $ring] $y vss

    # RIGHT RESISTORS
    # The sense and copy degeneration, four units each, vdd on their lower
    # heads.
    lassign [units res_high_po_0p35 2.8 8 $right 0.3] xs low high ring
    head_link [lindex $xs 0] [lindex $xs 7] [expr {$low - 0.0}]
    head [lindex $xs 0] $low vdd $ring
    head_link [lindex $xs 0] [lindex $xs 3] $high
    head [lindex $xs 0] $high sense_source $ring
    head_link [lindex $xs 4] [lindex $xs 7] $high
    head [lindex $xs 7] [expr {$high + 0.5}] copy_source $ring
    part_ring [list {} {} {} $ring] [expr {$low + 1.45}] vss

    # PFETS
    # The top sources are each two parts of seven fingers, so that the block
    # stays narrow.
    set stack {
        pfet_01v8_lvt {w 4 l 0.5 nf 4} sense_source sense sense vdd
        pfet_01v8_lvt {w 4 l 0.5 nf 4} copy_source force sense vdd
        pfet_01v8_lvt {w 4 l 0.5 nf 1} fold_plus mirror fold_bias vdd
        pfet_01v8_lvt {w 4 l 0.5 nf 1} fold_minus drive fold_bias vdd
        pfet_01v8_lvt {w 4 l 1 nf 2} vdd top_bias top_bias vdd
        pfet_01v8_lvt {w 4 l 1 nf 7} vdd fold_plus top_bias vdd
        pfet_01v8_lvt {w 4 l 1 nf 7} vdd fold_plus top_bias vdd
        pfet_01v8_lvt {w 4 l 1 nf 7} vdd fold_minus top_bias vdd
        pfet_01v8_lvt {w 4 l 1 nf 7} vdd fold_minus top_bias vdd
    }
    lassign [part_stack $stack $right [expr {[lindex $ring 3] + 1.3}] left] right_top right_edge
    set pins($name,height) [expr {max($left_top, $right_top)}]

    # BUS
    # A column runs through its straps and the heights that others reach;
    # vctrl runs down to the block's bottom.
    dict for {net levels} $reach {
        foreach level $levels { lappend reaches($net) $level }
    }
    foreach net $control_nets {
        set levels {}
        if {[info exists bus_levels($net)]} { set levels $bus_levels($net) }
        if {[info exists reaches($net)]} { set levels [concat $levels $reaches($net)] }
        if {$levels eq {}} continue
        set x $columns($net)
        set low [tcl::mathfunc::min {*}$levels]
        if {$net eq "vctrl"} { set low 0.25 }
        rect m3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$levels] + 0.25}]
        if {[info exists bus_levels($net)]} {
            foreach level $bus_levels($net) { via2 $x $level }
        }
    }
    edit $here
}

# RING
edit ring

# DRIVER ROWS
# Row a lies above the channel and row b, flipped, below it. Stages run 0, 1,
# 3, 2 from the left, so that no node crosses more than one stage. Row b is
# offset so that its stubs never share an x with row a's.
set channel 8.4
set offset 1.5
set slots {
    {couple coupling  balance balance}
    {a0 gated_driver 12 36 72  b0 gated_driver 12 36 72}
    {ka0 gated_driver 3 9 18  kb0 driver 3 9 18}
    {a1 driver 5 15 30  b1 driver 5 15 30}
    {ka1 driver 1 3 6  kb1 driver 1 3 6}
    {a3 driver 7 21 42  b3 driver 7 21 42}
    {ka3 driver 1 3 6  kb3 driver 1 3 6}
    {a2 driver 5 15 30  b2 driver 5 15 30}
    {ka2 driver 1 3 6  kb2 driver 1 3 6}
}
set top [expr {$channel / 2.0}]
set band_y [expr {$top + $level(height)}]
# The spine comes back over row a's band strip on metal 4 at the top edge,
# above the tap's output.
set height [expr {$band_y + $band_height}]
set x_a 0
set x_b $offset
foreach slot $slots {
    if {[lindex $slot 1] eq "coupling"} {
        set width [coupling coupling [expr {$height - 0.3 - $top}]]
        balance balance $width
        set cells [list [lindex $slot 0] coupling [lindex $slot 2] balance]
    } else {
        lassign $slot name_a kind_a fingers_a n_a p_a name_b kind_b fingers_b n_b p_b
        set cell_a ${kind_a}_${fingers_a}_${n_a}_${p_a}
        set cell_b ${kind_b}_${fingers_b}_${n_b}_${p_b}
        if {![info exists pins($cell_a,width)]} {
            driver $cell_a $fingers_a $n_a $p_a [expr {$kind_a eq "gated_driver"}]
        }
        set width $pins($cell_a,width)
        if {![info exists pins($cell_b,width)]} {
            driver $cell_b $fingers_b $n_b $p_b [expr {$kind_b eq "gated_driver"}] $width
        }
        if {$pins($cell_b,width) != $width} {
            error "cells $cell_a and $cell_b of one slot differ in width"
        }
        set cells [list $name_a $cell_a $name_b $cell_b]
    }
    lassign $cells name_a cell_a name_b cell_b
    instance $cell_a $x_a $top
    instance $cell_b $x_b [expr {-$top}] v
    set place($name_a) [list $x_a $cell_a 1]
    set place($name_b) [list $x_b $cell_b -1]
    set x_a [expr {$x_a + $width}]
    set x_b [expr {$x_b + $width}]
}

# BAND STRIPS
# The strips leave a gap where the tap resistor and the spine rise, 0.4 um
# clear of their wide metal 4; stage 0's node sits left of it where there is
# room. The rows' last cells reach past the last switch, whose ring needs
# the far tap.
band band
lassign $place(couple) couple_x cell
set gap_left [expr {$couple_x + 1.0}]
set gap_right [expr {$couple_x + $pins(coupling,spine) + 0.6}]
set band_xs {}
if {$gap_left > 8 * ($band_unit / 2.0 + 0.93)} {
    lappend band_xs [expr {$gap_left - 8 * ($band_unit / 2.0 + 0.93)}]
}
set x $gap_right
while {[llength $band_xs] < 4} {
    lappend band_xs $x
    set x [expr {$x + $band_width}]
}
set band_end [expr {[lindex $band_xs 3] + $band_width}]
set minimum [expr {$band_end - $x_a + 0.5}]
diodes diodes_a 0 0 $minimum
diodes diodes_b 0 0 $pins(diodes_a,width)
instance diodes_a $x_a $top
instance diodes_b $x_b [expr {-$top}] v
set x_a [expr {$x_a + $pins(diodes_a,width)}]
set x_b [expr {$x_b + $pins(diodes_a,width)}]
foreach node {a0n a1n a3n a2n} x $band_xs {
    instance band $x $band_y
    set strip($node) $x
}
foreach node {b0n b1n b3n b2n} x $band_xs {
    instance band [expr {$x + $offset}] [expr {-$band_y}] v
    set strip($node) [expr {$x + $offset}]
}

# Heights of each net's lines along a row.
proc row_lines {gated} {
    global level
    global p_rows n_rows
    set lines [dict create pstarve {} vdd [list $level(ntap)] nstarve {} vss [list $level(ptap_far) $level(ptap)]]
    foreach y $p_rows {
        dict lappend lines pstarve [expr {$y - 0.32}]
        dict lappend lines vdd [expr {$y + 1.55}]
    }
    foreach y $n_rows {
        dict lappend lines nstarve [expr {$y - 0.275}]
        dict lappend lines vss [expr {$y + 1.55}]
    }
    if {$gated} {
        dict set lines disable [list [expr {$level(pull) - 0.32}]]
        dict set lines enable [list [expr {$level(push) + 1.775}]]
    }
    return $lines
}

# CHANNEL
# Each ring node runs on its own metal 3 track. Stubs come down from row a
# and up from row b on metal 2; the balance load comes down on metal 4, and
# each node's band strip on a metal 4 riser over its row. The tracks go in
# order of the nodes' phase, 45 degrees apart, so that no track runs beside
# one that swings against it.
set tracks {a0n b1n a2n b3n b0n a1n b2n a3n}
set track_pitch 1.0
set nodes {
    a0n {a0 out ka0 out couple out a1 in kb0 in}
    a1n {a1 out ka1 out a2 in kb1 in}
    a2n {a2 out ka2 out a3 in kb2 in}
    a3n {a3 out ka3 out b0 in kb3 in}
    b0n {b0 out kb0 out balance top b1 in ka0 in}
    b1n {b1 out kb1 out b2 in ka1 in}
    b2n {b2 out kb2 out b3 in ka2 in}
    b3n {b3 out kb3 out a0 in ka3 in}
}
set stubs {}
foreach node $tracks {
    set y [expr {$track_pitch * (3.5 - [lsearch $tracks $node])}]
    set xs {}
    foreach {name key} [dict get $nodes $node] {
        lassign $place($name) x0 cell side
        set x [expr {$x0 + $pins($cell,$key)}]
        lappend xs $x
        if {$key eq "top"} {
            rect m4 [expr {$x - 0.5}] [expr {-$top}] [expr {$x + 0.5}] [expr {$y + 0.2}]
            via3 $x $y
            continue
        }
        foreach {other_x other_y other_side} $stubs {
            if {$side != $other_side && abs($x - $other_x) < 0.45 && ($side > 0 ? $other_y > $y : $y > $other_y)} {
                error "stubs of $node at $x and of another node at $other_x cross"
            }
        }
        lappend stubs $x $y $side
        if {$side > 0} {
            rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
        } else {
            rect m2 [expr {$x - 0.15}] [expr {-$top}] [expr {$x + 0.15}] $y
        }
        via2_pad $x $y
    }
    # Close stubs of one node from both rows share their metal 2.
    set sorted [lsort -real $xs]
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {$right - $left < 0.6} {
            rect m2 $left [expr {$y - 0.19}] $right [expr {$y + 0.19}]
        }
    }

    # BAND RISER
    # At the top plate column of the strip's lower units nearest the
    # track's middle, clear of the balance load's metal 4.
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best {}
    foreach column $band_columns {
        set x [expr {$strip($node) + $column}]
        if {[string index $node 0] eq "b" && abs($x - ([lindex $place(balance) 0] + $pins(balance,top))) < 1.5} continue
        if {$best eq {} || abs($x - $middle) < abs($best - $middle)} { set best $x }
    }
    lappend xs $best
    via3 $best $y
    if {[string index $node 0] eq "a"} {
        rect m4 [expr {$best - 0.25}] [expr {$y - 0.2}] [expr {$best + 0.25}] [expr {$band_y + 2.9 + $band_lift}]
    } else {
        rect m4 [expr {$best - 0.25}] [expr {-$band_y - 2.9 - $band_lift}] [expr {$best + 0.25}] [expr {$y + 0.2}]
    }
    set riser($node) $best
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# ROW ENDS
# Metal 3 trunks left of the rows join each net's lines of both rows. The
# well and the taps end half a micron past the rows.
set trunk_x -0.6
set trunks {}
dict for {net levels} [row_lines 1] {
    set ys {}
    foreach y $levels {
        foreach {y_row start} [list [expr {$top + $y}] 0 [expr {-$top - $y}] $offset] {
            if {$y == $level(ptap)} {
                rect m1 -0.5 [expr {$y_row - 0.15}] $start [expr {$y_row + 0.15}]
                via1 -0.3 $y_row
            }
            rect m2 [expr {$trunk_x - 0.25}] [expr {$y_row - 0.15}] $start [expr {$y_row + 0.15}]
            lappend ys $y_row
        }
    }
    riser $trunk_x $ys
    dict set trunks $net $trunk_x
    set trunk_x [expr {$trunk_x - 0.8}]
}
foreach {sign start} [list 1 0 -1 $offset] {
    set low [expr {$sign * ($top + $level(pull) - 0.5)}]
    set high [expr {$sign * ($top + $level(ntap) + 0.45)}]
    rect nwell -0.5 [expr {min($low, $high)}] $start [expr {max($low, $high)}]
    set end [expr {$sign > 0 ? $x_a : $x_b}]
    rect nwell $end [expr {min($low, $high)}] [expr {$end + 0.5}] [expr {max($low, $high)}]
}

# CONTROL BLOCK AND ITS BUS
# Each row's lines and supplies at its far end may come across to the bus;
# the rows meet each other at the trunks. Each net crosses on the first of
# its lines, row a's before row b's, that meets no other strap. The pstarve
# lines cross to vss.
set bottom [expr {-$height}]
set control_x [expr {max($x_a, $x_b, $band_end + $offset) + 0.8}]
set crossings {}
dict for {net levels} [row_lines 0] {
    foreach y $levels { lappend crossings $net [expr {$x_a - 0.5}] [expr {$top + $y}] }
    foreach y $levels { lappend crossings $net [expr {$x_b - 0.5}] [expr {-$top - $y}] }
}
proc crossing_net {net} { return [expr {$net eq "pstarve" ? "vss" : $net}] }
set reach {}
foreach {net x y} $crossings {
    dict lappend reach [crossing_net $net] [expr {$y - $bottom}]
}
# The bias line comes over the top of the cell from the left block.
set nbias_y [expr {$height + 1.45}]
dict lappend reach nbias [expr {$nbias_y - $bottom}]
control control $reach
edit ring
set block_left [lindex [extent control li] 0]
set block_x [expr {$control_x + 0.6 - $block_left}]
instance control $block_x $bottom
set shifted {}
foreach {net left right y} $bus_straps {
    lappend shifted $net [expr {$left + $block_x}] [expr {$right + $block_x}] [expr {$y + $bottom}]
}
set bus_straps $shifted
foreach net $control_nets { set columns($net) [expr {$block_x + 0.55 + 0.8 * [lsearch $control_nets $net]}] }
set control_columns [array get columns]
foreach net [dict keys [row_lines 0]] {
    set crossed 0
    foreach {name x y} $crossings {
        if {$name eq $net && ![catch {bus_strap [crossing_net $net] $x $y}]} {
            set crossed 1
            break
        }
    }
    if {!$crossed} { error "no row line of $net reaches the bus" }
}

# ENABLE, SELECT AND SPINE HOLD
# Left of the trunks: the enable buffers drive the switch lines, the select
# buffers the band strips, and the hold sink reaches the spine on metal 4
# above the band strips. The block has its own columns; those of the trunks'
# nets join the trunks across the channel's height, where no row line runs.
set bus_straps {}
array unset columns
array unset bus_levels
set x -5.4
foreach net {select0 select1 select2 vdd vss enable disable spine hold_source nbias enable_early en
    band0 band1 band2 select_early0 select_early1 select_early2} {
    set columns($net) $x
    set x [expr {$x - 0.8}]
}
set x [expr {$x - 0.6}]

# SELECT LINES
# Across both band strips from their columns.
foreach sign {1 -1} {
    foreach y $select_levels bit {0 1 2} {
        set line [expr {$sign * ($band_y + $y)}]
        bus_strap select$bit [expr {$band_end + $offset}] $line
    }
}

# BUFFERS
# Stacked from the bottom edge; no part sits where the ties below cross to
# the trunks.
set keep_out {-1.9 1.9}
set y [expr {$bottom + 0.5}]
set buffers {
    nfet_01v8 {w 0.42 l 0.15 nf 1 botc 0} en enable_early vss
    pfet_01v8 {w 0.84 l 0.15 nf 1 botc 0} en enable_early vdd
    nfet_01v8 {w 1.5 l 0.15 nf 2 viagate 0} enable_early enable vss
    pfet_01v8 {w 1.5 l 0.15 nf 4 viagate 0} enable_early enable vdd
    nfet_01v8 {w 1.5 l 0.15 nf 6 viagate 0} enable disable vss
    pfet_01v8 {w 3 l 0.15 nf 6 viagate 0} enable disable vdd
}
foreach bit {0 1 2} {
    lappend buffers nfet_01v8 {w 0.42 l 0.15 nf 1 botc 0} band$bit select_early$bit vss
    lappend buffers pfet_01v8 {w 0.84 l 0.15 nf 1 botc 0} band$bit select_early$bit vdd
    lappend buffers nfet_01v8 {w 1 l 0.15 nf 1 botc 0} select_early$bit select$bit vss
    lappend buffers pfet_01v8 {w 2 l 0.15 nf 1 botc 0} select_early$bit select$bit vdd
}
proc clear_of {y size keep_out} {
    foreach {a b} $keep_out {
        set low [expr {min($a, $b)}]
        set high [expr {max($a, $b)}]
        if {$y < $high && $y + $size > $low} { return [expr {$high + 0.5}] }
    }
    return $y
}
foreach {type parameters input output supply} $buffers {
    set y [clear_of $y [expr {[dict get $parameters w] + 1.9}] $keep_out]
    set part [part $type $parameters $x $y right]
    set middle [part_middle $part]
    if {[dict get $parameters nf] == 1} {
        part_source $part
        part_strap $part 1 $middle $output
        part_ring $part [expr {$middle - 0.5}] $supply
    } else {
        part_strap $part 0 [expr {$middle - 0.55}] $supply
        part_strap $part 1 [expr {$middle + 0.3}] $output
        part_ring $part [expr {$middle - 1.0}] $supply
    }
    part_gate $part above $input
    set y [expr {[lindex [lindex $part 3] 3] + 0.5}]
}
set y [clear_of $y 2.0 $keep_out]
# The switch's gate contact is below, its drain strap above the diffusion.
set part [part nfet_01v8 {w 0.42 l 0.15 nf 1 topc 0} $x $y right]
set middle [part_middle $part]
lassign $part box step
set drain [column [lindex $box 0] $step 1]
rect m1 [expr {$drain - 0.115}] $middle [expr {$drain + 0.115}] [expr {$middle + 0.6}]
part_strap $part 0 $middle hold_source
part_strap $part 1 [expr {$middle + 0.6}] spine
part_gate $part below disable
part_ring $part [expr {$middle - 0.95}] vss

# HOLD SINK
# Its 8 um channel lies under the columns at the channel's height, where no
# other strap crosses, so that it does not widen the block.
set part [part nfet_01v8 {w 0.42 l 8 nf 1 botc 0} [expr {$columns(disable) - 0.5}] -1.08 right]
part_source $part
part_strap $part 1 [part_middle $part] hold_source
part_gate $part above nbias
# On the height of the vss tie, which it meets at the column.
part_ring $part -0.5 vss

# Ties to the trunks.
foreach net {vdd vss enable disable} y {-1.5 -0.5 0.5 1.5} {
    set trunk [dict get $trunks $net]
    rect m2 [expr {$columns($net) - 0.25}] [expr {$y - 0.15}] [expr {$trunk + 0.25}] [expr {$y + 0.15}]
    via2 $trunk $y
    via2 $columns($net) $y
    lappend bus_levels($net) $y
}

# SPINE
# From the coupling gate up through the gap in the band strip and back
# over the strips on metal 4, above the tap's output.
lassign $place(couple) x0
set spine_x [expr {$x0 + $pins(coupling,spine)}]
set spine_y [expr {$height + 0.3}]
rect m4 [expr {$spine_x - 0.5}] [expr {$height - 1.0}] [expr {$spine_x + 0.2}] [expr {$spine_y + 0.3}]
rect m4 [expr {$columns(spine) - 0.3}] [expr {$spine_y - 0.3}] [expr {$spine_x + 0.2}] [expr {$spine_y + 0.3}]
via3 $columns(spine) $spine_y
set levels [concat $bus_levels(spine) $spine_y]
rect m3 [expr {$columns(spine) - 0.25}] [expr {[tcl::mathfunc::min {*}$levels] - 0.25}] [expr {$columns(spine) + 0.25}] [expr {[tcl::mathfunc::max {*}$levels] + 0.25}]
foreach net {select0 select1 select2 vdd vss enable disable spine hold_source nbias enable_early en
    band0 band1 band2 select_early0 select_early1 select_early2} {
    if {![info exists bus_levels($net)]} { error "no straps on the column of $net" }
    riser $columns($net) $bus_levels($net)
}

# BIAS LINE
# Over the top of the cell on metal 3, above the spine's column, to the
# control block's column.
rect m3 [expr {$columns(nbias) - 0.25}] [tcl::mathfunc::max {*}$bus_levels(nbias)] [expr {$columns(nbias) + 0.25}] [expr {$nbias_y + 0.25}]
rect m3 [expr {$columns(nbias) - 0.25}] [expr {$nbias_y - 0.25}] [expr {[dict get $control_columns nbias] + 0.25}] [expr {$nbias_y + 0.25}]

foreach net {nbias en band0 band1 band2} {
    rect m3 [expr {$columns($net) - 0.25}] $bottom [expr {$columns($net) + 0.25}] [tcl::mathfunc::min {*}$bus_levels($net)]
}

# PORTS
# In the order of spice/ring.spice: vctrl band0 band1 band2 en spine out
# nbias vdd vss.
set x [dict get $control_columns vctrl]
pin vctrl m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.5}]
foreach net {band0 band1 band2 en} {
    set x $columns($net)
    pin $net m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.5}]
}
pin spine m4 [expr {$spine_x - 0.5}] [expr {$spine_y - 0.3}] [expr {$spine_x + 0.2}] [expr {$spine_y + 0.3}]
set x [expr {$x0 + $pins(coupling,tap)}]
pin out m4 [expr {$x - 1}] [expr {$height - 0.8}] [expr {$x + 1}] [expr {$height - 0.3}]
set x $columns(nbias)
pin nbias m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.5}]
foreach net {vdd vss} {
    set x [dict get $trunks $net]
    set y [expr {-$top - [tcl::mathfunc::max {*}[dict get [row_lines 1] $net]]}]
    pin $net m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# OUTPUT
# Run from build/layout, where every cell is written.
edit ring
writeall force
gds write ring.gds
quit -noprompt
