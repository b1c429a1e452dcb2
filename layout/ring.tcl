# Eight-cell ring oscillator

drc off
snap internal
gds read delay_cell.gds
gds read converter.gds

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
proc place {x y} { box ${x}um ${y}um ${x}um ${y}um }
proc via {x y hw hh} { box [expr {$x - $hw}]um [expr {$y - $hh}]um [expr {$x + $hw}]um [expr {$y + $hh}]um }
proc v1 {x y} { via $x $y 0.13 0.13; sky130::via1_draw }
# via2 whose metal2 reaches out east and west only, for pads between close straps
proc v2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
}
proc v3 {x y} { via $x $y 0.16 0.16; sky130::via3_draw }
proc v4 {x y} { via $x $y 0.59 0.59; sky130::via4_draw }
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set H 20.69                    ;# row height, the leaves' height
set WD 9.48                    ;# delay cell
set WC 6.65                    ;# converter
set G 4.4                      ;# tap-load strip, which every hop crosses
set U [expr {$WD + $WC + $G}]  ;# one cell, its converter and its taps

# Draw a tap-load strip: the gates stacked in the well beside the converter, each a pfet
# (two fingers of 1, ck on both outer contacts) and an nfet in a gap of the well. The
# lower half is left to the hop wires drawn over it. The nfets' vss line climbs it in the
# middle, between a hop's loops, or along the far side (xv) where the hops turn between
# the rows.
proc taps {name count xv} {
    global H G
    load $name
    rect m1 0 0 $G 0.8
    rect m1 0 [expr {$H - 0.8}] $G $H
    rect nwell 0 13.025 1.73 $H
    set top 0
    for {set r 0} {$r < $count} {incr r} {
        set y [expr {13.15 + 2.2 * $r}]
        set top $y
        place 0.12 $y
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 xp$r w 1 l 0.15 nf 2 guard 0 viagate 0
        place 2.07 [expr {$y + 0.06}]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 xn$r w 1 l 0.15 nf 1 guard 0 viagate 0 topc 0

        # ck under the diffusions, up to the ck track
        rect m1 0.02 [expr {$y + 0.06}] 2.77 [expr {$y + 0.30}]
        foreach x {0.445 1.405 2.655} { rect m1 [expr {$x - 0.115}] [expr {$y + 0.06}] [expr {$x + 0.115}] [expr {$y + 0.5}] }
        v1 0.2 [expr {$y + 0.18}]
        rect via2 0.06 [expr {$y + 0.04}] 0.34 [expr {$y + 0.32}]
        rect m2 0.06 [expr {$y - 0.01}] 0.34 [expr {$y + 0.37}]

        # floating side over the diffusions
        rect m1 0.81 [expr {$y + 1.66}] 2.33 [expr {$y + 1.90}]
        foreach x {0.925 2.215} { rect m1 [expr {$x - 0.115}] [expr {$y + 1.5}] [expr {$x + 0.115}] [expr {$y + 1.90}] }

        # gates held off: pfet to vdd, nfet to vss
        rect li 0 [expr {$y + 0.095}] 0.85 [expr {$y + 0.265}]
        rect li 0 [expr {$y + 1.735}] 1.33 [expr {$y + 1.905}]
        rect li 2.27 [expr {$y + 0.14}] 3.485 [expr {$y + 0.31}]
        box 3.315um [expr {$y + 0.14}]um 3.485um [expr {$y + 0.31}]um
        sky130::mcon_draw vert
    }

    # ck track to the outer edge, gate ties to the rails
    rect m3 0 13.165 0.4 $H
    rect li 0 13.245 0.17 [expr {$H - 0.3}]
    box 0um [expr {$H - 0.49}]um 0.17um [expr {$H - 0.32}]um
    sky130::mcon_draw vert
    rect m1 [expr {$xv - 0.13}] 0.3 [expr {$xv + 0.13}] 12.96
    rect m1 [expr {$xv - 0.13}] 12.7 3.53 12.96
    rect m1 3.27 12.7 3.53 [expr {$top + 0.4}]
    select top cell
    property FIXED_BBOX "0 0 [expr {round($G * 200)}] [expr {round($H * 200)}]"
}
puts "ring: drawing tap strips"
taps ring_tap3 3 [expr {$G / 2}]
taps ring_tap2 2 [expr {$G / 2}]
taps ring_tap3_end 3 [expr {$G - 0.35}]

