# The ring cell of spice/ring.spice, drawn from the kit's device generators.

# PAINT
# Coordinates are in um on the 5 nm grid, corners in either order.
proc grid {value} { return [expr {round($value * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] left right
    lassign [lsort -real [list $y1 $y2]] low high
    box values [grid $left]um [grid $low]um [grid $right]um [grid $high]um
    paint $layer
}
proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}
proc hline {layer left right y half} { rect $layer $left [expr {$y - $half}] $right [expr {$y + $half}] }
proc vline {layer x low high half} { rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high }
proc mcon {x y} { centred mcon $x $y 0.085 0.085 }
proc via1 {x y} { centred via1 $x $y 0.13 0.13 }
proc via2 {x y} { centred via2 $x $y 0.14 0.14 }
proc via3 {x y} {
    foreach layer {m3 m4} { centred $layer $x $y 0.2 0.2 }
    centred via3 $x $y 0.16 0.16
}
# Metal 1 of a contact column is narrower than via 1.
proc column_via {x y {from m1}} {
    if {$from eq "li"} { mcon $x $y }
    centred m1 $x $y 0.13 0.16
    via1 $x $y
}
proc via2_pad {x y} {
    centred m2 $x $y 0.15 0.19
    centred m3 $x $y 0.2 0.2
    via2 $x $y
}
proc lowest {values} { return [tcl::mathfunc::min {*}$values] }
proc highest {values} { return [tcl::mathfunc::max {*}$values] }
proc riser {x levels} {
    set low [lowest $levels]
    rect m3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {max([highest $levels] + 0.25, $low + 0.75)}]
    foreach y $levels { via2 $x $y }
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# CELLS
# Cells are created afresh, so that no .mag file of an earlier run is read.
# Magic's edit cell follows the last selection, so the script keeps its own.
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
proc within {name body} {
    set here $::editing
    edit $name
    uplevel 1 $body
    edit $here
}
proc extent {cell layer} {
    within $cell {
        box values -1000um -1000um 1000um 1000um
        select area $layer
        set bounds [lmap value [select bbox] {expr {$value * 0.005}}]
    }
    return $bounds
}
proc device {type parameters} {
    set name [string map {. p} "${type}_[join $parameters _]"]
    if {$name ni $::drawn} {
        within $name { sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $parameters] }
    }
    return $name
}
proc instance {cell x y {flip {}} {x0 0} {y0 0}} {
    box values 0 0 0 0
    getcell $cell {*}$flip child ${x0}um ${y0}um parent [grid $x]um [grid $y]um
    select clear
}

# FINGER ROWS
# A row's diffusion starts at (x, y), contact column j at x + 0.145 + j * pitch
# and gate i between columns i and i + 1. At L = 0.15 the kit alternates the
# poly contacts, and the columns stay on li, which couples less than metal 1.
proc row_cell {type w l count side} {
    set sides [expr {$side eq "below" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    if {$l < 0.2} { lappend sides viasrc 0 viadrn 0 }
    return [device $type [list w $w l $l nf $count guard 0 viagate 0 {*}$sides]]
}
proc row_pitch {type w l count} {
    lassign [extent [row_cell $type $w $l $count below] [string index $type 0]diff] x1 y1 x2
    return [expr {($x2 - $x1 - 0.29) / $count}]
}
proc row_width {type w l count} { return [expr {0.29 + $count * [row_pitch $type $w $l $count]}] }
# Returns {pitch right_edge}.
proc fingers {type w l count x y {side below}} {
    set cell [row_cell $type $w $l $count $side]
    instance $cell $x $y {} {*}[lrange [extent $cell [string index $type 0]diff] 0 1]
    set step [row_pitch $type $w $l $count]
    return [list $step [expr {$x + 0.29 + $count * $step}]]
}
proc column {x step j} { return [expr {$x + 0.145 + $j * $step}] }
proc gate {x step i} { return [expr {$x + 0.145 + ($i + 0.5) * $step}] }
# Poly and li across the poly contacts on one side, metal 1 over them unless
# the bar is li only. Returns the contacts' height.
proc gate_bar {type w l count step x y side {metal 1}} {
    set pad [expr {[string match p* $type] ? 0.32 : 0.275}]
    set half [expr {max($l, 0.33) / 2.0}]
    set first [expr {[gate $x $step 0] - $half}]
    set last [expr {[gate $x $step [expr {$count - 1}]] + $half}]
    set outward [expr {$side eq "below" ? -1 : 1}]
    set edge [expr {$outward < 0 ? $y : $y + $w}]
    set level [expr {$edge + $outward * $pad}]
    rect poly $first [expr {$edge + $outward * 0.075}] $last [expr {$level + $outward * 0.165}]
    hline li $first $last $level 0.085
    if {$metal} {
        hline m1 $first $last $level 0.115
        for {set i 0} {$i < $count} {incr i} { mcon [gate $x $step $i] $level }
    }
    return $level
}
# Vias from a gate bar to metal 2, on every other gate and the last.
proc gate_taps {count step x level} {
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 && $i < $count - 1} continue
        centred m1 [gate $x $step $i] $level 0.16 0.13
        via1 [gate $x $step $i] $level
    }
}
# A row whose gate bar on the given side reaches metal 2; returns {pitch right_edge}.
proc tapped_row {type w l count x y side} {
    set row [fingers ${type}_01v8 $w $l $count $x $y]
    gate_taps $count [lindex $row 0] $x [gate_bar $type $w $l $count [lindex $row 0] $x $y $side]
    return $row
}
# Metal 2 strap across the columns of one parity.
proc strap {count step x parity level height left right {from m1}} {
    for {set j $parity} {$j <= $count} {incr j 2} {
        set c [column $x $step $j]
        column_via $c $level $from
        set left [expr {min($left, $c - 0.16)}]
        set right [expr {max($right, $c + 0.16)}]
    }
    hline m2 $left $right $level [expr {$height / 2.0}]
}
# Shares fingers among rows, larger shares first.
proc share {total rows} {
    for {set k 0} {$k < $rows} {incr k} { lappend shares [expr {($total + $rows - 1 - $k) / $rows}] }
    return $shares
}
proc tap {diffusion contact y left right top} {
    hline $diffusion $left $right $y 0.235
    foreach layer [list $contact li mcon m1 via1 m2] half {0.085 0.085 0.085 0.15 0.13 0.15} inset {0.1 0 0.1 0 0.1 0} {
        if {$top eq "m1" && $layer eq "via1"} break
        hline $layer [expr {$left + $inset}] [expr {$right - $inset}] $y $half
    }
}
# A stub on metal 2 from a via down to the cell's edge.
proc stub {x y} {
    column_via $x $y
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.16}]
}

