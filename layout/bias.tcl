# Replica-bias generator

# The band bank runs along the top, its switches under it, and the core rows below with the decode at
# the west end. vbn, vbp and vbc leave on the east edge, which faces the ring.

snap internal
load bias
box 0 0 0 0

# ---------------------------------------------------------------- drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
# horizontal and vertical wires of width wd
proc hw {layer x1 x2 y {wd 0.3}} { rect $layer $x1 [expr {$y-$wd/2.0}] $x2 [expr {$y+$wd/2.0}] }
proc vw {layer x y1 y2 {wd 0.3}} { rect $layer [expr {$x-$wd/2.0}] $y1 [expr {$x+$wd/2.0}] $y2 }
# vias centred on (x, y), drawn by the kit's procs with their metal surrounds
proc v1 {x y} { box [expr {$x-0.13}]um [expr {$y-0.13}]um [expr {$x+0.13}]um [expr {$y+0.13}]um; sky130::via1_draw }
proc v2 {x y} { box [expr {$x-0.14}]um [expr {$y-0.14}]um [expr {$x+0.14}]um [expr {$y+0.14}]um; sky130::via2_draw }
proc v3 {x y} { box [expr {$x-0.16}]um [expr {$y-0.16}]um [expr {$x+0.16}]um [expr {$y+0.16}]um; sky130::via3_draw }
proc mc {x y} { box [expr {$x-0.085}]um [expr {$y-0.085}]um [expr {$x+0.085}]um [expr {$y+0.085}]um; sky130::mcon_draw }
# a row of contacts from a guard ring's local interconnect up to metal1, along y from x1 to x2; drawn
# in this cell across abutted rings, so that neighbouring rings do not get two clashing contact rows
proc tie {y x1 x2} { box ${x1}um [expr {$y-0.085}]um ${x2}um [expr {$y+0.085}]um; sky130::mcon_draw horz }
# via1 whose metal1 and metal2 reach out north and south only (for strips 0.44 um apart)
proc v1v {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}
proc v12 {x y} { v1 $x $y; v2 $x $y }
# metal3 riser from a metal2 point (x, y1) to a metal2 point (x, y2)
proc m3link {x y1 y2} { v2 $x $y1; v2 $x $y2; vw m3 $x $y1 $y2 }

# ---------------------------------------------------------------- device placement
# A MOS generator cell, placed by its guard ring: (xl, yb) is the centre of the ring's left and bottom
# sides, which is the corner that magic::gencell puts at the box. Its geometry follows
# sky130::mos_draw with the kit's default rules, and is kept in G(name,*).
proc fet {name dev xl yb w l nf args} {
    global G
    set p [string match *pfet* $dev]
    set gtp [expr {$p ? 0.32 : 0.275}]
    set dx [expr {$l + 0.29}]
    set m [expr {[dict exists $args m] ? [dict get $args m] : 1}]
    set corex [expr {($nf-1)*$dx + $l + 0.58}]
    set topc [expr {[dict exists $args topc] ? [dict get $args topc] : 1}]
    # without top gate contacts the poly stops 0.13 over the diffusion, and the device sits higher
    set fh [expr {$topc ? $w + 2*$gtp + 0.33 : $w + $gtp + 0.165 + 0.13}]
    set up [expr {$topc ? 0 : ($gtp + 0.165 - 0.13)/2}]
    set corey [expr {($m-1)*($fh + 0.21) + $fh}]
    set gy [expr {$corey + 0.69}]
    if {[dict exists $args set_y_to_guard]} { set gy [expr {$corey + 2*[dict get $args set_y_to_guard]}] }
    set rx [expr {($corex + 0.85)/2}]
    set ry [expr {$gy/2}]
    box ${xl}um ${yb}um ${xl}um ${yb}um
    magic::gencell sky130::$dev $name w $w l $l nf $nf guard 1 {*}$args
    set cx [expr {$xl + $rx}]
    set cy [expr {$yb + $ry + $up}]
    foreach {k v} [list cx $cx cy $cy dx $dx nf $nf w $w l $l rx $rx ry $ry m $m dyr [expr {$fh + 0.21}] \
            xl $xl xr [expr {$xl + 2*$rx}] yb $yb yt [expr {$yb + 2*$ry}] \
            gt [expr {$cy + $w/2.0 + $gtp}] gb [expr {$cy - $w/2.0 - $gtp}]] {
        set G($name,$k) $v
    }
}
# centre of row r (0 at the bottom) of a generator cell with m rows
proc rowy {n r} { global G; expr {$G($n,cy) + ($r - ($G($n,m)-1)/2.0)*$G($n,dyr)} }
# x of source/drain strip j (0..nf) and of finger k (0..nf-1)
proc sx {n j} { global G; expr {$G($n,cx) + ($j - $G($n,nf)/2.0)*$G($n,dx)} }
proc fx {n k} { global G; expr {$G($n,cx) + ($k - ($G($n,nf)-1)/2.0)*$G($n,dx)} }
# metal2 bus at height y over the listed strips, with a via1 on each
proc bus {n strips y} {
    set xs {}
    foreach j $strips { set x [sx $n $j]; v1 $x $y; lappend xs $x }
    hw m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] $y 0.36
}
proc evens {n} { global G; set l {}; for {set j 0} {$j <= $G($n,nf)} {incr j 2} { lappend l $j }; return $l }
proc odds {n} { global G; set l {}; for {set j 1} {$j <= $G($n,nf)} {incr j 2} { lappend l $j }; return $l }
# more metal1 on unused gate contacts of short gates (minimum area), reaching away from the diffusion
proc padfill {n side k1 k2} {
    global G
    set hp [expr {max($G($n,l)/2.0 - 0.02, 0.145)}]
    for {set k $k1} {$k <= $k2} {incr k} {
        if {$side eq "t"} {
            rect m1 [expr {[fx $n $k] - $hp}] [expr {$G($n,gt) - 0.115}] [expr {[fx $n $k] + $hp}] [expr {$G($n,gt) + 0.215}]
        } else {
            rect m1 [expr {[fx $n $k] - $hp}] [expr {$G($n,gb) + 0.115}] [expr {[fx $n $k] + $hp}] [expr {$G($n,gb) - 0.215}]
        }
    }
}
# metal1 gate bar joining the gate contacts of fingers k1..k2 on side t (top) or b (bottom)
proc gbar {n side k1 k2} {
    global G
    set y [expr {$side eq "t" ? $G($n,gt) : $G($n,gb)}]
    set hp [expr {max($G($n,l)/2.0 - 0.02, 0.145)}]
    hw m1 [expr {[fx $n $k1] - $hp}] [expr {[fx $n $k2] + $hp}] $y 0.23
    return $y
}