load ring
box 0 0 0 0

# Row A (cells 0-3, east-going) is placed upside down, so that both rows' vss rails and
# vbn straps meet in the middle; row B (cells 4-7, west-going) is row A turned by 180
# degrees. Row B sits one tap strip further west, so that the strips of both rows line up
# in five columns and every hop is drawn in one of them.
set X0 3.2                                ;# bias and vdd column on the west edge
set XE [expr {$X0 + 4 * $U + $G}]         ;# east end of the rows
set W [expr {$XE + 2.3}]
set H2 [expr {2 * $H}]

# Map (x, y) in cell k's unit, drawn upright from the delay cell's lower left, to the ring:
# fa for row A (cell k), fb for the same turned by 180 degrees (cell k + 4)
proc fa {k x y} { global X0 G U H; list [expr {$X0 + $G + $k * $U + $x}] [expr {$H - $y}] }
proc fb {k x y} { global X0 XE; lassign [fa $k $x $y] X Y; list [expr {$X0 + $XE - $X}] [expr {2 * $::H - $Y}] }
proc frect {f k layer x1 y1 x2 y2} {
    lassign [$f $k $x1 $y1] X1 Y1
    lassign [$f $k $x2 $y2] X2 Y2
    rect $layer $X1 $Y1 $X2 $Y2
}
proc fv3 {f k x y} { lassign [$f $k $x $y] X Y; v3 $X $Y }

# Place leaves and tap strips
puts "ring: placing cells"
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$X0 + $G + $k * $U}]
    place $x 0;                          getcell delay_cell v
    place [expr {$x + $WD}] 0;           getcell converter v
    place [expr {$x + $WD + $WC}] 0;     getcell [lindex {ring_tap2 ring_tap3 ring_tap3 ring_tap3_end} $k] v
    set x [expr {$X0 + (3 - $k) * $U}]
    place $x $H;                         getcell [lindex {ring_tap3 ring_tap3 ring_tap3 ring_tap3_end} $k] h
    place [expr {$x + $G}] $H;           getcell converter h
    place [expr {$x + $G + $WC}] $H;     getcell delay_cell h
}

# Run rails and bias straps along both rows
rect m1 $X0 0 $XE 0.8
rect m1 $X0 [expr {$H - 0.8}] $XE [expr {$H + 0.8}]
rect m1 $X0 [expr {$H2 - 0.8}] $XE $H2
foreach {y1 y2} {0.92 1.22 1.40 1.70 19.47 19.77} {
    rect m2 $X0 [expr {$H - $y2}] $XE [expr {$H - $y1}]
    rect m2 $X0 [expr {$H + $y1}] $XE [expr {$H + $y2}]
}