# ROW TEMPLATE
# Supplies and starving gates run the full width on metal 2, so that cells
# abut into rows. The first starving row clears the tall pfet switch's upper
# contacts.
array set level {ptap 0.5 push 1.7 pull 4.4 ntap 18.55 ptap_far 25.45 height 26.0}
set p_rows {9.6 12.5 15.4}
set n_rows {19.45 22.35}
proc row_lines {gated} {
    global level p_rows n_rows
    set lines [dict create pstarve {} vdd [list $level(ntap)] nstarve {} vss [list $level(ptap_far) $level(ptap)]]
    foreach {net rows gate supply} [list pstarve $p_rows 0.32 vdd nstarve $n_rows 0.275 vss] {
        foreach y $rows {
            dict lappend lines $net [expr {$y - $gate}]
            dict lappend lines $supply [expr {$y + 1.55}]
        }
    }
    if {$gated} {
        dict set lines disable [list [expr {$level(pull) - 0.32}]]
        dict set lines enable [list [expr {$level(push) + 1.775}]]
    }
    return $lines
}
proc template {width gated} {
    global level p_rows n_rows
    set lines [row_lines $gated]
    foreach net {pstarve nstarve disable enable} {
        if {[dict exists $lines $net]} { foreach y [dict get $lines $net] { hline m2 0 $width $y 0.15 } }
    }
    foreach y [concat $p_rows $n_rows] { rect m2 0 [expr {$y + 1.3}] $width [expr {$y + 1.8}] }
    tap nsd nsc $level(ntap) 0 $width m2
    tap psd psc $level(ptap_far) 0 $width m2
    tap psd psc $level(ptap) 0 $width m1
    rect nwell 0 [expr {$level(pull) - 0.5}] $width [expr {$level(ntap) + 0.45}]
}

# OUTPUT
# Drain links run from the pull row through the push row to a bar below it,
# where the stub leaves. Returns the stub's x.
proc drains {count step x} {
    global level
    set y [expr {$level(push) - 0.66}]
    for {set j 0} {$j <= $count} {incr j 2} {
        set drain [column $x $step $j]
        rect m1 [expr {$drain - 0.115}] [expr {$y - 0.14}] [expr {$drain + 0.115}] [expr {$level(pull) + 0.4}]
        mcon $drain [expr {$level(pull) + 0.2}]
        mcon $drain [expr {$level(push) + 0.5}]
    }
    hline m1 [expr {[column $x $step 0] - 0.115}] [expr {$drain + 0.115}] $y 0.14
    stub $drain $y
    return $drain
}

# STARVED DRIVER
# The inverter sits at the channel, so that in and out leave on short stubs.
# The top node rises on metal 3 at the left, the bottom node at the right.
proc driver {name fingers starve_n starve_p gated {minimum 0}} {
    global level pins p_rows n_rows
    within $name {
        set x 1.2
        set top_x 0.65
        set right [expr {$x + max([row_width pfet_01v8 2 0.5 [lindex [share $starve_p 3] 0]], [row_width nfet_01v8 2 0.5 [lindex [share $starve_n 2] 0]])}]
        # A gated driver's inverter sits at its right end, nearer the next stage.
        set inverter_x $x
        set block [row_width pfet_01v8 2.5 0.15 $fingers]
        if {$gated} {
            set switch_width [row_width pfet_01v8 3.75 0.15 $fingers]
            set switch_x [expr {max($x, $right - $block - 0.5 - $switch_width)}]
            set inverter_x [expr {$switch_x + $switch_width + 0.5}]
        }
        set edge [expr {$inverter_x + $block}]
        set in_x [expr {$edge + 0.5}]
        set bottom_x [expr {max($right, $in_x) + 0.6}]
        set width [expr {max(ceil(($bottom_x + 0.2) * 10) / 10.0, $minimum)}]
        set top_left [expr {$top_x - 0.25}]
        set bottom_right [expr {$bottom_x + 0.25}]

        # STARVING ROWS
        foreach type {pfet nfet} rows [list $p_rows $n_rows] total [list $starve_p $starve_n] node {top bottom} {
            foreach y $rows count [share $total [llength $rows]] {
                lassign [tapped_row $type 2 0.5 $count $x $y below] step row_edge
                strap $count $step $x 0 [expr {$y + 1.55}] 0.5 $x $row_edge
                set span [expr {$node eq "top" ? "$top_left $row_edge" : "$x $bottom_right"}]
                strap $count $step $x 1 [expr {$y + 0.45}] 0.5 {*}$span
                lappend levels($node) [expr {$y + 0.45}]
            }
        }

        # SWITCHES
        # Their gate bars face each other where the switch lines cross.
        set pull_y $level(pull)
        set push_y $level(push)
        if {$gated} {
            set x $switch_x
            lassign [tapped_row pfet 3.75 0.15 $fingers $x $pull_y below] step switch_edge
            strap $fingers $step $x 0 [expr {$pull_y + 0.75}] 0.3 $top_left $switch_edge li
            tapped_row nfet 1.5 0.15 $fingers $x $push_y above
            strap $fingers $step $x 0 [expr {$push_y + 0.19}] 0.3 $x $bottom_right li
            set source_left [expr {[column $x $step 1] - 0.16}]
            strap $fingers $step $x 1 [expr {$pull_y + 1.75}] 0.3 $source_left $edge li
            strap $fingers $step $x 1 [expr {$push_y + 0.81}] 0.3 $source_left $edge li
            lappend levels(top) [expr {$pull_y + 0.75}]
            lappend levels(bottom) [expr {$push_y + 0.19}]
            set top_left $inverter_x
            set bottom_right $edge
        } else {
            lappend levels(top) [expr {$pull_y + 1.75}]
            lappend levels(bottom) [expr {$push_y + 0.81}]
        }

        # INVERTER
        # Pull and push fingers line up under one poly sheet.
        set x $inverter_x
        set step [lindex [fingers pfet_01v8 2.5 0.15 $fingers $x $pull_y] 0]
        fingers nfet_01v8 1 0.15 $fingers $x $push_y above
        set first [expr {[gate $x $step 0] - 0.165}]
        rect poly $first [expr {$push_y + 1.075}] [expr {[gate $x $step [expr {$fingers - 1}]] + 0.165}] [expr {$pull_y - 0.075}]
        strap $fingers $step $x 1 [expr {$pull_y + 1.75}] 0.3 $top_left $edge li
        strap $fingers $step $x 1 [expr {$push_y + 0.81}] 0.3 $x $bottom_right li
        set pins($name,out) [drains $fingers $step $x]

        # INPUT
        # A li bar over the push row's contacts turns down on metal 1.
        set bar [expr {$push_y + 1.275}]
        hline li $first [expr {$in_x + 0.2}] $bar 0.085
        mcon $in_x $bar
        rect m1 [expr {$in_x - 0.15}] [expr {$push_y - 0.82}] [expr {$in_x + 0.15}] [expr {$bar + 0.16}]
        stub $in_x [expr {$push_y - 0.66}]
        set pins($name,in) $in_x

        riser $top_x $levels(top)
        riser $bottom_x $levels(bottom)
        template $width $gated
        set pins($name,width) $width
    }
}