# A generator cell placed by its bounding box's lower left corner (x, y), optionally turned by 90
# degrees; G(name,*) keeps the box and its centre.
proc put {name dev x y rot args} {
    global G
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$dev $name {*}$args
    select cell $name
    if {$rot} { rotate 90 }
    move to ${x}um ${y}um
    select cell $name
    set b [box values]
    foreach {k i} {x1 0 y1 1 x2 2 y2 3} { set G($name,$k) [magic::i2u [lindex $b $i]] }
    set G($name,cx) [expr {($G($name,x1) + $G($name,x2))/2}]
    set G($name,cy) [expr {($G($name,y1) + $G($name,y2))/2}]
    select clear
}

# ---------------------------------------------------------------- rows and heights
set YNB 0.6       ;# centre of the core NMOS rings' bottom sides, on the vss rail
set YPT 19.4                    ;# centre of the core PMOS rings' top sides, under the core vdd rail
set YSB [expr {$YPT + 6.9}]     ;# switch rings' bottom side, over the switch channel
set YBB [expr {$YSB + 5.15}]    ;# bank rings' bottom side; the bank's and the switches' wells overlap
set XB0 0.6       ;# bank row's west ring side

# ---------------------------------------------------------------- band-weight bank and switches
# Every bank device is a whole number of 1.15 um fingers, as the schematic gives them
set nbank {pw0 20 pw1 25 pw2 31 pw3 38 pw4 47 pw5 58 pw6 71 pw7 84 pbandy 14}
set x $XB0
foreach n {pw1 pw3 pw5 pw6 pbandy pw7 pw4 pw2 pw0} {
    fet $n sky130_fd_pr__pfet_01v8_lvt $x $YBB 1.15 0.5 [dict get $nbank $n]
    set x $G($n,xr)
}
tie $G(pw1,yt) [expr {$XB0 + 0.3}] [expr {$x - 0.3}]
tie $G(pw1,yb) [expr {$XB0 + 0.3}] [expr {$x - 0.3}]
set XE [expr {$x + 0.5}]  ;# east edge of the cell
# switches: 20 fingers of 3 x 0.25 under each weight transistor
foreach i {0 1 2 3 4 5 6 7} {
    set c $G(pw$i,cx)
    fet sw$i sky130_fd_pr__pfet_01v8 [expr {$c - 5.97}] $YSB 3 0.25 20 viagt 100 viagb 100
}

# bank wiring: sources (even strips) on a metal2 bus in the upper half of each diffusion, tied up to the
# vdd ring side every fourth strip; drains (odd strips) on a bus in the lower half; one metal1 gate bar
# (bandy) along the top gate contacts of the whole row
set YBC $G(pw1,cy)
foreach n {pw1 pw3 pw5 pw6 pbandy pw7 pw4 pw2 pw0} {
    bus $n [evens $n] [expr {$YBC + 0.3}]
    bus $n [odds $n] [expr {$YBC - 0.3}]
    foreach j [evens $n] {
        if {$j % 4 == 0} { vw m2 [sx $n $j] [expr {$YBC + 0.3}] $G($n,yt) 0.26; v1 [sx $n $j] $G($n,yt) }
    }
}
set YBG $G(pw1,gt)
hw m1 [expr {[fx pw1 0] - 0.23}] [expr {[fx pw0 [expr {$G(pw0,nf)-1}]] + 0.23}] $YBG 0.23
# vdd rail along the top, over the bank's ring
set YTOP [expr {$G(pw1,yt) + 0.8}]
rect m1 0 [expr {$G(pw1,yt) - 0.115}] $XE $YTOP
# pbandy is diode-connected: its drain bus climbs to the gate bar on metal3
set XBY [sx pbandy 1]    ;# the transconductor's PMOS group is centred under this riser
m3link $XBY [expr {$YBC - 0.3}] $YBG
v1 $XBY $YBG

# switches: bankd on the upper bus (even strips), vbn on the lower bus (odd strips). Below 0.26 um the
# generator puts each finger's gate contact alternately at the bottom (even fingers) and the top (odd),
# so a bar joins each side and a metal1 strap past the west end, clear of the end strip's via, joins them.
foreach i {0 1 2 3 4 5 6 7} {
    set n sw$i
    set c $G($n,cx)
    bus $n [evens $n] [expr {$G($n,cy) + 0.9}]
    bus $n [odds $n] [expr {$G($n,cy) - 0.9}]
    gbar $n t 1 19
    gbar $n b 0 18
    hw m1 [expr {$c - 5.89}] [fx $n 1] $G($n,gt) 0.23
    hw m1 [expr {$c - 5.89}] [fx $n 0] $G($n,gb) 0.23
    vw m1 [expr {$c - 5.82}] $G($n,gb) $G($n,gt) 0.14
    # drain of pw_i down to the switch's bankd bus
    m3link $G(pw$i,cx) [expr {$YBC - 0.3}] [expr {$G($n,cy) + 0.9}]
    # the switch's ring (vdd) joins the bank's ring above it
    rect m1 [expr {$c - 5.5}] [expr {$G($n,yt) - 0.1}] [expr {$c + 5.5}] [expr {$YBB + 0.1}]
}

