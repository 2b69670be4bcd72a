# stoicell__tgff_1: unhardened master-slave transmission-gate D flip-flop
# (the papers' TUFF), rising edge, pins CLK D Q.  See README.md.
#
# Nets: CLKN = !CLK, CLKP = !CLKN.  Master: TG1 (D->M1, open while CLK=0),
# INVM M1->M2, INVF M2->M3, TG2 (M3->M1, closes the loop while CLK=1).
# Slave: TG3 (M2->S1, open while CLK=1), INVS S1->S2, INVSF S2->S3,
# TG4 (S3->S1, closes the loop while CLK=0).  Output INVQ S1->Q.
#
# Columns (gate x, relative to the FF origin), left to right:
#   chain A  a1 CLKN (INV2: -> CLKP at A0)   a2 CLK (INV1: -> CLKN at A2)
#   chain B  b1 CLKN  b2 CLKP  the mirrored TG pair of the master:
#            n row D|M1|M3, p row M3|M1|D (TG1 and TG2 share M1)
#   chain C  c1 M2 (INVF: -> M3 at C0)  c2 M1 (INVM: -> M2 at C2)
#   chain E  e1 CLKN  e2 CLKP  the mirrored TG pair of the slave:
#            n row S3|S1|M2, p row M2|S1|S3 (TG4 and TG3 share S1)
#   chain G  g1 S2 (INVSF: -> S3 at G0)  g2 S1 (INVS: -> S2 at G2)
#   chain H  h1 S1 (INVQ: -> Q at H1)
# Routing layers: CLKN runs in poly over the top of the p row (a1, b1, e1
# extend their gates up to a poly line at y 2.445..2.595, every pfet under
# it is 0.42 wide); CLKP on met1 at y 0.495; M1 and S1 on met1 at y 1.85;
# M2 on met1 at y 0.87; the crossing nets of the TG pairs (D, S3) on met1 in
# the band at y 1.33 (D's mcon on a 0.10 li stub right of its n strip, so the
# CLK pad at x 1.60 keeps a met1-free spot for the router); M3 on li1 (bar
# under the p row ends, bar over the p row at y 2.38); M2/S3 p-side links on li1
# bars at y 1.90.

namespace eval stoicell__tgff_1 {
    variable YT1 0.495
    variable YM2 0.87
    variable YB 1.33
    variable YP1 1.85
}

# one column: nfet and pfet on the same gate, poly joined through the band
proc stoicell__tgff_1::col {x wn wp} {
    set n [sc::nfet $x $wn]
    set p [sc::pfet $x $wp]
    sc::rect poly [expr {$x-0.075}] [dict get $n y2] [expr {$x+0.075}] [dict get $p y1]
    return [list $n $p]
}
# gate pad at xp in the band, joined to the gate column at xg by a poly stub
proc stoicell__tgff_1::pad {xg xp} {
    set y 1.33
    if {abs($xp-$xg) > 1e-6} {
        sc::rect poly $xg [expr {$y-0.075}] $xp [expr {$y+0.075}]
    }
    sc::rect poly [expr {$xp-0.135}] [expr {$y-0.165}] [expr {$xp+0.135}] [expr {$y+0.165}]
    sc::rect locali [expr {$xp-0.085}] [expr {$y-0.165}] [expr {$xp+0.085}] [expr {$y+0.165}]
    sc::rect polycont [expr {$xp-0.085}] [expr {$y-0.085}] [expr {$xp+0.085}] [expr {$y+0.085}]
    lappend ::sc::pads $xp   ;# sc::finish checks the 0.455 um edge distance
    return $xp
}
# contact strip from the n diffusion through the band to the p diffusion
proc stoicell__tgff_1::cross {x n p} {
    sc::strip $x [dict get $n y1] [dict get $p y2]
}
# met1 line (0.14 wide)
# (ends extended by half a width so that lines meeting at a corner overlap)
proc stoicell__tgff_1::h {y x1 x2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    sc::m1h $y [expr {$x1-0.07}] [expr {$x2+0.07}] 0.14
}
proc stoicell__tgff_1::v {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    sc::m1v $x [expr {$y1-0.07}] [expr {$y2+0.07}] 0.14
}