# COUPLING GATE
# The pass gate from a0n to the spine, the tap resistor on metal 4 above it.
# The pfet's gate bar drops to the near tap, the nfet's rises to a supply strap.
proc coupling {name reach} {
    global level pins p_rows couple_width
    within $name {
        set x 1.2
        set pull_y $level(pull)
        set push_y $level(push)
        lassign [fingers pfet_01v8 2 0.15 8 $x $pull_y] step edge
        fingers nfet_01v8 1 0.15 8 $x $push_y
        set vdd_x [expr {$edge + 0.5}]
        set spine_x [expr {$edge + 1.3}]
        set y [gate_bar pfet 2 0.15 8 $step $x $pull_y below 0]
        hline li 0.5 [expr {$x + 0.5}] $y 0.085
        rect li 0.565 $level(ptap) 0.735 $y
        set y [gate_bar nfet 1 0.15 8 $step $x $push_y above 0]
        hline li [expr {$edge - 0.5}] [expr {$vdd_x + 0.2}] $y 0.085
        mcon $vdd_x $y
        centred m1 $vdd_x $y 0.16 0.16
        via1 $vdd_x $y
        centred m2 $vdd_x $y 0.19 0.16
        riser $vdd_x [list $y [expr {[lindex $p_rows 0] + 1.55}]]

        # A0N AND SPINE
        # The spine turns above the supply riser to leave beside the tap.
        set pins($name,out) [drains 8 $step $x]
        foreach y [list [expr {$pull_y + 1.5}] [expr {$push_y + 0.81}]] { strap 8 $step $x 1 $y 0.3 $x [expr {$spine_x + 0.25}] li }
        set spine_y [expr {[lindex $p_rows 0] + 2.65}]
        set turn_x 4.15
        riser $spine_x [list [expr {$push_y + 0.81}] [expr {$pull_y + 1.5}]]
        vline m3 $spine_x [expr {$pull_y + 1.5}] [expr {$spine_y + 0.25}] 0.25
        hline m3 [expr {$turn_x - 0.25}] [expr {$spine_x + 0.25}] $spine_y 0.25
        via3 $turn_x $spine_y

        # TAP RESISTOR
        set centre [expr {$spine_y + 5.35}]
        instance [device res_generic_m4 {w 2 l 10}] 2.4 $centre
        rect m4 1.4 [expr {$spine_y - 0.35}] [expr {$turn_x + 0.35}] [expr {$centre - 5}]
        rect m4 1.4 [expr {$centre + 5}] 3.4 $reach
        rect m4 [expr {$turn_x - 0.35}] [expr {$spine_y - 0.35}] [expr {$turn_x + 0.35}] $reach
        array set pins [list $name,spine [expr {$turn_x + 0.15}] $name,tap 2.4 $name,width $couple_width]
        template $couple_width 1
    }
}

# BALANCE LOAD
# The MIM on b0n sits over the starving nfet rows, its bottom plate on their
# ground straps, and its top plate comes down on metal 4 to the channel.
proc balance {name width} {
    global pins n_rows
    within $name {
        set capacitor [device cap_mim_m3_1 {w 5.9 l 5.9}]
        set x [expr {1.5 - [lindex [extent $capacitor m3] 0]}]
        set y [expr {[lindex $n_rows 0] + 2.3}]
        instance $capacitor $x $y
        set plate [expr {$x + ([lindex [extent $capacitor mimcap] 2] + [lindex [extent $capacitor via3] 0]) / 2.0}]
        foreach row $n_rows { via2 $plate [expr {$row + 1.55}] }
        lassign [extent $capacitor m4] x1 y1
        set pins($name,top) [expr {$x + $x1 + 1.0}]
        vline m4 $pins($name,top) 0 [expr {$y + $y1 + 0.5}] 0.5
        set pins($name,width) $width
        template $width 1
    }
}

