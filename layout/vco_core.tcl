# vco_core: the RC bandpass oscillator core with its 5-bit bank and varactors, drawn on
# IHP SG13G2 from the kit's Magic device generators. Run by `make layout`:
#   LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $PDK_ROOT/.../ihp-sg13g2.magicrc layout/vco_core.tcl
# It writes LAYOUT_DIR/vco_core.mag (with the generated device cells beside it) and
# LAYOUT_DIR/vco_core.gds. Coordinates are in um; x = 0 is the axis of symmetry, with the
# outp side (devices on outp and gp) on the left and the outn side on the right.
#
# Wiring: each row of devices strapped in Metal1/Metal2 inside the device, Metal3 lines
# along the row (one per net), Metal4 trunks across rows; the MIM caps' top plates on
# TopMetal1, their bottom plates on Metal5.

set dir $env(LAYOUT_DIR)
file mkdir $dir
cd $dir
drc off
snap internal
crashbackups stop
load vco_core -silent
units microns
box values 0 0 0 0

# ---- Geometry primitives (um, snapped to the 5 nm grid) ----
proc g5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [g5 [expr {min($x1,$x2)}]] [g5 [expr {min($y1,$y2)}]] \
               [g5 [expr {max($x1,$x2)}]] [g5 [expr {max($y1,$y2)}]]
    paint $layer
}
set WIDTH {m1 0.3 m2 0.4 m3 0.4 m4 0.6 m5 0.6 m6 1.8}
proc hw {layer x1 x2 y {w 0}} {
    if {$w == 0} { set w [dict get $::WIDTH $layer] }
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}
proc vw {layer x y1 y2 {w 0}} {
    if {$w == 0} { set w [dict get $::WIDTH $layer] }
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}
# One via between metal n and n+1 at (x, y), with pads on both metals
set VIA {1 {via1 0.2 0.38} 2 {via2 0.2 0.38} 3 {via3 0.2 0.4} 4 {via4 0.2 0.6} 5 {via5 0.62 1.7}}
proc via {n x y} {
    lassign [dict get $::VIA $n] type cut pad
    set lo [expr {$n == 5 ? 0.9 : $pad}]
    set hi [expr {$n == 5 ? 1.7 : ($n == 4 ? 0.6 : $pad)}]
    rect m$n [expr {$x - $lo/2}] [expr {$y - $lo/2}] [expr {$x + $lo/2}] [expr {$y + $lo/2}]
    rect m[expr {$n + 1}] [expr {$x - $hi/2}] [expr {$y - $hi/2}] [expr {$x + $hi/2}] [expr {$y + $hi/2}]
    rect $type [expr {$x - $cut/2}] [expr {$y - $cut/2}] [expr {$x + $cut/2}] [expr {$y + $cut/2}]
}
# A port: a label on a drawn metal shape of the top cell
proc pin {name layer x y} {
    box values [g5 [expr {$x - 0.1}]] [g5 [expr {$y - 0.1}]] [g5 [expr {$x + 0.1}]] [g5 [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
# Vias from metal `from` up to metal `to`, each 0.7 um right of the one below it (no two
# cuts stacked), joined on each metal by a bar; returns the top via's point
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        set xv [expr {$x + ($n - $from) * 0.7}]
        via $n $xv $y
        if {$n > $from} { hw m$n [expr {$xv - 0.7}] $xv $y [expr {$n >= 4 ? 0.6 : 0.38}] }
    }
    return [list $xv $y]
}

# ---- Devices from the kit's generators ----
# gen returns the generated cell (saved beside the layout so that its labels can be read);
# labels gives {name {x y} ...} in um, in the cell's own coordinates.
proc gen {device args} {
    box values 0 0 0 0
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    if {![file exists $cell.mag]} { load $cell; save $cell; load vco_core }
    units microns
    return $cell
}
proc labels {cell} {
    set f [open $cell.mag]; set text [read $f]; close $f
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} { set scale [expr {0.01 * $a / $b}] }
    set result {}
    foreach {- x y name} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ -?\d+ (\S+)} $text] {
        if {![dict exists $result $name]} {
            dict set result $name [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    return $result
}
# Place a cell's origin at (x, y); orient 0 or v (mirrored in y) or h (mirrored in x)
proc put {inst cell x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [g5 $x] [g5 $y]
    } else {
        getcell $cell $orient child 0 0 parent [g5 $x] [g5 $y]
    }
    identify $inst
}
proc at {x y orient dx dy} {
    switch $orient {
        0 { return [list [expr {$x + $dx}] [expr {$y + $dy}]] }
        v { return [list [expr {$x + $dx}] [expr {$y - $dy}]] }
        h { return [list [expr {$x - $dx}] [expr {$y + $dy}]] }
    }
}

# A MOS of total width W in ng fingers, gate contacts on one side joined in Metal1; the
# gate comes out on a Metal2 pad left of column 0, with a Metal2 stub to the "b" side for
# the row's gate lines. Even diffusion columns are one terminal ("a"), odd ones the other
# ("b"). Fingers of 2 um or more carry Metal1 only: each column takes a via1 in the half
# of the finger on its terminal's side, where a Metal2 bar across the fingers joins them
# and runs out right of the device ("a" bar above "b"), so that no column's Metal2 runs
# beside the other terminal's. Narrower fingers keep the generator's Metal2 on every
# column, strapped by bars beyond the gate contacts ("a") and on the far side ("b").
# Returns {a {x1 x2 y} b {x1 x2 y} g {x y} x1 .. x2 ..}: each bar's drop points and end.
proc mos {inst device W L ng x y {flip 0} {gstub 3.0}} {
    set wf [expr {double($W) / $ng}]
    set barred [expr {$wf >= 2.0}]
    set vias [expr {$barred ? 0 : 100}]
    set cell [gen $device w [g5 $wf] l $L nf $ng topc 1 botc 0 conn_gates 1 viagate 0 guard 0 \
                  viasrc $vias viadrn $vias]
    put $inst $cell $x $y [expr {$flip ? "v" : "0"}]
    set lab [labels $cell]
    if {$ng == 1} { dict set lab D0 [dict get $lab D]; dict set lab S1 [dict get $lab S] }
    set x0 [expr {$x + [lindex [dict get $lab D0] 0]}]
    set pitch [expr {[lindex [dict get $lab S1] 0] - [lindex [dict get $lab D0] 0]}]
    set gy [lindex [dict get $lab G] 1]
    set s [expr {$flip ? -1 : 1}]
    set half [expr {$wf / 2}]
    set xn [expr {$x0 + $ng * $pitch}]
    set yb [expr {$y - $s * ($half + 0.95)}]
    if {$barred} {
        set q [expr {$half / 2.0}]
        set ya1 [expr {$y + $s * $q}]; set yb1 [expr {$y - $s * $q}]
        for {set k 0} {$k <= $ng} {incr k} {
            set xc [expr {$x0 + $k * $pitch}]
            set yv [expr {$k % 2 == 0 ? $ya1 : $yb1}]
            rect m1 [expr {$xc - 0.14}] [expr {$yv - 0.2}] [expr {$xc + 0.14}] [expr {$yv + 0.2}]
            rect m2 [expr {$xc - 0.19}] [expr {$yv - 0.19}] [expr {$xc + 0.19}] [expr {$yv + 0.19}]
            rect via1 [expr {$xc - 0.1}] [expr {$yv - 0.1}] [expr {$xc + 0.1}] [expr {$yv + 0.1}]
        }
        set xav [expr {$xn + 0.8}]; set xbv [expr {$xn + 1.6}]
        hw m2 [expr {$x0 - 0.2}] [expr {$xav + 0.2}] $ya1 0.4
        hw m2 [expr {$x0 + $pitch - 0.2}] [expr {$xbv + 0.2}] $yb1 0.4
        set a [list $xav $xav $ya1]; set b [list $xbv $xbv $yb1]
        set right [expr {$xbv + 0.5}]
    } else {
        set ya [expr {$y + $s * ($half + 0.95)}]
        for {set k 0} {$k <= $ng} {incr k} {
            set xc [expr {$x0 + $k * $pitch}]
            vw m2 $xc $y [expr {$k % 2 == 0 ? $ya : $yb}] 0.2
        }
        set xa2 [expr {$x0 + 2 * ($ng / 2) * $pitch}]
        set xb1 [expr {$x0 + $pitch}]
        set xb2 [expr {$x0 + (2 * (($ng - 1) / 2) + 1) * $pitch}]
        rect m2 [expr {$x0 - 0.2}] [expr {$ya - $s * 0.25}] [expr {$xa2 + 0.2}] [expr {$ya + $s * 0.45}]
        rect m2 [expr {$xb1 - 0.2}] [expr {$yb + $s * 0.25}] [expr {$xb2 + 0.2}] [expr {$yb - $s * 0.45}]
        set a [list $x0 $xa2 [expr {$ya + $s * 0.1}]]; set b [list $xb1 $xb2 [expr {$yb - $s * 0.1}]]
        set right [expr {$xn + 0.5}]
    }
    # gate: the generator's Metal1 bar carried left of column 0, up to Metal2
    set yg [expr {$y + $s * $gy}]
    set xg [expr {$x0 - 0.8}]
    hw m1 [expr {$xg - 0.19}] [expr {$x0 + 0.03}] $yg 0.16
    via 1 $xg $yg
    set ygs [expr {$yb - $s * $gstub}]
    vw m2 $xg $yg $ygs 0.3
    return [list a $a b $b g [list $xg $ygs] x1 [expr {$xg - 0.5}] x2 $right]
}
# Drop a strap ("a" or "b" of a mos) to a Metal3 line at height yl with via2s along it
proc strap {pins side yl} {
    lassign [dict get $pins $side] x1 x2 ybar
    vw m2 $x1 $ybar $yl 0.4
    via 2 $x1 $yl
    if {$x2 - $x1 > 1.0} { vw m2 $x2 $ybar $yl 0.4; via 2 $x2 $yl }
}
proc gate {pins yl} {
    lassign [dict get $pins g] xg yg
    vw m2 $xg $yg $yl 0.3
    via 2 $xg $yl
}

# A resistor terminal (the generator's contact, with its own via1 to Metal2) taken to a
# Metal3 line at yl
proc term {x y yl} {
    vw m2 $x $y $yl 0.3
    via 2 $x $yl
}
# rppd of width w and length l, bar 0 (CntB.h1); a long one as a snake of nx segments
proc res {inst w l x y {nx 1}} {
    if {$nx > 1} {
        set cell [gen rppd w $w l [g5 [expr {double($l) / $nx}]] nx $nx snake 1 guard 0 bar 0]
    } else {
        set cell [gen rppd w $w l $l guard 0 bar 0]
    }
    put $inst $cell $x $y
    set lab [labels $cell]
    return [list r1 [at $x $y 0 {*}[dict get $lab R1]] r2 [at $x $y 0 {*}[dict get $lab R2]]]
}
# A long rppd as n straight segments side by side (pitch 1.6 um), joined in Metal2 at
# alternate ends; n even, so both terminals are at the top. Returns {r1 {x y} r2 {x y}}.
proc rseries {inst w l n x y {pitch 1.6}} {
    set cell [gen rppd w $w l [g5 [expr {double($l) / $n}]] guard 0 bar 0]
    set lab [labels $cell]
    set dt [lindex [dict get $lab R1] 1]
    set db [lindex [dict get $lab R2] 1]
    for {set k 0} {$k < $n} {incr k} {
        set xk [expr {$x + ($k - ($n - 1) / 2.0) * $pitch}]
        put $inst.$k $cell $xk $y
        if {$k > 0} {
            set yj [expr {$y + ($k % 2 ? $db : $dt)}]
            hw m2 [expr {$xk - $pitch}] $xk $yj 0.3
        }
    }
    return [list r1 [list [expr {$x - ($n - 1) / 2.0 * $pitch}] [expr {$y + $dt}]] \
                 r2 [list [expr {$x + ($n - 1) / 2.0 * $pitch}] [expr {$y + $dt}]]]
}
# cap_cmim of w x w um centred at (x, y). top: the top plate (TopMetal1) carried by a
# strip to dx beyond the plate's edge (side -1 left, +1 right) at height y + dy, and down
# to a Metal4 pad; bottom: a Metal5 tab on the same side at y + dy, down to a Metal4 pad.
# Each returns the Metal4 pad.
proc mim {inst w x y} {
    set cell [gen cap_cmim w $w l $w]
    put $inst $cell $x $y
    return [list $x $y $w]
}
proc top {cap side dy {dx 4.0}} {
    lassign $cap x y w
    set edge [expr {$x + $side * ($w / 2.0 + 0.6)}]
    set xt [expr {$edge + $side * $dx}]
    hw m6 [expr {$x + $side * ($w / 2.0 - 3.0)}] [expr {$xt + $side * 0.85}] [expr {$y + $dy}]
    via 5 $xt [expr {$y + $dy}]
    set x4 [expr {$xt + $side * 1.5}]
    hw m5 $xt $x4 [expr {$y + $dy}] 0.9
    via 4 $x4 [expr {$y + $dy}]
    return [list $x4 [expr {$y + $dy}]]
}
proc bottom {cap side dy} {
    lassign $cap x y w
    set edge [expr {$x + $side * ($w / 2.0 + 0.5)}]
    set xb [expr {$edge + $side * 1.6}]
    hw m5 $edge [expr {$xb + $side * 0.4}] [expr {$y + $dy}] 0.8
    via 4 $xb [expr {$y + $dy}]
    return [list $xb [expr {$y + $dy}]]
}
# A Metal5 tab down from the bottom plate's lower edge at x + dx, to a Metal4 pad
proc bottomdown {cap dx {len 1.8}} {
    lassign $cap x y w
    set edge [expr {$y - $w / 2.0 - 0.5}]
    set yb [expr {$edge - $len}]
    vw m5 [expr {$x + $dx}] [expr {$yb - 0.4}] $edge 0.8
    via 4 [expr {$x + $dx}] $yb
    return [list [expr {$x + $dx}] $yb]
}
# From a Metal2 pad at (x, y) up to Metal3, dx along, and by Metal4 to a Metal3 line
proc hop {x y name dx} {
    via 2 $x $y
    hw m3 $x [expr {$x + $dx}] $y
    via 3 [expr {$x + $dx}] $y
    drop [list [expr {$x + $dx}] $y] $name
}
# A Metal4 drop from a pad to a Metal3 line
proc drop {pad name} {
    lassign $pad x y
    vw m4 $x $y [ly $name]
    via 3 $x [ly $name]
}

# Guard ring: a substrate (p+) or well (n+) tap ring of Metal1, inside x1..x2, y1..y2
proc ring {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {a b c2 e} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                             $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $d $a $b $c2 $e
    }
    foreach {a b c2 e} [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.48}] \
                             [expr {$x1 + 0.12}] [expr {$y2 - 0.48}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] \
                             [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x1 + 0.48}] [expr {$y2 - 0.12}] \
                             [expr {$x2 - 0.48}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]] {
        rect $c $a $b $c2 $e
    }
}

