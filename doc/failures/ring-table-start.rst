Ring table for the loop model off by up to 0.9% after its start
================================================================

The first ring table of the loop model's block measurements started every point with one cell's outputs held apart in the operating point, as the ring testbench does, and took the frequency from two whole cycles after 1.5 periods.
Against runs of 12 periods measured over their last six, it read the 40 points at tt up to 0.9% off (band 3 at 0.85 V read 0.5% slow, band 7 at 1.45 V 0.3% fast).
The period did not settle but wobbled by up to 0.9% with a period of four to eight ring cycles, and it was still 0.1% off after ten periods.
A start with one cell held apart leaves the other cells at unequal phases, which even out only slowly, and it also moves vbp by about 6 mV as the cells start to switch.
A settle of 4 to 5 periods with four measured cycles would have met 0.1%, at more than twice the cost.

The ring table now holds all sixteen cell outputs where a settled run has them at one instant (band 3 at 0.85 V, tt, as offsets below vdd), so the ring starts in its running shape.
With that start, two whole cycles after 1.5 periods read every point within 0.06% of the 12-period runs, and one cycle after 1.5 periods within 0.18%.

Each operating point of the same deck also needed dynamic gmin stepping, about 2,300 Newton iterations and 3.4 s a point, which was more than the 4 periods of the point's transient.
A 10 Gohm shunt from every node to ground (``.option rshunt=1e10``) lets the operating point converge directly in about 200 iterations and moves the ring's frequency by under 0.005%.
The 40 points then take about 77 s of one core at tt, against about 150 s before.

The ring bench itself still starts with one cell held apart and measures three cycles after 1.5
periods. It was rerun by hand at ss_hot on the drawn ring's extraction with a settle of 12 periods and
six measured cycles (253 s of one core), against the ss_hot ring bench of the clean-clone sign-off run
of commit 55a83ab (layout). The 24 points moved by at most 0.24% (band 5 at 0.85 V), and the rows'
figures by less than their margins: band 7's ceiling 684.18 to 683.42 MHz against 625, band 0's floor
213.04 to 213.13 MHz, the least overlap 7.14 to 7.11% against 5, the least fine range 1.162 to 1.158.
The short runs stay, since the longer settle would cost about three times as much at every corner.
The band searches of the line and loop benches stop on the frequency they measure in the same kind of
short window, and the loop bench then measures the ring of its own transistor run before closure, so
their start does not enter a figure beyond this spread.
