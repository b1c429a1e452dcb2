Reference current set by the supply instead of a threshold
==========================================================

After the start-up fix, the operating point at tt showed nfol carrying 23 uA but nref only 12.9 uA, with refa at 1.68 V.
The reference node had latched to the supply: nref (W=4 L=1) could not sink the mirrored current at Vgs = I·R, so pref went into triode and the current followed (VDD − Vgs)/R.
nref is now W=16 L=1, so it can sink more than the mirror gives and the loop settles where I·R equals its Vgs (about 21 uA at tt, refa near 1.3 V).
Ratios gated by refb (the low-level reference sink) were resized with it.
