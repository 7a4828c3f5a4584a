# generates cells/sw_opamp.sch, or the file named as its argument: tclsh cells/sw_opamp.tcl [output] [name=value ...]

source [file join [file dirname [info script]] schematic.tcl]

set output [file join [file dirname [info script]] sw_opamp.sch]
set sizes {
    pair_width 10
    pair_length 1
    load_width 8
    load_length 2
    cascode_p_width 8
    pcascode_diode_width 3
    ncascode_diode_length 6
    driver_width 48
    driver_length 1
    sink_units 32
    zero_length 30
    miller_side 28
}
read_arguments $argv sizes output
dict with sizes {}

header cells/sw_opamp.tcl

# ports
set port 0
foreach {symbol net} {iopin VDD iopin VSS ipin INP ipin INN opin OUT ipin NBA} {
    emit "C {devices/$symbol.sym} -400 [expr {$port * 100}] 0 0 {name=p[incr port] lab=$net}"
}

group "input pair and tail"
nlvt M1 $pair_width $pair_length 2 DRAIN1 INN TAIL "lvt in weak inversion, works at a 0.9 V common mode at ss"
nlvt M2 $pair_width $pair_length 2 DRAIN2 INP TAIL "equal to m1"
nmos M5 10 1 5 TAIL NBA VSS "1.25 NBA units, a quarter returns through mb6"

group "telescopic cascodes"
nlvt MNC1 $pair_width $pair_length 2 MIRROR NCASCODE DRAIN1 "same as the pair, so one diode sets its drains"
nlvt MNC2 $pair_width $pair_length 2 STAGE1 NCASCODE DRAIN2 "equal to mnc1"
pmos MPC1 $cascode_p_width 1 4 MIRROR PCASCODE LOAD1 "regular vt for output resistance"
pmos MPC2 $cascode_p_width 1 4 STAGE1 PCASCODE LOAD2 "equal to mpc1"

group "load mirror, wide swing"
plvt M3 $load_width $load_length 4 LOAD1 MIRROR VDD "lvt keeps mirror about 0.3 V above drain1 at ss"
plvt M4 $load_width $load_length 4 LOAD2 MIRROR VDD "equal to m3"

group "cascode bias"
nmos MB1 2 1 1 PCASCODE NBA VSS "quarter unit, enough for the diode below"
pmos MB2 $pcascode_diode_width 4 1 PCASCODE PCASCODE VDD "dense diode, 0.12 to 0.2 V across m3 and m4"
nmos MB3 2 1 1 PGATE NBA VSS "quarter unit"
pmos MB4 4 2 1 PGATE PGATE VDD "mirror diode for mb5"
pmos MB5 4 2 1 NCASCODE PGATE VDD "equal to mb4"
nlvt MB6 0.5 $ncascode_diode_length 1 NCASCODE NCASCODE TAIL "dense diode on tail, 0.25 to 0.45 V across the pair"
note [expr {$column * 500}] [expr {$row * 160}] "the bias diodes take their own NBA copies, and none of them hangs on the signal path"

group "output stage and compensation"
plvt M6 $driver_width $driver_length 8 OUT STAGE1 VDD "lvt, stage1 stays 0.4 V below vdd at ff"
nmos M7 [expr {8 * $sink_units}] 1 [expr {4 * $sink_units}] OUT NBA VSS "$sink_units NBA units, about 150 uA class-A sink at ss"
resistor RZ $zero_length STAGE1 MILLER "about 7 kohm, puts the Miller zero in the left half plane"
mim CC $miller_side MILLER OUT "about 1.6 pF, unity gain near 4 MHz"
note [expr {$column * 500}] [expr {$row * 160}] "m6 must source more than m7 sinks with out near vss, because with a weaker m6 the v-to-i loop has a second operating point with pb low and milliamps in the bias"

group "estimated wire loads until the cell is drawn"
foreach {net value} {TAIL 2f DRAIN1 2f DRAIN2 2f MIRROR 3f LOAD1 2f LOAD2 2f STAGE1 5f MILLER 2f OUT 5f} {
    wire_load C$net $net $value
}

write_schematic $output