# BAND CAPACITORS
# One node's units stand clear of their switches and the select lines. Bit
# 0's unit stands apart, since a MIM keeps 1.34 um from another net's metal 3.
set select_levels {0.3 0.75 1.2}
set band_unit 3.5
set band_width 22.6
set band_lift 4.2
set band_height [expr {9.6 + $band_lift}]
# Top plate columns of the lower row, where a riser from the channel lands.
set band_columns {1.95 7.31 12.67 18.03}
proc band {name} {
    global select_levels band_unit band_lift
    within $name {
        # SWITCHES
        # Two fingers about the plate's middle column halve its junction. The
        # kit's upper gate contact alone is under metal 1's least area.
        set switch [device nfet_01v8 {w 0.5 l 0.15 nf 2 guard 1 topc 0 botc 1}]
        lassign [extent $switch li] r1 r2 r3
        set centre [expr {1.65 - $r2}]
        foreach bit {1 1 2 2 2 2 0} i {0 1 2 3 4 5 6} {
            set x [expr {0.3 - $r1 + $i * 3.0}]
            instance $switch $x $centre
            rect li [expr {$x + $r1}] -0.635 [expr {$x + $r1 + 0.17}] [expr {$centre + $r2 + 0.17}]
            rect m1 [expr {$x + 0.095}] [expr {$centre + 0.41}] [expr {$x + 0.425}] [expr {$centre + 0.7}]
            hline li [expr {$x + $r1}] [expr {$x - 0.395}] $centre 0.085
            hline li [expr {$x + 0.395}] [expr {$x + $r3}] $centre 0.085
            set gate_y [gate_bar nfet_01v8 0.5 0.15 2 0.48 [expr {$x - 0.625}] [expr {$centre - 0.25}] below]
            rect m1 [expr {$x - 0.13}] [expr {[lindex $select_levels $bit] - 0.16}] [expr {$x + 0.13}] $gate_y
            via1 $x [lindex $select_levels $bit]
            column_via $x $centre
            lappend drains($bit) $x
        }

        # UNITS
        # Top plates reach the bar clear of the bottom plate's via 3 column.
        set unit [device cap_mim_m3_1 [list w $band_unit l $band_unit]]
        set half [expr {$band_unit / 2.0 + 0.93}]
        set lower [expr {$band_unit / 2.0 + 0.3 + $band_lift}]
        set upper [expr {$lower + $band_unit + 1.75}]
        set bar [expr {$lower + $band_unit / 2.0 + 0.54}]
        set reach [expr {$band_unit / 2.0 - 0.195}]
        foreach {bit column cy} [list 2 1 $lower 2 3 $lower 2 5 $lower 2 7 $lower 1 1 $upper 1 3 $upper 0 0 $upper] {
            set cx [expr {$column ? $column * $half : 18.0}]
            instance $unit $cx $cy
            set toward [expr {$cy < $upper ? 1 : -1}]
            rect m4 [expr {$cx - $half + 0.395}] [expr {$cy + $toward * $reach}] [expr {$cx - $half + 0.005 + $band_unit}] [expr {$toward > 0 ? $bar : $bar + 0.55}]
            set spot($bit) [expr {$cx + ($band_unit - 0.22) / 2.0}]
            set height($bit) [expr {$cy - 1.5}]
        }
        rect m4 0 $bar [expr {8 * $half}] [expr {$bar + 0.55}]

        # PLATES
        # Each bit's bottom plates share their metal 3 and come down at one via.
        foreach bit {1 2 0} spot_x [list [expr {$half + ($band_unit - 0.22) / 2.0}] [expr {3 * $half + ($band_unit - 0.22) / 2.0}] $spot(0)] {
            set xs [concat $drains($bit) $spot_x]
            hline m2 [expr {[lowest $xs] - 0.16}] [expr {[highest $xs] + 0.16}] $centre 0.15
            vline m2 $spot_x [expr {min($height($bit), $centre) - 0.19}] [expr {max($height($bit), $centre) + 0.19}] 0.15
            via2 $spot_x $height($bit)
        }
    }
}

# BLOCK PARTS
# A part is a guarded kit device placed by a lower corner of its ring, kept
# as {diffusion pitch fingers ring pad type w l}.
proc guarded_place {cell x y align} {
    lassign [extent $cell li] r1 r2 r3 r4
    if {$align eq "right"} { set x [expr {$x - ($r3 - $r1)}] }
    set dx [expr {$x - $r1}]
    set dy [expr {$y - $r2}]
    instance $cell $dx $dy
    return [list $dx $dy [list $x $y [expr {$r3 + $dx}] [expr {$r4 + $dy}]]]
}
proc part {type parameters x y {align left}} {
    set cell [device $type [concat $parameters guard 1]]
    lassign [extent $cell [expr {[string match p* $type] ? "pdiff" : ([string match *nvt $type] ? "mvndiff" : "ndiff")}]] d1 d2 d3 d4
    lassign [guarded_place $cell $x $y $align] dx dy ring
    set count [dict get $parameters nf]
    return [list [list [expr {$d1 + $dx}] [expr {$d2 + $dy}] [expr {$d3 + $dx}] [expr {$d4 + $dy}]] \
        [expr {($d3 - $d1 - 0.29) / $count}] $count $ring [expr {[string match p* $type] ? 0.32 : 0.275}] \
        $type [dict get $parameters w] [dict get $parameters l]]
}
# Metal 2 from x to a net's column, with via 2 on the column.
proc bus_strap {net x y} {
    global columns bus_levels
    set column $columns($net)
    hline m2 [expr {$column < $x ? $column - 0.25 : $x}] [expr {$column < $x ? $x : $column + 0.25}] $y 0.15
    via2 $column $y
    lappend bus_levels($net) $y
}
proc part_strap {part parity y net} {
    lassign $part diffusion step count
    for {set j $parity} {$j <= $count} {incr j 2} {
        lappend vias [column [lindex $diffusion 0] $step $j]
        column_via [lindex $vias end] $y
    }
    bus_strap $net [expr {$::columns($net) < [lindex $vias 0] ? [lindex $vias end] + 0.16 : [lindex $vias 0] - 0.16}] $y
}
# The kit draws the gate contacts in metal 1 on every finger, except at
# L = 0.15 with several fingers, where a gate bar joins them.
proc part_gate {part side net} {
    lassign $part diffusion step count ring pad type w l
    lassign $diffusion x1 y1 x2 y2
    if {$count > 1 && $l < 0.26} { gate_bar $type $w $l $count $step $x1 $y1 $side }
    set y [expr {$side eq "above" ? $y2 + $pad : $y1 - $pad}]
    set first [gate $x1 $step 0]
    set last [gate $x1 $step [expr {$count - 1}]]
    hline m1 [expr {$first - 0.16}] [expr {$last + 0.16}] $y 0.13
    set toward [expr {$::columns($net) < $first ? -1 : 1}]
    set x [expr {$toward < 0 ? $first : $last}]
    via1 $x $y
    bus_strap $net [expr {$x - $toward * 0.16}] $y
}
# The guard ring's li on the side facing the bus.
proc part_ring {ring y net} {
    lassign $ring x1 y1 x2 y2
    set inward [expr {$::columns($net) < $x1 ? 1 : -1}]
    set x [expr {$inward > 0 ? $x1 + 0.13 : $x2 - 0.13}]
    mcon [expr {$x - $inward * 0.045}] $y
    centred m1 $x $y 0.16 0.16
    via1 $x $y
    bus_strap $net [expr {$x + $inward * 0.16}] $y
}
# Li from the first column to the ring, for a source on the ring's net.
proc part_source {part} {
    lassign $part diffusion step count ring
    hline li [lindex $ring 0] [expr {[column [lindex $diffusion 0] $step 0] + 0.085}] [part_middle $part] 0.085
}
proc part_middle {part} {
    lassign [lindex $part 0] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}
