# drawing steps shared by the layout scripts

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# via2 with its metal2 landing
proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
}

# magic exits 0 after a script error, so the make rule looks for the drc line that this prints
proc finish {name output} {
    select top cell
    puts "$name bounding box [box values]"
    drc on
    drc check
    drc catchup
    puts "magic drc errors [drc list count total]"

    file mkdir [file dirname $output]
    gds write $output
    quit -noprompt
}