# ---------------------------------------------------------------- select decode (west end)
# One column per gate input: a minimum pfet over a minimum nfet, each its own generator cell, the
# columns' rings abutted (pitch 1.58 um). Columns 0..2 are the inverters of band0..2, then three columns
# for each NAND3 (inputs a, b, c). A metal1 strap joins each column's two gate contacts, across the six
# input tracks (metal2) that run between the two rows. The NAND's pull-down is its three nfets in
# series, their strips bridged on metal1 across the shared ring sides.
set XD 1.0
set YDP 5.9                      ;# decode pfet rings' bottom side
set ND 27
foreach k {0 1 2} { set TRK(band$k) [expr {2.6 + 1.2*$k}]; set TRK(bandn$k) [expr {3.2 + 1.2*$k}] }
for {set c 0} {$c < $ND} {incr c} {
    set xl [expr {$XD + 1.58*$c}]
    fet dn$c sky130_fd_pr__nfet_01v8 $xl $YNB 0.42 0.15 1
    if {$c < 3} {
        fet dp$c sky130_fd_pr__pfet_01v8 $xl $YDP 0.84 0.15 1
    } else {
        fet dp$c sky130_fd_pr__pfet_01v8 $xl $YDP 0.42 0.15 1 set_y_to_guard 0.555
    }
}
set XDE [expr {$XD + 1.58*$ND}]
tie $YNB [expr {$XD + 0.3}] [expr {$XDE - 0.3}]
set YDV $G(dp0,yt)
tie $YDV [expr {$XD + 0.3}] [expr {$XDE - 0.3}]
# gate inputs of each column; the unused outer gate contacts get a little more metal1 (minimum area),
# the nfets' sideways to stay clear of the vss rail
for {set c 0} {$c < $ND} {incr c} {
    rect m1 [expr {$G(dp$c,cx) - 0.145}] [expr {$G(dp$c,gt) - 0.115}] [expr {$G(dp$c,cx) + 0.145}] [expr {$G(dp$c,gt) + 0.215}]
    rect m1 [expr {$G(dn$c,cx) - 0.185}] [expr {$G(dn$c,gb) + 0.115}] [expr {$G(dn$c,cx) + 0.185}] [expr {$G(dn$c,gb) - 0.115}]
    if {$c < 3} {
        set in band$c
    } else {
        set i [expr {($c - 3)/3}]
        set m [expr {($c - 3)%3}]
        set in [expr {($i >> $m) & 1 ? "band$m" : "bandn$m"}]
    }
    vw m1 $G(dn$c,cx) $G(dn$c,gt) $G(dp$c,gb) 0.23
    v1 $G(dn$c,cx) $TRK($in)
}
# input tracks; band0..2 reach the west edge as ports
foreach k {0 1 2} {
    hw m2 0 [expr {$XDE - 0.5}] $TRK(band$k) 0.3
    hw m2 [expr {$G(dn$k,cx) - 0.5}] [expr {$XDE - 0.5}] $TRK(bandn$k) 0.3
}
# sources: vss (nfet east strips) down to the ring side under the row, vdd (pfet east strips) up to
# the ring side over the row
proc to_rail {x y yr} { v1v $x $y; vw m2 $x $y $yr 0.26; v1 $x $yr }
for {set c 0} {$c < $ND} {incr c} {
    to_rail [expr {$G(dp$c,cx) + 0.22}] $G(dp$c,cy) $YDV
    if {$c < 3 || ($c - 3)%3 == 2} { to_rail [expr {$G(dn$c,cx) + 0.22}] $G(dn$c,cy) $YNB }
}
# inverters: output from the nfet's west strip to the pfet's, on metal3, dropping onto its bandn track
foreach k {0 1 2} {
    set x [expr {$G(dn$k,cx) - 0.22}]
    v1v $x $G(dn$k,cy); v2 $x $G(dn$k,cy); v1v $x $G(dp$k,cy); v2 $x $G(dp$k,cy)
    vw m3 $x $G(dn$k,cy) $G(dp$k,cy)
    v2 $x $TRK(bandn$k)
}
# NAND3: series nfets, parallel pfets; the outputs (seln0..7) gather on a metal2 bar over the pfet row
set YDY [expr {$YDV + 0.7}]
for {set i 0} {$i < 8} {incr i} {
    set c0 [expr {3 + 3*$i}]
    set c1 [expr {$c0 + 1}]
    set c2 [expr {$c0 + 2}]
    foreach {a b} [list $c0 $c1 $c1 $c2] {
        hw m1 [expr {$G(dn$a,cx) + 0.22}] [expr {$G(dn$b,cx) - 0.22}] $G(dn$a,cy) 0.23
    }
    foreach c [list $c0 $c1 $c2] {
        set x [expr {$G(dp$c,cx) - 0.22}]
        v1v $x $G(dp$c,cy); vw m2 $x $G(dp$c,cy) $YDY 0.26
    }
    hw m2 [expr {$G(dp$c0,cx) - 0.35}] [expr {$G(dp$c2,cx) - 0.09}] $YDY 0.36
    set XSEL($i) [expr {$G(dn$c0,cx) - 0.22}]
    v1v $XSEL($i) $G(dn$c0,cy); v2 $XSEL($i) $G(dn$c0,cy)
    v2 $XSEL($i) $YDY
}

# ---------------------------------------------------------------- core placement
set YCT 12.3      ;# top of the MIM, which lies over the core channel's west end
# NMOS row, rings on the vss rail. Reference: nref's and nwide's fingers (4 x 1) in one generator
# cell, pairs sharing a drain strip: eight nwide pairs, the two nref pairs, eight nwide pairs.
fet ref  sky130_fd_pr__nfet_01v8 46.0 $YNB 4 1 36
# Where abutted rings differ in height, their shared side gets no contacts (the two cells' contact
# rows would not line up); those rings are tied along their other sides.
fet nfol sky130_fd_pr__nfet_01v8 $G(ref,xr) $YNB 4 1 1 grc 0
fet susn sky130_fd_pr__nfet_01v8_lvt $G(nfol,xr) $YNB 5 0.5 2 glc 0 grc 0
fet suin sky130_fd_pr__nfet_01v8 $G(susn,xr) $YNB 1.5 3 1 glc 0
# rref, rvgs and rgm: one res_high_po_0p35 snake each, all with 3.08 um legs; Magic extracts
# 56.70, 31.02 and 124.11 um (schematic 57, 31, 124)
set RY [expr {$YNB - 0.21}]
put rref sky130_fd_pr__res_high_po_0p35 [expr {$G(suin,xr) + 1.5}] $RY 0 l 3.08 nx 19 snake 1 guard 1
put rvgs sky130_fd_pr__res_high_po_0p35 [expr {$G(rref,x2) + 0.5}] $RY 0 l 3.08 nx 11 snake 1 guard 1
put rgm sky130_fd_pr__res_high_po_0p35 [expr {$G(rvgs,x2) + 0.5}] $RY 0 l 3.08 nx 40 snake 1 guard 1
# Gm mirror; ngmm is 7 fingers of 2.085 um, as the schematic gives it
fet ngmx sky130_fd_pr__nfet_01v8 [expr {$G(rgm,x2) + 0.7}] $YNB 2 1 1 grc 0
fet ngmm sky130_fd_pr__nfet_01v8 $G(ngmx,xr) $YNB 2.085 1 7 glc 0
# vpre divider, res_xhigh_po 1 um wide (the generator's width limit lifted to 1 um), lying down
put rbot sky130_fd_pr__res_xhigh_po_0p69 [expr {$G(ngmm,xr) + 0.7}] $RY 1 w 1.0 wmax 1.0 l 10.7 guard 1
put rtop sky130_fd_pr__res_xhigh_po_0p69 $G(rbot,x1) [expr {$G(rbot,y2) + 0.3}] 1 w 1.0 wmax 1.0 l 12 guard 1
# low reference, replica amplifier's mirror (amir, amo: 2 x 2 fingers of 3 um, ABBA), then the replica's
# tail and input drawn as the delay cell draws its own: the vbn diode (nvbn, 5 fingers of 4 x 0.5)
# and rtail (5 more) share one diffusion, as the ring's tails are 10 such fingers; rin is 2 fingers
# of 4.25 x 0.5 between two dummies on its source node, as each side of the cell's pair is. Then
# the converter's bias diode.
set x [expr {$G(rtop,x2) + 0.7}]
fet lows sky130_fd_pr__nfet_01v8 $x $YNB 4 1 5 grc 0
fet amir sky130_fd_pr__nfet_01v8 $G(lows,xr) $YNB 3 2 8 glc 0 grc 0
fet rtail sky130_fd_pr__nfet_01v8 $G(amir,xr) $YNB 4 0.5 10 glc 0 grc 0
fet rin sky130_fd_pr__nfet_01v8 $G(rtail,xr) $YNB 4.25 0.5 4 grc 0
fet nvbc sky130_fd_pr__nfet_01v8 $G(rin,xr) $YNB 4 1 1 glc 0