# Draw the hops. Every hop leaves its converter on metal3, runs on metal4 in a tap strip's
# column and reaches the next cell's pins on metal3. A hop inside a row loops down towards
# the middle and back, so that it loads its node as much as the hops that turn between
# the rows. The p and n loops interleave as mirror images about the strip's vss line and
# cross on metal3; their legs, like those of the turns, run 0.9 um apart. The n loop turns
# 0.66 um short of the p loop because n's pins lie 0.66 um further from the middle, and
# its turn runs on to the strip's edge to even p and n.
puts "ring: drawing hops"
set xt [expr {$WD + $WC}]
proc loop {f k} {
    global xt G
    foreach {a b y turn end} [list 0.55 [expr {$G - 1.45}] 11.78 1.8 [expr {$G - 1.24}] \
            1.45 [expr {$G - 0.55}] 12.44 2.46 $G] {
        frect $f $k m3 $xt [expr {$y - 0.17}] [expr {$xt + $a + 0.21}] [expr {$y + 0.17}]
        frect $f $k m3 [expr {$xt + $b - 0.21}] [expr {$y - 0.17}] [expr {$xt + $G}] [expr {$y + 0.17}]
        frect $f $k m3 [expr {$xt + $a - 0.21}] [expr {$turn - 0.17}] [expr {$xt + $end}] [expr {$turn + 0.17}]
        foreach x [list $a $b] {
            fv3 $f $k [expr {$xt + $x}] $y
            fv3 $f $k [expr {$xt + $x}] $turn
            frect $f $k m4 [expr {$xt + $x - 0.15}] $turn [expr {$xt + $x + 0.15}] $y
        }
    }
}
for {set k 0} {$k < 3} {incr k} {
    loop fa $k
    loop fb $k
}

# Draw one run from row to row: from the converter's line at y to the next cell's pin at
# y2 (in the other row, so y2 < 0 in this frame), at s from the cells' edge, its stubs
# reaching at least to stub
proc turn {f y y2 s {stub 0}} {
    global xt
    set x [expr {$xt + $s}]
    set end [expr {$xt + max($s + 0.21, $stub)}]
    frect $f 3 m3 $xt [expr {$y - 0.17}] $end [expr {$y + 0.17}]
    frect $f 3 m3 $xt [expr {$y2 - 0.17}] $end [expr {$y2 + 0.17}]
    fv3 $f 3 $x $y
    fv3 $f 3 $x $y2
    frect $f 3 m4 [expr {$x - 0.15}] $y2 [expr {$x + 0.15}] $y
}

# Turn p4 and n4 at the east end and the crossed p0 and n0 at the west end. p0 and n0 run
# 24.22 um each, p4 and n4 23.56 and 24.88, so p4 takes the outer track. The stubs that run
# on past their vias were trimmed on the extracted loads, to even p and n and to match the
# loops.
turn fa 11.78 -11.78 1.45 1.96
turn fa 12.44 -12.44 0.55
turn fb 11.78 -12.44 1.2
turn fb 12.44 -11.78 0.3 1.2

puts "ring: drawing supplies and bias"

# Strap the supplies on metal5 at three points in every unit: vss on the shared middle rail,
# vdd on the outer rails, whose straps are joined on metal4 at both ends
proc stack {x y1 y2 yv} {
    set yc [expr {($y1 + $y2) / 2}]
    set rows [expr {$y2 - $y1 < 1 ? [list $yc] : [list [expr {$yc - 0.49}] [expr {$yc + 0.49}]]}]
    foreach y $rows {
        foreach dx {-0.45 0 0.45} { v1 [expr {$x + $dx}] $y }
    }
    rect m2 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $y2
    # In the middle the via2s and via3s keep to the pad's edges, clear of the vbn trunk.
    set rows [expr {$y2 - $y1 < 1 ? [list $yc] : [list [expr {$y1 + 0.14}] [expr {$y2 - 0.14}]]}]
    foreach y $rows {
        foreach dx {-0.35 0.35} {
            v2 [expr {$x + $dx}] $y
            v3 [expr {$x + $dx}] $y
        }
        rect m3 [expr {$x - 0.6}] [expr {$y - 0.17}] [expr {$x + 0.6}] [expr {$y + 0.17}]
    }
    rect m4 [expr {$x - 0.8}] [expr {min($y1 - 0.03, $yv - 0.7)}] [expr {$x + 0.8}] [expr {max($y2 + 0.03, $yv + 0.7)}]
    v4 $x $yv
}
for {set k 0} {$k < 4} {incr k} {
    foreach d {1.6 8.065 14.53} {
        lassign [fa $k $d 0] x
        stack $x [expr {$H - 0.78}] [expr {$H + 0.78}] $H
        stack $x 0.1 0.78 0.71
        stack [expr {$X0 + $XE - $x}] [expr {$H2 - 0.78}] [expr {$H2 - 0.1}] [expr {$H2 - 0.71}]
    }
}
rect m5 0 0 $W 2.2
rect m5 0 [expr {$H - 2}] $W [expr {$H + 2}]
# Widen the vss strap over the cells, clear of the hop columns, so that the tails' grounds
# stay within about 0.3 mV of each other even when vss is fed from one end only.
for {set k 0} {$k < 4} {incr k} {
    lassign [fa $k 0 0] x
    rect m5 [expr {$x + 2}] [expr {$H - 5}] [expr {$x + $WD + $WC - 2}] [expr {$H + 5}]
}
rect m5 0 [expr {$H2 - 2.2}] $W $H2
foreach x [list 1.0 [expr {$XE + 1.3}]] {
    rect m4 [expr {$x - 0.8}] 0 [expr {$x + 0.8}] $H2
    v4 $x 0.71
    v4 $x [expr {$H2 - 0.71}]
}

