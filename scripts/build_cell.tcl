# Build one cell from source: magic ... build_cell.tcl with env CELL, OUT (dir), ROOT
# Writes OUT/CELL.mag, OUT/CELL.gds; prints BUILD_OK at the end.
set cell $::env(CELL); set out $::env(OUT); set root $::env(ROOT)
if {[catch {
    source $root/tcl/stoicell.tcl
    source $root/cells/$cell/$cell.tcl
    $cell
    load $cell
    select top cell
    cellname writeable $cell true
    cd $out
    save $cell
    gds write $cell.gds
    puts "BUILD_OK $cell"
} err]} {
    puts "BUILD_ERROR $cell: $err"
}
quit -noprompt
