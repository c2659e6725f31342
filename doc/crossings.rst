Crossings
=========

The three corners of the sign-off run pair slow silicon with a low supply and cold, and fast
silicon with a high supply and hot. The specification's ranges also allow the other pairings,
so we ran each block's shortest bench once at the crossings below, outside CI. The
configuration is ``benches/crossings.toml``, which adds these corners to the channel's own, and
each run was

::

    signoff sim benches/crossings.toml BENCH --corner CORNER

with the core extracted from its layout (ctia_ota, ctia_network, sample_hold and col_buffer)
and the DAC, bias, constant-gm cell and phase drivers as schematics, as in the sign-off run.
These runs used ngspice's Sparse solver, before the channel's configuration moved its
transients to KLU, which moved the sign-off figures by no more than the simulator's own
noise (linearity by under 0.007 % of full scale, memory by 0.003 mV, start-up by 0.01 us,
the offsets by 1 uV at most, and settling and noise not at all in their printed digits).

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDDA, VDDL (V)
     - temperature (C)
     - cap, res
   * - ss_3v0_0c
     - ss
     - 3.0, 1.08
     - 0
     - typical
   * - ff_3v0_85c
     - ff
     - 3.0, 1.08
     - 85
     - typical
   * - ss_3v0_85c_capbcs_resbcs
     - ss
     - 3.0, 1.08
     - 85
     - bcs, bcs
   * - ss_3v0_85c_capbcs_reswcs
     - ss
     - 3.0, 1.08
     - 85
     - bcs, wcs
   * - ff_3v6_0c_capwcs_reswcs
     - ff
     - 3.6, 1.32
     - 0
     - wcs, wcs

The cap bcs section is the low MIM (0.9 times), so the two ss, 85 C runs are the headroom case
of the CTIA output, where 50 nA for 5 us reaches 2.59 V.

Results
-------

Rows whose bench sets its own temperatures (the loops and settling at 0, 27 and 85 C, noise
at 85 C) ran at those temperatures at each crossing, and the table gives the worst of them.

.. list-table::
   :header-rows: 1

   * - bench, figure (limit)
     - ss_3v0_0c
     - ff_3v0_85c
     - ss 85 C bcs/bcs
     - ss 85 C bcs/wcs
     - ff_3v6_0c wcs/wcs
   * - ctia_loop, phase margin in reset and while sampling (SMP high) (60 deg)
     - 90.5
     - 90.3
     - 90.5
     - 90.5
     - 89.6
   * - buffer_loop, phase margin (60 deg)
     - 81.9
     - 80.4
     - 77.1
     - 77.5
     - 83.7
   * - settling, error at 80 ns (1 mV)
     - 0.072
     - 0.061
     - 0.061
     - 0.075
     - 0.024
   * - trim, span up / down (16 mV)
     - 20.8 / 21.6
     - 20.2 / 20.9
     - 19.1 / 19.8
     - 22.9 / 23.7
     - 21.4 / 22.2
   * - trim, smallest step (0 mV)
     - 0.671
     - 0.651
     - 0.617
     - 0.739
     - 0.690
   * - startup, settle time after a 10 us supply ramp, rst_n released after it (20 us)
     - 5.26
     - 5.32
     - 5.33
     - 5.33
     - 5.27
   * - channel, full scale (1.10 to 1.45 V)
     - 1.231
     - 1.228
     - 1.362
     - 1.362
     - 1.121
   * - channel, memory after 50 nA (mV)
     - 0.074
     - 0.078
     - 0.085
     - 0.086
     - 0.064
   * - channel, DET low / high against VREF (mV)
     - -136 / 162
     - -137 / 163
     - -138 / 165
     - -138 / 165
     - -137 / 162
   * - noise at 85 C (800 e-)
     - 695
     - 695
     - 683
     - 685
     - 707
   * - linearity (0.3 % of FS)
     - 0.013
     - 0.014
     - 0.018
     - 0.023
     - 0.007

Every row of these benches held at every crossing, so no crossing case was added as a row.
The offset bench (ten mismatch samples, about 50 CPU minutes a corner on the extracted core)
and the late-VDDL start-up bench were not run at the crossings. ``signoff sim`` also prints the row fullscale_tt at these corners and marks it missed
at the three with a MIM off typical (1.121 to 1.362 V against 1.20 to 1.30 V). That row
belongs to the typical corner only, and the row fullscale holds there.

The noise at ff, 3.6 V (707 e-) is the highest of the crossings, because the buffer term rises
to 280 e- there. It keeps 13 e- under the 720 e- held at the sign-off corners. The noise row
was run again at every crossing after the noise rig was made to hold HOLD at its dark level
(the failure notes, section Model, logic and the noise rig). The first runs had read 655 to
685 e- with HOLD left to leakage.

Supply order
------------

The start-up row of the channel ramps both supplies together, and the channel's own row
lv_nodes_vddl_off ramps VDDA first with VDDL held off until 50 us. With both supplies ramped
together the DAC's lv switch sources peaked at 0.91 V at tt and 1.07 V at slow, 42 mV under
VDDL + 0.1 V once VDDL was up. Those figures come from a copy of the start-up deck with probes on
the lv nodes, run outside the benches on the schematic DAC, and are not kept as a bench.