# ======================================================================================
# Core rows. The pair and its sources are split in two halves each and placed A B B A
# about the axis (common centroid in x): A = the device on outn, B = the one on outp.
# ======================================================================================
set L3 {}         ;# Metal3 lines: name -> {y x1 x2}
proc line {name y x1 x2} { hw m3 $x1 $x2 $y; dict set ::L3 $name [list $y $x1 $x2] }
proc ly {name} { return [lindex [dict get $::L3 $name] 0] }
proc trunk {x y1 y2 args} {
    # a Metal4 trunk at x from y1 to y2, joined to each named Metal3 line by a via3
    vw m4 $x $y1 $y2
    foreach name $args { via 3 $x [ly $name] }
}

# ---- NMOS cross-coupled pair XMN1 (gp -> outn) and XMN2 (gn -> outp): W 120 um in
# 24 fingers of 5 um at 0.13 um, each as two halves of 12 fingers; sources on vss ----
set yN 0.0
set XN {-16.5 -5.5 5.5 16.5}
set pairs {}
foreach {inst xc} [list MN1A [lindex $XN 0] MN2A [lindex $XN 1] MN2B [lindex $XN 2] MN1B [lindex $XN 3]] {
    dict set pairs $inst [mos $inst sg13_lv_nmos 60 0.13 12 $xc $yN 0 1.0]
}
set xl -22.0; set xr 22.0
line n_outp [expr {$yN + 4.7}] $xl $xr
line n_outn [expr {$yN + 6.3}] $xl $xr
line n_vss  [expr {$yN - 4.7}] $xl $xr
line n_gp   [expr {$yN - 5.6}] $xl $xr
line n_gn   [expr {$yN - 6.4}] $xl $xr
foreach inst {MN1A MN1B} { strap [dict get $pairs $inst] a [ly n_outn]; gate [dict get $pairs $inst] [ly n_gp] }
foreach inst {MN2A MN2B} { strap [dict get $pairs $inst] a [ly n_outp]; gate [dict get $pairs $inst] [ly n_gn] }
foreach inst {MN1A MN2A MN2B MN1B} { strap [dict get $pairs $inst] b [ly n_vss] }
ring p [expr {$xl - 1.6}] [expr {$yN - 8.0}] [expr {$xr + 1.6}] [expr {$yN + 7.2}]
hw m3 [expr {$xl - 1.3}] $xl [ly n_vss]; stack [expr {$xl - 1.3}] [ly n_vss] 1 3
hw m3 $xr [expr {$xr + 1.3}] [ly n_vss]; stack [expr {$xr + 1.3}] [ly n_vss] 1 3

