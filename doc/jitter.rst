Random jitter estimate
======================

The random jitter of the clock is estimated at the 200 ps setting (k = 8, m = 1, ring at
312.5 MHz) by the jitter testbench, ``benches/jitter.py``. ngspice has no periodic noise analysis
and its devices are silent in transient, so the figure is built from simulated sensitivities and
device noise by the impulse sensitivity function (ISF) of A. Hajimiri and T. H. Lee, "A general
theory of phase noise in electrical oscillators", IEEE Journal of Solid-State Circuits, vol. 33,
no. 2, 1998. No noisy transient is run, and the jitter of a noiseless run is never given as
random jitter. The bench prints ``jitter_estimate = 1`` beside its figures to mark them as an
estimate.

Running the bench
-----------------

In sign-off the bench runs at every corner as bench ``jitter`` and feeds the stretch row ``jitter``
(``jitter.rj_ps``, at most 15 ps from 10 kHz to 19.5 MHz), which is printed and gates nothing. To
run it at one corner, use either of::

   signoff sim signoff/irota.toml jitter --corner tt
   IROTA_CORNER=tt PYTHONPATH=. python3 benches/jitter.py

A hand run takes the merged extraction of the drawn cells (``make extraction`` first) and writes
into ``build/jitter/CORNER``. The bench exits non-zero when a simulation or a measure fails, or when
the kicks fail one of their own checks (see below). It prints the seconds each part took. At tt it
used 156 s of CPU, of which the lock search took 62 s, the kick run 57 s and the loop model's block
measurements 23 s.

To plot the run's phase noise by source into ``doc/phase_noise.png``, use::

   python3 tools/phase_noise_png.py build/jitter/tt

.. image:: phase_noise.png

How the estimate is made
------------------------

Lock point
   ``decks.find_lock`` finds the band and vctrl at which the ring runs at 312.5 MHz. It times the
   ring with 50 ps steps, so at the 16 ps steps of the kick run the ring runs about 0.4% faster
   (313.8 MHz at tt). That frequency is used as the carrier throughout.

Impulse sensitivity
   One transient of the free-running ring and its bias generator, vctrl from an ideal source, is run
   with trap integration at 200 steps a cycle. It holds 32 current kicks of 10 ps, two cycles apart:
   24 of 4 fC into p0 stepping once round the cycle with alternate signs, 4 of 8 fC each after one
   of them, and 4 of 4 fC into n0. The excess phase of each kick is read from the rising and falling
   zero crossings of all eight cells' differential outputs, 16 edges a cycle, rather than from ck0
   alone. ck0 is the converter's copy of the same phase, and the extra edges average out the
   interpolation error of each crossing (about 0.1 ps). All edges are fitted together as
   :math:`t_n = t_s + nT - \sum_{i} a_i` over the kicks before edge n, leaving out the first cycle
   after each kick. Phases count from cell 0's rising crossing. A kick on n0 counts as one on p0
   half a cycle later, since the ring is the same with p and n swapped and half a cycle added.

   .. math::

      \Gamma(\varphi) = \Delta\varphi \, \frac{q_{max}}{\Delta q}, \qquad q_{max} = C_{node} V_{swing}

   C\ :sub:`node` is p0's capacitance with every other node held, from
   :math:`|Y|^2 = G^2 + (\omega C)^2` fitted from 10 to 300 MHz and averaged over the cycle, and
   V\ :sub:`swing` is p0's peak-to-peak swing. q\ :sub:`max` only scales the figures
   ``isf_rms`` and ``isf_dc``, because the phase noise depends on Γ/q\ :sub:`max` alone.

Shift common to every kick
   The fit trades a shift common to every kick against the free-running period, which the bias
   generator's settling after the start leaves uncertain by up to about 1 ps. With kicks of both
   signs that shift stands apart from the sensitivity, so it is fitted together with a sensitivity
   smooth to the eighth harmonic and taken out (``kick_common_mrad``).

