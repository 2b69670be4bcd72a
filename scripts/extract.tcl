# Extraction of a built cell. env: CELL, DIR (holds CELL.mag), MODE (lvs|rc).
# lvs: DIR/CELL.lvs.spice (no parasitics). rc: DIR/CELL.rc.spice (R and C).
set cell $::env(CELL); set dir $::env(DIR); set mode $::env(MODE)
if {[catch {
    cd $dir
    load $cell
    select top cell
    if {$mode eq "lvs"} {
        file mkdir ext_lvs
        extract path ext_lvs
        extract no capacitance; extract no coupling; extract no resistance
        extract all
        ext2spice lvs
        ext2spice -p ext_lvs -o $cell.lvs.spice
        puts "EXTRACT_OK $cell.lvs.spice"
    } else {
        file mkdir ext_rc
        extract path ext_rc
        extract do capacitance; extract do coupling; extract do resistance
        extract all
        ext2sim labels on
        ext2sim -p ext_rc
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
        ext2spice -p ext_rc -o $cell.rc.spice
        puts "EXTRACT_OK $cell.rc.spice"
    }
} err]} { puts "EXTRACT_ERROR $err" }
quit -noprompt
