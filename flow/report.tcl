# run through the flow's own "make run", which sets RESULTS_DIR, REPORTS_DIR, SDC_FILE and the corners' Liberty
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# routing violations left by the detailed router
set drc_file $reports/5_route_drc.rpt
if {![file exists $drc_file]} {
    error "$drc_file is missing"
}
set handle [open $drc_file]
set drc [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle

# nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net: [$net getName]"
    }
}

set antenna [check_antennas]

puts "routing violations: $drc, antenna violations: $antenna, unrouted nets: $unrouted"

# worst slack over both corners
set setup {}
set hold {}
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -max -corner $corner]
    set corner_hold [sta::worst_slack -min -corner $corner]
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $corner_setup $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
}

puts "violations = [expr {$drc + $antenna + $unrouted}]"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
