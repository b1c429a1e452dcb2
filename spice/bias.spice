* Replica bias generator

.subckt bias vctrl band0 band1 band2 vbn vbp vbc vpre vdd vss

* reference current, a PTAT share (Vgs(nref) - Vgs(nwide) over rref) and a falling share (Vgs(nref) over rvgs)
* Their sum keeps the reference near 23 uA from -40 to 125 C, and both resistors are res_high_po
* with rgm, so I0/Gm is a resistor ratio.
Xnref refa refb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sinks more than the mirror gives
Xnfol pgate refa refb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrref refb refc vss sky130_fd_pr__res_high_po w=0.35 l=57
Xrvgs refb vss vss sky130_fd_pr__res_high_po w=0.35 l=31
Xnwide refc refc vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 8x nref, weak inversion
Xpref refa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps nfol saturated
Xpdio pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcref refa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ loop compensation

* start-up, released once refb rises
* The pull-up is two middle-bin devices in series, because a single w=0.42 l=20 device
* drew a negative Pclm under mismatch at ss_hot.
Xsupu1 startm vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak pull-up
Xsupu2 start vss startm vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsusn start refb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, so refb releases it at ss and -40 C
Xsuin pgate start vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak, so the loop can take over

* converter bias
Xpvbc vbc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnvbc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the converter tail

* preset and transconductor reference, 0.472 of vdd
Xrtop vdd vpre vss sky130_fd_pr__res_xhigh_po w=1 l=12 $ 12 kohm source pulls the filter in 3 us
Xrbot vpre vss vss sky130_fd_pr__res_xhigh_po w=1 l=10.7

* vctrl transconductor, degenerated lvt pair
Xpib1 gmsa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xpib2 gmsb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xgma vss vctrl gmsa gmsa sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ own well and weak inversion for headroom at vctrl 1.2 V
Xgmb gmx vpre gmsb gmsb sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xrgm gmsa gmsb vss sky130_fd_pr__res_high_po w=0.35 l=124 $ sets Gm, same type and width as rref
Xngmx gmx gmx vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xngmm bandy gmx vss vss sky130_fd_pr__nfet_01v8 w=14.595 l=1 ad=4.2325 as=4.2325 pd=29.77 ps=29.77 $ band unit, re-centred on the extracted ring
Xpbandy bandy bandy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.1 l=0.5 ad=4.6690 as=4.6690 pd=32.78 ps=32.78 $ as the bank, 14 fingers of 1.15

* band select decode
Xinvb0 band0 bandn0 vdd vss bias_inv
Xinvb1 band1 bandn1 vdd vss bias_inv
Xinvb2 band2 bandn2 vdd vss bias_inv
Xsel0 bandn0 bandn1 bandn2 seln0 vdd vss bias_nand3
Xsel1 band0 bandn1 bandn2 seln1 vdd vss bias_nand3
Xsel2 bandn0 band1 bandn2 seln2 vdd vss bias_nand3
Xsel3 band0 band1 bandn2 seln3 vdd vss bias_nand3
Xsel4 bandn0 bandn1 band2 seln4 vdd vss bias_nand3
Xsel5 band0 bandn1 band2 seln5 vdd vss bias_nand3
Xsel6 bandn0 band1 band2 seln6 vdd vss bias_nand3
Xsel7 band0 band1 band2 seln7 vdd vss bias_nand3

* band weights of 20, 25, 31, 38, 47, 58, 71 and 84 fingers of 1.15 um against pbandy's 14, one branch on
* The steps shrink toward band 7, because the cell's frequency follows its tail current less
* closely at the top at ss and 125 C. On the extracted ring the bottom step sets the least overlap
* at ff, 125 C and 1.71 V (fine range 1.24), and band 7 must still pass 625 MHz at ss_hot.
* The bank is at l=0.5 to keep the gate load of bandy low for the bias bandwidth. Band 7 loses
* about 3% of its weight to channel-length modulation, which the overlap allows.
* The switches are standard-threshold devices, because lvt switches leaked 120 uA at ff and 125 C.
Xpw0 bankd0 bandy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=0.5 ad=6.6700 as=6.6700 pd=46.58 ps=46.58
Xsw0 vbn seln0 bankd0 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpw1 bankd1 bandy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.75 l=0.5 ad=8.3375 as=8.3375 pd=58.08 ps=58.08
Xsw1 vbn seln1 bankd1 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpw2 bankd2 bandy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=35.65 l=0.5 ad=10.3385 as=10.3385 pd=71.88 ps=71.88
Xsw2 vbn seln2 bankd2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpw3 bankd3 bandy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=43.7 l=0.5 ad=12.6730 as=12.6730 pd=87.98 ps=87.98
Xsw3 vbn seln3 bankd3 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpw4 bankd4 bandy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=54.05 l=0.5 ad=15.6745 as=15.6745 pd=108.68 ps=108.68
Xsw4 vbn seln4 bankd4 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpw5 bankd5 bandy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=66.7 l=0.5 ad=19.3430 as=19.3430 pd=133.98 ps=133.98
Xsw5 vbn seln5 bankd5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpw6 bankd6 bandy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81.65 l=0.5 ad=23.6785 as=23.6785 pd=163.88 ps=163.88
Xsw6 vbn seln6 bankd6 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xpw7 bankd7 bandy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96.6 l=0.5 ad=28.0140 as=28.0140 pd=193.78 ps=193.78
Xsw7 vbn seln7 bankd7 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58

* tail bias
Xnvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half a tail

* half-cell replica at half width, so it runs at the cell's current density on half the current
* Its devices must stay exactly half of the tail and of each device in delay_cell_side.
Xrtail reptail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrin rep vdd reptail vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
Xrdiode rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrload rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* low level reference, a load diode at fixed current density
Xlowd low low vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/6 of a load diode
Xlows low refb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica amplifier, vbp carries the dominant pole
Xatail amps pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 3x reference, for the pair's gm
Xainr ampd rep amps amps sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, for gm and the tail's headroom at 1.71 V
Xainl vbp low amps amps sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xamir ampd ampd vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ widened with the tail, so amo keeps its headroom at low vbp
Xamo vbp ampd vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends bias

* Inverter
.subckt bias_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, min size
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias_inv

* Three-input NAND
.subckt bias_nand3 a b c y vdd vss
Xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, min size
Xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias_nand3
