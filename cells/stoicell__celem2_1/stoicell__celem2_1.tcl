# stoicell__celem2_1: 2-input C-element, Y = C(A,B), static and ratio-free:
# YN = !MAJ(A, B, Y) (Sutherland's static C-element), Y = !YN.
# Columns (x of gate centre), one poly per column shared by the pfet and nfet:
#   0.58  YN : output inverter, rail-Y                    (pad L)
#   chain 2 (feedback): YN -[Y]- k -[B]- rail -[A]- k      (pads L, C, R)
#   1.58  Y, 2.02 B, 2.46 A
#   chain 1 (stack): rail -[A]- n1/p1 -[B]- YN             (pads L, R)
#   3.70  A, 4.14 B
proc stoicell__celem2_1 {} {
    set wn 0.50; set wp 0.75; set wkn 0.42; set wkp 0.42
    set yh 2.72
    sc::begin stoicell__celem2_1 11
    # output inverter
    set inv [sc::inv 0.58 $wn $wp L]
    set xi [dict get $inv in]
    set xy [dict get $inv out]
    # chain 2: feedback, YN -Y- k -B- rail -A- k
    set n3 [sc::nfet 1.58 $wkn]; set p3 [sc::pfet 1.58 $wkp]
    set n4 [sc::nfet 2.02 $wkn]; set p4 [sc::pfet 2.02 $wkp]
    set n5 [sc::nfet 2.46 $wkn]; set p5 [sc::pfet 2.46 $wkp]
    set xyk [sc::gate2 $n3 $p3 L]
    set xb2 [sc::gate2 $n4 $p4 C]
    set xa2 [sc::gate2 $n5 $p5 R]
    sc::tie $n4 r 0; sc::tie $p4 r $yh
    # chain 1: stack, rail -A- n1 -B- YN
    set n1 [sc::nfet 3.70 $wn]; set p1 [sc::pfet 3.70 $wp]
    set n2 [sc::nfet 4.14 $wn]; set p2 [sc::pfet 4.14 $wp]
    set xa [sc::gate2 $n1 $p1 L]
    set xb [sc::gate2 $n2 $p2 R]
    sc::tie $n1 l 0; sc::tie $p1 l $yh
    # Y: output strip to the feedback gate on li1 through the band
    sc::hbar 1.33 $xy $xyk
    # A: li1 bar between the two A pads, pin stub down the gap between the chains, its foot below
    # the YN met1 and clear of the k met1 so that a router lands an mcon on it
    set xsa 3.14
    sc::hbar 1.33 $xa2 $xa
    sc::strip $xsa 0.30 1.33
    # B: met1 in the band between the two B pads; pin stub right of the stack
    set xsb [expr {[dict get $n2 xr] + 0.34}]
    sc::via $xb2 1.33 v; sc::via $xb 1.33 v; sc::m1h 1.33 $xb2 $xb
    sc::hbar 1.33 $xb [expr {$xsb+0.085}]
    sc::strip $xsb 0.42 1.33
    # k (feedback midpoints): met1 lines at 0.50 (nfets) and 2.22 (pfets)
    set k0 [dict get $n3 xr]; set k1 [dict get $n5 xr]
    sc::via $k0 0.50; sc::via $k1 0.50; sc::m1h 0.50 $k0 $k1
    foreach x [list $k0 $k1] { sc::strip $x 2.0 2.305; sc::via $x 2.22 }
    sc::m1h 2.22 $k0 $k1
    # YN: stack output, feedback drain and inverter gate; met1 lines at 0.87 and 1.85
    set y0 [dict get $n3 xl]; set y1 [dict get $n2 xr]
    foreach x [list $y0 $y1] {
        sc::strip $x 0.80 0.965; sc::via $x 0.88; sc::via $x 1.85
    }
    sc::m1h 0.88 $xi $xsb; sc::m1h 1.85 $y0 $xsb; sc::m1v $xsb 0.88 1.85
    sc::via $xi 1.33 v; sc::m1v $xi 0.88 1.33
    sc::node YN $y1 0.88
    sc::node k [dict get $n3 xr] 0.50
    sc::node kp [dict get $p3 xr] 2.22
    sc::node n1 [dict get $n1 xr] 0.6
    sc::node p1 [dict get $p1 xr] 2.0
    sc::pin A input [expr {$xsa-0.085}] 0.30 [expr {$xsa+0.085}] 0.70
    sc::pin B input [expr {$xsb-0.085}] 0.42 [expr {$xsb+0.085}] 0.70
    sc::pin Y output [expr {$xy-0.085}] 1.50 [expr {$xy+0.085}] 2.40
    sc::finish
}
