# stoicell__cgcelem2_1: clock-gated 2-input C-element (HRLPFF Fig. 1(b)).
# Y = !A when A == B and CK = 1, CKN = 0; otherwise Y floats (high impedance).
# Stacks (rail to output): pmos VPWR-A-B-CKN-Y, nmos VGND-A-B-CK-Y.
# The pfets are HVT (pfet_01v8_hvt): with standard pfets a held 0 on the floating Y
# leaked up to mid-rail in 0.1 ms at 25 C (0.6 us at 125 C); see README.
# Columns (x of gate centre):
#   0.58 A   : MP1 VPWR-p1, MN1 VGND-n1          (one poly, pad left)
#   1.02 B   : MP2 p1-p2,   MN2 n1-n2            (one poly, pad centre)
#   1.46 CK  : MN3 n2-Y  (own poly, runs right at y 0.965..1.115 to a pad at x 2.16, y 1.04)
#        CKN : MP3 p2-Y  (own poly, runs right at y 1.45..1.60 to a pad at x 2.16, y 1.64)
#   1.68     : Y contact strip of MN3/MP3, crosses the band (the clock poly runs pass under it)
# The two clock pads sit beside the stacks, one above the other, because two pads
# cannot share one column of the band.
namespace eval stoicell__cgcelem2_1 {}
proc stoicell__cgcelem2_1::clkpad {xg yg xp yp ylo yhi} {
    # poly from the gate column xg (between ylo and yhi) to a pad at (xp, yp)
    sc::rect poly [expr {$xg-0.075}] $yg [expr {$xg+0.075}] $ylo
    sc::rect poly [expr {$xg-0.075}] $ylo $xp $yhi
    return [sc::gate $xp C [expr {$yp-0.165}] [expr {$yp+0.165}] $yp]
}
proc stoicell__cgcelem2_1 {} {
    set wn 0.42; set wp 0.75
    set yh 2.72
    sc::begin stoicell__cgcelem2_1 6
    set n1 [sc::nfet 0.58 $wn]; set p1 [sc::pfethvt 0.58 $wp]
    set n2 [sc::nfet 1.02 $wn]; set p2 [sc::pfethvt 1.02 $wp]
    set n3 [sc::nfet 1.46 $wn]; set p3 [sc::pfethvt 1.46 $wp]
    set xa [sc::gate2 $n1 $p1 L]
    set xb [sc::gate2 $n2 $p2 C]
    sc::tie $n1 l 0; sc::tie $p1 l $yh
    # clock gates: CK (nmos) low pad, CKN (pmos) high pad, both at x 2.16
    set xp 2.16
    set yck 1.04; set yckn 1.64
    set xck [stoicell__cgcelem2_1::clkpad 1.46 [dict get $n3 yc] $xp $yck 0.965 1.115]
    # CKN run: from the pfet down to 1.45, then right at 1.45..1.60
    sc::rect poly 1.385 1.45 1.535 [dict get $p3 yc]
    sc::rect poly 1.385 1.45 $xp 1.60
    set xckn [sc::gate $xp C [expr {$yckn-0.165}] [expr {$yckn+0.165}] $yckn]
    # output Y: shared right contact strip of MN3/MP3
    set xy [dict get $n3 xr]
    sc::strip $xy [dict get $n3 y1] [dict get $p3 y2]
    sc::node p1 [dict get $p1 xr] 2.0
    sc::node p2 [dict get $p2 xr] 2.0
    sc::node n1 [dict get $n1 xr] 0.75
    sc::node n2 [dict get $n2 xr] 0.75
    sc::pin A input [expr {$xa-0.085}] 1.165 [expr {$xa+0.085}] 1.495
    sc::pin B input [expr {$xb-0.085}] 1.165 [expr {$xb+0.085}] 1.495
    sc::pin CK input [expr {$xck-0.085}] [expr {$yck-0.165}] [expr {$xck+0.085}] [expr {$yck+0.165}]
    sc::pin CKN input [expr {$xckn-0.085}] [expr {$yckn-0.165}] [expr {$xckn+0.085}] [expr {$yckn+0.165}]
    sc::pin Y output [expr {$xy-0.085}] 1.0 [expr {$xy+0.085}] 1.6
    sc::finish
}
