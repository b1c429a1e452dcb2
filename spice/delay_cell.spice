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
Xdiode out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the tail at 0.8 V swing
Xload out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wider than the diode for band 7 at 1.71 V
.ends delay_cell_side