# Feed vbn along a trunk between the rows, with one equal branch to each delay cell
rect m3 0 [expr {$H - 0.15}] $XE [expr {$H + 0.15}]
for {set k 0} {$k < 4} {incr k} {
    lassign [fa $k 4.74 0] x
    foreach {xb yb} [list $x [expr {$H - 1.07}] [expr {$X0 + $XE - $x}] [expr {$H + 1.07}]] {
        v2 $xb $yb
        rect m3 [expr {$xb - 0.17}] [expr {min($yb, $H)}] [expr {$xb + 0.17}] [expr {max($yb, $H)}]
    }
}

# Take vbp and vbc up the west edge to both rows' straps
rect m2 2.1 [expr {$H - 19.77}] $X0 [expr {$H - 19.47}]
rect m2 2.1 [expr {$H + 19.47}] $X0 [expr {$H + 19.77}]
rect m2 2.75 [expr {$H - 1.70}] $X0 [expr {$H - 1.40}]
rect m2 2.75 [expr {$H + 1.40}] $X0 [expr {$H + 1.70}]
foreach {x yp ends} [list 2.35 10.2 [list [expr {$H - 19.62}] [expr {$H + 19.62}]] \
        3.0 7.8 [list [expr {$H - 1.55}] [expr {$H + 1.55}]]] {
    set ys [concat $yp $ends]
    rect m4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    v3 $x $yp
    foreach y $ends {
        v2 $x $y
        v3 $x $y
        rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    }
}
rect m3 0 10.03 2.56 10.37
rect m3 0 7.63 3.21 7.97

# Label ports
pin vbn m3 0 [expr {$H - 0.15}] 0.4 [expr {$H + 0.15}]
pin vbp m3 0 10.03 0.4 10.37
pin vbc m3 0 7.63 0.4 7.97
for {set k 0} {$k < 4} {incr k} {
    lassign [fa $k $xt 0] x
    pin ck$k m3 $x 0 [expr {$x + 0.4}] 0.34
}
for {set k 0} {$k < 4} {incr k} {
    lassign [fb $k $xt 0] x
    pin ck[expr {$k + 4}] m3 [expr {$x - 0.4}] [expr {$H2 - 0.34}] $x $H2
}
pin vdd m5 [expr {$W / 2 - 0.8}] 0.3 [expr {$W / 2 + 0.8}] 1.9
# Name the upper vdd strap too, so that both are fed: through the end joins alone row B
# would sit about 1.4 mV low.
rect m5 [expr {$W / 2 - 0.8}] [expr {$H2 - 1.9}] [expr {$W / 2 + 0.8}] [expr {$H2 - 0.3}]
label vdd c m5
pin vss m5 [expr {$W / 2 - 0.8}] [expr {$H - 0.8}] [expr {$W / 2 + 0.8}] [expr {$H + 0.8}]

select top cell
property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H2 * 200)}]"
gds write ring.gds
puts [format "ring: wrote ring.gds, %.2f x %.2f um" $W $H2]
quit -noprompt
