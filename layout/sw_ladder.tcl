# draws sw_ladder and writes build/layout/sw_ladder.gds
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_ladder.tcl

source [file join [file dirname [info script]] common.tcl]

set output build/layout/sw_ladder.gds

# unit geometry as the kit's generator draws it, in internal units of 5 nm
set pitch 378
set pad_half_width 131
set pad_inner 529
set pad_outer 950
set ring_edge 271
set ring_inner 1052
set bar_extension 500
set strap_length 400
set strap_half_width 100

set ladder_segments 14
set ladder_width 30
set trim_segments 32
set trim_width 6
set ladder_units [expr {$ladder_segments * $ladder_width + 2}]
set trim_units [expr {$trim_segments * $trim_width + 2}]
set bar_reach [expr {$pad_outer + $bar_extension}]
set trim_y [expr {2 * $bar_reach + $strap_length}]

proc centre {units j} {
    global pitch
    return [expr {round(($j - ($units - 1) / 2.0) * $pitch)}]
}

# bar of metal1 to metal3 over the top or bottom pads of units first to last
proc bar {units y first last side} {
    global pad_half_width pad_inner bar_reach
    set x0 [expr {[centre $units $first] - $pad_half_width}]
    set x1 [expr {[centre $units $last] + $pad_half_width}]
    if {$side eq "top"} {
        set y0 [expr {$y + $pad_inner}]
        set y1 [expr {$y + $bar_reach}]
    } else {
        set y0 [expr {$y - $bar_reach}]
        set y1 [expr {$y - $pad_inner}]
    }
    rect metal1 $x0 $y0 $x1 $y1
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    for {set j $first} {$j <= $last} {incr j} {
        set x [centre $units $j]
        foreach sign {1 -1} {
            if {($sign > 0) == ($side eq "top")} {
                set ya [expr {$y + $sign * ($pad_inner + 12)}]
                set yb [expr {$y + $sign * ($bar_reach - 12)}]
                rect via1 [expr {$x - $pad_half_width + 12}] [expr {min($ya, $yb)}] \
                    [expr {$x + $pad_half_width - 12}] [expr {max($ya, $yb)}]
                rect via2 [expr {$x - $pad_half_width + 20}] [expr {min($ya, $yb) + 8}] \
                    [expr {$x + $pad_half_width - 20}] [expr {max($ya, $yb) - 8}]
            }
        }
    }
}

# a dummy with both pads joined over its body
proc short {units y j} {
    global pad_half_width pad_outer
    set x [centre $units $j]
    rect metal1 [expr {$x - $pad_half_width}] [expr {$y - $pad_outer}] \
        [expr {$x + $pad_half_width}] [expr {$y + $pad_outer}]
}

proc tap_label {name units y x side layer} {
    global pad_inner bar_reach
    set yp [expr {($pad_inner + $bar_reach) / 2}]
    if {$side eq "bottom"} {
        set yp [expr {-$yp}]
    }
    box values $x [expr {$y + $yp}] $x [expr {$y + $yp}]
    label $name c $layer
    port make
}

# string of segments folding between top and bottom bars, a dummy at each end
# each inner tap is labelled where its two segments meet and each end tap at the
# far end of its bar, so every segment is fed corner to corner and sees the same
# bar resistance
proc string_row {units y segments width base first_tap} {
    set last [expr {$units - 1}]
    for {set n $first_tap} {$n <= $first_tap + $segments} {incr n} {
        set s [expr {$n - $first_tap}]
        set side [expr {$s % 2 == 0 ? "bottom" : "top"}]
        if {$s == 0} {
            set from 0
            set x [expr {[centre $units 0] - $::pad_half_width + 4}]
        } else {
            set from [expr {1 + ($s - 1) * $width}]
            set x [expr {([centre $units [expr {$s * $width}]] + [centre $units [expr {$s * $width + 1}]]) / 2}]
        }
        if {$s == $segments} {
            set to $last
            set x [expr {[centre $units $last] + $::pad_half_width - 4}]
        } else {
            set to [expr {($s + 1) * $width}]
        }
        bar $units $y $from $to $side
        lappend ::ports [list $base$n $units $y $x $side]
    }
    short $units $y 0
    short $units $y $last
}

drc off
units internal
snap internal
cellname create sw_ladder
load sw_ladder

# unit rows
set ladder_row [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.41 l 5.4 nx $ladder_units m 1 guard 1 viagl 100 viagr 100]
set trim_row [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.41 l 5.4 nx $trim_units m 1 guard 1 viagl 100 viagr 100]
box values 0 0 0 0
getcell $ladder_row child 0 0
box values 0 $trim_y 0 $trim_y
getcell $trim_row child 0 0

# bars
set ports {}
string_row $ladder_units 0 $ladder_segments $ladder_width T 1
string_row $trim_units $trim_y $trim_segments $trim_width S 0

# strap from S16 to T8
rect rmetal1 -$strap_half_width $bar_reach $strap_half_width [expr {$trim_y - $bar_reach}]

# substrate rings joined in local interconnect
set x [expr {[centre $trim_units 0] - $ring_edge}]
rect locali $x $ring_inner [expr {$x + 34}] [expr {$trim_y - $ring_inner}]

# ports
set x [expr {[centre $ladder_units 0] - $ring_edge - 6}]
rect metal1 $x -1000 [expr {$x + 46}] 1000
box values [expr {$x + 23}] 0 [expr {$x + 23}] 0
label VSS c metal1
port make
foreach entry [lsort -index 0 -dictionary [lsearch -all -inline -glob $ports T*]] {
    tap_label {*}$entry metal3
}
foreach entry [lsort -index 0 -dictionary [lsearch -all -inline -glob $ports S*]] {
    tap_label {*}$entry metal3
}

finish sw_ladder $output