# PMOS row, rings hanging from the core vdd rail; the three devices in wells of their own (gma, gmb,
# the amplifier pair) hang 0.8 um lower, clear of the rail, with 1.8 um between ring sides for the
# well spacing
proc pfet {name dev xl w l nf {own 0} args} {
    global YPT
    set m [expr {[dict exists $args m] ? [dict get $args m] : 1}]
    set fh [expr {[dict exists $args topc] ? $w + 0.615 : $w + 0.97}]
    set gy [expr {($m-1)*($fh + 0.21) + $fh + 0.69}]
    fet $name $dev $xl [expr {$YPT - ($own ? 0.8 : 0) - $gy}] $w $l $nf {*}$args
}
# pref and pdio interleaved in one cell of 10 fingers, drains on the even strips: pref's (refa) on 0,
# 4, 8 and pdio's (pgate) on 2, 6, 10, so the fingers run A B B A A B B A A B; gate contacts at the
# bottom only, so the source strips rise straight to the vdd ring side
pfet pm sky130_fd_pr__pfet_01v8_lvt 62.0 1.6 1 10 0 topc 0
pfet supu sky130_fd_pr__pfet_01v8 [expr {$G(susn,xl) - 5.0}] 1.5 6 2
# transconductor group over rgm, the bandy riser passing between gma's and gmb's wells
pfet pib1 sky130_fd_pr__pfet_01v8_lvt [expr {$XBY - 5.02 - 1.8 - 6.26 - 0.9}] 1.6 1 3
pfet gma sky130_fd_pr__pfet_01v8_lvt [expr {$G(pib1,xr) + 1.8}] 5 0.35 8 1
pfet gmb sky130_fd_pr__pfet_01v8_lvt [expr {$G(gma,xr) + 1.8}] 5 0.35 8 1
pfet pib2 sky130_fd_pr__pfet_01v8_lvt [expr {$G(gmb,xr) + 1.8}] 1.6 1 3
pfet atail sky130_fd_pr__pfet_01v8_lvt $G(lows,xl) 2.4 1 20
pfet amp sky130_fd_pr__pfet_01v8_lvt [expr {$G(atail,xr) + 1.8}] 5 1 32 1
# replica loads, one block like each of the delay cell's: two rows of 5 fingers (l 0.35), 3 diode
# fingers (rdiode) in the middle of the lower row, the other 7 on vbp (rload). Its fingers are 1 um,
# half the cell's 2 um, since 3 and 7 fingers of 2 um cannot be halved.
pfet rl sky130_fd_pr__pfet_01v8_lvt [expr {$G(amp,xr) + 1.8}] 1 0.35 5 0 m 2 grc 0
pfet pvbc sky130_fd_pr__pfet_01v8_lvt $G(rl,xr) 1.6 1 5 0 glc 0 grc 0
pfet lowd sky130_fd_pr__pfet_01v8_lvt $G(pvbc,xr) 1 0.35 1 0 glc 0

# loop compensation MIM over the channel and the reference's west end
put cref sky130_fd_pr__cap_mim_m3_1 46.5 [expr {$YCT - 10.4}] 0 w 10 l 10

# ---------------------------------------------------------------- rails and ring ties
set XE [expr {$G(pw0,xr) + 0.5}]
rect m1 0 0 $XE 0.8                                    ;# vss rail, clear of the bottom gate contacts
rect m1 0 [expr {$YPT - 0.115}] $XE [expr {$YPT + 0.5}] ;# core vdd rail
# the decode's vdd ring side climbs the west edge to the core vdd rail
rect m1 0.1 [expr {$YDV - 0.115}] [expr {$XD + 0.5}] [expr {$YDV + 0.115}]
rect m1 0.1 [expr {$YDV - 0.115}] 0.5 [expr {$YPT + 0.5}]
# NMOS rings, bottom sides (vss)
foreach {a b} {ref suin ngmx ngmm lows nvbc} { tie $YNB [expr {$G($a,xl) + 0.3}] [expr {$G($b,xr) - 0.3}] }
foreach r {rref rvgs rgm rbot} { tie $YNB [expr {$G($r,x1) + 0.5}] [expr {$G($r,x2) - 0.5}] }
tie [expr {$G(rtop,y1) + 0.21}] [expr {$G(rtop,cx) - 5.0}] [expr {$G(rtop,x2) - 0.5}]
vw m1 [expr {$G(rtop,x2) - 0.7}] 0.5 [expr {$G(rtop,y1) + 0.3}] 0.3
# PMOS rings, top sides (vdd, or the well's own net for gma, gmb and the amplifier pair)
foreach {a b} {pm pm supu supu pib1 pib1 pib2 pib2 atail atail rl lowd gma gma gmb gmb} {
    tie $G($a,yt) [expr {$G($a,xl) + 0.3}] [expr {$G($b,xr) - 0.3}]
}
box [expr {$G(amp,xl) - 0.085}]um [expr {$G(amp,yb) + 0.5}]um [expr {$G(amp,xl) + 0.085}]um [expr {$G(amp,yt) - 0.5}]um
sky130::mcon_draw vert

