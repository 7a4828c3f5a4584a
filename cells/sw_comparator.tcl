# types out cells/sw_comparator.sch, or the file named as its argument: tclsh cells/sw_comparator.tcl [output] [name=value ...]

source [file join [file dirname [info script]] schematic.tcl]

set output [file join [file dirname [info script]] sw_comparator.sch]
set sizes {
    input_length 112.8
    feedback_length 155.8
    input_cap 22
    first_n_width 4
    first_n_length 5
    first_p_width 12
    first_p_length 5
    pair_n_width 1
    pair_p_width 2
    pair_length 0.5
    pair_switch_n_width 2
    pair_switch_p_width 4
    pair_switch_length 0.3
    reset_n_width 1.12
    reset_p_width 2.7
    reset_length 2.4
    servo_n_width 0.42
    servo_p_width 1.0
    servo_length 4.3
    drive_n_width 1.26
    drive_p_width 3.0
    load_n_width 0.42
    load_p_width 1.0
    load_length 4
    integrator_n_width 3
    integrator_p_width 9
    integrator_length 1
    integrator_cap 66
}
read_arguments $argv sizes output
dict with sizes {}

set row_pitch 120
set title_height -100
set title_size 0.2

# every device here has one finger
proc nmos {args} { mos nfet_01v8 {*}[linsert [linsert $args 3 1] 7 VSS] }
proc pmos {args} { mos pfet_01v8 {*}[linsert [linsert $args 3 1] 7 VDD] }
proc plvt {args} { mos pfet_01v8_lvt {*}[linsert [linsert $args 3 1] 7 VDD] }
proc nlvt {args} { mos nfet_01v8_lvt {*}[linsert [linsert $args 3 1] 7 VSS] }

# a tri-state inverter: input devices next to the rails and enable devices next to the output, so the
# large input gates see no swing of an inner node when the enables switch
proc tristate {prefix input output enable enable_bar n_width p_width length reason} {
    plvt ${prefix}P $p_width $length ${prefix}_PT $input VDD $reason
    pmos ${prefix}PE 1.68 0.15 $output $enable_bar ${prefix}_PT "enable"
    nmos ${prefix}NE 0.84 0.15 $output $enable ${prefix}_NB "enable"
    nmos ${prefix}N $n_width $length ${prefix}_NB $input VSS "ratio of the arm inverters"
}

proc inverter {prefix input output {reason "minimum size"}} {
    pmos ${prefix}P 0.84 0.15 $output $input VDD "twice n width for equal edges"
    nmos ${prefix}N 0.42 0.15 $output $input VSS $reason
}

proc nand {prefix first second output} {
    pmos ${prefix}P1 0.84 0.15 $output $first VDD "twice n width"
    pmos ${prefix}P2 0.84 0.15 $output $second VDD "parallel to p1"
    nmos ${prefix}N1 0.42 0.15 $output $first ${prefix}_M "minimum size"
    nmos ${prefix}N2 0.42 0.15 ${prefix}_M $second VSS "minimum size"
}

header cells/sw_comparator.tcl

# ports
set port 0
foreach {symbol net} {iopin VDD iopin VSS ipin VIN ipin VT ipin CLK opin Q opin VXO ipin VX} {
    emit "C {devices/$symbol.sym} -400 [expr {$port * 100}] 0 0 {name=p[incr port] lab=$net}"
}

set ratio [format %.3f [expr {$feedback_length / ($input_length + $feedback_length)}]]
group "summing networks, a = $ratio"
resistor RINP $input_length VIN VP "about 26k, summing node tau near 15 ns with the inverter gate"
resistor RFBP $feedback_length VX VP "r_fb against r_in sets a"
mim CINP $input_cap VP VIN "c_in / (c_in + c_gate) = a with the miller part of the gate at tt, so vp follows a step of vin at once"
resistor RINN $input_length VT VN "equal to rinp"
resistor RFBN $feedback_length VX VN "equal to rfbp"
mim CINN $input_cap VN VT "equal to cinp"

group "arm inverters"
mos nfet_01v8 MINV1N $first_n_width $first_n_length 2 VPA VP VSS VSS "20 um2 for offset, short enough for 120 uS at 11 uA, two fingers for the interdigitated pair"
mos pfet_01v8_lvt MINV1P $first_p_width $first_p_length 2 VPA VP VDD VDD "60 um2 for offset, lvt puts vm near the common mode"
mos nfet_01v8 MINV3N $first_n_width $first_n_length 2 VNA VN VSS VSS "equal to minv1n"
mos pfet_01v8_lvt MINV3P $first_p_width $first_p_length 2 VNA VN VDD VDD "equal to minv1p"