# ---- PMOS sources XMSP (outp) and XMSN (outn): W 180 um in 36 fingers of 5 um at
# 0.26 um (long for flicker), halves of 18 fingers, gate pb, sources on vdd; mirrored in
# y so that their drains face the pair ----
set yP 18.0
set XP {-22.2 -7.4 7.4 22.2}
set srcs {}
foreach {inst xc} [list MSNA [lindex $XP 0] MSPA [lindex $XP 1] MSPB [lindex $XP 2] MSNB [lindex $XP 3]] {
    dict set srcs $inst [mos $inst sg13_lv_pmos 90 0.26 18 $xc $yP 1 1.0]
}
set pl -31.0; set pr 31.0
line p_outp [expr {$yP - 4.7}] $pl $pr
line p_outn [expr {$yP - 6.3}] $pl $pr
line p_vdd  [expr {$yP + 4.7}] $pl $pr
line p_pb   [expr {$yP + 5.6}] $pl $pr
foreach inst {MSNA MSNB} { strap [dict get $srcs $inst] a [ly p_outn] }
foreach inst {MSPA MSPB} { strap [dict get $srcs $inst] a [ly p_outp] }
foreach inst {MSNA MSPA MSPB MSNB} { strap [dict get $srcs $inst] b [ly p_vdd]; gate [dict get $srcs $inst] [ly p_pb] }
ring n [expr {$pl - 1.6}] [expr {$yP - 3.9}] [expr {$pr + 1.6}] [expr {$yP + 7.0}]
rect nwell [expr {$pl - 2.0}] [expr {$yP - 4.3}] [expr {$pr + 2.0}] [expr {$yP + 7.4}]
hw m3 [expr {$pl - 1.3}] $pl [ly p_vdd]; stack [expr {$pl - 1.3}] [ly p_vdd] 1 3
hw m3 $pr [expr {$pr + 1.3}] [ly p_vdd]; stack [expr {$pr + 1.3}] [ly p_vdd] 1 3