# vdd straps from the bank's source buses down to the core vdd rail, between the switches; each lands
# over a drain strip, clear of the source bus's own ties. The last one lands over the amplifier pair,
# clear of pvbc's source ties on the core rail.
proc bankx {x} {
    global G
    foreach n {pw1 pw3 pw5 pw6 pbandy pw7 pw4 pw2 pw0} {
        if {$x > $G($n,xl) && $x < $G($n,xr)} {
            set j [expr {int(round(($x - $G($n,cx))/$G($n,dx) + $G($n,nf)/2.0))}]
            if {$j % 2 == 0} { incr j [expr {$j < $G($n,nf) ? 1 : -1}] }
            return [sx $n $j]
        }
    }
}
foreach x {22.5 53.0 96.0 140.0 170.0 214.0 247.0 266.0} {
    set x [bankx $x]
    v1 $x $YPT; m3link $x $YPT [expr {$YBC + 0.3}]
}

# ---------------------------------------------------------------- switch channel
set YVBN [expr {$YPT + 1.5}]          ;# vbn trunk, metal2
proc ysel {i} { global YPT; expr {$YPT + 1.3 + 0.65*$i} }   ;# seln tracks, metal4
hw m2 [expr {$G(sw1,cx) + 2.5}] $XE $YVBN 1.4
foreach i {0 1 2 3 4 5 6 7} {
    set n sw$i
    set xg [expr {$G($n,cx) - 3.0}]
    set xv [expr {$G($n,cx) + 3.0}]
    # keep the vbn riser clear of the select risers that climb from the decode
    foreach s [array names XSEL] {
        if {abs($xv - $XSEL($s)) < 0.8} { set xv [expr {$XSEL($s) + 0.8}] }
    }
    # select line: decode output riser, metal4 track, drop to the switch's bottom gate bar
    vw m3 $XSEL($i) $G(dn[expr {3 + 3*$i}],cy) [ysel $i]
    v3 $XSEL($i) [ysel $i]
    hw m4 $XSEL($i) $xg [ysel $i] 0.3
    v3 $xg [ysel $i]
    vw m3 $xg [ysel $i] $G($n,gb)
    v12 $xg $G($n,gb)
    # vbn: the switch's lower bus down to the trunk
    m3link $xv [expr {$G($n,cy) - 0.9}] $YVBN
}

# ---------------------------------------------------------------- core wiring
# Channel tracks (metal2) between the NMOS and PMOS rows, several nets sharing a height where their
# spans do not meet. Each device terminal reaches its track on its own metal3 drop at a chosen x.
set k 0
foreach nets {{refb vbc} pgate {refa start gmsa gmsb ampd} {refc gmx vdd} {vpre vbp} {bandy rep} low} {
    foreach net $nets { set TK($net) [expr {7.8 + 0.6*$k}] }
    incr k
}
proc drop {net x y} { global TK TX; m3link $x $y $TK($net); lappend TX($net) $x }
# metal1 and a contact row over a snake resistor's end (its generator leaves the end on local
# interconnect)
proc head {x yc} { box [expr {$x-0.085}]um [expr {$yc-0.9}]um [expr {$x+0.085}]um [expr {$yc+0.9}]um; sky130::mcon_draw vert }
proc down {x y} { v1 $x $y; vw m2 $x $y $::YNB 0.26; v1 $x $::YNB }   ;# source strip to the vss ring side
proc up {x y} { v1 $x $y; vw m2 $x $y $::YPT 0.26; v1 $x $::YPT }      ;# source strip to the vdd ring side

# reference pair: vss on the lower bus; nwide's drains (refc) on the upper bus, joined to the metal2
# gate bar over nwide's top contacts; nref's drains (refa) on a middle piece of the upper bus, its
# gates (refb) on a metal1 bar along the bottom contacts
set n ref
set yu [expr {$G($n,cy) + 1.3}]
set yl [expr {$G($n,cy) - 1.3}]
bus $n [evens $n] $yl
foreach j [evens $n] { if {$j % 4 == 2} { vw m2 [sx $n $j] $yl $YNB 0.26; v1 [sx $n $j] $YNB } }
set wl {}; for {set j 1} {$j < 16} {incr j 2} { lappend wl $j }
set wr {}; for {set j 21} {$j < 36} {incr j 2} { lappend wr $j }
bus $n $wl $yu
bus $n $wr $yu
bus $n {17 19} $yu
hw m2 [expr {[fx $n 0] - 0.13}] [expr {[fx $n 35] + 0.13}] $G($n,gt) 0.36
for {set k 0} {$k < 36} {incr k} { if {$k < 16 || $k > 19} { v1 [fx $n $k] $G($n,gt) } }
foreach j {1 5 9 13 23 27 31 35} { vw m2 [sx $n $j] $yu $G($n,gt) 0.26 }
gbar $n b 16 19
drop refa [sx $n 17] $yu
v1 [fx $n 19] $G($n,gb); drop refb [fx $n 19] $G($n,gb)
drop refc [sx $n 33] $G($n,gt)

# nfol: gate (refa) out west over the shared ring side; source (refb) to susn's gate bar on metal2
set n nfol
set x [expr {$G($n,xl) - 0.38}]
hw m1 [expr {$x - 0.2}] [fx $n 0] $G($n,gt) 0.23
v1 $x $G($n,gt); drop refa $x $G($n,gt)
v1 [sx $n 0] 2.5; drop pgate [sx $n 0] 2.5
v1 [sx $n 1] 4.5
vw m2 [sx $n 1] 4.5 $G(susn,gt) 0.26
hw m2 [sx $n 1] [sx susn 1] $G(susn,gt) 0.3
gbar susn t 0 1
v1 [sx susn 1] $G(susn,gt)
drop refb [expr {$G(susn,xl) + 0.19}] $G(susn,gt)
# susn: vss on the lower bus, start from its drain
set n susn
bus $n {0 2} [expr {$G($n,cy) - 1.3}]
foreach j {0 2} { vw m2 [sx $n $j] [expr {$G($n,cy) - 1.3}] $YNB 0.26; v1 [sx $n $j] $YNB }
v1 [sx $n 1] [expr {$G($n,cy) + 1.0}]; drop start [sx $n 1] [expr {$G($n,cy) + 1.0}]
# suin: drain to pgate, gate to start, source to vss (and the pull-up's vss gates land here)
set n suin
v1 [sx $n 0] $G($n,cy); drop pgate [sx $n 0] $G($n,cy)
v1 $G($n,cx) $G($n,gt); drop start $G($n,cx) $G($n,gt)
down [sx $n 1] $G($n,cy)
v2 [sx $n 1] $G($n,cy)

