# draws sw_array and writes build/layout/sw_array.gds
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_array.tcl
# the ladder and the comparator are read from their own GDS; wires, vias and labels are drawn here

source [file join [file dirname [info script]] common.tcl]

set output build/layout/sw_array.gds
set taps 15

# sizes in units of 5 nm
set tap_half 100
set tap_via_half 300
set landing 500
set row_gap 800
set escape_half 26
set tie_half 50
set trunk_half 200
set trunk_pitch 600
set output_reach 300

# trunks run along the far edges of the rows, away from the taps, and are listed from the
# comparators outward, each with the comparator lane that it feeds. VIN runs between the two
# supplies, apart from CLKD, and VSS comes first so that the ladder reaches it without a crossing.
set trunks {VSS VSS VIN VIN VDD VDD CLKD CLK}

proc port_label {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# label positions in a leaf
proc pins {cell names} {
    load $cell
    select top cell
    set found {}
    foreach name $names {
        findlabel $name
        dict set found $name [lrange [box values] 0 1]
    }
    return $found
}

drc off
gds read build/layout/sw_comparator.gds
gds read build/layout/sw_ladder.gds
units internal
snap internal

set tap_names {}
for {set k 1} {$k <= $taps} {incr k} {
    lappend tap_names T$k
}
set trim_names {}
for {set n 0} {$n <= 32} {incr n} {
    lappend trim_names S$n
}
set comparator [pins sw_comparator {VDD VSS VIN VT CLK Q VXO VX}]
select top cell
lassign [box values] comparator_x0 comparator_y0 comparator_x1 comparator_y1
set ladder [pins sw_ladder [list VSS {*}$tap_names {*}$trim_names]]
select top cell
set ladder_top [lindex [box values] 3]

cellname create sw_array
load sw_array

box values 0 0 0 0
getcell sw_ladder child 0 0
identify xladder

# comparator rows: odd taps lie on the ladder's lower bars and even taps on its upper ones, so
# comparator k stands across from its own tap, under or over the ladder, and every tap wire is
# one straight run of the same length
set row_edge [expr {$ladder_top + $row_gap}]
set row_far [expr {$row_edge + $comparator_y1 - $comparator_y0}]
set vt_x [lindex [dict get $comparator VT] 0]
set placed {}
for {set k 1} {$k <= $taps} {incr k} {
    lassign [dict get $ladder T$k] tap_x tap_y
    set side [expr {$tap_y > 0 ? 1 : -1}]

    # the end taps are labelled at the outer ends of their bars
    set wire_x $tap_x
    if {$k == 1} {
        set wire_x [expr {$tap_x + $tap_half}]
    } elseif {$k == $taps} {
        set wire_x [expr {$tap_x - $tap_half}]
    }

    # the row flips under the ladder, so that C_IN's plate on VT, drawn along the comparator's
    # lower edge, faces the ladder in both rows
    set origin_x [expr {$wire_x - $vt_x}]
    set edge [expr {$side * $row_edge}]
    box values $origin_x $edge $origin_x $edge
    getcell sw_comparator [expr {$side > 0 ? 0 : "v"}] child 0 0
    identify xc$k
    lappend placed [list $k $side $origin_x $wire_x $tap_y]
}

proc at {side origin_x name} {
    global comparator row_edge
    lassign [dict get $comparator $name] x y
    return [list [expr {$origin_x + $x}] [expr {$side * ($row_edge + $y)}]]
}

# tap wires land on the VT plate's edge through metal4, which clears the trim string
foreach entry $placed {
    lassign $entry k side origin_x wire_x tap_y
    set x0 [expr {$wire_x - $tap_half}]
    set x1 [expr {$wire_x + $tap_half}]
    set edge [expr {$side * $row_edge}]
    rect metal4 $x0 [expr {$tap_y - $side * ($tap_via_half + 20)}] $x1 [expr {$edge - $side * 180}]
    rect metal3 $x0 [expr {$edge - $side * ($landing + 20)}] $x1 [expr {$edge + $side * 20}]
    rect via3 [expr {$x0 + 20}] [expr {$tap_y - $tap_via_half}] [expr {$x1 - 20}] [expr {$tap_y + $tap_via_half}]
    rect via3 [expr {$x0 + 20}] [expr {$edge - $side * $landing}] [expr {$x1 - 20}] [expr {$edge - $side * 200}]
}

# VX joins the integrator output in metal3, on the strip that carries VXO at the height of its lane
foreach entry $placed {
    lassign $entry k side origin_x
    lassign [at $side $origin_x VX] x y
    set top [lindex [at $side $origin_x VXO] 1]
    via2 $x $y
    rect metal3 [expr {$x - $tie_half}] [expr {$y - $side * 40}] [expr {$x + $tie_half}] $top
}

# escapes to the far edge
proc trunk_y {side index} {
    global row_far trunk_half trunk_pitch
    return [expr {$side * ($row_far + 2 * $trunk_half + $index * $trunk_pitch)}]
}
set outputs {}
set right_end {}
set left_end 0
foreach entry $placed {
    lassign $entry k side origin_x
    set index 0
    foreach {trunk lane} $trunks {
        lassign [at $side $origin_x $lane] x y
        set y1 [trunk_y $side $index]
        rect metal2 [expr {$x - $escape_half}] $y [expr {$x + $escape_half}] $y1
        via2 $x $y1
        incr index
    }
    lassign [at $side $origin_x Q] x y
    set y1 [expr {[trunk_y $side [expr {$index - 1}]] + $side * ($trunk_half + $output_reach)}]
    rect metal2 [expr {$x - $escape_half}] $y [expr {$x + $escape_half}] $y1
    dict set outputs $k [list $x [expr {$y1 - $side * 60}]]

    set reach [expr {[lindex [at $side $origin_x VIN] 0] + $trunk_half}]
    if {![dict exists $right_end $side] || $reach > [dict get $right_end $side]} {
        dict set right_end $side $reach
    }
    set left_end [expr {min($left_end, $origin_x + $comparator_x0)}]
}

# trunks, each closed round the left end of the rows
set joiners {}
set index 0
foreach {trunk lane} $trunks {
    set x [expr {$left_end - ($index + 1) * $trunk_pitch}]
    dict set joiners $trunk $x
    set y [trunk_y 1 $index]
    foreach side {1 -1} {
        set y_side [expr {$side * $y}]
        rect metal3 [expr {$x - $trunk_half}] [expr {$y_side - $trunk_half}] \
            [dict get $right_end $side] [expr {$y_side + $trunk_half}]
    }
    rect metal3 [expr {$x - $trunk_half}] [expr {-$y - $trunk_half}] [expr {$x + $trunk_half}] [expr {$y + $trunk_half}]
    incr index
}

# ladder ground
set x [dict get $joiners VSS]
lassign [dict get $ladder VSS] vss_x vss_y
rect metal1 [expr {$x + 280}] [expr {$vss_y - 120}] $vss_x [expr {$vss_y + 120}]
rect metal2 [expr {$x - 120}] [expr {$vss_y - 120}] [expr {$x + 520}] [expr {$vss_y + 120}]
rect via1 [expr {$x + 300}] [expr {$vss_y - 100}] [expr {$x + 500}] [expr {$vss_y + 100}]
rect via2 [expr {$x - 100}] [expr {$vss_y - 100}] [expr {$x + 100}] [expr {$vss_y + 100}]

# ports
foreach net {VDD VSS VIN CLKD} {
    port_label $net metal3 [dict get $joiners $net] 1000
}
foreach name [list {*}$tap_names {*}$trim_names] {
    lassign [dict get $ladder $name] x y
    rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    port_label $name metal3 $x $y
}
for {set k 1} {$k <= $taps} {incr k} {
    port_label Q$k metal2 {*}[dict get $outputs $k]
}

# each comparator's VX by the schematic's name, for probes
foreach entry $placed {
    lassign $entry k side origin_x
    lassign [at $side $origin_x VX] x y
    box values $x [expr {$y + $side * 200}] $x [expr {$y + $side * 200}]
    label X$k c metal3
}

finish sw_array $output