# ---- Filter resistors R1 (out to cm, 4 um x 1.8 um) and R2 (g to cm, 4 um x 2.54 um)
# under the pair, with C2 (22.42 um square, out over g) on each side ----
set yR -18.0
set rr {}
foreach {inst l xc} {XR2P 2.54 -9.0 XR1P 1.8 -3.5 XR1N 1.8 3.5 XR2N 2.54 9.0} {
    dict set rr $inst [res $inst 4 $l $xc $yR]
}
set rl -20.0; set rrt 20.0
line r_gp   [expr {$yR + 4.0}] $rl $rrt
line r_outp [expr {$yR + 5.6}] $rl $rrt
line r_outn [expr {$yR + 7.2}] $rl $rrt
line r_gn   [expr {$yR + 8.8}] $rl $rrt
line r_cm   [expr {$yR - 4.0}] -12.0 12.0
foreach {inst net} {XR2P r_gp XR1P r_outp XR1N r_outn XR2N r_gn} {
    term {*}[dict get $rr $inst r1] [ly $net]
    term {*}[dict get $rr $inst r2] [ly r_cm]
}
set C2P [mim XC2P 22.42 -32.0 $yR]
set C2N [mim XC2N 22.42 32.0 $yR]
drop [top $C2P 1 3.0] r_outp
drop [bottom $C2P 1 -3.0] r_gp
drop [top $C2N -1 3.0] r_outn
drop [bottom $C2N -1 -3.0] r_gn

# ---- Trunks of the core (Metal4), joining the rows' lines ----
set yb [expr {$yR + 3.5}]; set yt [expr {$yP - 4.0}]
trunk -3.4 $yb $yt r_gp n_gp
trunk -1.6 $yb $yt r_outp n_outp p_outp
trunk 1.6 $yb $yt r_outn n_outn p_outn
trunk 3.4 $yb $yt r_gn n_gn

