# Magic full DRC of an arrangement. env: TOP (name of the wrapper cell),
# PLACE (Tcl list of {cell x y orient} rows), PATHS (dirs holding built .mag),
# REPORT (file). Writes "DRC_COUNT n" and each error to REPORT.
set top $::env(TOP); set report $::env(REPORT)
if {[catch {
    foreach p $::env(PATHS) { addpath $p }
    cellname writeable sky130_fd_sc_hd__tapvpwrvgnd_1 false
    load $top -force
    snap internal
    set i 0
    foreach row $::env(PLACE) {
        lassign $row c x y orient
        load $c
        cellname writeable $c false
        load $top
        box values [expr {int(round($x*200))}] [expr {int(round($y*200))}] [expr {int(round($x*200))}] [expr {int(round($y*200))}]
        if {$orient eq ""} { getcell $c } else { getcell $c $orient }
        incr i
    }
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    set f [open $report w]
    foreach {why boxes} [drc listall why] {
        foreach b $boxes { incr n; puts $f "$why : [lmap v $b {expr {$v/200.0}}]" }
    }
    puts $f "DRC_COUNT $n"
    close $f
    puts "DRC_COUNT $n"
    if {[info exists ::env(GDS)]} { gds write $::env(GDS) }
    puts "CELLS [cellname list children $top]"
} err]} { puts "DRC_ERROR $err" }
quit -noprompt