Device noise at the instants
   The ring alone, with vbn, vbp and vbc from ideal sources at their mean over the cycle, has every
   node held by a source at its voltage at one of 24 instants of one cycle before the first kick.
   ``.noise`` then gives the current that the ring's own devices push into p0 and into n0, read
   through a unit current-controlled source, from 1 kHz to 1 GHz with thermal and flicker noise
   both. Each spectrum is fitted as :math:`S(f) = W + F/f^{\gamma}` from 1 kHz to 100 MHz. KLU is
   left out of the noise decks, since it breaks ``.noise``.

Free-running ring
   Each node's noise is cyclostationary, so its sensitivity is weighted by its modulation
   α = (S/S\ :sub:`max`)\ :sup:`1/2` at each instant, Γ\ :sub:`eff` = Γα. The white part acts
   through the rms of Γ\ :sub:`eff` and gives the 1/f\ :sup:`2` region, and the flicker part acts
   through its mean (c\ :sub:`0`/2) and gives the 1/f\ :sup:`3` region. With N = 8 cells, each with
   a p and an n node,

   .. math::

      \mathcal{L}_{white}(\Delta f) = N \sum_{p,n} \frac{\Gamma_{eff,rms}^2 W_{max}}{2 q_{max}^2 \Delta\omega^2},
      \qquad
      \mathcal{L}_{flicker}(\Delta f) = N \sum_{p,n}
      \frac{\left(\overline{\Gamma(\varphi_j) \sqrt{F_j / \Delta f^{\gamma_j}}}\right)^2}{2 q_{max}^2 \Delta\omega^2}

   with :math:`\Delta\omega = 2\pi\Delta f` and the bar a mean over the instants.

Tuning sensitivity
   An AC run of the held ring at each instant gives the gains g from vbn and from vbp into the
   currents of p0 and n0. To first order a slow change of a bias net moves the ring's frequency by

   .. math::

      K_b = \frac{N}{2\pi q_{max}} \sum_{p,n} \overline{\Gamma(\varphi_j)\, g_b(\varphi_j)}

   and the ring's tuning gain is :math:`K_{vbn}\, dv_{bn}/dv_{ctrl} + K_{vbp}\, dv_{bp}/dv_{ctrl}`. Its
   ratio to the ring table's tuning gain (``kvco_ratio``) checks the sensitivity against a
   measurement it was not made from. Most of the tuning runs through vbp, so K\ :sub:`vbn` is the
   less certain of the two.

Bias generator
   The bias generator, loaded by the held ring, gives the noise of vbn, of vbp and of their
   difference, so their correlation is known. Its frequency noise is
   :math:`S_f = K_{vbn}^2 S_{vbn} + K_{vbp}^2 S_{vbp} + 2 K_{vbn} K_{vbp} \operatorname{Re} S_{vbn,vbp}`,
   with both sensitivities scaled together to give the ring table's tuning gain, and
   :math:`\mathcal{L}(\Delta f) = S_f / (2\Delta f^2)`.

Loop
   The linearised sampled loop of ``irota/model.py`` gives the open-loop gain L(z) at
   :math:`z = e^{j 2\pi f T}`, from block figures measured at the run's corner in the lock band
   (``blocks.measure``). The ring's and the bias generator's noise reach the output through
   1/(1 + L). The filter's zero resistor puts 4kTR on vctrl through C2, R and C1 in series with the
   pump open, which reaches the ring through the bias lag and the tuning gain, and then 1/(1 + L).
   The pump's output current noise is simulated with both switches on at the lock vctrl. It is on
   for the reset pulse only, measured by a PFD and pump transient with both edges together, so its
   white part is scaled by the duty d and its flicker part by d\ :sup:`2`. It stands for a timing
   error of T/G per ampere at the PFD, where G is the pump's gain, and reaches the output through
   L/(1 + L).

Integration
   The output's phase noise is integrated from 10 kHz to 19.5 MHz, half the comparison rate at
   k = 8, as a power law between the offsets:

   .. math::

      \sigma_t = \frac{\sqrt{2 \int \mathcal{L}(f)\, df}}{2\pi f_{ring}}

Checks
------

