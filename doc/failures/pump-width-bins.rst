Widened mirror devices broke the binary weights
===============================================

The first pump made each binary weight as one PMOS or NMOS device widened by its weight, up to 32 µm against a 4 µm reference diode. At k = 8 the DC sweep at tt gave 13.6 µA into vctrl for an expected 15.7 µA, a 13% ratio error that held over the whole vctrl range. The kit's models are binned by width, so devices of different widths do not share threshold and mobility parameters. Every weight is now made of repeated unit devices of one size (2/2 µm PMOS, 1/2 µm NMOS), and the reference diodes are two of the same units. The same sweep then gave 15.65 µA, within the reference's own 2% offset.
