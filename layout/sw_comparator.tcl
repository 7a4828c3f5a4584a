# draws sw_comparator and writes build/layout/sw_comparator.gds
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sw_comparator.tcl
# transistors and resistors are the kit's pcells; taps, rails, wires and capacitors are painted here

source [file join [file dirname [info script]] common.tcl]

set output build/layout/sw_comparator.gds

# generator sizes in um
set input_length 112.8
set feedback_length 155.8
set input_cap 22
set first_n_width 4
set first_n_length 5
set first_p_width 12
set first_p_length 5
set pair_n_width 1
set pair_p_width 2
set pair_length 0.5
set pair_switch_n_width 2
set pair_switch_p_width 4
set pair_switch_length 0.3
set reset_n_width 1.12
set reset_p_width 2.7
set reset_length 2.4
set servo_n_width 0.42
set servo_p_width 1.0
set servo_length 4.3
set drive_n_width 1.26
set drive_p_width 3.0
set load_n_width 0.42
set load_p_width 1.0
set load_length 4
set integrator_n_width 3
set integrator_p_width 9
set integrator_length 1
set integrator_cap 66

# fingers and segments
set first_fingers 2
set input_segments 4
set feedback_segments 6
set first_n_finger [expr {$first_n_width / double($first_fingers)}]
set first_p_finger [expr {$first_p_width / double($first_fingers)}]

# rules in units of 5 nm
set space 28
set via_half 26
set li_half 17
set pitch 92
set rail_half 48
set rail_to_diff 112
set column_gap 84
set lane_margin 140
set unit_pitch 378
set plate_margin 40
set island_size 120
set mim_clearance 268

proc u {microns} {
    return [expr {round($microns * 200)}]
}

