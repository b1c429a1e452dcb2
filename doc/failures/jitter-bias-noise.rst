Random jitter set by the bias generator's flicker noise
=======================================================

The first jitter estimate (bench ``jitter``, hand runs on commit 3a2c536, layout with the loop's
shaping from the model) gave 134.6 ps rms at tt and 128.7 ps at ss_hot from 10 kHz to 19.5 MHz,
against the stretch row's 15 ps. The ring's cells alone give 5.0 ps at tt (-107.6 dBc/Hz at 1 MHz),
the filter resistor 1.4 ps and the pump 0.4 ps.

The rest comes from the bias generator. Its noise reaches the ring on vbp (165 nV/√Hz at 1 MHz at
tt, where the ring moves by 0.80 GHz/V), and about half of it from 100 kHz to 1 MHz is the flicker
noise of the transconductor's mirror diode (gmx, 2 µm by 1 µm), whose current the band mirror, the
bank and the vbn mirror multiply on its way to every tail. The vbn diode, the replica tail, the band
mirror, the reference's nref and the low-level source give most of the rest. The loop removes it
only inside its 0.7 MHz crossover, so what is left near the crossover sets the jitter.

Not mended yet. The row needs this noise about 19 dB lower: the mirror chain from gmx to the tails
must be built from devices of much larger area (flicker power falls as 1/(W·L)), with the ratio
kept and the gmx node's pole above the bias's 15 MHz, or the transconductor's share of the tail
current made smaller. The item is listed in ``signoff/pending`` as ``review_jitter_bias_noise``.