# Parts upwards from y, each 0.5 um above the last ring, as type, parameters
# and the nets of even and odd columns, gate and ring. Neighbouring pfets
# share one well. Returns the stack's top and its far edge.
proc part_stack {stack x y align} {
    set edge $x
    set well {}
    foreach {type parameters even odd gate ring} $stack {
        set part [part $type $parameters $x $y $align]
        set middle [part_middle $part]
        lassign [expr {[dict get $parameters w] < 2 ? {0.85 0.25} : {1.5 0.6}}] low half
        part_ring [lindex $part 3] [expr {$middle - $low}] $ring
        part_strap $part 0 [expr {$middle - $half}] $even
        part_strap $part 1 [expr {$middle + $half}] $odd
        part_gate $part above $gate
        lassign [lindex $part 3] r1 r2 r3 r4
        set edge [expr {$align eq "right" ? min($edge, $r1) : max($edge, $r3)}]
        set this {}
        if {[string match p* $type]} {
            set cell [device $type [concat $parameters guard 1]]
            lassign [extent $cell nwell] w1 w2 w3 w4
            lassign [extent $cell li] l1 l2
            set this [list [expr {$r1 + $w1 - $l1}] [expr {$r2 + $w2 - $l2}] [expr {$r1 + $w3 - $l1}] [expr {$r2 + $w4 - $l2}]]
        }
        if {$well ne {} && $this ne {}} {
            rect nwell [expr {min([lindex $well 0], [lindex $this 0])}] [expr {[lindex $well 3] - 0.1}] \
                [expr {max([lindex $well 2], [lindex $this 2])}] [expr {[lindex $this 1] + 0.1}]
        }
        set well $this
        set y [expr {$r4 + 0.5}]
    }
    return [list $y $edge]
}
# Resistor units of the kit side by side in one ring; returns the x of each
# unit, the heights of the lower and upper heads and the ring.
proc units {type length count x y {align left}} {
    set cell [device $type [list l $length nx $count]]
    lassign [extent $cell xpolycontact] c1 c2 c3 c4
    lassign [guarded_place $cell $x $y $align] dx dy ring
    for {set i 0} {$i < $count} {incr i} { lappend xs [expr {$dx + $c1 + 0.175 + $i * 0.83}] }
    return [list $xs [expr {$dy + $c2 + 1.08}] [expr {$dy + $c4 - 1.08}] $ring]
}
# A unit's head to a net's column, or li to the ring for vss.
proc head {x y net ring} {
    if {$net eq "vss"} {
        lassign $ring r1 r2 r3 r4
        vline li $x $y [expr {$y > ($r2 + $r4) / 2.0 ? $r4 - 0.17 : $r2 + 0.17}] 0.085
    } else {
        column_via $x $y
        bus_strap $net [expr {$x < $::columns($net) ? $x - 0.16 : $x + 0.16}] $y
    }
}
proc head_link {x1 x2 y} { hline m1 [expr {min($x1, $x2) - 0.125}] [expr {max($x1, $x2) + 0.125}] $y 0.15 }
# A guarded resistor other than the poly units, upright; returns the x of
# its contacts, the heights of its lower and upper contacts and its ring.
proc guarded {type parameters contact x y {align left}} {
    set cell [device $type $parameters]
    lassign [extent $cell $contact] c1 c2 c3 c4
    lassign [guarded_place $cell $x $y $align] dx dy ring
    return [list [expr {$dx + ($c1 + $c3) / 2.0}] [expr {$dy + $c2 + 0.085}] [expr {$dy + $c4 - 0.085}] $ring]
}

# CONTROL BLOCK
# Nfets stand left of the bus and pfets right of it, and the nets of one side
# alone take the columns on that side.
set control_nets {vss nbias mirror_in_source mirror_out_source tail vctrl nstarve drive mirror
    fold_plus fold_minus force force_middle sense fold_bias top_bias sense_source copy_source vdd}
