Bias reference held by its start-up device
==========================================

The first DC operating point of the bias generator at tt showed the reference dead (nref at 0.07 nA) with the mirror gate pgate pulled to 0.21 V.
The start-up device (nfet W=1 L=0.5) sank the whole mirror current, so nfol sat in triode, refb stayed at 0.2 V and the start-up sensor never released.
Its 1.8 V PMOS mirror made this worse, because a standard pfet_01v8 diode drops about 1.15 V at 20 uA and leaves nfol no drain headroom even in normal operation.
The start-up injector is now a weak nfet W=0.42 L=4 with a stronger sensor (W=4) and a weaker pull-up (L=20), and every bias mirror uses pfet_01v8_lvt.
The start-up injector now carries under 1 pA once the reference runs.