# ---- Varactors: on each side two on vi (cap_cmim 24.49 um to a 56 um MOS, 14 fingers of
# 4 um at 0.5 um) and two on vp (14.14 um to 16 um, 4 fingers), each gate biased from
# vbva (A) or vbvb (B) through 0.5 x 11.27 um of rppd. Caps above, MOS and resistor below;
# the top plates joined on TopMetal1 along the row and dropped to the out trunks ----
set yV 36.0
set vl -96.0; set vr 96.0
line v_vbvb 27.0 $vl $vr
line v_vbva 27.8 $vl $vr
line v_vp   28.6 $vl $vr
line v_vi   29.4 $vl $vr
line v_vi2  39.0 $vl $vr
line v_vp2  39.8 $vl $vr
set ycap 44.0
proc varactor {name xc capw W ng ctl vb} {
    set m [mos XMV$name sg13_lv_nmos $W 0.5 $ng $xc $::yV 1 1.0]
    set lo [expr {$ctl eq "vi" ? "v_vi" : "v_vp"}]
    set hi [expr {$ctl eq "vi" ? "v_vi2" : "v_vp2"}]
    strap $m a [ly $lo]
    strap $m b [ly $hi]
    lassign [dict get $m g] xg yg
    set r [res XRV$name 0.5 11.27 [expr {$xg - 1.6}] $::yV]
    lassign [dict get $r r1] xr1 yr1
    lassign [dict get $r r2] xr2 yr2
    if {$yr1 < $yr2} { lassign [list $xr1 $yr1 $xr2 $yr2] xr2 yr2 xr1 yr1 }
    term $xr2 $yr2 [ly $vb]
    # gate node: the gate stub up to the resistor's top head, joined in Metal2
    vw m2 $xg $yg [expr {$yr1 + 0.15}] 0.3
    hw m2 $xr1 $xg $yr1 0.3
    set p [stack $xg [expr {$yr1 + 1.2}] 2 4]
    vw m2 $xg $yr1 [expr {$yr1 + 1.2}] 0.3
    set cap [mim XCC$name $capw $xc [expr {$::ycap + $capw / 2.0 + 0.6}]]
    set t [bottomdown $cap [expr {[lindex $p 0] - $xc}] [expr {$::ycap - [lindex $p 1] - 0.5}]]
    vw m4 [lindex $p 0] [lindex $p 1] [lindex $t 1]
    return $cap
}
set vcaps {}
foreach {name xc capw W ng ctl vb} {
    IPA -17.0 24.49 56 14 vi v_vbva   IPB -45.0 24.49 56 14 vi v_vbvb
    PPA -68.0 14.14 16 4 vp v_vbva    PPB -86.0 14.14 16 4 vp v_vbvb
    INA 17.0 24.49 56 14 vi v_vbva    INB 45.0 24.49 56 14 vi v_vbvb
    PNA 68.0 14.14 16 4 vp v_vbva     PNB 86.0 14.14 16 4 vp v_vbvb} {
    dict set vcaps $name [varactor $name $xc $capw $W $ng $ctl $vb]
}
ring p -128.0 25.8 [expr {$vr + 1.6}] 44.0
trunk -95.0 [ly v_vi] [ly v_vi2] v_vi v_vi2
trunk -94.0 [ly v_vp] [ly v_vp2] v_vp v_vp2
# top plates on TopMetal1, down to the out trunks, which run up from the core rows
set yT 52.0
foreach side {-1 1} {
    hw m6 [expr {$side * 94.0}] [expr {$side * 3.0}] $yT
    via 5 [expr {$side * 3.0}] $yT
    hw m5 [expr {$side * 3.0}] [expr {$side * 2.4}] $yT 0.9
    via 4 [expr {$side * 2.4}] $yT
    hw m4 [expr {$side * 2.4}] [expr {$side * 1.6}] $yT
    vw m4 [expr {$side * 1.6}] [expr {$yP - 4.0}] [expr {$yT + 0.3}]
}