# resistors: leg k of a snake lies at cx + (k - (nx-1)/2)*0.83; its ends are 0.46 um below (first
# leg) or above (last leg, odd nx) the centre
proc leg {r nx k} { global G; expr {$G($r,cx) + ($k - ($nx-1)/2.0)*0.83} }
set xa [leg rref 19 0];  set ya [expr {$G(rref,cy) - 0.46}]
set xb [leg rref 19 18]; set yb [expr {$G(rref,cy) + 0.46}]
set xc [leg rvgs 11 0];  set yc [expr {$G(rvgs,cy) - 0.46}]
set xd [leg rvgs 11 10]; set yd [expr {$G(rvgs,cy) + 0.46}]
foreach {x y} [list $xa $ya $xb $yb $xc $yc $xd $yd] { head $x $y }
v1 $xa $ya; drop refc $xa $ya                        ;# rref: refc end
hw m1 $xb $xc $G(rref,cy) 0.23                       ;# rref's and rvgs's refb ends
v1 [expr {($xb+$xc)/2}] $G(rref,cy); drop refb [expr {($xb+$xc)/2}] $G(rref,cy)
mc [expr {$G(rvgs,x2) - 0.21}] $yd                   ;# rvgs's vss end to its own ring
hw m1 $xd [expr {$G(rvgs,x2) - 0.21}] $yd 0.23
set xa [leg rgm 40 0];  set xb [leg rgm 40 39]; set ya [expr {$G(rgm,cy) - 0.46}]
head $xa $ya; head $xb $ya
v1 $xa $ya; drop gmsa $xa $ya
v1 $xb $ya; drop gmsb $xb $ya
# vpre divider: the two west ends joined (vpre, also a port strap down to the bottom edge), rtop's
# east end to vdd, rbot's east end down to the vss rail
set xw [expr {$G(rbot,cx) - 6.3475}]
vw m1 $xw $G(rbot,cy) $G(rtop,cy) 0.3
v12 $xw 3.2
vw m3 $xw 0 $TK(vpre); v2 $xw $TK(vpre); lappend TX(vpre) $xw
v1 [expr {$G(rtop,cx) + 6.9975}] $G(rtop,cy); drop vdd [expr {$G(rtop,cx) + 6.9975}] $G(rtop,cy)
vw m1 [expr {$G(rbot,cx) + 6.3475}] 0.5 $G(rbot,cy) 0.9

# ngmx (diode) and ngmm: gates on one metal1 bar (gmx); ngmm's drains (bandy) on the upper bus, out
# on a channel track to the metal3 riser that climbs to pbandy
set n ngmm
gbar $n t 0 6
bus $n {0 2 4 6} [expr {$G($n,cy) - 0.5}]
bus $n {1 3 5 7} [expr {$G($n,cy) + 0.5}]
foreach j {0 4} { vw m2 [sx $n $j] [expr {$G($n,cy) - 0.5}] $YNB 0.26; v1 [sx $n $j] $YNB }
drop bandy [sx $n 5] [expr {$G($n,cy) + 0.5}]
lappend TX(bandy) $XBY
m3link $XBY $TK(bandy) [expr {$YBC - 0.3}]
v1 [fx $n 0] $G($n,gt); drop gmx [fx $n 0] $G($n,gt)
rect m1 [expr {[sx ngmx 0] - 0.115}] 3.2 [expr {[sx ngmx 0] + 0.48}] [expr {$G(ngmx,gt) + 0.115}]
rect m1 [expr {$G(ngmx,cx)}] [expr {$G(ngmm,gt) - 0.115}] [fx ngmm 0] [expr {$G(ngmm,gt) + 0.115}]
down [sx ngmx 1] $G(ngmx,cy)

# lows: drains (low) on the upper bus, gates (refb) on a metal1 bar
set n lows
bus $n {0 2 4} [expr {$G($n,cy) - 1.3}]
foreach j {0 4} { vw m2 [sx $n $j] [expr {$G($n,cy) - 1.3}] $YNB 0.26; v1 [sx $n $j] $YNB }
bus $n {1 3 5} [expr {$G($n,cy) + 1.3}]
drop low [sx $n 3] [expr {$G($n,cy) + 1.3}]
gbar $n t 0 4
v1 [fx $n 0] $G($n,gt); drop refb [fx $n 0] $G($n,gt)

# amir/amo: pairs ABBA; every gate on one metal2 bar over the top contacts, amir's drains (A)
# climbing to that bar, amo's (B) on the upper bus
set n amir
set cy $G($n,cy)
hw m2 [expr {[fx $n 0] - 0.13}] [expr {[fx $n 7] + 0.13}] $G($n,gt) 0.36
for {set k 0} {$k < 8} {incr k} { v1 [fx $n $k] $G($n,gt) }
foreach j {1 7} { v1 [sx $n $j] [expr {$cy + 0.5}]; vw m2 [sx $n $j] [expr {$cy + 0.5}] $G($n,gt) 0.26 }
bus $n {0 2 4 6 8} [expr {$cy - 0.5}]
foreach j {0 8} { vw m2 [sx $n $j] [expr {$cy - 0.5}] $YNB 0.26; v1 [sx $n $j] $YNB }
bus $n {3 5} [expr {$cy + 0.5}]
drop ampd [fx $n 1] $G($n,gt)
drop vbp $G($n,cx) [expr {$cy + 0.5}]
# nvbn (fingers 0-4, drains on strips 0 2 4) and rtail (fingers 5-9, drains on 6 8 10): sources
# (odd strips) on the lower bus, gates (vbn) on one metal1 bar, nvbn's drains climbing to it
set n rtail
set cy $G($n,cy)
gbar $n t 0 9
bus $n {1 3 5 7 9} [expr {$cy - 1.5}]
foreach j {1 9} { vw m2 [sx $n $j] [expr {$cy - 1.5}] $YNB 0.26; v1 [sx $n $j] $YNB }
bus $n {0 2 4} [expr {$cy + 1.0}]
foreach j {0 4} { vw m2 [sx $n $j] [expr {$cy + 1.0}] $G($n,gt) 0.26; v1 [sx $n $j] $G($n,gt) }
# rtail's drains (reptail) run on to rin's sources and dummies, whose gates join them
set yr [expr {$cy + 1.0}]
foreach j {6 8 10} { v1 [sx rtail $j] $yr }
foreach j {0 1 3 4} { v1 [sx rin $j] $yr }
hw m2 [expr {[sx rtail 6] - 0.13}] [expr {[sx rin 4] + 0.13}] $yr 0.36
set XVBN [expr {($G(atail,xr) + $G(amp,xl))/2}]
hw m1 $XVBN [fx rtail 0] $G(rtail,gt) 0.23
v1 $XVBN $G(rtail,gt); m3link $XVBN $G(rtail,gt) $YVBN   ;# vbn up to the trunk, between two wells
# rin: drain (rep) out west on metal2 under the reptail bus, to a riser over rtail; gates (vdd) on a
# metal1 bar along the top contacts; the dummies' bottom contacts joined to their outer strips
set n rin
set yr [expr {$G(rtail,cy) - 0.5}]
v1 [sx $n 2] $yr
hw m2 [fx rtail 8] [sx $n 2] $yr 0.36
drop rep [fx rtail 8] $yr
gbar $n t 1 2
v1 [sx $n 2] $G($n,gt); drop vdd [sx $n 2] $G($n,gt)
rect m1 [expr {[sx $n 0] - 0.115}] [expr {$G($n,gb) - 0.115}] [expr {[fx $n 0] + 0.1}] [expr {$G($n,cy) - 1.9}]
rect m1 [expr {[fx $n 3] - 0.1}] [expr {$G($n,gb) - 0.115}] [expr {[sx $n 4] + 0.115}] [expr {$G($n,cy) - 1.9}]
# nvbc: diode, vbc out
set n nvbc
rect m1 [expr {[sx $n 0] - 0.115}] [expr {$G($n,cy) + 1.8}] [expr {[sx $n 0] + 0.35}] [expr {$G($n,gt) + 0.115}]
v1 [sx $n 0] $G($n,cy); drop vbc [sx $n 0] $G($n,cy)
down [sx $n 1] $G($n,cy)