# Draw one flip-flop with its origin at x0.  pfx prefixes the node labels.
# Returns a dict of pin positions: clk (pad x), d (strip x), q (strip x),
# and the y ranges.
proc stoicell__tgff_1::ff {x0 pfx {wnq 0.60} {wpq 0.75}} {
    variable YT1; variable YM2; variable YB; variable YP1
    set w 0.42
    set wnf 0.60   ;# nfets of INVM/INVF and of the slave TG pair
    set H 2.72
    foreach {k v} {a1 0.50 a2 1.04 b1 2.16 b2 2.60 c1 3.75 c2 4.29
                   e1 5.44 e2 5.88 g1 7.03 g2 7.57 h1 8.57
                   xclk 1.60 xb2p 3.19 xc2p 4.85 xe2p 6.47 xs1p 8.13} {
        set $k [expr {$x0 + $v}]
    }
    # ---- chain A: clock inverters ----
    lassign [col $a1 0.60 0.64] na1 pa1            ;# INV2 drives CLKP
    lassign [col $a2 $w $w] na2 pa2
    set A0 [dict get $na1 xl]; set A2 [dict get $na2 xr]
    sc::tie $na1 r 0; sc::tie $na2 l 0
    sc::tie $pa1 r $H; sc::tie $pa2 l $H
    cross $A0 $na1 $pa1
    cross $A2 $na2 $pa2
    set p1 [pad $a1 [expr {$a1+0.12}]]
    sc::hbar $YB $p1 $A2                          ;# CLKN into the a1 gate
    pad $a2 $xclk                                 ;# CLK pin pad
    # ---- chain B: master TG pair ----
    lassign [col $b1 $w $w] nb1 pb1
    lassign [col $b2 $w $w] nb2 pb2
    set B0 [dict get $nb1 xl]; set B1 [dict get $nb1 xr]; set B2 [dict get $nb2 xr]
    cross $B1 $nb1 $pb1                          ;# M1
    sc::strip $B0 [dict get $nb1 y1] 1.495        ;# D, n side, up into the band
    sc::strip $B2 1.165 [dict get $pb2 y2]        ;# D, p side, down into the band
    pad $b2 $xb2p                                 ;# CLKP
    # ---- chain C: INVF, INVM ----
    lassign [col $c1 $wnf $w] nc1 pc1
    lassign [col $c2 $wnf $w] nc2 pc2
    set C0 [dict get $nc1 xl]; set C2 [dict get $nc2 xr]
    sc::tie $nc1 r 0; sc::tie $nc2 l 0; sc::tie $pc1 r $H; sc::tie $pc2 l $H
    cross $C0 $nc1 $pc1                          ;# M3
    cross $C2 $nc2 $pc2                          ;# M2
    set pm2 [pad $c1 [expr {$c1+0.12}]]
    sc::hbar $YB $pm2 $C2                         ;# M2 into the INVF gate
    pad $c2 $xc2p                                 ;# M1
    # ---- chain E: slave TG pair ----
    lassign [col $e1 $wnf $w] ne1 pe1
    lassign [col $e2 $wnf $w] ne2 pe2
    set E0 [dict get $ne1 xl]; set E1 [dict get $ne1 xr]; set E2 [dict get $ne2 xr]
    cross $E1 $ne1 $pe1                          ;# S1
    sc::strip $E0 [dict get $ne1 y1] 1.495        ;# S3, n side
    sc::strip $E2 1.165 [dict get $pe2 y2]        ;# S3, p side
    pad $e2 $xe2p                                 ;# CLKP
    # ---- chain G: INVSF, INVS ----
    lassign [col $g1 $w $w] ng1 pg1
    lassign [col $g2 $w $w] ng2 pg2
    set G0 [dict get $ng1 xl]; set G2 [dict get $ng2 xr]
    sc::tie $ng1 r 0; sc::tie $ng2 l 0; sc::tie $pg1 r $H; sc::tie $pg2 l $H
    cross $G0 $ng1 $pg1                          ;# S3
    cross $G2 $ng2 $pg2                          ;# S2
    set ps2 [pad $g1 [expr {$g1+0.12}]]
    sc::hbar $YB $ps2 $G2                         ;# S2 into the INVSF gate
    pad $g2 $xs1p                                 ;# S1 (shared with h1)
    # ---- chain H: output inverter ----
    lassign [col $h1 $wnq $wpq] nh1 ph1
    set H1 [dict get $nh1 xr]
    sc::tie $nh1 l 0; sc::tie $ph1 l $H
    cross $H1 $nh1 $ph1                          ;# Q
    sc::rect poly $xs1p [expr {$YB-0.075}] $h1 [expr {$YB+0.075}]

    # ---- CLKN: poly over the p row joining a1, b1, e1 ----
    foreach pd [list $pa1 $pb1 $pe1] {
        set x [dict get $pd x]
        sc::rect poly [expr {$x-0.075}] [dict get $pd y2] [expr {$x+0.075}] 2.595
    }
    sc::rect poly [expr {$a1-0.075}] 2.445 [expr {$e1+0.075}] 2.595

    # ---- li1 links ----
    # M3: n B2 -- n C0 under the row ends; p B0 -- p C0 over the p row
    sc::li $B2 [dict get $nb2 y1] $C0 [expr {[dict get $nb2 y1]+0.17}]
    sc::strip $B0 [dict get $pb1 y1] 2.465
    sc::strip $C0 [dict get $pc1 y1] 2.465
    sc::li $B0 2.295 $C0 2.465
    # M2: p C2 -- p E0 ; S3: p E2 -- p G0 (bars at y 1.90)
    sc::li $C2 1.815 $E0 1.985
    sc::li $E2 1.815 $G0 1.985

    # ---- met1 ----
    # CLKP: A0 -> b2 pad, e2 pad (y 0.495)
    sc::via $A0 $YT1
    h $YT1 $A0 $xe2p
    foreach x [list $xb2p $xe2p] { v $x $YT1 $YB; sc::via $x $YB v }
    # D: n B0 -- p B2 in the band; the n strip's li runs 0.10 right in the band
    # and the mcon sits there, so the CLK pad (x 1.60) keeps a free router spot
    set xdv [expr {$B0+0.10}]
    sc::li [expr {$B0-0.085}] 1.165 [expr {$xdv+0.085}] 1.495
    sc::via $xdv $YB v; sc::via $B2 $YB v; h $YB $xdv $B2
    # S3: n E0 -- p E2 in the band
    sc::via $E0 $YB v; sc::via $E2 $YB v; h $YB $E0 $E2
    # M1: B1 -> c2 pad (y 1.85)
    sc::via $B1 $YP1; h $YP1 $B1 $xc2p; v $xc2p $YB $YP1; sc::via $xc2p $YB v
    # S1: E1 -> g2/h1 pad (y 1.85)
    sc::via $E1 $YP1; h $YP1 $E1 $xs1p; v $xs1p $YB $YP1; sc::via $xs1p $YB v
    # M2: C2 -> n E2 (y 0.87)
    sc::via $C2 $YM2; sc::via $E2 $YM2; h $YM2 $C2 $E2

    # ---- storage and clock node labels ----
    sc::node ${pfx}M1 $B1 1.0
    sc::node ${pfx}M2 $C2 1.0
    sc::node ${pfx}M3 $C0 1.0
    sc::node ${pfx}S1 $E1 1.0
    sc::node ${pfx}S2 $G2 1.0
    sc::node ${pfx}S3 $G0 1.0
    sc::node ${pfx}CLKN $A2 1.0
    sc::node ${pfx}CLKP $A0 1.0
    return [dict create clk $xclk d $B0 q $H1 a0 $A0 x_end [expr {$h1+0.365}]]
}

proc stoicell__tgff_1 {} {
    sc::begin stoicell__tgff_1 20
    set r [stoicell__tgff_1::ff 0.0 ""]
    set xc [dict get $r clk]; set xd [dict get $r d]; set xq [dict get $r q]
    sc::pin CLK input [expr {$xc-0.085}] 1.165 [expr {$xc+0.085}] 1.495
    sc::pin D input [expr {$xd-0.085}] 0.525 [expr {$xd+0.085}] 1.10
    sc::pin Q output [expr {$xq-0.085}] 0.90 [expr {$xq+0.085}] 1.80
    sc::finish
}
