* Differential delay cell

.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* input pair and loads, one side each
Xsidep inp outn tail vbp vdd vss delay_cell_side
Xsiden inn outp tail vbp vdd vss delay_cell_side

* tail
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ saturated at 1.2 mA and 1.71 V, twice the pair area

.ends delay_cell

* One side of the cell, also the bias generator's replica
.subckt delay_cell_side in out tail vbp vdd vss
Xin out in tail vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 8.5 um2 for offset
Xdiode out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ under half the tail at 0.85 V swing, small gate for speed
Xload out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ carries band 7 at 125 C and 1.71 V with vbp above ground
.ends delay_cell_side
