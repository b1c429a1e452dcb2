# Differential delay cell

drc off
load delay_cell
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
# contact from local interconnect to metal1; its metal1 extends along y (v) or x (h)
proc mc {x y {dir v}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}
# via1; its metal1 extends along y (v) or x (h), its metal2 along x
proc v1 {x y {dir v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
}
# vertical metal1 strip of a source or drain contact
proc strip {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
# signal wires, vertical and horizontal, at minimum width to keep their load down
proc wire {x y1 y2} { rect m1 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2 }
proc bar {x1 x2 y} { rect m1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}] }
# local interconnect, vertical and horizontal
proc liv {x y1 y2} { rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc lih {x1 x2 y} { rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }
# metal3 leg from a pin down to a metal2 strap
proc leg {x y1 y2} {
    rect m3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
    v2 $x $y1
}
proc place {x y} { box ${x}um ${y}um ${x}um ${y}um }
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set W 9.48
set H 20.69
set xc [expr {$W / 2}]
proc x {d} { expr {$::xc + $d} }
# nfet fingers (l 0.5, pitch 0.79): contact i at cn(i), centred on contact 5; gate i at gn(i)
proc cn {i} { x [expr {0.79 * ($i - 5)}] }
proc gn {i} { expr {[cn $i] + 0.395} }
# pfet contacts (l 0.35, pitch 0.64): vbp row contact k at lc(k), centred on contact 4; the
# diodes' contacts at dc(s, k), s = 1 right (outn), -1 left (outp)
proc lc {k} { x [expr {0.64 * ($k - 4)}] }
proc dc {s k} { x [expr {$s * (3.12 + 0.64 * $k)}] }

# Heights
set yt 0.56                         ;# tail guard ring, bottom side
set yp [expr {$yt + 5.26}]          ;# tail guard ring, top side
set t1 [expr {$yp + 5.0}]           ;# pair gate contacts
set t2 [expr {$t1 + 0.46}]          ;# inp strap
set t3 [expr {$t1 + 0.23}]          ;# inp strap, right half
set yA 11.78                        ;# pins inp and outp
set yB 12.44                        ;# pins inn and outn
set yP [expr {$yp + 4.48}]          ;# outp's bar over the pair
set yN [expr {$yp + 2.38}]          ;# outn's bar over the pair
set y0 13.53                        ;# load diffusion, bottom (lowest for wells above 13.025)
set yL [expr {$y0 - 0.32}]          ;# load drain bars and diode gate bars
set yV [expr {$y0 + 3.82}]          ;# vbp gate bar

# Pin legs and stubs
set xp [x -1.03]                    ;# inp
set xi [x -0.34]                    ;# inn
set xo [x 0.87]                     ;# outp

# Devices. The pair carries no metal1 on its contacts and has no ring of its own: metal over
# its drains and a tap row beside the outputs would load the ring nodes. The tail's ring ties
# the pair's substrate along its bottom side.
place [expr {$xc - 4.52}] $yt
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xtail w 4 l 0.5 nf 10 topc 0 botc 1 viagate 0 guard 1
place [expr {$xc - 4.095}] [expr {$yp + 0.345}]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xpair w 4.25 l 0.5 nf 10 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 guard 0
# Both vbp loads share one row (4 fingers of 3.5 a side) about a common vdd column; each diode
# (2 fingers of 3) is a diffusion of its own outside it, as the two widths cannot share a
# contact column.
place [expr {[lc 0] - 0.325}] [expr {$y0 - 0.31}]
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xload w 3.5 l 0.35 nf 8 topc 1 botc 0 viagate 0 viasrc 0 viadrn -1 guard 0
foreach {name s} {n 1 p -1} {
    place [expr {min([dc $s 0], [dc $s 2]) - 0.325}] [expr {$y0 - 0.5}]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xdiode$name w 3 l 0.35 nf 2 topc 0 botc 1 viagate 0 viasrc 0 viadrn -1 guard 0
}

# Rails, nwell and well ties
rect m1 0 0 $W 0.80
rect m1 0 [expr {$H - 0.80}] $W $H
for {set i 0} {$i <= 10} {incr i} { mc [cn $i] $yt }
rect nwell 0 13.025 $W $H
rect nsubdiff 0.3 20.12 [expr {$W - 0.3}] 20.46
rect nsc 0.42 20.205 [expr {$W - 0.42}] 20.375
lih 0.34 [expr {$W - 0.34}] 20.29
for {set i 0} {$i < 14} {incr i} { mc [expr {0.60 + 0.635 * $i}] 20.29 h }

# Tail: sources (even contacts) down to vss; gates joined in local interconnect and taken
# up to the vbn strap between the source strips; drains (odd contacts) up into the pair.
set yg [expr {$yt + 0.51}]
rect li [expr {[gn 0] - 0.25}] [expr {$yg - 0.085}] [expr {[gn 9] + 0.25}] [expr {$yg + 0.085}]
rect m2 0 [expr {$yg - 0.15}] $W [expr {$yg + 0.15}]
for {set i 0} {$i <= 10} {incr i 2} { strip [cn $i] 0.4 1.4 }
for {set i 1} {$i <= 9} {incr i 2} {
    mc [cn $i] $yg h
    v1 [cn $i] $yg h
    strip [cn $i] [expr {$yp - 0.52}] [expr {$yp + 0.78}]
    mc [cn $i] [expr {$yp + 0.63}]
}

# Tail node: a metal1 bar over the tail's ring joins the tail drains and the feet of the pair's
# sources. The dummies' outer contacts come down to it too, and each dummy's gate joins its
# outer contact in local interconnect, so that its gate, drain and source are all on the tail
# node and LVS drops it.
rect m1 [expr {[cn 0] - 0.115}] [expr {$yp - 0.15}] [expr {[cn 10] + 0.115}] [expr {$yp + 0.15}]
foreach i {0 10} {
    strip [cn $i] [expr {$yp - 0.15}] [expr {$yp + 0.78}]
    mc [cn $i] [expr {$yp + 0.63}]
    liv [cn $i] [expr {$yp + 4.5}] [expr {$t1 + 0.085}]
}
lih [expr {[cn 0] - 0.085}] [expr {[gn 0] + 0.25}] $t1
lih [expr {[gn 9] - 0.25}] [expr {[cn 10] + 0.085}] $t1

# Input gates: inp (A) on fingers 1-2 and 7-8, inn (B) on 3-6, common centroid. A drains
# to outn (c2, c8), B to outp (c4, c6).
foreach i {1 7} { lih [expr {[gn $i] - 0.25}] [expr {[gn [expr {$i + 1}]] + 0.25}] $t1 }
lih [expr {[gn 3] - 0.25}] [expr {[gn 6] + 0.25}] $t1

# inp: contacts at the bars' inner ends, strap on t2; its right half steps down to t3, away
# from outp's pin
foreach {d y} [list -1.79 $t2 1.79 $t3] {
    mc [x $d] $t1 h
    rect m1 [x [expr {$d - 0.13}]] $t1 [x [expr {$d + 0.13}]] $y
    v1 [x $d] $y
}
rect m2 [x -1.95] [expr {$t2 - 0.07}] [x 0.30] [expr {$t2 + 0.07}]
rect m2 [x 0.16] $t3 [x 0.30] $t2
rect m2 [x 0.16] [expr {$t3 - 0.07}] [x 1.95] [expr {$t3 + 0.07}]
leg $xp $t2 $yA

# inn: leg straight down onto its bar. The bar is doubled in metal1 from the leg to outp's
# stub, to even the two inputs' loads: inp's strap is the longer wire.
mc $xi $t1 h
v1 $xi $t1 h
leg $xi $t1 $yB
rect m1 $xi [expr {$t1 - 0.115}] [expr {$xo - 0.21}] [expr {$t1 + 0.115}]

# Outputs: each joins its pair drains on a metal1 bar across the fingers, outp's short one
# above outn's long one. outp rises from c4 to its loads and from its bar's end to its pin;
# outn rises from c8 through its pin to its loads. outn's bar runs low, well apart from
# outp's, which evens the two outputs' loads.
bar [expr {[cn 4] - 0.145}] [expr {$xo + 0.07}] $yP
bar [expr {[cn 2] - 0.145}] [expr {[cn 8] + 0.145}] $yN
foreach i {4 6} { mc [cn $i] $yP h }
foreach i {2 8} { mc [cn $i] $yN h }
wire [cn 4] $yP $yL
wire $xo $yP $yA
v1 $xo $yA
v2 $xo $yA
wire [cn 8] $yN $yL
v1 [cn 8] $yB
v2 [cn 8] $yB

# Loads, outp's on the left and outn's on the right, mirror images. Drains run down to a
# metal1 bar under the row; each diode's gates join its drain on a local-interconnect bar.
foreach s {-1 1} {
    set drains [list [lc [expr {4 + $s}]] [lc [expr {4 + 3 * $s}]] [dc $s 1]]
    bar [expr {[lindex $drains 0] - 0.145 * $s}] [expr {[lindex $drains 2] + 0.145 * $s}] $yL
    foreach xd $drains {
        liv $xd [expr {$yL - 0.085}] $y0
        mc $xd $yL h
    }
    lih [expr {[dc $s 0] + 0.145 * $s}] [expr {[dc $s 2] - 0.145 * $s}] $yL
    # sources up to the rail
    foreach k [list [expr {4 + 2 * $s}] [expr {4 + 4 * $s}]] {
        strip [lc $k] [expr {$y0 + 3.1}] [expr {$H - 0.4}]
    }
    foreach k {0 2} { strip [dc $s $k] [expr {$y0 + 2.6}] [expr {$H - 0.4}] }
    # vbp up to its strap
    set xv [lc [expr {4 + $s}]]
    mc $xv $yV h
    v1 $xv $yV h
    rect m2 [expr {$xv - 0.15}] $yV [expr {$xv + 0.15}] 19.62
}
strip [lc 4] [expr {$y0 + 3.1}] [expr {$H - 0.4}]
lih [expr {[lc 0] + 0.145}] [expr {[lc 8] - 0.145}] $yV

# Ports, in the schematic's order. Keep them, the rails, the straps, the nwell (13.025 up,
# full width) and metal2 clear at y 1.26-1.84 (the converter's vbc strap) where they are:
# the ring places this cell and abuts the converter by these coordinates. The tail's ring is
# centred 0.22 inside the left and right edges, other diffusion stays 0.19 inside them, and
# metal2 and metal3 other than the straps and pins 0.3.
pin inp m3 0 [expr {$yA - 0.17}] 3.90 [expr {$yA + 0.17}]
pin inn m3 0 [expr {$yB - 0.17}] 4.59 [expr {$yB + 0.17}]
pin outp m3 5.42 [expr {$yA - 0.17}] $W [expr {$yA + 0.17}]
pin outn m3 6.12 [expr {$yB - 0.17}] $W [expr {$yB + 0.17}]
pin vbn m2 0 [expr {$yt + 0.36}] $W [expr {$yt + 0.66}]
pin vbp m2 0 19.47 $W 19.77
pin vdd m1 0 [expr {$H - 0.80}] $W $H
pin vss m1 0 0 $W 0.80

select top cell
property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
gds write delay_cell.gds
quit -noprompt