The bench refuses to give the estimate when the kicks fail their own checks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Accepted
   * - ``kick_linearity``
     - Sensitivity from the 8 fC kicks against the 4 fC kicks at the same phases
     - 0.85 to 1.15
   * - ``isf_symmetry``
     - rms difference of n0's kicks from p0's half a cycle on, as a share of the peak
     - at most 0.15
   * - ``kvco_ratio``
     - Tuning gain through the sensitivity against the ring table's
     - 0.8 to 1.25
   * - ``noise_fit_misfit``
     - Worst relative misfit of the white and flicker fit of a node's spectrum
     - at most 0.1

The kicked ring must also run within 1% of 312.5 MHz.

Results
-------

Figures of one hand run at each corner (``IROTA_CORNER=CORNER PYTHONPATH=. python3
benches/jitter.py``, folders ``build/jitter/tt`` and ``build/jitter/ss_hot``) on commit 3a2c536 with
the jitter bench's files added, not through ``signoff sim``. The ring, bias generator, delay
cell and converter are the extracted layout, the pump, PFD, filter, tap multiplexer and feedback
divider are schematics, and the loop's shaping comes from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - ``rj_ps``, output, 10 kHz to 19.5 MHz
     - 134.6
     - 128.7
   * - ``rj_ring_ps``, ring cells
     - 5.0
     - 6.9
   * - ``rj_bias_ps``, bias generator
     - 134.5
     - 128.5
   * - ``rj_filter_ps``, filter resistor
     - 1.4
     - 1.8
   * - ``rj_pump_ps``, pump
     - 0.35
     - 0.47
   * - ``ring_pn_1mhz_dbc``, ring cells free-running
     - -107.6
     - -105.8
   * - ``bias_pn_1mhz_dbc``, bias generator free-running
     - -80.5
     - -82.5
   * - ``isf_rms``
     - 0.093
     - 0.088
   * - ``isf_dc``
     - 0.021
     - 0.012
   * - ``q_max_fc``
     - 70.5
     - 63.5
   * - ``ring_mhz``, kicked ring
     - 313.82
     - 313.55
   * - CPU seconds
     - 156
     - 154

The ring cells alone reach -107.6 dBc/Hz at 1 MHz at tt, a little below the -90 to -105 dBc/Hz usual
for a symmetric-load ring. The estimate is set by the bias generator instead. Its noise reaches the
ring mostly on vbp, which the replica amplifier moves with every change of the tail current. At tt
vbp carries 165 nV/√Hz at 1 MHz against 36 nV/√Hz on vbn, and the ring moves by 0.80 GHz/V with
vbp. ngspice's per-device noise of the tt run's bias deck, weighted by K\ :sub:`vbn` and
K\ :sub:`vbp`, puts about half of the power from 100 kHz to 1 MHz in the flicker noise of the
transconductor's mirror diode (gmx, 2 µm by 1 µm), whose current the band mirror, the bank and the
vbn mirror multiply on its way to the tails. The vbn diode, the replica tail, the band mirror, the
reference's nref and the low-level source (``low``) give most of the rest. Inside the loop's bandwidth (crossover
0.69 MHz at tt) the loop takes this noise out, and what is left near the crossover gives most of
the jitter. The row's 15 ps would need it about 19 dB lower.

The cells' own flicker part is the least certain figure. It rests on the mean of Γα, a small
difference of the sensitivity's two large peaks. Its share of the cells' phase noise at 10 kHz
(``ring_flicker_share_10khz``) was 0.15 in a tt run on commit 5f557a1 and 0.46 in this one, a bias
revision later, while the cells' jitter moved by under 1%.

What the estimate leaves out
----------------------------

- Supply, substrate and reference clock noise, and the noise of the dividers and the PFD.
- The converters, the tap multiplexer and the line's cells after the ring, which add their own
  jitter to every output.
- Deterministic jitter: reference spurs, the pump's mismatch and reset charge on vctrl, and
  mismatch between cells.
- The correlation of the noise of one cell's p and n nodes (its tail's share). The nodes are
  counted as independent, which overstates the tail's white noise, whose effect cancels between p
  and n, and can understate its flicker noise by up to 3 dB.
- Noise entering the sampled loop between comparisons, which the loop model treats as continuous.