proc control {name reach} {
    global bus_levels columns control_nets
    within $name {
        array unset bus_levels
        foreach net $control_nets { set columns($net) [expr {0.55 + 0.8 * [lsearch $control_nets $net]}] }
        set left -0.6
        set right [expr {0.8 * [llength $control_nets] + 0.9}]

        # NFETS
        # Above the left resistors, the tallest of which is the mirror's.
        lassign [extent [device res_high_po_0p35 {l 5 nx 2}] li] r1 r2 r3 r4
        lassign [part_stack {
            nfet_01v8 {w 4.5 l 2 nf 4} vss tail nbias vss
            nfet_03v3_nvt {w 4 l 0.6 nf 10} tail fold_plus vctrl vss
            nfet_03v3_nvt {w 4 l 0.6 nf 10} tail fold_minus force vss
            nfet_01v8 {w 4 l 3.5 nf 3} vss sense drive vss
            nfet_01v8 {w 1 l 0.5 nf 1} mirror_in_source mirror mirror vss
            nfet_01v8 {w 1 l 0.5 nf 1} mirror_out_source drive mirror vss
            nfet_01v8 {w 2 l 2 nf 1} vss fold_bias nbias vss
        } $left [expr {0.3 + $r4 - $r2 + 1.3}] right] y stack_left

        # LINE RESISTOR
        lassign [guarded res_generic_po {w 1 l 4} pc $left $y right] x low high ring
        foreach net {nstarve drive} y [list $low $high] {
            column_via $x $y
            bus_strap $net [expr {$x - 0.16}] $y
        }
        part_ring $ring [expr {($low + $high) / 2.0}] vss

        # LEFT RESISTORS
        # The mirror's degeneration, the force head and the fold bias unit.
        set x $left
        foreach {type length count heads} {
            res_high_po_0p35 5 2 {vss 0 mirror_in_source 0.44 vss 0 mirror_out_source -0.44}
            res_high_po_0p35 1.62 1 {force_middle 0.44 force 0}
            res_xhigh_po_0p35 3 1 {fold_bias -0.44 top_bias 0.44}
        } {
            lassign [units $type $length $count $x 0.3 right] xs low high ring
            foreach unit $xs {lower lower_step upper upper_step} $heads {
                head $unit [expr {$low + $lower_step}] $lower $ring
                head $unit [expr {$high + $upper_step}] $upper $ring
            }
            part_ring $ring [expr {$low + 1.45}] vss
            set next [lindex $ring 0]
            set x [expr {$next - 0.6}]
        }

        # FORCE RESISTOR
        # Its ring reaches vss at 35 um, clear of the nfets' straps.
        lassign [guarded res_generic_nd {w 0.42 l 33.3} ndc [expr {min($next, $stack_left) - 0.6}] 0.3 right] x low high ring
        vline li $x $high [lindex $ring 3] 0.085
        column_via $x $low
        bus_strap force_middle [expr {$x - 0.16}] $low
        part_ring $ring 35.0 vss

        # RIGHT RESISTORS
        # The sense and copy degeneration, four units each, vdd on their lower heads.
        lassign [units res_high_po_0p35 2.8 8 $right 0.3] xs low high ring
        head_link [lindex $xs 0] [lindex $xs 7] $low
        head [lindex $xs 0] $low vdd $ring
        head_link [lindex $xs 0] [lindex $xs 3] $high
        head [lindex $xs 0] $high sense_source $ring
        head_link [lindex $xs 4] [lindex $xs 7] $high
        head [lindex $xs 7] [expr {$high + 0.5}] copy_source $ring
        part_ring $ring [expr {$low + 1.45}] vss

        # PFETS
        # Each top source is two parts, so that the block stays narrow.
        part_stack {
            pfet_01v8_lvt {w 4 l 0.5 nf 4} sense_source sense sense vdd
            pfet_01v8_lvt {w 4 l 0.5 nf 4} copy_source force sense vdd
            pfet_01v8_lvt {w 4 l 0.5 nf 1} fold_plus mirror fold_bias vdd
            pfet_01v8_lvt {w 4 l 0.5 nf 1} fold_minus drive fold_bias vdd
            pfet_01v8_lvt {w 4 l 1 nf 2} vdd top_bias top_bias vdd
            pfet_01v8_lvt {w 4 l 1 nf 7} vdd fold_plus top_bias vdd
            pfet_01v8_lvt {w 4 l 1 nf 7} vdd fold_plus top_bias vdd
            pfet_01v8_lvt {w 4 l 1 nf 7} vdd fold_minus top_bias vdd
            pfet_01v8_lvt {w 4 l 1 nf 7} vdd fold_minus top_bias vdd
        } $right [expr {[lindex $ring 3] + 1.3}] left

        # BUS
        # vctrl runs down to the block's bottom.
        foreach net $control_nets {
            set levels {}
            if {[info exists bus_levels($net)]} { set levels $bus_levels($net) }
            if {[dict exists $reach $net]} { lappend levels {*}[dict get $reach $net] }
            if {$levels eq {}} continue
            set low [expr {$net eq "vctrl" ? 0.25 : [lowest $levels]}]
            vline m3 $columns($net) [expr {$low - 0.25}] [expr {[highest $levels] + 0.25}] 0.25
        }
    }
}

# RING
edit ring

# DRIVER ROWS
# Stages run 0, 1, 3, 2, so that no node crosses more than one stage, and row
# b is offset so that no stub of it shares an x with row a's. The coupling
# slot holds the balance MIM clear of the neighbours' metal 3.
set channel 8.4
set offset 1.5
set couple_width 10.5
set top [expr {$channel / 2.0}]
set band_y [expr {$top + $level(height)}]
set height [expr {$band_y + $band_height}]
coupling coupling [expr {$height - 0.3 - $top}]
balance balance $couple_width
set x_a 0
set x_b $offset
foreach {name_a cell_a name_b cell_b} {
    couple coupling balance balance
    a0 gated_driver_12_36_72 b0 gated_driver_12_36_72
    ka0 gated_driver_3_9_18 kb0 driver_3_9_18
    a1 driver_5_15_30 b1 driver_5_15_30
    ka1 driver_1_3_6 kb1 driver_1_3_6
    a3 driver_7_21_42 b3 driver_7_21_42
    ka3 driver_1_3_6 kb3 driver_1_3_6
    a2 driver_5_15_30 b2 driver_5_15_30
    ka2 driver_1_3_6 kb2 driver_1_3_6
} {
    foreach cell [list $cell_a $cell_b] matched {0 1} {
        if {![info exists pins($cell,width)]} {
            lassign [lrange [split $cell _] end-2 end] fingers starve_n starve_p
            driver $cell $fingers $starve_n $starve_p [string match gated* $cell] [expr {$matched ? $pins($cell_a,width) : 0}]
        }
    }
    instance $cell_a $x_a $top
    instance $cell_b $x_b [expr {-$top}] v
    set place($name_a) [list $x_a $cell_a 1]
    set place($name_b) [list $x_b $cell_b -1]
    set x_a [expr {$x_a + $pins($cell_a,width)}]
    set x_b [expr {$x_b + $pins($cell_a,width)}]
}

