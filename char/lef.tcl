# LEF of one built cell, written by Magic. env: CELL, DIR (holds CELL.mag), OUT (LEF file).
# Prints LEF_OK at the end (Magic exits 0 on a Tcl error: the caller checks the marker and file).
set cell $::env(CELL); set dir $::env(DIR); set out $::env(OUT)
if {[catch {
    cd $dir
    load $cell
    select top cell
    lef write $out
    puts "LEF_OK $cell"
} err]} { puts "LEF_ERROR $err" }
quit -noprompt