proc via1 {x y} {
    global via_half
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

proc mcon {x y} {
    global li_half
    rect viali [expr {$x - $li_half}] [expr {$y - $li_half}] [expr {$x + $li_half}] [expr {$y + $li_half}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# vertical wire
proc riser {layer x y0 y1} {
    global via_half li_half
    set half [expr {$layer eq "metal2" ? $via_half : $li_half}]
    set reach [expr {$layer eq "metal2" ? $via_half + 6 : $li_half}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $reach}] [expr {$x + $half}] [expr {max($y0, $y1) + $reach}]
}

# pcell layer boxes
proc measure {name layers} {
    load $name
    select top cell
    set bounds [box values]
    set boxes [list $bounds]
    foreach layer $layers {
        box values {*}$bounds
        select area $layer
        lappend boxes [select bbox]
    }
    select clear
    load sw_comparator
    return $boxes
}

# gate contacts face the channel
set cells {}
proc mos_cell {model w l side} {
    global cells
    set key [list $model $w $l $side]
    if {![dict exists $cells $key]} {
        set contacts [expr {$side eq "lower" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0 viagate 0 {*}$contacts]
        dict set cells $key [list $name {*}[measure $name {ndiffc,pdiffc polycont}]]
    }
    return [dict get $cells $key]
}

# a column holds a lower and an upper device as name, model, w, l and the nets left, at the
# gate and right; the columns either side of the bar mirror each other
set models {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 lvt pfet_01v8_lvt}
set strips {}
proc strip {name lower_rail upper_rail columns} {
    global strips
    lappend strips [list $name $lower_rail $upper_rail [uplevel #0 [list subst $columns]]]
}

# inv4's inner nodes face the rails of the servo's input devices, as inv2's face the rails of the
# servo's gate-only replica, because 1 fF between inv4's and the servo's inner nodes alone moved the
# threshold by 1.5 mV at ss
strip analog VSS VDD {
    {{MINTN n $integrator_n_width $integrator_length VXO VXS VSS} {MINTP p $integrator_p_width $integrator_length VXO VXS VDD}}
    {{MSRVDN n $servo_n_width $servo_length VSS VPA VSS} {MSRVDP lvt $servo_p_width $servo_length VDD VPA VDD}}
    {{MINV2N n $drive_n_width $servo_length VSS VPA MINV2_NB} {MINV2P lvt $drive_p_width $servo_length MINV2_PT VPA VDD}}
    {{MINV2NE n 0.84 0.15 MINV2_NB WIN DPW} {MINV2PE p 1.68 0.15 MINV2_PT WINB DPW}}
    {{MRSPNE n 0.84 0.15 MRSP_NB CLKL VPA} {MRSPPE p 1.68 0.15 MRSP_PT CLKB VPA}}
    {{MRSPN n $reset_n_width $reset_length VSS VPA MRSP_NB} {MRSPP lvt $reset_p_width $reset_length VDD VPA MRSP_PT}}
    {{MLDPN n $load_n_width $load_length VSS VPA VPA} {MLDPP lvt $load_p_width $load_length VDD VPA VPA}}
    {{DUMMY n $first_n_finger $first_n_length VSS VSS VSS} {DUMMY lvt $first_p_finger $first_p_length VDD VDD VDD}}
    {{MINV1N n $first_n_finger $first_n_length VPA VP VSS} {MINV1P lvt $first_p_finger $first_p_length VPA VP VDD}}
    {{MINV3N n $first_n_finger $first_n_length VSS VN VNA} {MINV3P lvt $first_p_finger $first_p_length VDD VN VNA}}
    |
    {{MINV3N n $first_n_finger $first_n_length VNA VN VSS} {MINV3P lvt $first_p_finger $first_p_length VNA VN VDD}}
    {{MINV1N n $first_n_finger $first_n_length VSS VP VPA} {MINV1P lvt $first_p_finger $first_p_length VDD VP VPA}}
    {{DUMMY n $first_n_finger $first_n_length VSS VSS VSS} {DUMMY lvt $first_p_finger $first_p_length VDD VDD VDD}}
    {{MLDNN n $load_n_width $load_length VNA VNA VSS} {MLDNP lvt $load_p_width $load_length VNA VNA VDD}}
    {{MRSNN n $reset_n_width $reset_length MRSN_NB VNA VSS} {MRSNP lvt $reset_p_width $reset_length MRSN_PT VNA VDD}}
    {{MRSNNE n 0.84 0.15 VNA CLKL MRSN_NB} {MRSNPE p 1.68 0.15 VNA CLKB MRSN_PT}}
    {{MINV4NE n 0.84 0.15 DNW WIN MINV4_NB} {MINV4PE p 1.68 0.15 DNW WINB MINV4_PT}}
    {{MINV4N n $drive_n_width $servo_length MINV4_NB VNA VSS} {MINV4P lvt $drive_p_width $servo_length VDD VNA MINV4_PT}}
    {{MSRVN n $servo_n_width $servo_length MSRV_NB VNA VSS} {MSRVP lvt $servo_p_width $servo_length VDD VNA MSRV_PT}}
    {{MSRVNE n 0.84 0.15 MSRV_NB WIN VXS} {MSRVPE p 1.68 0.15 MSRV_PT WINB VXS}}
}

strip logic VDD VSS {
    {{MBPP lvt 0.84 0.35 VDD DP DPB} {MBPN n 0.42 0.15 VSS DP DPB}}
    {{} {MWHP n 0.42 0.15 VSS WINB DPW}}
    {{} {MWSP n 1 0.5 DPW WIN DP}}
    {{} {MEQP n 0.84 0.15 DP EQ VSS}}
    {{} {MPRPCL n 0.42 0.15 VSS CLKB MPRP_NB}}
    {{MPRPP lvt $pair_p_width $pair_length VDD DN MPRP_PT} {MPRPN nlvt $pair_n_width $pair_length VSS DN MPRP_NB}}
    {{MPRPPE p $pair_switch_p_width $pair_switch_length MPRP_PT CLKB DP} {MPRPNE n $pair_switch_n_width $pair_switch_length MPRP_NB CLKL DP}}
    |
    {{MPRNPE p $pair_switch_p_width $pair_switch_length DN CLKB MPRN_PT} {MPRNNE n $pair_switch_n_width $pair_switch_length DN CLKL MPRN_NB}}
    {{MPRNP lvt $pair_p_width $pair_length MPRN_PT DP VDD} {MPRNN nlvt $pair_n_width $pair_length MPRN_NB DP VSS}}
    {{} {MPRNCL n 0.42 0.15 MPRN_NB CLKB VSS}}
    {{} {MEQN n 0.84 0.15 VSS EQ DN}}
    {{} {MWSN n 1 0.5 DN WIN DNW}}
    {{} {MWHN n 0.42 0.15 DNW WINB VSS}}
    {{MBNP lvt 0.84 0.35 DNB DN VDD} {MBNN n 0.42 0.15 DNB DN VSS}}
}

# the clock, timing and output logic stand in a strip of their own, so that the summing, window
# and pair nodes pass only their mirror images
strip control VSS VDD {
    {{MCKN n 0.84 0.15 CLKB CLK VSS} {MCKP p 1.68 0.15 CLKB CLK VDD}}
    {{MCLN n 1.68 0.15 CLKL CLKB VSS} {MCLP p 3.36 0.15 CLKL CLKB VDD}}
    {{MDL1N n 0.42 1 CD1 CLKL VSS} {MDL1P p 0.84 1 CD1 CLKL VDD}}
    {{MDL2N n 0.42 1 VSS CD1 CD2} {MDL2P p 0.84 1 VDD CD1 CD2}}
    {{MDL3N n 0.42 1 CD3 CD2 VSS} {MDL3P p 0.84 1 CD3 CD2 VDD}}
    {{MDL4N n 0.42 1 VSS CD3 CD4} {MDL4P p 0.84 1 VDD CD3 CD4}}
    {{MDL5N n 0.42 1 CD5 CD4 VSS} {MDL5P p 0.84 1 CD5 CD4 VDD}}
    {{MWINN1 n 0.42 0.15 WIN CLKL VSS} {MWINP1 p 0.84 0.15 WINT CLKL VDD}}
    {{MWINN2 n 0.42 0.15 VSS CD4 WIN} {MWINP2 p 0.84 0.15 WINT CD4 WIN}}
    {{MWININ n 0.42 0.15 VSS WIN WINB} {MWINIP p 0.84 0.15 VDD WIN WINB}}
    {{MEQN1 n 0.42 0.15 EQ CLKL VSS} {MEQP1 p 0.84 0.15 VDD CLKL EQT}}
    {{MEQN2 n 0.42 0.15 VSS CD5 EQ} {MEQP2 p 0.84 0.15 EQT CD5 EQ}}
    {{MBDN n 0.42 0.15 DPD DPB VSS} {MBDP p 0.84 0.15 DPD DPB VDD}}
    {{MBEN n 0.42 0.15 VSS DNB DND} {MBEP p 0.84 0.15 VDD DNB DND}}
    |
    {{MXAN1 n 0.42 0.15 XA DPB MXA_M} {MXAP1 p 0.84 0.15 XA DPB VDD}}
    {{MXAN2 n 0.42 0.15 MXA_M DND VSS} {MXAP2 p 0.84 0.15 VDD DND XA}}
    {{MXBN1 n 0.42 0.15 XB DNB MXB_M} {MXBP1 p 0.84 0.15 XB DNB VDD}}
    {{MXBN2 n 0.42 0.15 MXB_M DPD VSS} {MXBP2 p 0.84 0.15 VDD DPD XB}}
    {{MXFN1 n 0.42 0.15 FLAG XA MXF_M} {MXFP1 p 0.84 0.15 FLAG XA VDD}}
    {{MXFN2 n 0.42 0.15 MXF_M XB VSS} {MXFP2 p 0.84 0.15 VDD XB FLAG}}
    {{MENN1 n 0.42 0.15 MEN_M FLAG ENB} {MENP1 p 0.84 0.15 VDD FLAG ENB}}
    {{MENN2 n 0.42 0.15 VSS CLKL MEN_M} {MENP2 p 0.84 0.15 ENB CLKL VDD}}
    {{MENIN n 0.42 0.15 EN ENB VSS} {MENIP p 0.84 0.15 EN ENB VDD}}
    {{MOUTNE n 0.42 0.15 VSS EN MOUT_NB} {MOUTPE p 1.68 0.15 VDD ENB MOUT_PT}}
    {{MOUTN n 0.42 0.15 MOUT_NB DPD QI} {MOUTP p 1.68 0.15 MOUT_PT DPD QI}}
    {{MQN n 0.42 0.15 VSS QI Q} {MQP p 0.84 0.15 VDD QI Q}}
    {{MKN n 0.42 4 QI Q VSS} {MKP p 0.42 4 QI Q VDD}}
}

# side lanes, inner first
set left_lanes {VP VIN VX CLKB CLKL WIN WINB EQ VSS DPW VDD DPB CLK VXO VXS}
set right_lanes {VN VT VX CLKB CLKL WIN WINB EQ VSS DNW VDD DNB Q}
set ports {VDD VSS VIN VT CLK Q VXO VX}

# a femtofarad more of clock or plate coupling on one side moved the threshold by several
# millivolts, so these pairs run mirrored, between shield tracks of VSS and lanes alike
set pairs {{DP DN} {DPW DNW} {VPA VNA} {VP VN}}

drc off
units internal
snap internal
cellname create sw_comparator
load sw_comparator

# columns and pins
set channels {}
set half 0
foreach entry $strips {
    lassign $entry name lower_rail upper_rail columns
    set x 0
    set placed {}
    set pins {}
    set reach {lower 0 upper 0}
    foreach column $columns {
        if {$column eq "|"} {
            set axis [expr {$x - $column_gap / 2}]
            continue
        }
        set width 0
        set devices {}
        foreach side {lower upper} device $column {
            if {$device ne ""} {
                set cell [mos_cell [dict get $models [lindex $device 1]] {*}[lrange $device 2 3] $side]
                set contacts [lindex $cell 2]
                set width [expr {max($width, [lindex $contacts 2] - [lindex $contacts 0] + 24)}]
                lappend devices $side $device $cell
            }
        }
        foreach {side device cell} $devices {
            lassign $device label model w l left gate right
            lassign $cell cellname bounds contacts pad
            lassign $contacts cx0 cy0 cx1 cy1
            lassign $pad px0 py0 px1 py1
            set rail [expr {$side eq "lower" ? $lower_rail : $upper_rail}]
            set offset [expr {$x + $width / 2 - ($cx0 + $cx1) / 2}]
            set depth [expr {$side eq "lower" ? $py1 - $cy0 + 18 : $cy1 - $py0 + 18}]
            dict set reach $side [expr {max([dict get $reach $side], $depth)}]
            lappend placed [list $side $device $cell $offset]
            if {$left ne $rail || $gate ne $rail || $right ne $rail} {
                lappend pins [list $gate locali $side [expr {$offset + ($px0 + $px1) / 2}]]
                foreach net [list $left $right] pin_x [list [expr {$offset + $cx0 + 17}] [expr {$offset + $cx1 - 17}]] {
                    if {$net ne $rail} {
                        lappend pins [list $net metal2 $side $pin_x]
                    }
                }
            }
        }
        set x [expr {$x + $width + $column_gap}]
    }
    set placed [lmap entry $placed {lreplace $entry 3 3 [expr {[lindex $entry 3] - $axis}]}]
    set pins [lmap pin $pins {lreplace $pin 3 3 [expr {[lindex $pin 3] - $axis}]}]
    set half [expr {max($half, $axis, $x - $column_gap - $axis)}]
    dict set channels $name [dict create pins $pins placed $placed reach $reach \
        lower_rail $lower_rail upper_rail $upper_rail]
}

# summing resistor arrays
set band_pins {}
set arrays {}
set x [expr {-$half}]
foreach {length segments first last} [list $input_length $input_segments {VIN VT} {VP VN} \
        $feedback_length $feedback_segments {VP VN} {VX VX}] {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
        w 1.41 l [expr {$length / $segments}] nx [expr {2 * $segments + 2}] m 1 \
        guard 1 viagl 100 viagr 100]
    lassign [measure $name {ppolyres xpolycontact metal1}] bounds body head ring
    set centre [expr {$x - [lindex $bounds 0]}]
    lappend arrays [list $name $bounds [lindex $body 3] [lindex $head 3] $ring $centre $segments $first $last]
    set x [expr {$centre + [lindex $bounds 2] + $column_gap}]
}

# the integrator capacitor sits on the axis, so that its bottom plate couples alike into both arms
set integrator_side [u $integrator_cap]
set input_side [u $input_cap]
set integrator_x [expr {-$integrator_side / 2}]
set column_x [expr {$integrator_x + $integrator_side + 3 * $plate_margin + $mim_clearance}]
set capacitors {}
set y $plate_margin
foreach {bottom top} {VT VN VIN VP} {
    lappend capacitors [list $bottom $top $column_x $y]
    set y [expr {$y + $input_side + 420 + $mim_clearance + $island_size / 2 + $plate_margin}]
}
set band_top [expr {$y - $mim_clearance - $plate_margin}]
set stack 0
foreach capacitor $capacitors {
    lassign $capacitor bottom top x0 y0
    set y1 [expr {$y0 + $input_side}]
    lappend band_pins [list $bottom metal2 lower [expr {$x0 + 100 + 300 * $stack}] [expr {$y1 + 130}]]
    lappend band_pins [list $top metal2 lower [expr {$x0 + 400 + 300 * $stack}] [expr {$y1 + 340}]]
    incr stack 2
}

# resistor terminals
set array_top [expr {$band_top - 60}]
foreach array $arrays {
    lassign $array name bounds body head ring centre segments first last
    set y [expr {$array_top - [lindex $bounds 3]}]
    set units [expr {2 * $segments + 2}]
    foreach side {0 1} {
        foreach unit [list [expr {1 + $side}] [expr {2 * $segments - 1 + $side}]] net [list [lindex $first $side] [lindex $last $side]] {
            set unit_centre [expr {round($centre + ($unit - ($units - 1) / 2.0) * $unit_pitch)}]
            lappend band_pins [list $net metal2 lower $unit_centre [expr {$y + ($body + $head) / 2}]]
        }
    }
    lappend band_pins [list VSS metal2 lower [expr {$centre + [lindex $ring 0] + 23}] [expr {$y + [lindex $ring 3] - 40}]]
}
dict set channels resistors [dict create pins $band_pins]

# lanes
set lanes {}
foreach side {-1 1} names [list $left_lanes $right_lanes] {
    set i 0
    foreach net $names {
        dict lappend lanes $net [expr {$side * ($half + $lane_margin + $i * $pitch)}]
        incr i
    }
}

proc net_of {name} {
    return [lindex [split $name #] 0]
}

proc mirror {span} {
    return [list [expr {-[lindex $span 1]}] [expr {-[lindex $span 0]}]]
}

proc hull {args} {
    set x0 1000000000
    set x1 -1000000000
    foreach span $args {
        set x0 [expr {min($x0, [lindex $span 0])}]
        set x1 [expr {max($x1, [lindex $span 1])}]
    }
    return [list $x0 $x1]
}

# tracks from the top down: a net stays below any net with a pin over one of its own, and the
# pairs stand in one shielded block, both nets of a pair on one track where their spans part
proc assign_tracks {pins} {
    global lanes via_half li_half space pitch pairs
    set spans {}
    foreach pin $pins {
        lassign $pin net layer side x
        set span [list $x $x]
        if {[dict exists $lanes $net]} {
            foreach lane [dict get $lanes $net] {
                set span [hull $span [list $lane $lane]]
            }
        }
        if {[dict exists $spans $net]} {
            set span [hull $span [dict get $spans $net]]
        }
        dict set spans $net $span
    }

    # constraints
    set below {}
    foreach net [dict keys $spans] {
        dict set below $net {}
    }
    foreach bottom $pins {
        lassign $bottom low_net layer side x
        if {$side ne "lower"} {
            continue
        }
        set reach [expr {$layer eq "metal2" ? 2 * $via_half + $space : 4 * $li_half}]
        foreach top $pins {
            lassign $top high_net top_layer top_side top_x
            if {$top_side eq "upper" && $top_layer eq $layer && $high_net ne $low_net
                    && abs($top_x - $x) < $reach} {
                dict lappend below $high_net $low_net
            }
        }
    }

    # block of pairs
    set waiting {}
    foreach pair $pairs {
        if {[dict exists $spans [lindex $pair 0]] && [dict exists $spans [lindex $pair 1]]} {
            lappend waiting $pair
        }
    }
    set block {}
    set members {}
    set shield [hull {*}[lmap lane [dict get $lanes VSS] {list $lane $lane}]]
    while {$waiting ne {}} {
        set next {}
        foreach pair $waiting {
            set free 1
            foreach other $waiting {
                foreach high $other {
                    foreach net $pair {
                        if {$high ni $pair && $net in [dict get $below $high]} {
                            set free 0
                        }
                    }
                }
            }
            if {$free} {
                set next $pair
                break
            }
        }
        if {$next eq {}} {
            error "cyclic constraints among the pairs $waiting"
        }
        set waiting [lsearch -all -inline -not -exact $waiting $next]
        lassign $next a b
        set span_a [dict get $spans $a]
        set span_b [dict get $spans $b]
        lappend block [list VSS#[llength $block]]
        if {[lindex $span_a 1] + 2 * $pitch < [lindex $span_b 0]} {
            dict set spans $a [hull $span_a [mirror $span_b]]
            dict set spans $b [hull $span_b [mirror $span_a]]
            lappend block [list $a $b]
        } else {
            set span [hull $span_a $span_b [mirror $span_a] [mirror $span_b]]
            dict set spans $a $span
            dict set spans $b $span
            if {$a in [dict get $below $b]} {
                lappend block [list $b] [list $a]
            } else {
                lappend block [list $a] [list $b]
            }
        }
        lappend members $a $b
        set shield [hull $shield [dict get $spans $a] [dict get $spans $b]]
    }
    if {$block ne {}} {
        lappend block [list VSS#[llength $block]]
        foreach row $block {
            if {[string match VSS#* $row]} {
                dict set spans $row [hull $shield [mirror $shield]]
            }
        }
    }

    # placing
    set singles {}
    foreach net [dict keys $spans] {
        if {$net ni $members && [net_of $net] eq $net} {
            lappend singles $net
        }
    }
    set units $singles
    if {$block ne {}} {
        lappend units block
    }
    set tracks {}
    set placed {}
    while {[llength $placed] < [llength $units]} {
        set ready {}
        foreach unit $units {
            if {$unit in $placed} {
                continue
            }
            set targets [expr {$unit eq "block" ? $members : [list $unit]}]
            set held 0
            foreach other [dict keys $below] {
                if {$other ni $placed && $other ni $targets && !($other in $members && "block" in $placed)} {
                    foreach target $targets {
                        if {$target in [dict get $below $other]} {
                            set held 1
                        }
                    }
                }
            }
            if {!$held} {
                lappend ready [list $unit {*}[expr {$unit eq "block" ? $shield : [dict get $spans $unit]}]]
            }
        }
        if {$ready eq {}} {
            error "cyclic constraints among [lsort [dict keys $spans]]"
        }
        if {[lsearch -index 0 $ready block] >= 0} {
            lappend tracks {*}$block
            lappend placed block
            continue
        }
        set track {}
        set end -1000000000
        foreach candidate [lsort -integer -index 1 $ready] {
            lassign $candidate net x0 x1
            if {$x0 > $end + 2 * $pitch} {
                lappend track $net
                lappend placed $net
                set end $x1
            }
        }
        lappend tracks $track
    }
    return [list $spans $tracks]
}

foreach name {resistors analog logic control} {
    lassign [assign_tracks [dict get $channels $name pins]] spans tracks
    dict set channels $name spans $spans
    dict set channels $name tracks $tracks
}

# heights
proc channel_tracks {name bottom} {
    global channels pitch via_half
    set count [llength [dict get $channels $name tracks]]
    set top [expr {$bottom + 2 * $via_half + ($count - 1) * $pitch}]
    set heights {}
    for {set i 0} {$i < $count} {incr i} {
        lappend heights [expr {$top - $via_half - $i * $pitch}]
    }
    dict set channels $name heights $heights
    return $top
}

set rail [expr {[channel_tracks resistors [expr {$band_top + $space}]] + $space + $rail_half}]
set rails [list [list $rail VSS]]
foreach name {analog logic control} {
    set reach [dict get $channels $name reach]
    dict set channels $name lower_diff [expr {$rail + $rail_to_diff}]
    set top [channel_tracks $name [expr {$rail + $rail_to_diff + [dict get $reach lower] + $space}]]
    set upper_diff [expr {$top + $space + [dict get $reach upper]}]
    dict set channels $name upper_diff $upper_diff
    set rail [expr {$upper_diff + $rail_to_diff}]
    lappend rails [list $rail [dict get $channels $name upper_rail]]
}

# lane check
set reached {}
foreach name {resistors analog logic control} {
    foreach net [dict keys [dict get $channels $name spans]] {
        if {[net_of $net] eq $net} {
            dict lappend reached $net $name
        }
    }
}
foreach net [dict keys $reached] {
    if {[llength [dict get $reached $net]] > 1 && ![dict exists $lanes $net]} {
        error "$net spans [dict get $reached $net] without a lane"
    }
}

set lane_heights {}
proc lane_stop {net y} {
    global lanes lane_heights
    if {[dict exists $lanes $net]} {
        dict lappend lane_heights $net $y
        foreach x [dict get $lanes $net] {
            via1 $x $y
        }
    }
}

# tracks
set height_of {}
foreach name {resistors analog logic control} {
    set spans [dict get $channels $name spans]
    foreach track [dict get $channels $name tracks] y [dict get $channels $name heights] {
        foreach net $track {
            lassign [dict get $spans $net] x0 x1
            rect metal1 [expr {$x0 - 46}] [expr {$y - $via_half}] [expr {$x1 + 46}] [expr {$y + $via_half}]
            if {[net_of $net] eq $net} {
                dict set height_of $name $net $y
            }
            lane_stop [net_of $net] $y
        }
    }
}

# devices and risers
set well {}
foreach name {analog logic control} {
    set channel [dict get $channels $name]
    foreach entry [dict get $channel placed] {
        lassign $entry side device cell offset
        lassign $device label model w l left gate right
        lassign $cell cellname bounds contacts pad
        lassign $contacts cx0 cy0 cx1 cy1
        lassign $pad px0 py0 px1 py1
        if {$side eq "lower"} {
            set rail_net [dict get $channel lower_rail]
            set rail_y [expr {[dict get $channel lower_diff] - $rail_to_diff}]
            set dy [expr {[dict get $channel lower_diff] - $cy0 + 12}]
            set pin_y [expr {$dy + $cy1 - $via_half}]
            set strap_y [expr {$dy + $cy0 + 12}]
        } else {
            set rail_net [dict get $channel upper_rail]
            set rail_y [expr {[dict get $channel upper_diff] + $rail_to_diff}]
            set dy [expr {[dict get $channel upper_diff] - $cy1 - 12}]
            set pin_y [expr {$dy + $cy0 + $via_half}]
            set strap_y [expr {$dy + $cy1 - 12}]
        }
        box values $offset $dy $offset $dy
        getcell $cellname child 0 0
        if {[string match p* [dict get $models $model]]} {
            lassign $bounds bx0 by0 bx1 by1
            dict lappend well [expr {$name eq "control" ? "top" : "middle"}] \
                [list [expr {$offset + $bx0}] [expr {$dy + $by0}] [expr {$offset + $bx1}] [expr {$dy + $by1}]]
        }
        if {$left eq $rail_net && $gate eq $rail_net && $right eq $rail_net} {
            set reach [expr {$side eq "lower" ? $py1 : $py0}]
            set edge [expr {$side eq "lower" ? $cy1 - 10 : $cy0 + 10}]
            rect locali [expr {$offset + $cx0}] [expr {$dy + $edge}] [expr {$offset + $cx1}] [expr {$dy + $reach}]
        } else {
            set x [expr {$offset + ($px0 + $px1) / 2}]
            set y [dict get $height_of $name $gate]
            riser locali $x [expr {$dy + ($py0 + $py1) / 2}] $y
            mcon $x $y
        }
        foreach net [list $left $right] x [list [expr {$offset + $cx0 + 17}] [expr {$offset + $cx1 - 17}]] {
            if {$net eq $rail_net} {
                rect metal1 [expr {$x - 23}] $rail_y [expr {$x + 23}] $strap_y
            } else {
                set y [dict get $height_of $name $net]
                rect metal1 [expr {$x - $via_half}] [expr {$pin_y - 32}] [expr {$x + $via_half}] [expr {$pin_y + 32}]
                via1 $x $pin_y
                riser metal2 $x $pin_y $y
                via1 $x $y
            }
        }
    }
}

# well, taps and rails
# the analog strip's pfets and the logic strip's share one well around their VDD rail, and the
# control strip's pfets have their own under the top rail
foreach group {middle top} {
    set boxes [dict get $well $group]
    lassign [hull {*}[lmap box $boxes {list [lindex $box 0] [lindex $box 2]}]] x0 x1
    lassign [hull {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]] y0 y1
    if {$group eq "top"} {
        set y1 [expr {max($y1, [lindex $rails end 0] + 41 + 40)}]
    }
    rect nwell [expr {min($x0, -$half - 76)}] $y0 [expr {max($x1, $half + 76)}] $y1
}
set right_edge [expr {$half + $lane_margin + ([tcl::mathfunc::max [llength $left_lanes] [llength $right_lanes]] - 1) * $pitch + 40}]
foreach entry $rails {
    lassign $entry y net
    set kind [expr {$net eq "VSS" ? "p" : "n"}]
    rect ${kind}subdiff [expr {-$half - 40}] [expr {$y - 41}] [expr {$half + 40}] [expr {$y + 41}]
    rect ${kind}subdiffcont [expr {-$half - 10}] [expr {$y - 17}] [expr {$half + 10}] [expr {$y + 17}]
    rect locali [expr {-$half - 26}] [expr {$y - 33}] [expr {$half + 26}] [expr {$y + 33}]
    rect viali [expr {-$half - 10}] [expr {$y - 17}] [expr {$half + 10}] [expr {$y + 17}]
    rect metal1 [expr {-$right_edge}] [expr {$y - $rail_half}] $right_edge [expr {$y + $rail_half}]
    lane_stop $net $y
}

# resistor joints
foreach array $arrays {
    lassign $array name bounds body head ring centre segments first last
    set y [expr {$array_top - [lindex $bounds 3]}]
    box values $centre $y $centre $y
    getcell $name child 0 0
    set units [expr {2 * $segments + 2}]
    set pad [expr {($body + $head) / 2}]
    set outer [expr {$head + $space + 30}]
    for {set j 0} {$j < $units} {incr j} {
        set unit_x($j) [expr {round($centre + ($j - ($units - 1) / 2.0) * $unit_pitch)}]
    }
    # dummies tied to the guard ring, since a shorted dummy on a net of its own floats
    foreach j [list 0 [expr {$units - 1}]] edge [list [expr {$centre + [lindex $ring 0]}] [expr {$centre + [lindex $ring 2]}]] {
        rect metal1 [expr {$unit_x($j) - 131}] [expr {$y - $head + 6}] [expr {$unit_x($j) + 131}] [expr {$y + $head - 6}]
        rect metal1 [expr {min($edge, $unit_x($j))}] [expr {$y - 30}] [expr {max($edge, $unit_x($j))}] [expr {$y + 30}]
    }
    for {set s 1} {$s < $segments} {incr s} {
        set sign [expr {$s % 2 ? -1 : 1}]
        set a [expr {2 * $s - 1}]
        set b [expr {2 * $s + 1}]
        set pad_y [expr {$y + $sign * $pad}]
        via1 $unit_x($a) $pad_y
        via1 $unit_x($b) $pad_y
        rect metal2 [expr {$unit_x($a) - 32}] [expr {$pad_y - 32}] [expr {$unit_x($b) + 32}] [expr {$pad_y + 32}]
        set outer_y [expr {$y + $sign * $outer}]
        foreach j [list [expr {$a + 1}] [expr {$b + 1}]] {
            rect metal1 [expr {$unit_x($j) - 40}] $pad_y [expr {$unit_x($j) + 40}] $outer_y
        }
        rect metal1 [expr {$unit_x([expr {$a + 1}]) - 40}] [expr {$outer_y - 30}] \
            [expr {$unit_x([expr {$b + 1}]) + 40}] [expr {$outer_y + 30}]
    }
    foreach j [list 1 2 [expr {2 * $segments - 1}] [expr {2 * $segments}]] {
        via1 $unit_x($j) [expr {$y + $pad}]
    }
    set x [expr {$centre + [lindex $ring 0] + 23}]
    set ring_y [expr {$y + [lindex $ring 3] - 40}]
    rect metal1 [expr {$x - $via_half}] [expr {$ring_y - 32}] [expr {$x + $via_half}] [expr {$ring_y + 32}]
    via1 $x $ring_y
}

# capacitors
proc capacitor {x0 y0 side} {
    global plate_margin
    set x1 [expr {$x0 + $side}]
    set y1 [expr {$y0 + $side}]
    rect metal3 [expr {$x0 - $plate_margin}] [expr {$y0 - $plate_margin}] [expr {$x1 + $plate_margin}] [expr {$y1 + $plate_margin}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 40}] [expr {$y0 + 40}] [expr {$x1 - 40}] [expr {$y1 - 40}]
    rect metal4 [expr {$x0 + 39}] [expr {$y0 + 39}] [expr {$x1 - 39}] [expr {$y1 - 39}]
}

# a top plate comes down through metal3 that keeps 1.34 um from any mim layer
proc island {x y} {
    global island_size
    set half [expr {$island_size / 2}]
    rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    via3 $x $y
    via2 $x $y
}

set stack 0
foreach entry $capacitors {
    lassign $entry bottom top x0 y0
    capacitor $x0 $y0 $input_side
    set y1 [expr {$y0 + $input_side}]
    set x [expr {$x0 + 100 + 300 * $stack}]
    rect metal3 [expr {$x - 60}] $y1 [expr {$x + 60}] [expr {$y1 + 200}]
    via2 $x [expr {$y1 + 130}]
    set x [expr {$x0 + 400 + 300 * $stack}]
    rect metal4 [expr {$x - 60}] [expr {$y1 - 41}] [expr {$x + 60}] [expr {$y1 + 400}]
    island $x [expr {$y1 + 340}]
    incr stack 2
}

set integrator_y $plate_margin
capacitor $integrator_x $integrator_y $integrator_side
set y [expr {$integrator_y + $integrator_side - 200}]
set x [dict get $lanes VXO]
rect metal3 [expr {$integrator_x - $plate_margin}] [expr {$y - 60}] [expr {$x - 60}] [expr {$y + 60}]
via2 $x $y
dict lappend lane_heights VXO $y
set y [expr {$y - 400}]
set x [dict get $lanes VXS]
rect metal4 [expr {$integrator_x + 41}] [expr {$y - 60}] [expr {$x - 60}] [expr {$y + 60}]
island $x $y
dict lappend lane_heights VXS $y

# risers of the band
foreach pin $band_pins {
    lassign $pin net layer side x y
    set top [dict get $height_of resistors $net]
    riser metal2 $x $y $top
    via1 $x $top
}

# lanes and ports
foreach net [dict keys $lane_heights] {
    set heights [lsort -integer [dict get $lane_heights $net]]
    foreach x [dict get $lanes $net] {
        rect metal2 [expr {$x - $via_half}] [expr {[lindex $heights 0] - 32}] [expr {$x + $via_half}] [expr {[lindex $heights end] + 32}]
    }
}
foreach net $ports {
    set x [lindex [dict get $lanes $net] 0]
    set heights [lsort -integer [dict get $lane_heights $net]]
    set y [lindex $heights [expr {[llength $heights] / 2}]]
    box values $x $y $x $y
    label $net c metal2
    port make
}

finish sw_comparator $output