# BAND STRIPS
# The strips clear the tap's and spine's metal 4 by 0.4 um. The rows' last
# cells reach past the last switch, whose ring needs the far tap.
band band
set couple_x [lindex $place(couple) 0]
set band_start [expr {$couple_x + $pins(coupling,spine) + 0.6}]
set band_end [expr {$band_start + 4 * $band_width}]
set end_width [expr {$band_end - $x_a + 0.5}]
within row_end { template $end_width 0 }
instance row_end $x_a $top
instance row_end $x_b [expr {-$top}] v
set x_a [expr {$x_a + $end_width}]
set x_b [expr {$x_b + $end_width}]
foreach node_a {a0n a1n a3n a2n} node_b {b0n b1n b3n b2n} i {0 1 2 3} {
    set x [expr {$band_start + $i * $band_width}]
    instance band $x $band_y
    instance band [expr {$x + $offset}] [expr {-$band_y}] v
    set strip($node_a) $x
    set strip($node_b) [expr {$x + $offset}]
}

# CHANNEL
# Tracks run in order of phase, so that no track runs beside one that swings
# against it. Each band strip comes down on a metal 4 riser from the top plate
# column nearest the track's middle, clear of the balance load.
set tracks {a0n b1n a2n b3n b0n a1n b2n a3n}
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
foreach node $tracks {
    set y [expr {3.5 - [lsearch $tracks $node]}]
    set xs {}
    foreach {name key} [dict get $nodes $node] {
        lassign $place($name) x0 cell side
        set x [expr {$x0 + $pins($cell,$key)}]
        lappend xs $x
        if {$key eq "top"} {
            rect m4 [expr {$x - 0.5}] [expr {-$top}] [expr {$x + 0.5}] [expr {$y + 0.2}]
            via3 $x $y
        } else {
            rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$side * $top}]
            via2_pad $x $y
        }
    }
    # Stubs of one node from both rows closer than 0.6 um share their metal 2.
    set sorted [lsort -real $xs]
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {$right - $left < 0.6} { hline m2 $left $right $y 0.19 }
    }
    set middle [expr {([lowest $xs] + [highest $xs]) / 2.0}]
    set row [expr {[string index $node 0] eq "a" ? 1 : -1}]
    set best {}
    foreach column $band_columns {
        set x [expr {$strip($node) + $column}]
        if {$row < 0 && abs($x - [lindex $place(balance) 0] - $pins(balance,top)) < 1.5} continue
        if {$best eq {} || abs($x - $middle) < abs($best - $middle)} { set best $x }
    }
    lappend xs $best
    via3 $best $y
    vline m4 $best [expr {$y - $row * 0.2}] [expr {$row * ($band_y + 2.9 + $band_lift)}] 0.25
    hline m3 [expr {[lowest $xs] - 0.2}] [expr {[highest $xs] + 0.2}] $y 0.2
}

# ROW ENDS
# Metal 3 trunks join each net's lines of both rows.
set trunk_x -0.6
dict for {net levels} [row_lines 1] {
    set ys {}
    foreach y $levels {
        foreach {y_row start} [list [expr {$top + $y}] 0 [expr {-$top - $y}] $offset] {
            if {$y == $level(ptap)} {
                hline m1 -0.5 $start $y_row 0.15
                via1 -0.3 $y_row
            }
            hline m2 [expr {$trunk_x - 0.25}] $start $y_row 0.15
            lappend ys $y_row
        }
    }
    riser $trunk_x $ys
    set trunks($net) $trunk_x
    set trunk_x [expr {$trunk_x - 0.8}]
}
foreach {sign start end} [list 1 0 $x_a -1 $offset $x_b] {
    set low [expr {$sign * ($top + $level(pull) - 0.5)}]
    set high [expr {$sign * ($top + $level(ntap) + 0.45)}]
    rect nwell -0.5 $low $start $high
    rect nwell $end $low [expr {$end + 0.5}] $high
}

# CONTROL BLOCK IN THE CELL
# A row net crosses to the bus on the row a line given, pstarve to vss. The
# bias line comes over the top of the cell from the left block.
set bottom [expr {-$height}]
set reach {}
dict for {net levels} [row_lines 0] {
    set net [expr {$net eq "pstarve" ? "vss" : $net}]
    foreach y $levels { dict lappend reach $net [expr {$top + $y - $bottom}] [expr {-$top - $y - $bottom}] }
}
set nbias_y [expr {$height + 1.45}]
dict lappend reach nbias [expr {$nbias_y - $bottom}]
control control $reach
set block_x [expr {max($x_a, $x_b, $band_end + $offset) + 1.4 - [lindex [extent control li] 0]}]
instance control $block_x $bottom
foreach net $control_nets { set columns($net) [expr {$block_x + 0.55 + 0.8 * [lsearch $control_nets $net]}] }
array set control_columns [array get columns]
foreach {net y} [list vss [expr {[lindex $p_rows 1] - 0.32}] vdd $level(ntap) nstarve [expr {[lindex $n_rows 0] - 0.275}] vss $level(ptap_far)] {
    bus_strap $net [expr {$x_a - 0.5}] [expr {$top + $y}]
}

# LEFT BLOCK
# The block's columns of the trunks' nets join the trunks at the channel's
# height, where no row line runs.
set left_nets {select0 select1 select2 vdd vss enable disable spine hold_source nbias enable_early en
    band0 band1 band2 select_early0 select_early1 select_early2}
array unset columns
array unset bus_levels
foreach net $left_nets { set columns($net) [expr {-5.4 - 0.8 * [lsearch $left_nets $net]}] }
set x [expr {-5.4 - 0.8 * [llength $left_nets] - 0.6}]
foreach sign {1 -1} {
    foreach y $select_levels bit {0 1 2} { bus_strap select$bit [expr {$band_end + $offset}] [expr {$sign * ($band_y + $y)}] }
}

