Pump reference could not reach its 0.4 V sense voltage
======================================================

The first reference forced vref across two resistor segments with an NMOS follower driven by a PMOS-input OTA. The DC operating point at tt showed the sense node at 0.255 V instead of 0.4 V, so the unit current was 36% low. The OTA output sits on the drain of a PMOS input device and cannot rise above the pair's common source, about 0.95 V, while the follower needed a gate near 1.05 V. The follower was replaced by a PMOS current source from VDD whose gate is the OTA output itself, with the inputs swapped to keep the feedback negative. The OTA output now doubles as the up mirror's gate bias vbp, and the sense node settles within 9 mV of vref at tt.
