* Resistor values at the corner and at 27 C

* stimulus
vxhigh_po top_xhigh_po 0 dc 0.1
vhigh_po top_high_po 0 dc 0.1

* device under test
* every poly resistor type of the blocks, at one size
xxhigh_po top_xhigh_po 0 0 sky130_fd_pr__res_xhigh_po w=1 l=10
xhigh_po top_high_po 0 0 sky130_fd_pr__res_high_po w=1 l=10

* measurements
.control
* take the currents at the corner
op
let xhigh_po_corner = -i(vxhigh_po)
let high_po_corner = -i(vhigh_po)

* take them again at 27 C, with the same models
option temp=27
op
let xhigh_po_27c = -i(vxhigh_po)
let high_po_27c = -i(vhigh_po)

* bring the corner's currents into this plot
let xhigh_po_corner = op1.xhigh_po_corner
let high_po_corner = op1.high_po_corner

* stop where a resistor carries no current
if xhigh_po_corner le 0 or high_po_corner le 0 or xhigh_po_27c le 0 or high_po_27c le 0
  echo Error: a resistor carries no current
end

* print values and temperature shifts
let res_xhigh_po_kohm = 0.1 / xhigh_po_corner / 1e3
let res_xhigh_po_kohm_27c = 0.1 / xhigh_po_27c / 1e3
let res_xhigh_po_ratio = xhigh_po_27c / xhigh_po_corner
let res_xhigh_po_shift_pct = 100 * abs(res_xhigh_po_ratio - 1)
let res_high_po_kohm = 0.1 / high_po_corner / 1e3
let res_high_po_kohm_27c = 0.1 / high_po_27c / 1e3
let res_high_po_ratio = high_po_27c / high_po_corner
let res_high_po_shift_pct = 100 * abs(res_high_po_ratio - 1)
print res_xhigh_po_kohm res_xhigh_po_kohm_27c res_xhigh_po_ratio res_xhigh_po_shift_pct
print res_high_po_kohm res_high_po_kohm_27c res_high_po_ratio res_high_po_shift_pct
.endc
.end