# ======================================================================================
# The bank, under the core: one row a bit, bit 0 at the top, in binary order. Each row:
# the C1 unit (a cap_cmim pair CA on outp and outn with its switch MS_A on the axis
# between them), the C2 units (CX from out, the switch MS_P/MS_N beside them, CY to g)
# and the plates' bias resistors RA, RX, RY (0.5 x 76.66 um, four segments each), with the
# bit's two inverters at the right end, inside a substrate ring. Caps sit above the row's
# devices; the CA and CX top plates (out) are joined down the bank by TopMetal1 bars.
# ======================================================================================
set CA {3.82 5.12 7.04 9.77 13.68}
set CXY {5.1 7.01 9.8 13.75 19.35}
set MSW {1 2 4 8 16}
set MSG {1 1 1 2 4}
set xCA 9.0; set xCX 27.6; set xCY 49.0
set RB 76.66
set ytop -31.5
set yd [expr {$ytop + 12.6}]
set bankrows {}
for {set i 0} {$i < 5} {incr i} {
    set c [expr {[lindex $CXY $i] + 1.2}]
    set yd [expr {$yd - 12.6 - 12.2 - $c}]
    dict set bankrows $i $yd
    set u1 [expr {$yd + 4.6}]; set u2 [expr {$yd + 5.4}]; set u3 [expr {$yd + 6.2}]; set u4 [expr {$yd + 7.0}]
    set l1 [expr {$yd - 4.6}]; set l2 [expr {$yd - 5.4}]; set l3 [expr {$yd - 6.2}]; set l4 [expr {$yd - 7.0}]; set l5 [expr {$yd - 7.8}]
    line x${i}p $u1 -36.0 -0.4;  line x${i}n $u1 0.4 36.0
    line a${i}p $u2 -12.0 2.2;   line vss$i $u2 36.0 64.7
    line vdd$i $u3 36.0 66.1
    line y${i}p $l1 -63.0 -0.4;  line y${i}n $l1 0.4 63.0
    line a${i}n $l2 -2.0 12.0
    line b${i}d $l3 -36.0 52.0
    line b${i}b $l4 -30.0 52.0
    line b$i $l5 36.0 52.0
    set w [lindex $MSW $i]; set ng [lindex $MSG $i]
    # the C1 unit's switch on the axis, the C2 units' switches beside their caps
    set m [mos XMS${i}A sg13_lv_nmos $w 0.13 $ng 0.0 $yd 0 0.0]
    strap $m a $u2; strap $m b $l2; gate $m $l3
    foreach {side net} {-1 p 1 n} {
        set m [mos XMS${i}[string toupper $net] sg13_lv_nmos $w 0.13 $ng [expr {$side * 33.0}] $yd 0 0.0]
        strap $m a $u1; strap $m b $l1; gate $m $l3
        # bias resistors: RA (a to b_b), RX (x to b_b), RY (y to b_b)
        foreach {r xc to} [list RA 7.5 a$i$net RX 14.5 x$i$net RY 21.5 y$i$net] {
            set rp [rseries X$r$i[string toupper $net] 0.5 $RB 4 [expr {$side * $xc}] $yd]
            lassign [dict get $rp r1] x1 y1; lassign [dict get $rp r2] x2 y2
            if {$side * $x1 > $side * $x2} { lassign [list $x1 $y1 $x2 $y2] x2 y2 x1 y1 }
            term $x1 $y1 [ly $to]
            term $x2 $y2 $l4
        }
        # caps: CA (out over a), CX (out over x), CY (y over g)
        set c0 [expr {$yd + 12.2}]
        foreach {k size xk} [list CA [lindex $CA $i] $xCA CX [lindex $CXY $i] $xCX CY [lindex $CXY $i] $xCY] {
            set cap$k [mim X$k$i[string toupper $net] $size [expr {$side * $xk}] [expr {$c0 + $size / 2.0 + 0.6}]]
        }
        drop [bottomdown $capCA [expr {$side * 1.5}] [expr {$c0 - $u2 - 0.5}]] a$i$net
        drop [bottomdown $capCX [expr {$side * 1.5}] [expr {$c0 - $u1 - 0.5}]] x$i$net
        drop [top $capCY $side 0.0 1.6] y$i$net
    }
    # the bit's inverters: b -> b_b -> b_d (NMOS 0.5 um, PMOS 1 um, 0.13 um)
    foreach {inv xn in out} [list I 38.5 b$i b${i}b J 41.5 b${i}b b${i}d] {
        set n [mos XM${inv}${i}N sg13_lv_nmos 0.5 0.13 1 $xn $yd 1 0.0]
        set p [mos XM${inv}${i}P sg13_lv_pmos 1 0.13 1 [expr {$xn + 8.0}] $yd 1 0.0]
        strap $n a [ly $out]; strap $p a [ly $out]
        strap $n b $u2; strap $p b $u3
        gate $n [ly $in]; gate $p [ly $in]
    }
    rect nwell 43.4 [expr {$yd - 3.0}] 54.4 [expr {$yd + 3.6}]
    ring n 43.8 [expr {$yd - 2.6}] 54.0 [expr {$yd + 3.2}]
    via 1 53.7 [expr {$yd + 2.9}]; vw m2 53.7 [expr {$yd + 2.9}] $u3 0.3; via 2 53.7 $u3
    ring p -40.0 [expr {$yd - 11.6}] 58.0 [expr {$yd + 11.6}]
    stack 57.7 $u2 1 3
}
# the bank's supply: a Metal4 trunk from each row's vdd line up to the sources' vdd line
set ylow [dict get $bankrows 4]
vw m4 65.8 [expr {$ylow + 6.0}] [ly p_vdd]
for {set i 0} {$i < 5} {incr i} { via 3 65.8 [ly vdd$i] }
hw m3 $pr 66.1 [ly p_vdd]; via 3 65.8 [ly p_vdd]
# the bank's out plates: TopMetal1 bars down the CA and CX columns, joined above row 0 and
# taken to the out trunks in Metal3
set c00 [expr {[dict get $bankrows 0] + 12.2}]
set yj [expr {$c00 + 2.3}]
set ybot [expr {[dict get $bankrows 4] + 12.2 + 2.0}]
foreach {side} {-1 1} {
    vw m6 [expr {$side * $xCA}] $ybot [expr {$yj + 0.82}] 1.64
    vw m6 [expr {$side * $xCX}] $ybot [expr {$yj + 0.82}] 1.64
    hw m6 [expr {$side * ($xCX + 0.9)}] [expr {$side * 3.55}] $yj
    via 5 [expr {$side * 4.0}] $yj
    hw m5 [expr {$side * 4.0}] [expr {$side * 4.9}] $yj 0.9
    via 4 [expr {$side * 4.9}] $yj
    hw m4 [expr {$side * 4.9}] [expr {$side * 5.6}] $yj
    via 3 [expr {$side * 5.6}] $yj
    hw m3 [expr {$side * 5.6}] [expr {$side * 1.6}] $yj
    via 3 [expr {$side * 1.6}] $yj
    vw m4 [expr {$side * 1.6}] [expr {$yj - 0.3}] [expr {$yR + 3.5}]
    # the CY units' bottom plates (g) joined down their column by a Metal5 bar, which meets
    # C2's bottom plate (g) above the bank
    set yc4 [expr {[dict get $bankrows 4] + 12.2 + [lindex $CXY 4] / 2.0 + 0.6}]
    vw m5 [expr {$side * $xCY}] $yc4 [expr {$yR - 9.0}] 1.0
    hw m5 [expr {$side * $xCY}] [expr {$side * ($xCY - 6.0)}] [expr {$yR - 9.0}] 1.0
}
# the bank's ground: a Metal4 trunk from each row's vss line up to the pair's vss line
vw m4 64.4 [expr {[dict get $bankrows 4] + 5.0}] [ly n_vss]
for {set i 0} {$i < 5} {incr i} { via 3 64.4 [ly vss$i] }
hw m3 $xr 64.7 [ly n_vss]; via 3 64.4 [ly n_vss]

