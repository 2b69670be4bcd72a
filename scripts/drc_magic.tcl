# Magic full DRC of a cell or of an arrangement written as a .mag file.
# env: TOP (cell to check, TOP.mag in the current directory or on PATHS),
#      PATHS (dirs holding built .mag), REPORT (file), GDS (optional: write it).
# Writes each error and a final "DRC_COUNT n" line to REPORT.
set top $::env(TOP); set report $::env(REPORT)
if {[catch {
    foreach p $::env(PATHS) { addpath $p }
    foreach c {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__fill_8} {
        catch {cellname writeable $c false}
    }
    set found 0
    foreach p [concat [list [pwd]] $::env(PATHS)] { if {[file exists $p/$top.mag]} { set found 1 } }
    if {!$found} { error "no $top.mag in the current directory or PATHS" }
    load $top
    foreach c [cellname list allcells] { catch {cellname writeable $c false} }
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
    if {[info exists ::env(GDS)]} { gds write $::env(GDS); puts "GDS_OK" }
} err]} { puts "DRC_ERROR $err" }
quit -noprompt
