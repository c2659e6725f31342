Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through the plan and reported only faults they could show. Each case
below was recomputed and the plan carries the fix, so the figures in the failing cases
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
     - The noise bench adds a .noise of the reset state. The CTIA targets F of 1.8 or
       less, and a reset load on CTIA_OUT band-limits the reset noise (2 pF at first, 12 pF
       after case 7).
     - The noise bench prints each term, ``reset_e`` among them. The noise arithmetic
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
     - Crossing runs outside CI at ss, 3.0 V, 85 C with the low MIM (cap bcs, 0.9 times)
       and res at each end, recorded in doc/crossings.rst.
   * - 6
     - At VDDA = 3.6 V the level shifters and inverters of the phase drivers see 3.6 V
       across their gates, and the PDK rates sg13_hv gates to 3.3 V for L of at least
       0.6 um (NMOS) and 0.5 um (PMOS).
     - loses margin (reliability)
     - Every device with the whole VDDA on its gate uses at least those lengths.
     - A search of every sg13_hv device in spice/ at this landing found none shorter than
       0.6 um (NMOS) or 0.5 um (PMOS).

Second round
------------

The plan was revised after the first landing (noise budget, reset load and hold capacitor,
layout and extracted core, the failure rule of the trim procedure) and read again by a
reviewer who had no part in it. Cases 7 to 13 come from that round, and case 14 from a
second reading of the plan against the specification. Their figures are calculations or runs
of the first landing as the case says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 7
     - The reset term was scaled by the reset load alone. In reset the OTA also carries the
       DET capacitance through the closed switch, and the switch's own noise on DET grows
       with the load as kT · Co · Cd / (Co + Cd), so the two terms are correlated. Taken as
       one charge the first landing read 697 e- for this term at fast, 85 C, about 804 e- in
       all.
     - blocks noise
     - The frozen charge ((Cd + Cint) · v(DET) - Cint · v(CTIA_OUT)) / Cint is one .noise
       of the reset state. The reset load is 12 pF of hv NMOS gate and Ch is 2 pF. We hold
       the total to 720 e- at every corner on the extracted core. The 600 e- stretch row
       stays listed, because without a reset-level sample the reset term cannot fall under
       sqrt(kT (Cint + Cd)), about 520 e- at 85 C.
     - Noise bench at every corner, each term and the DET capacitance printed.
   * - 8
     - The CTIA input pair as one row of four 100/0.5 um devices is 38.5 um of n-well on
       TAIL, a net of its own in every column, so the next column's well needs 1.8 um and the
       pitch passes 40 um. A DRC of one cell has no neighbour and passes.
     - loses margin (pitch)
     - The pair is drawn in two rows, A B over B A. Every layer keeps half its spacing rule
       from the left and right cell edges.
     - DRC of two abutted columns.
   * - 9
     - One dark frame carries about 0.44 mV rms at OUT (0.48 to 0.56 mV at 27 C by the
       model sweep's noise terms on the extracted core). A trim that verifies on one frame
       fails a column trimmed exactly to zero about a quarter of the time and steps it away,
       so about 9.5 % of such columns ship outside 0.5 mV. The offset bench reads noiseless
       transients and cannot show it.
     - loses margin (test yield)
     - Every reading of the procedure, the verification included, is the mean of at least
       128 dark frames (under 0.05 mV rms). No caller can lower that floor, a reading whose
       own standard error is over 0.1 mV is refused, and the noise-free transistor runs pass
       a single level marked as noise-free.
     - Trim tests of the frame count, the standard error and the frame mean; the trim on
       1000 model columns a corner with the model's noise drawn, where single frames and
       three times the read noise are refused.
   * - 10
     - A column offset beyond the trim span got the end code with 9.8 mV left, and a reading
       stuck at a rail got a code, both with no error.
     - blocks the procedure's own requirement
     - The procedure fails the column with its reason: out of trim range, a saturated
       reading, a reading that does not rise with the code, or a miss after the one step.
     - Trim tests of each reason, and of a reading that is not a list.
   * - 11
     - With VDDA ramped over 10 us and VDDL held at 0 until 50 us, the DAC's lv switch source
       nodes reached 2.9 to 3.0 V at tt against the lv rating.
     - loses margin (reliability)
     - A run showed the cause: each switch source floats while the unit gate rises, and the
       long unit's drain charge lifts it. An hv PMOS clamp on each source, its gate and well
       on the unit gate, holds the lv nodes under 1.07 V and stays off in operation.
     - Rows lv_nodes_vddl_off and lv_nodes_vddl_on of the channel's configuration, on the
       late-VDDL start-up bench at every corner.
   * - 12
     - The crossing of case 5 was named with wcs capacitors, but the low MIM is cap bcs. There
       the CTIA output cascode leaves saturation 106 to 127 mV before the top of the range.
     - cosmetic in the table, loses margin at the crossing
     - The crossing is run with cap bcs and res at each end.
     - doc/crossings.rst.
   * - 13
     - The offset, settling and noise rows are binding on the extracted core, but they were
       judged in a configuration that simulates schematics until a layout key is set, and
       no configuration required DRC and LVS.
     - blocks those rows on the extracted core
     - The drawn cells take their layout keys in the channel's configuration, and a
       configuration of kind analog judges their DRC and LVS with one row on each block.
     - ``signoff run`` of both configurations in CI.
   * - 14
     - Suppose the schematic buffer settles to 0.7 mV at 80 ns and layout parasitics raise
       it to 1.3 mV, or the input pair has an LVS error. A configuration that simulates
       schematics passes the settling row in both cases.
     - blocks settling, offset and noise on the extracted core
     - As case 13. The extracted netlist comes from the layout of the same run, so a missing
       or stale layout fails.
     - ``signoff run`` of both configurations in CI.

Third round: the column as a hard macro, CDS mode and programmable integration
---------------------------------------------------------------------------------

The plan's section on the hard macro and the CDS mode was read by one reviewer who had no part
in it, with the specification, the plan and the project as built, and each finding was checked
against the netlists, the RTL and the measured figures. The column is built in this landing.
The CDS mode and the configuration register come next, and their findings say so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 15
     - CDS figures at INT_CYCLES = 59 keep a 5.0 us CDS window, but the CTIA integrates from
       the fall of RST, so 50 nA runs 5.9 us to 2.68 V, past the output range at ss, 3.0 V,
       85 C with cap bcs.
     - blocks cds_linearity at a crossing
     - Every CDS figure at INT_CYCLES = 50, with a 45-clock CDS window and a full scale of
       1.125 V at 50 nA.
     - Next: the CDS mode's linearity row at every corner and its crossing run.
   * - 16
     - Precharging the buffer input to 1.2 V while OUT sits at 2.45 V turns the NMOS pair
       off, and the pair's channel then forms again from the hold (about 45 fC, 22 mV on
       2 pF), 35 times the 0.6 mV bound on read crosstalk.
     - blocks read_crosstalk
     - The bound holds whatever the means, and the read still settles in 80 ns.
     - Next: the read crosstalk bench, R(n) after the S(n-1) of a 50 nA frame and of a dark
       frame.
   * - 17
     - The CDS noise method weighted the reset-state spectrum by the CDS transfer, which reads
       the frozen charge at about 850 e- where it cancels exactly.
     - blocks cds_noise (a false miss)
     - The frozen charge counts as zero, and the CDS transfer weights only the integration
       state's spectra.
     - Next: the CDS noise bench with each term printed.
   * - 18
     - A trim_gradient row bounding the smallest step at half the mean step could not fail:
       with the MSB's 32 units side by side at one end of the array, a 2 mV gradient leaves
       the 31-to-32 step at 0.84 of the mean.
     - the row cannot catch its fault
     - The figure is the largest change of any code step between runs with and without the
       gradient, at most 0.05 of the mean step.
     - Row trim_gradient in the channel's configuration at every corner, and the planted
       layout fault msb_units_at_one_end, which passes DRC and LVS.
   * - 19
     - CDS offset as runs of its own at INT_CYCLES = 59 adds about 65 CPU minutes a corner.
     - loses CI time
     - The CDS offset is read inside the offset bench's own transients.
     - Next. The CI time of this landing is in the README.
   * - 20
     - The 84 um DAC units cannot lie across the 40 um column, and 63 units with 56 reference
       units and dummies need 8 or 9 rows, so the column comes to 1,000 to 1,060 um.
     - loses margin (column height)
     - 16 reference units at 1.43 uA, so the array is five rows of 16 units with dummies
       around them.
     - Row column_height of the drawn cells' configuration (911.3 um against 1,000 um).
   * - 21
     - With INT_CYCLES at its documented minimum of 8, SMP rises on the edge on which RST
       falls, and only the phase drivers' skew keeps them apart.
     - loses margin (phase overlap)
     - Minimum of 9 in the specification's mode and 14 in CDS mode, refused by the register.
     - Next: the logic bench's refusal and both minimums.
   * - 22
     - A precharge that also ran in the specification's mode would share about 2 % of full
       scale and take the slow full scale from 1.121 to about 1.099 V.
     - blocks fullscale at slow
     - No precharge or mux switching in the specification's mode.
     - Next, with the read mux. The full scale rows at every corner cover it.