# BUFFERS
# Stacked from the bottom edge, 0.5 um apart, and clear of the ties to the
# trunks between -1.9 and 1.9 um.
set buffers {
    nfet_01v8 {w 0.42 l 0.15 nf 1 botc 0} en enable_early vss
    pfet_01v8 {w 0.84 l 0.15 nf 1 botc 0} en enable_early vdd
    nfet_01v8 {w 1.5 l 0.15 nf 2 viagate 0} enable_early enable vss
    pfet_01v8 {w 1.5 l 0.15 nf 4 viagate 0} enable_early enable vdd
    nfet_01v8 {w 1.5 l 0.15 nf 6 viagate 0} enable disable vss
    pfet_01v8 {w 3 l 0.15 nf 6 viagate 0} enable disable vdd
}
foreach bit {0 1 2} {
    lappend buffers nfet_01v8 {w 0.42 l 0.15 nf 1 botc 0} band$bit select_early$bit vss \
        pfet_01v8 {w 0.84 l 0.15 nf 1 botc 0} band$bit select_early$bit vdd \
        nfet_01v8 {w 1 l 0.15 nf 1 botc 0} select_early$bit select$bit vss \
        pfet_01v8 {w 2 l 0.15 nf 1 botc 0} select_early$bit select$bit vdd
}
proc clear_of_ties {y size} { return [expr {$y < 1.9 && $y + $size > -1.9 ? 2.4 : $y}] }
set y [expr {$bottom + 0.5}]
foreach {type parameters input output supply} $buffers {
    set y [clear_of_ties $y [expr {[dict get $parameters w] + 1.9}]]
    set part [part $type $parameters $x $y right]
    set middle [part_middle $part]
    set single [expr {[dict get $parameters nf] == 1}]
    if {$single} { part_source $part } else { part_strap $part 0 [expr {$middle - 0.55}] $supply }
    part_strap $part 1 [expr {$middle + ($single ? 0 : 0.3)}] $output
    part_ring [lindex $part 3] [expr {$middle - ($single ? 0.5 : 1.0)}] $supply
    part_gate $part above $input
    set y [expr {[lindex $part 3 3] + 0.5}]
}

# SPINE HOLD
# The sink's 8 um channel lies under the columns at the channel's height,
# where no other strap crosses.
set part [part nfet_01v8 {w 0.42 l 0.15 nf 1 topc 0} $x [clear_of_ties $y 2.0] right]
set middle [part_middle $part]
set drain [column [lindex $part 0 0] [lindex $part 1] 1]
rect m1 [expr {$drain - 0.115}] $middle [expr {$drain + 0.115}] [expr {$middle + 0.6}]
part_strap $part 0 $middle hold_source
part_strap $part 1 [expr {$middle + 0.6}] spine
part_gate $part below disable
part_ring [lindex $part 3] [expr {$middle - 0.95}] vss
set part [part nfet_01v8 {w 0.42 l 8 nf 1 botc 0} [expr {$columns(disable) - 0.5}] -1.08 right]
part_source $part
part_strap $part 1 [part_middle $part] hold_source
part_gate $part above nbias
part_ring [lindex $part 3] -0.5 vss
foreach net {vdd vss enable disable} y {-1.5 -0.5 0.5 1.5} {
    hline m2 [expr {$columns($net) - 0.25}] [expr {$trunks($net) + 0.25}] $y 0.15
    via2 $trunks($net) $y
    via2 $columns($net) $y
    lappend bus_levels($net) $y
}

# SPINE
# Up through the gap in the band strip and back over it on metal 4.
set spine_x [expr {$couple_x + $pins(coupling,spine)}]
set spine_y [expr {$height + 0.3}]
rect m4 [expr {$spine_x - 0.5}] [expr {$height - 1.0}] [expr {$spine_x + 0.2}] [expr {$spine_y + 0.3}]
hline m4 [expr {$columns(spine) - 0.3}] [expr {$spine_x + 0.2}] $spine_y 0.3
via3 $columns(spine) $spine_y
vline m3 $columns(spine) [expr {[lowest $bus_levels(spine)] - 0.25}] [expr {$spine_y + 0.25}] 0.25
foreach net $left_nets { riser $columns($net) $bus_levels($net) }

# BIAS LINE
# Over the top of the cell on metal 3, above the spine's column.
vline m3 $columns(nbias) [highest $bus_levels(nbias)] [expr {$nbias_y + 0.25}] 0.25
hline m3 [expr {$columns(nbias) - 0.25}] [expr {$control_columns(nbias) + 0.25}] $nbias_y 0.25
foreach net {nbias en band0 band1 band2} { vline m3 $columns($net) $bottom [lowest $bus_levels($net)] 0.25 }

# PORTS
# In the order of spice/ring.spice.
foreach {net x} [list vctrl $control_columns(vctrl) band0 $columns(band0) band1 $columns(band1) \
        band2 $columns(band2) en $columns(en)] {
    pin $net m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.5}]
}
pin spine m4 [expr {$spine_x - 0.5}] [expr {$spine_y - 0.3}] [expr {$spine_x + 0.2}] [expr {$spine_y + 0.3}]
set x [expr {$couple_x + $pins(coupling,tap)}]
pin out m4 [expr {$x - 1}] [expr {$height - 0.8}] [expr {$x + 1}] [expr {$height - 0.3}]
set x $columns(nbias)
pin nbias m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] [expr {$bottom + 0.5}]
foreach net {vdd vss} {
    set y [expr {-$top - [highest [dict get [row_lines 1] $net]]}]
    pin $net m3 [expr {$trunks($net) - 0.25}] [expr {$y - 0.25}] [expr {$trunks($net) + 0.25}] [expr {$y + 0.25}]
}

# OUTPUT
# Run from build/layout, where every cell is written.
edit ring
writeall force
gds write ring.gds
quit -noprompt