# ---- The varactors' bias divider, left of the varactors: RD1 (1 x 3.423 um) from vdd to
# vbva, RD2 (1 x 9.885 um) to vbvb, RD3 (1 x 32.04 um, four segments) to vss, with CDA and
# CDB (11.55 um squares) holding vbva and vbvb to vss ----
hw m3 -126.0 $vl [ly v_vbva]; hw m3 -126.0 $vl [ly v_vbvb]
hw m3 -126.0 $pl [ly p_vdd]
line d_vss 43.7 -126.5 -99.0
stack -124.7 43.7 1 3
set rd1 [res XRD1 1 3.423 -104.0 35.0]
hop {*}[dict get $rd1 r1] p_vdd 1.5
term {*}[dict get $rd1 r2] [ly v_vbva]
set rd2 [res XRD2 1 9.885 -110.0 35.0]
hop {*}[dict get $rd2 r1] v_vbva 1.5
term {*}[dict get $rd2 r2] [ly v_vbvb]
set rd3 [rseries XRD3 1 32.04 4 -118.0 35.0 2.4]
hop {*}[dict get $rd3 r1] v_vbvb 1.2
lassign [dict get $rd3 r2] x y
vw m2 $x $y 43.7 0.3; via 1 $x 43.7
set cda [mim XCDA 11.55 -112.0 52.5]
set cdb [mim XCDB 11.55 -112.0 67.5]
drop [top $cda -1 0.0 2.5] v_vbva
drop [top $cdb -1 0.0 4.5] v_vbvb
drop [bottomdown $cda 0.0 1.0] d_vss
drop [bottom $cdb 1 -4.0] d_vss
# the varactors' ring (and the divider's ground on it) joined to the vss trunk
vw m4 64.4 [ly n_vss] 26.1
stack 63.0 26.1 1 4

# ======================================================================================
# Bias and enable, under the bank: the mirror MB1/MB2 from ibias, MB3 switched by en, the
# PMOS diode MB4 whose gate pbd feeds pb through RF (4 x 875.5 um of 0.5 um rppd, 80
# segments) into CF (45 pF to vdd and 15 pF to vss, 64 squares of 25 um), the bypass MBY/MBYP that shorts
# RF for a while after en rises (RT 2 x 389 um and CT 2.5 pF, the inverters MD0-MD2),
# and MB5 that holds pb at vdd while disabled. NMOS row below, PMOS row above, their
# shared lines between them.
# ======================================================================================
set yNB [expr {[dict get $bankrows 4] - 11.6 - 25.0}]
set yPB [expr {$yNB + 16.4}]
set bl -101.0; set br 99.3
set k 0
foreach name {ibias nsw pbd pb dly enb d1 d2 byp en} {
    line c_$name [expr {$yNB + 4.6 + 0.8 * $k}] $bl $br
    incr k
}
line nb_vss [expr {$yNB - 4.6}] -46.0 97.0
line nb_nsw [expr {$yNB - 5.4}] -36.0 -10.0
line nb_pb  [expr {$yNB - 6.2}] -12.0 64.0
line pb_vdd [expr {$yPB + 4.6}] -42.0 66.1
line pb_pb  [expr {$yPB + 5.4}] -22.0 -12.0
# NMOS: name W L ng x a b g (a and g on the shared lines, b below)
foreach {inst W L ng x a b g} {
    XMB1 4 0.5 2 -40.0 ibias vss ibias
    XMB2 22 0.5 11 -30.0 nsw vss ibias
    XMB3 16 0.13 8 -18.0 pbd nsw en
    XMBY 4 0.13 2 -8.0 pbd pb byp
    XMTR 0.5 0.13 1 0.0 dly vss enb
    XMEN 0.5 0.13 1 6.0 enb vss en
    XMD0N 0.5 0.13 1 12.0 d1 vss dly
    XMD1N 0.5 0.13 1 18.0 d2 vss d1
    XMD2N 0.5 0.13 1 24.0 byp vss d2} {
    set m [mos $inst sg13_lv_nmos $W $L $ng $x $yNB 0 0.0]
    strap $m a [ly c_$a]; strap $m b [ly nb_$b]; gate $m [ly c_$g]
}
ring p -47.0 [expr {$yNB - 7.2}] 30.0 [expr {$yNB + 3.6}]
stack 29.7 [ly nb_vss] 1 3
# PMOS (mirrored): name W L ng x a b g (a and g on the shared lines, b above)
foreach {inst W L ng x a b g} {
    XMB4 20 0.26 4 -35.0 pbd vdd pbd
    XMB5 1 0.13 1 -25.0 pb vdd en
    XMBYP 2 0.13 1 -15.0 pbd pb d2
    XMEP 1 0.13 1 0.0 enb vdd en
    XMD0P 1 0.13 1 12.0 d1 vdd dly
    XMD1P 1 0.13 1 18.0 d2 vdd d1
    XMD2P 1 0.13 1 24.0 byp vdd d2} {
    set m [mos $inst sg13_lv_pmos $W $L $ng $x $yPB 1 0.0]
    strap $m a [ly c_$a]; strap $m b [ly pb_$b]; gate $m [ly c_$g]
}
ring n -43.0 [expr {$yPB - 4.6}] 30.0 [expr {$yPB + 6.4}]
rect nwell -43.4 [expr {$yPB - 5.0}] 30.4 [expr {$yPB + 6.8}]
stack 29.7 [ly pb_vdd] 1 3
# nsw and pb between the rows' lines
trunk -24.0 [ly nb_nsw] [ly c_nsw] nb_nsw c_nsw
trunk -4.0 [ly nb_pb] [ly c_pb] nb_pb c_pb
trunk -20.0 [ly c_pb] [ly pb_pb] c_pb pb_pb
# supplies: the bank's vdd and vss trunks carried down to these rows
vw m4 65.8 [ly pb_vdd] [expr {[dict get $bankrows 4] + 6.0}]
via 3 65.8 [ly pb_vdd]
vw m4 64.4 [ly nb_vss] [expr {[dict get $bankrows 4] + 5.0}]
via 3 64.4 [ly nb_vss]

