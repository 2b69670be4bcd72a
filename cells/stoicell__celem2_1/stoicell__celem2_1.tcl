# stoicell__celem2_1: 2-input C-element, Y = C(A,B), with a weak keeper on YN.
# Columns (x of gate centre):
#   0.50 A    : MP1 VPWR-p1, MN1 VGND-n1        (pad left)
#   0.94 B    : MP2 p1-YN,   MN2 n1-YN          (pad right; shares p1/n1 with A)
#   1.94 YN   : output inverter MP3/MN3 rail-Y  (pad left; Y strip crosses the band)
#   3.265 Y   : keeper MPK/MNK L=0.8 YN-rail   (pad centre)
proc stoicell__celem2_1 {} {
    set wn 0.50; set wp 0.75; set wk 0.42; set lk 0.8
    set yh 2.72
    sc::begin stoicell__celem2_1 9
    # core stack
    set n1 [sc::nfet 0.50 $wn]; set p1 [sc::pfet 0.50 $wp]
    set n2 [sc::nfet 0.94 $wn]; set p2 [sc::pfet 0.94 $wp]
    set xa [sc::gate2 $n1 $p1 L]
    set xb [sc::gate2 $n2 $p2 R]
    sc::tie $n1 l 0; sc::tie $p1 l $yh
    # output inverter
    set n3 [sc::nfet 1.94 $wn]; set p3 [sc::pfet 1.94 $wp]
    set xi [sc::gate2 $n3 $p3 L]
    sc::tie $n3 l 0; sc::tie $p3 l $yh
    set xy [dict get $n3 xr]
    sc::strip $xy [dict get $n3 y1] [dict get $p3 y2]
    # keeper, weak (long channel)
    set nk [sc::nfet 3.265 $wk $lk]; set pk [sc::pfet 3.265 $wk $lk]
    set xk [sc::gate2 $nk $pk C]
    sc::tie $nk r 0; sc::tie $pk r $yh
    # YN on met1: stack output (x0), keeper drain (x1), inverter gate (xi)
    set x0 [dict get $n2 xr]; set x1 [dict get $nk xl]
    foreach x [list $x0 $x1] { sc::via $x 0.70; sc::via $x 2.00 }
    sc::m1h 0.70 $x0 $x1; sc::m1h 2.00 $x0 $x1; sc::m1v $x1 0.70 2.00
    sc::via $xi 1.33 v; sc::m1v $xi 1.33 2.00
    # Y back to the keeper gate on li1 through the band
    sc::hbar 1.33 $xy $xk
    sc::node YN $x0 0.70
    sc::node p1 [dict get $p1 xr] 2.0
    sc::node n1 [dict get $n1 xr] 0.7
    sc::pin A input [expr {$xa-0.085}] 1.165 [expr {$xa+0.085}] 1.495
    sc::pin B input [expr {$xb-0.085}] 1.165 [expr {$xb+0.085}] 1.495
    sc::pin Y output [expr {$xy-0.085}] 1.0 [expr {$xy+0.085}] 1.6
    sc::finish
}