group "local clock"
pmos MCKP 1.68 0.15 CLKB CLK VDD "drives the enables and the local clock"
nmos MCKN 0.84 0.15 CLKB CLK VSS "half the pfet width"
pmos MCLP 3.36 0.15 CLKL CLKB VDD "sharp local edges, so the pair's two switches close together"
nmos MCLN 1.68 0.15 CLKL CLKB VSS "half the pfet width"

group "arm reset while clk is high"
tristate MRSP VPA VPA CLKL CLKB $reset_n_width $reset_p_width $reset_length "2.7 um2 a device, clears an arm driven to a rail within half a clock at ss"
tristate MRSN VNA VNA CLKL CLKB $reset_n_width $reset_p_width $reset_length "equal to mrsp"

# without a load an arm has a dc gain near 400 while clk is held low, and the servo then rings
group "weak arm loads, always on"
plvt MLDPP $load_p_width $load_length VPA VPA VDD "diode load, arm gain near 10 while clk is held low"
nmos MLDPN $load_n_width $load_length VPA VPA VSS "ratio of the arm inverters"
plvt MLDNP $load_p_width $load_length VNA VNA VDD "equal to mldpp"
nmos MLDNN $load_n_width $load_length VNA VNA VSS "equal to mldpn"

group "arm outputs onto the pair while clk is low"
tristate MINV2 VPA DPW WIN WINB $drive_n_width $drive_p_width $servo_length "three times the servo's width at its length, so it trips where the servo holds vna"
tristate MINV4 VNA DNW WIN WINB $drive_n_width $drive_p_width $servo_length "equal to minv2"

group "servo on the reference arm"
tristate MSRV VNA VXS WIN WINB $servo_n_width $servo_p_width $servo_length "weak, with c_int sets the crossover below 1 MHz while clk is held low"
nmos MSRVDN $servo_n_width $servo_length VSS VPA VSS "gate load on vpa equal to msrvn"
plvt MSRVDP $servo_p_width $servo_length VDD VPA VDD "gate load on vpa equal to msrvp"
nmos MINTN $integrator_n_width $integrator_length VXO VXS VSS "gm near 150 uS keeps vx within 40 mV over a full-window step"
pmos MINTP $integrator_p_width $integrator_length VXO VXS VDD "three times mintn, sources 40 uA with vx 0.3 v below vdd at ff"
mim CINT $integrator_cap VXS VXO "8.7 pF, servo crossover below 1 MHz with clk held low, far under the buffer"
note [expr {$column * 500}] [expr {$row * 120}] "vxo and vx are joined in the array, and apart only where a testbench opens the servo loop"

group "regenerative pair while clk is high"
# minimum devices at ss differ in threshold by up to 0.2 V, which decided the pair when dp and dn
# both sat near a rail, and with regular devices the pair barely regenerates at mid-rail at ss and
# -40 C, where the two thresholds add up to more than the supply
# the switches sit next to dp and dn, so while clk is low the input pfets hold their drains at vdd
# and the nfet drains are held at vss; a floating node here kept the last decision and made the
# decisions alternate near the threshold
proc pair_half {prefix input output} {
    global pair_n_width pair_p_width pair_length pair_switch_n_width pair_switch_p_width pair_switch_length
    plvt ${prefix}P $pair_p_width $pair_length ${prefix}_PT $input VDD "1 um2 for offset"
    pmos ${prefix}PE $pair_switch_p_width $pair_switch_length $output CLKB ${prefix}_PT "switch, 1.2 um2 for matched closing"
    nmos ${prefix}NE $pair_switch_n_width $pair_switch_length $output CLKL ${prefix}_NB "switch, 0.6 um2 for matched closing"
    nlvt ${prefix}N $pair_n_width $pair_length ${prefix}_NB $input VSS "0.5 um2 for offset"
    nmos ${prefix}CL 0.42 0.15 ${prefix}_NB CLKB VSS "holds the nfet drain at vss while clk is low"
}
pair_half MPRP DN DP
pair_half MPRN DP DN