# RF: pbd to pb, 80 segments of 43.775 um under the NMOS row
set yRF [expr {$yNB - 9.0 - 22.2}]
set rf [rseries XRF 0.5 3502.0 80 0.0 $yRF]
term {*}[dict get $rf r1] [ly c_pbd]
term {*}[dict get $rf r2] [ly nb_pb]
# RT: en to dly, 16 segments of 48.625 um, left of RF
set yRT [expr {$yNB - 9.0 - 24.6}]
set rt [rseries XRT 0.5 778.0 16 -87.0 $yRT]
term {*}[dict get $rt r1] [ly c_en]
term {*}[dict get $rt r2] [ly c_dly]
# CT: dly to vss, two 28.86 um squares, right of the rows
set ct1 [mim XCT.0 28.86 80.0 [expr {$yNB - 10.0}]]
set ct2 [mim XCT.1 28.86 80.0 [expr {$yNB + 21.0}]]
vw m6 80.0 [expr {$yNB - 10.0}] [expr {$yNB + 21.0}]
vw m5 80.0 [expr {$yNB - 10.0}] [expr {$yNB + 21.0}] 2.0
drop [top $ct1 1 0.0 2.0] c_dly
drop [bottom $ct1 1 -8.0] nb_vss
# pb up the left side to the sources' gate line
hw m3 -68.3 $pl [ly p_pb]
hw m3 -68.3 $bl [ly c_pb]
trunk -68.0 [ly c_pb] [ly p_pb] c_pb p_pb
# CF: 8 x 8 squares of 25 um over pb (the generator joins each column's plates); the
# columns' bottom plates joined by a Metal5 bar below; the top plates of columns 0-5 (45 pF)
# by a TopMetal1 bar to vdd, those of columns 6 and 7 (15 pF) by a bar of their own to vss,
# so that above the filter's corner pb follows three quarters of a supply step and the
# sources' current rises with vdd
set cfx 0.0
set cftop [expr {$yNB - 57.0}]
set cf [gen cap_cmim w 25 l 25 nx 8 ny 8]
put XCF $cf $cfx [expr {$cftop - 4 * 26.8}]
set cfbot [expr {$cftop - 8 * 26.8}]
for {set k 0} {$k < 8} {incr k} {
    set xc [expr {$cfx + ($k - 3.5) * 26.8}]
    rect m6 [expr {$xc - 0.82}] [expr {$cftop - 0.5}] [expr {$xc + 0.82}] [expr {$cftop + 2.2}]
    rect m5 [expr {$xc - 0.5}] [expr {$cfbot - 1.2}] [expr {$xc + 0.5}] [expr {$cfbot + 0.1}]
}
rect m6 [expr {$cfx - 108.0}] [expr {$cftop + 2.0}] [expr {$cfx + 50.0}] [expr {$cftop + 3.8}]
rect m6 [expr {$cfx + 60.0}] [expr {$cftop + 2.0}] [expr {$cfx + 108.0}] [expr {$cftop + 3.8}]
rect m5 [expr {$cfx - 108.0}] [expr {$cfbot - 2.0}] [expr {$cfx + 108.0}] [expr {$cfbot - 1.0}]
# vdd: from the left bar along Metal5 to the vdd trunk
via 5 48.0 [expr {$cftop + 2.9}]
hw m5 48.0 65.8 [expr {$cftop + 2.9}] 0.9
via 4 65.8 [expr {$cftop + 2.9}]
vw m4 65.8 [expr {$cftop + 2.9}] [ly pb_vdd]
# vss: from the right bar down to CT's vss drop beside it (x 96.53), which reaches nb_vss
via 5 98.03 [expr {$cftop + 2.9}]
hw m5 96.53 98.03 [expr {$cftop + 2.9}] 0.9
via 4 96.53 [expr {$cftop + 2.9}]
vw m4 96.53 [expr {$cftop + 2.9}] [expr {$yNB - 18.0}]
via 4 -68.0 [expr {$cfbot - 1.5}]
vw m4 -68.0 [expr {$cfbot - 1.5}] [ly c_pb]

# ======================================================================================
# Ports, each a label on its own net's Metal3 line in the top cell
# ======================================================================================
pin vdd m3 -125.5 [ly p_vdd]
pin vss m3 -21.5 [ly n_vss]
pin outp m3 -21.5 [ly n_outp]
pin outn m3 21.5 [ly n_outn]
pin vi m3 -95.5 [ly v_vi]
pin vp m3 -95.5 [ly v_vp]
for {set i 0} {$i < 5} {incr i} { pin b$i m3 51.5 [ly b$i] }
pin ibias m3 -100.5 [ly c_ibias]
pin en m3 -100.5 [ly c_en]

save vco_core
gds write vco_core.gds
quit -noprompt
