# Make a damaged copy of a built cell (same cell name, other directory).
# env: CELL, SRC (dir with CELL.mag), OUT (dir for the copy),
#      OPS: Tcl list of {paint|erase layer x1 y1 x2 y2} in um.
set cell $::env(CELL)
if {[catch {
    addpath $::env(SRC)
    load $cell
    cellname writeable $cell true
    snap internal
    foreach op $::env(OPS) {
        lassign $op what layer x1 y1 x2 y2
        box values [expr {int(round($x1*200))}] [expr {int(round($y1*200))}] [expr {int(round($x2*200))}] [expr {int(round($y2*200))}]
        $what $layer
    }
    cd $::env(OUT)
    save $cell
    gds write $cell.gds
    puts "DAMAGE_OK $cell"
} err]} { puts "DAMAGE_ERROR $err" }
quit -noprompt
