Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through the plan and reported only faults they could show. Each case
below was recomputed by hand and the plan carries the fix, so the figures in the failing cases
are calculations, not simulations. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A code step moves one unit from one load node to the other, so the step is
       2 · I_unit / gm1. With 180 nA units and gm1 of 283 uS the step is 1.27 mV, the best
       code leaves up to 0.64 mV, and the 0.5 mV trimmed offset at 27 C fails.
     - blocks offset_27
     - Units of about 90 nA, LSB 0.64 mV (0.53 to 0.80 mV allowed over corners), unit sigma
       at most 0.6 %.
     - The trim bench prints the mean step ``lsb_mv`` beside the span and step rows. The
       offset bench runs the trim on the transistors.
   * - 2
     - During reset the OTA is a follower, and its noise on DET is frozen on the DET
       capacitance when RST opens. There is no correlated double sampling, so the frame
       carries it. With F = 3.3 this term alone is 820 e- against 800 e-, and a .noise of
       the integration loop alone misses it.
     - blocks noise
     - The noise bench adds a .noise of the reset state scaled by the DET capacitance. The
       CTIA targets F of 1.8 or less, and a 2 pF reset load on CTIA_OUT band-limits the
       reset noise. Budget 550 e-.
     - The noise bench prints each term, ``reset_ota_e`` among them. The noise arithmetic
       has a test on an RC of known kT/C.
   * - 3
     - With a CTIA gm of 93 uS, the charge shared with Ch (still holding the last frame) is
       recovered with a 100 ns time constant, so a 4-clock SMP leaves 1.4 to 2 % of the
       frame-to-frame step. A 1 nA frame after a 50 nA frame reads 9 to 17 mV high.
     - blocks linearity in use, fullscale at slow, model_agreement
     - CTIA gm of at least 0.37 mS (26 ns), SMP held for 8 clocks, and the offset bench reads
       the second dark frame. The model must carry ramp lag and frame memory.
     - The channel bench runs dark, 50 nA and dark frames and prints ``memory_mv``. The
       linearity bench puts 1 nA after 50 nA. The model bench is not built yet.
   * - 4
     - At the fast corner gm1 = k / R rises 10 % and the MIM Cc falls 10 %, while a second
       stage on a fixed current loses 13 % of gm2 at 85 C. The margin falls to 48 to 58 deg.
     - blocks buffer_stability at fast
     - The second stage takes its current from the constant-gm cell. Target 70 deg at tt and
       65 deg at ff, 85 C with bcs passives, the mirror doublet included.
     - buffer_stability row at 0, 27 and 85 C at every corner.
   * - 5
     - The top PMOS branches of the CTIA on fixed currents reach a Vdsat of 0.19 V at 85 C,
       so the output limit falls to 2.57 V on 3.0 V while 50 nA on a MIM 10 % low needs
       2.59 V. Linearity fails by a factor of 20.
     - blocks at a crossing
     - Headroom budgeted at 85 C: top branches at 10 uA or less with Vdsat of at most 0.14 V.
     - Crossing run outside CI (linearity at ss, 3.0 V, 85 C with wcs capacitors). Not run
       yet.
   * - 6
     - At VDDA = 3.6 V the level shifters and inverters of the phase drivers see 3.6 V
       across their gates, and the PDK rates sg13_hv gates to 3.3 V for L of at least
       0.6 um (NMOS) and 0.5 um (PMOS).
     - loses margin (reliability)
     - Every device with the whole VDDA on its gate uses at least those lengths.
     - A search of every sg13_hv device in spice/ at this landing found none shorter than
       0.6 um (NMOS) or 0.5 um (PMOS).