# inv2 and inv4 reach the pair only through switches that open as clk rises, so the pair regenerates
# on its own nodes and the long window nodes never swing with a decision
nmos MWSP 1 0.5 DPW WIN DP "window switch, 0.5 um2: the kit gives a minimum nfet a threshold sigma near 55 mV, which tilted the decision"
nmos MWSN 1 0.5 DNW WIN DN "equal to mwsp"
nmos MWHP 0.42 0.15 DPW WINB VSS "holds the window node at vss while the window is closed"
nmos MWHN 0.42 0.15 DNW WINB VSS "equal to mwhp"

group "pair cleared from the falling edge until the drive window is open"
proc slow_inverter {prefix input output} {
    pmos ${prefix}P 0.84 1 $output $input VDD "long channel, about 1 ns a stage"
    nmos ${prefix}N 0.42 1 $output $input VSS "long channel"
}
slow_inverter MDL1 CLKL CD1
slow_inverter MDL2 CD1 CD2
slow_inverter MDL3 CD2 CD3
pmos MEQP1 0.84 0.15 EQT CLKL VDD "nor of clk and clk delayed five stages"
pmos MEQP2 0.84 0.15 EQ CD5 EQT "series with meqp1"
nmos MEQN1 0.42 0.15 EQ CLKL VSS "minimum size"
nmos MEQN2 0.42 0.15 EQ CD5 VSS "minimum size"
# a gate between dp and dn barely conducts at mid-rail at ss and -40 C, so both nodes go to ground
nmos MEQP 0.84 0.15 DP EQ VSS "clears dp, so no decision outlives its cycle"
nmos MEQN 0.84 0.15 DN EQ VSS "equal to meqp"

# inv2, inv4 and the servo drive only once dp and dn are cleared, because their inner nodes would
# otherwise carry the last decision onto vpa and vna through the large input gates
group "drive window, clk low and four stages after the falling edge"
slow_inverter MDL4 CD3 CD4
# the clear outlasts the opening of the window by one stage, because dp and dn take unequal kicks
# from the last decision as the window opens, which gave up to 14 mV of hysteresis at ss
slow_inverter MDL5 CD4 CD5
pmos MWINP1 0.84 0.15 WINT CLKL VDD "nor of clk and clk delayed four stages"
pmos MWINP2 0.84 0.15 WIN CD4 WINT "series with mwinp1"
nmos MWINN1 0.42 0.15 WIN CLKL VSS "minimum size"
nmos MWINN2 0.42 0.15 WIN CD4 VSS "minimum size"
inverter MWINI WIN WINB

# dp and dn drive only the gates of static inverters, whose outputs rest at vdd while clk is low,
# so the flag logic hands no charge of the last decision back to the pair
group "resolved flag, dp xor dn past the buffers, low while clk is low"
plvt MBPP 0.84 0.35 DPB DP VDD "lvt, trips about 0.13 V above the pair's own trip level at ss"
nmos MBPN 0.42 0.15 DPB DP VSS "minimum size"
plvt MBNP 0.84 0.35 DNB DN VDD "equal to mbpp"
nmos MBNN 0.42 0.15 DNB DN VSS "minimum size"
inverter MBD DPB DPD "drives the flag and the output stage, so their state never reaches dp"
inverter MBE DNB DND "equal to mbd"
nand MXA DPB DND XA
nand MXB DNB DPD XB
nand MXF XA XB FLAG

group "output stage, takes a flagged decision while clk is high"
nand MEN FLAG CLKL ENB
inverter MENI ENB EN
pmos MOUTPE 1.68 0.15 MOUT_PT ENB VDD "wide, beats the keeper at ss and -40 C"
pmos MOUTP 1.68 0.15 QI DPD MOUT_PT "wide, beats the keeper at ss and -40 C"
nmos MOUTN 0.42 0.15 QI DPD MOUT_NB "minimum size"
nmos MOUTNE 0.42 0.15 MOUT_NB EN VSS "enable"
inverter MQ QI Q "drives the encoder input"
pmos MKP 0.42 4 QI Q VDD "weak keeper, loses to the output tri-state"
nmos MKN 0.42 4 QI Q VSS "weak keeper"

# the drawn cell's own schematic, for LVS, is this one less its ideal capacitors
group "estimated wire loads"
foreach {net value} {VP 5f VN 5f VX 5f VXO 3f VXS 3f VPA 3f VNA 3f DPW 18f DNW 18f DP 4f DN 4f QI 2f Q 3f} {
    wire_load C$net $net $value
}

write_schematic $output