# pref and pdio: pref's drains on the upper bus, pdio's on the lower one, which drops to the gate bar
set n pm
foreach j {1 3 5 7 9} { vw m1 [sx $n $j] $G($n,cy) [expr {$G($n,yt) - 0.1}] 0.23 }
bus $n {0 4 8} [expr {$G($n,cy) + 0.4}]
bus $n {2 6 10} [expr {$G($n,cy) - 0.4}]
gbar $n b 0 9
foreach j {2 6} { v1 [sx $n $j] $G($n,gb); vw m2 [sx $n $j] $G($n,gb) [expr {$G($n,cy) - 0.4}] 0.26 }
drop refa [sx $n 4] [expr {$G($n,cy) + 0.4}]
drop pgate [sx $n 6] $G($n,gb)
# supu: vdd, startm inside, start out; both gates (vss) down to suin's source
set n supu
up [sx $n 0] $G($n,cy)
v1 [sx $n 2] $G($n,cy); drop start [sx $n 2] $G($n,cy)
gbar $n b 0 1
v1 [sx suin 1] $G($n,gb); m3link [sx suin 1] $G($n,gb) $G(suin,cy)
# pib1, pib2, pvbc, atail: pgate mirrors
foreach {n d dn} {pib1 gmsa 1 pib2 gmsb 1 pvbc vbc 1 atail {} 0} {
    set cy $G($n,cy)
    bus $n [evens $n] [expr {$cy + 0.4}]
    foreach j [evens $n] { if {$j % 4 == 0 || $G($n,nf) < 6} { vw m2 [sx $n $j] [expr {$cy + 0.4}] $YPT 0.26; v1 [sx $n $j] $YPT } }
    bus $n [odds $n] [expr {$cy - 0.4}]
    if {$d ne ""} { drop $d [sx $n $dn] [expr {$cy - 0.4}] }
    gbar $n b 0 [expr {$G($n,nf) - 1}]
}
v1 [fx pib1 2] $G(pib1,gb); drop pgate [fx pib1 2] $G(pib1,gb)
v1 [fx pib2 2] $G(pib2,gb); drop pgate [fx pib2 2] $G(pib2,gb)
v1 [fx pvbc 4] $G(pvbc,gb); drop pgate [fx pvbc 4] $G(pvbc,gb)
v1 [fx atail 4] $G(atail,gb); drop pgate [fx atail 4] $G(atail,gb)
# atail's drains (amps) run east on to the amplifier's well tie
hw m2 [sx atail 19] $G(amp,xl) [expr {$G(atail,cy) - 0.4}] 0.36
v1 $G(amp,xl) [expr {$G(atail,cy) - 0.4}]
# vdd from the core rail down to rtop's east end (and on the vdd track to rin's gate)
set xe [expr {$G(rtop,cx) + 6.9975}]
v1 $xe $YPT; m3link $xe $G(rtop,cy) $YPT

# gma, gmb: sources on the upper bus, tied up to their own wells' ring; drains on the lower bus;
# gates on a metal1 bar along the bottom contacts
foreach n {gma gmb} {
    set cy $G($n,cy)
    bus $n [evens $n] [expr {$cy + 1.5}]
    foreach j {0 4 8} { vw m2 [sx $n $j] [expr {$cy + 1.5}] $G($n,yt) 0.26; v1 [sx $n $j] $G($n,yt) }
    bus $n [odds $n] [expr {$cy - 1.5}]
    gbar $n b 0 7
}
set c $G(gma,cx)
drop gmsa [expr {[sx gma 0] + 0.17}] [expr {$G(gma,cy) + 1.5}]
set XVSS [expr {$c + 0.91}]        ;# gma's drain to the vss rail
v2 $XVSS [expr {$G(gma,cy) - 1.5}]; vw m3 $XVSS 0.3 [expr {$G(gma,cy) - 1.5}]; v12 $XVSS 0.3
set XVC [expr {$c - 0.69}]         ;# vctrl port strap
v12 $XVC $G(gma,gb); vw m3 $XVC 0 $G(gma,gb)
set c $G(gmb,cx)
drop gmsb [expr {[sx gmb 0] + 0.16}] [expr {$G(gmb,cy) + 1.5}]
drop gmx [expr {$c - 0.65}] [expr {$G(gmb,cy) - 1.5}]
v1 [expr {$c + 1.25}] $G(gmb,gb); drop vpre [expr {$c + 1.25}] $G(gmb,gb)

