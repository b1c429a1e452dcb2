Reset pulse too long at the slow corner
=======================================

The first detector closed its reset through a NAND of the two latch states and one inverter, which gave a 225 ps overlap at tt. The PFD testbench at ss_hot measured 305 ps, just past the 300 ps bound, while ff_cold gave 176 ps. The NAND's series NMOS stack of two 1 µm devices was the slowest edge in the loop at 1.71 V and 125 °C. Both stack devices were widened to 2 µm. The same testbench then gave 202 ps at tt, 272 ps at ss_hot and 160 ps at ff_cold.
