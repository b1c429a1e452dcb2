# Differential-to-single-ended converter

# The inputs run across the full width on metal3 at the delay cell's output heights, so a converter
# abutted on a delay cell's right side taps its outputs and passes them on with no wire. Metal2 stays
# empty at y 0.78-1.36 and 19.33-19.91 so the delay cells' vbn and vbp straps can cross it.

drc off
load converter
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc mc {x y {dir v}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}
# via1; its metal1 and metal2 extend along y (v) or x (h)
proc v1 {x y {dir h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}
proc v2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
}
proc strip {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
# metal2 wire 0.30 wide, horizontal or vertical between two points
proc m2h {x1 x2 y} { rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc m2v {x y1 y2} { rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc place {x y} { box ${x}um ${y}um ${x}um ${y}um }
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set W 6.65
set H 20.69
set yA 11.78                  ;# inp, as in the delay cell
set yB 12.44                  ;# inn
set yn 0.60                   ;# bottom side of the tail's and the fold devices' guard rings
set yp 6.30                   ;# pair, bottom side of its guard ring
set yg [expr {$yp + 5.75}]    ;# the pair's gate-contact row, between the two inputs
set ym 16.91                  ;# current mirrors, bottom side of their guard rings
set yo 15.20                  ;# inverter pfet, centre
set yj 13.0                   ;# row of the jogs of dn and dp between the pair and the mirrors
set yf 14.2                   ;# row where fold crosses to the right, clear of the inputs

# Devices; gate contacts are local interconnect only, as in the delay cell. Guard rings are
# not shared between devices of different widths (their contacts would not line up): the
# inverter's two devices have none and use the rings beside them.
place 0.265 $yn
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xtail w 4 l 1 nf 1 topc 0 botc 1 viagate 0 guard 1
place 3.665 $yn
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xfold w 2 l 0.5 nf 2 topc 0 botc 1 viagate 0 guard 1
place 0.265 $yp
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xpair w 5 l 0.5 nf 4 topc 1 botc 0 viagate 0 guard 1
place 4.935 [expr {$yg - 1.405}]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xoutn w 1 l 0.15 nf 1 topc 1 botc 0 viagate 0 guard 0
place 0.265 $ym
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmirn w 2 l 0.35 nf 3 topc 0 botc 1 viagate 0 guard 1
place 3.325 $ym
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmirp w 2 l 0.35 nf 3 topc 0 botc 1 viagate 0 guard 1
place 4.53 [expr {$yo - 1.5}]
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xoutp w 2 l 0.15 nf 2 viagate 0 guard 0
# Its two fingers' gate contacts alternate (bottom, top); flipped so that the top one sits at
# the left finger, away from the source strip that runs up into the right mirror.
select cell xoutp
sideways

# Rails and wells. The tail's and the fold devices' rings lie under the vss rail.
rect m1 0 0 $W 0.80
rect m1 0 [expr {$H - 0.80}] $W $H
foreach x {0.835 2.125 4.235 5.025 5.815} { mc $x $yn }
foreach x {0.835 1.475 2.115 2.755 3.895 4.535 5.175 5.815} { mc $x [expr {$ym + 3.31}] }
rect nwell 0 13.025 $W $H

# Tail: drain (x 0.835) up into the pair, source (2.125) down to vss, gate up to the vbc strap
# (its contact row lies over the space kept for vbn)
strip 2.125 0.4 1.6
mc 1.48 [expr {$yn + 0.51}] h
rect m1 1.35 [expr {$yn + 0.4}] 1.61 1.68
v1 1.48 1.55
rect m2 0 1.40 $W 1.70
# Fold diode and mirror: drains fold (4.235) and mid (5.815), source (5.025) down to vss;
# gates joined in local interconnect and tied to the fold drain
strip 5.025 0.4 1.6
strip 4.235 1.0 1.6
rect li 3.95 [expr {$yn + 0.425}] 5.67 [expr {$yn + 0.595}]
mc 4.235 [expr {$yn + 0.51}]

# Pair: sources (0.835, 2.415, 3.995) join the tail's drain on a bar under the pair;
# gates A (x 1.23, 2.02) and B (2.81, 3.60) in pairs; drains dn (1.625) and dp (3.205) up.
strip 0.835 5.2 [expr {$yp + 0.6}]
rect m1 0.72 [expr {$yp - 0.15}] 4.11 [expr {$yp + 0.15}]
foreach x {2.415 3.995} { strip $x $yp [expr {$yp + 0.6}] }
rect li 0.98 [expr {$yg - 0.085}] 2.27 [expr {$yg + 0.085}]
rect li 2.56 [expr {$yg - 0.085}] 3.85 [expr {$yg + 0.085}]
# input contacts, mirror images about the pair's centre, each from its metal3 input
foreach {x yv} [list 2.145 $yA 2.685 $yB] {
    mc $x $yg h
    v1 $x $yg
    rect m2 [expr {$x - 0.19}] [expr {min($yg, $yv) - 0.14}] [expr {$x + 0.19}] [expr {max($yg, $yv) + 0.14}]
    v2 $x $yv
}
# dn and dp up to the diode contacts of the mirrors, each with one jog
strip 1.625 [expr {$yp + 5.4}] [expr {$yj + 0.15}]
rect m1 0.72 [expr {$yj - 0.15}] 1.74 [expr {$yj + 0.15}]
strip 0.835 [expr {$yj - 0.15}] [expr {$ym + 1.2}]
strip 3.205 [expr {$yp + 5.4}] [expr {$yj + 0.15}]
rect m1 3.09 [expr {$yj - 0.15}] 4.01 [expr {$yj + 0.15}]
strip 3.895 [expr {$yj - 0.15}] [expr {$ym + 1.2}]

# Inverter nfet (contacts 5.08 vss, 5.52 out, gate 5.30): source down to the fold
# devices' source, drain out by metal2; its substrate is the pair's ring beside it
strip 5.08 4.05 [expr {$yg - 1.0}]
rect m1 4.91 4.05 5.195 4.35
strip 5.025 3.2 4.35
mc 5.3 $yg h
v1 5.3 $yg
v1 5.52 [expr {$yg - 0.75}] v

# Mirrors (nf 3: diode finger, then the two fingers of the mirror device): left dn, vdd, fold,
# vdd; right dp, vdd, mid, vdd. Gates on a bar under each, tied to the diode's drain.
set yb [expr {$ym + 0.515}]
rect li 0.75 [expr {$yb - 0.085}] 2.61 [expr {$yb + 0.085}]
rect li 3.81 [expr {$yb - 0.085}] 5.67 [expr {$yb + 0.085}]
mc 0.835 $yb
mc 3.895 $yb
foreach x {1.475 2.755 4.535 5.815} { strip $x [expr {$ym + 2.8}] [expr {$H - 0.4}] }
strip 2.115 [expr {$yf - 0.15}] [expr {$ym + 1.2}]
v1 2.115 $yf
v1 5.175 [expr {$ym + 1.1}] v

# Inverter pfet (contacts 4.855 vdd, 5.335 out, 5.815 vdd; gate contacts at x 5.575 below and
# 5.095 above): the right source runs up into the mirror's vdd strip; the left one reaches
# it down and round the device's right side in metal1. Its well is tied by the mirrors' rings.
strip 5.815 [expr {$yo + 0.9}] [expr {$ym + 1.2}]
strip 4.855 13.25 [expr {$yo - 0.9}]
rect m1 4.74 13.25 6.46 13.55
rect m1 6.23 13.25 6.46 [expr {$ym + 0.15}]
rect m1 5.7 [expr {$ym - 0.15}] 6.46 [expr {$ym + 0.15}]
mc 6.345 $ym
mc 5.575 [expr {$yo - 1.32}] h
v1 5.575 [expr {$yo - 1.32}]
mc 5.095 [expr {$yo + 1.32}] h
v1 5.095 [expr {$yo + 1.32}]
v1 5.335 [expr {$yo - 0.2}] v

# Metal2: fold (x 4.295) from the left mirror to the fold devices; mid (x 4.745) from the right
# mirror to the fold devices' second drain and both inverter gates; out from both inverter
# drains (x 6.095), with the metal3 pin on the right edge.
v1 4.235 3.2
v1 5.815 3.2
m2h 2.115 4.445 $yf
m2v 4.295 3.05 $yf
m2v 4.745 3.05 [expr {$yo + 1.47}]
m2h 4.595 5.815 3.2
m2h 4.595 5.46 $yg
m2h 4.595 5.735 [expr {$yo - 1.32}]
m2h 4.595 5.255 [expr {$yo + 1.32}]
m2v 5.175 [expr {$yo + 1.17}] [expr {$ym + 1.26}]
rect m2 5.39 [expr {$yg - 0.91}] 6.245 [expr {$yg - 0.59}]
m2v 6.095 [expr {$yg - 0.91}] [expr {$yo - 0.04}]
m2h 5.205 6.245 [expr {$yo - 0.2}]
v2 6.095 14.2

# Ports, in the schematic's order
pin inp m3 0 [expr {$yA - 0.17}] $W [expr {$yA + 0.17}]
pin inn m3 0 [expr {$yB - 0.17}] $W [expr {$yB + 0.17}]
pin out m3 5.905 14.02 $W 14.38
pin vbc m2 0 1.40 $W 1.70
pin vdd m1 0 [expr {$H - 0.80}] $W $H
pin vss m1 0 0 $W 0.80

select top cell
property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
gds write converter.gds
quit -noprompt