# amplifier pair, fingers A A B B B B A A twice over: amps on the upper bus (to the well tie on the
# ring's west side), ampd (A drains) in the middle, vbp (B drains) low; A gates (rep) on a metal2 bar
# over the top contacts, B gates (low) on one under the bottom contacts
set n amp
set cy $G($n,cy)
bus $n [evens $n] [expr {$cy + 1.5}]
hw m2 $G($n,xl) [sx $n 0] [expr {$cy + 1.5}] 0.36
v1 $G($n,xl) [expr {$cy + 1.5}]
bus $n {1 7 9 15 17 23 25 31} $cy
bus $n {3 5 11 13 19 21 27 29} [expr {$cy - 1.5}]
hw m2 [expr {[fx $n 0] - 0.13}] [expr {[fx $n 31] + 0.13}] $G($n,gt) 0.36
foreach k {0 1 6 7 8 9 14 15 16 17 22 23 24 25 30 31} { v1 [fx $n $k] $G($n,gt) }
hw m2 [expr {[fx $n 2] - 0.13}] [expr {[fx $n 29] + 0.13}] $G($n,gb) 0.36
foreach k {2 3 4 5 10 11 12 13 18 19 20 21 26 27 28 29} { v1 [fx $n $k] $G($n,gb) }
drop rep [fx $n 1] $G($n,gt)
drop ampd [sx $n 15] $cy
drop vbp [sx $n 3] [expr {$cy - 1.5}]
drop low [fx $n 10] $G($n,gb)

# replica load block: sources (vdd, odd strips) on metal2 from the lower row up through the upper
# one to the ring; drains (rep, even strips) on metal2 from the upper row down through the lower one
# to a bar under the block; the lower row's middle fingers (rdiode) on a metal1 bar below it that
# strip 2 reaches down to; the upper row's gates and the lower row's outer two (rload) on a bar
# above the block, whose metal3 drop leaves past the east end
set n rl
set yL [rowy $n 0]
set yU [rowy $n 1]
set yR [expr {$G($n,cy) - 2.2}]
for {set j 0} {$j <= 5} {incr j} { v1 [sx $n $j] $yL; v1 [sx $n $j] $yU }
foreach j {1 3 5} { vw m2 [sx $n $j] $yL $YPT 0.26; v1 [sx $n $j] $YPT }
foreach j {0 2 4} { vw m2 [sx $n $j] $yR $yU 0.26 }
hw m2 [expr {[sx $n 0] - 0.13}] [expr {[sx $n 4] + 0.13}] $yR 0.36
set yLb [expr {$yL - 0.5 - 0.32}]
set yUt [expr {$yU + 0.5 + 0.32}]
hw m1 [expr {[fx $n 1] - 0.155}] [expr {[fx $n 3] + 0.155}] $yLb 0.23
rect m1 [expr {[sx $n 2] - 0.115}] $yLb [expr {[sx $n 2] + 0.115}] $yL
foreach k {0 4} { hw m1 [expr {[fx $n $k] - 0.185}] [expr {[fx $n $k] + 0.185}] $yLb 0.23 }
set xp [expr {$G($n,cx) + 2.05}]
hw m1 [expr {[fx $n 0] - 0.155}] [expr {$xp + 0.18}] $yUt 0.23
foreach k {0 4} { vw m1 [fx $n $k] [expr {$yL + 0.82}] [expr {$yU - 0.82}] 0.23 }
foreach k {1 2 3} {   ;# unused contacts between the rows, widened to the minimum metal1 area
    hw m1 [expr {[fx $n $k] - 0.185}] [expr {[fx $n $k] + 0.185}] [expr {$yL + 0.82}] 0.23
    hw m1 [expr {[fx $n $k] - 0.185}] [expr {[fx $n $k] + 0.185}] [expr {$yU - 0.82}] 0.23
}
drop rep [sx $n 2] $yR
v1 $xp $yUt; drop vbp $xp $yUt
# lowd: diode, drain (low) out
set n lowd
rect m1 [expr {[sx $n 0] - 0.115}] [expr {$G($n,gb) - 0.115}] [expr {$G($n,cx) - 0.05}] [expr {$G($n,cy) - 0.37}]
v1 [sx $n 0] [expr {$G($n,cy) + 0.25}]; drop low [sx $n 0] [expr {$G($n,cy) + 0.25}]
up [sx $n 1] $G($n,cy)

padfill gma t 0 7; padfill gmb t 0 7; padfill lowd t 0 0

# loop compensation MIM: top plate (refa) out west on metal4, bottom plate (vss) down to the rail
# (the via stack keeps 1.34 um from the cap's edge)
set x [expr {$G(cref,x1) - 1.5}]
hw m4 [expr {$x - 0.2}] [expr {$G(cref,x1) + 1.0}] $TK(refa) 0.5
v2 $x $TK(refa); v3 $x $TK(refa); lappend TX(refa) $x
rect m3 [expr {$x - 0.3}] [expr {$TK(refa) - 0.25}] [expr {$x + 0.3}] [expr {$TK(refa) + 0.25}]
set x [expr {$G(cref,x1) + 0.7}]
vw m3 $x 0.3 [expr {$G(cref,y1) + 0.6}] 0.4
v12 $x 0.3

# vbc and vbp run to the east edge
lappend TX(vbc) [expr {$XE - 0.2}]
lappend TX(vbp) [expr {$XE - 0.2}]

# channel tracks
foreach net [array names TX] {
    set xs $TX($net)
    hw m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.14}] [expr {[tcl::mathfunc::max {*}$xs] + 0.14}] $TK($net) 0.3
}

# ---------------------------------------------------------------- ports
# vbn, vbp and vbc: metal3 straps 3 um long on the east edge, which faces the ring
proc strap {y h} {
    global XE
    rect m3 [expr {$XE - 3.0}] [expr {$y - $h/2.0}] $XE [expr {$y + $h/2.0}]
    foreach x {2.6 1.9 1.2 0.5} { v2 [expr {$XE - $x}] $y }
}
strap $YVBN 1.2
strap $TK(vbp) 1.0
strap $TK(vbc) 1.0
proc pin {name layer x y} { box ${x}um ${y}um ${x}um ${y}um; label $name center $layer }
pin vbn m3 [expr {$XE - 1.5}] $YVBN
pin vbp m3 [expr {$XE - 1.5}] $TK(vbp)
pin vbc m3 [expr {$XE - 1.5}] $TK(vbc)
pin vdd m1 [expr {$XE/2}] [expr {$YTOP - 0.5}]
pin vss m1 0.5 0.4
foreach k {0 1 2} { pin band$k m2 0.2 $TRK(band$k) }
pin vctrl m3 $XVC 0.2
pin vpre m3 $xw 0.2

gds write bias.gds
quit -noprompt
