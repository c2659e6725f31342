MELCA datasheet
===============

MELCA is a hard macro for one column of a hybrid infrared focal-plane readout on IHP SG13G2.
A capacitive transimpedance amplifier (CTIA) integrates the detector current onto a 200 fF
MIM capacitor, 1 to 50 nA over 5 us for a 1.25 V full scale. A transmission-gate
sample-and-hold keeps one frame while the next one integrates, and a two-stage Miller buffer
drives the 2 pF column bus. A 6-bit current-steering trim DAC in the buffer's first-stage
load cancels the column offset, which is the fixed-pattern noise seen first. The analog core
runs on sg13_hv devices from VDDA. The DAC switches and the logic run on sg13_lv devices from
VDDL, each DAC switch under an sg13_hv cascode, so no lv device sees VDDA.

The trim step is 2 · I_unit / gm1, one DAC unit moved from one load node to the other. The
buffer's input pair takes its current from a constant-gm cell (gm1 = k / R) while the DAC
units are ratioed from IBIAS, so the step is 2 · I_unit · R / k. IBIAS must therefore be a
temperature-stable current.

Ports
-----

=============  ======  ==================  ===============================================
port           dir     level               use
=============  ======  ==================  ===============================================
VDDA           supply  3.0 to 3.6 V        analog core and phase drivers
VDDL           supply  1.08 to 1.32 V      DAC switches and logic
VSS            ground  0                   one ground for both domains
DET            in      about VREF          detector bump, CTIA inverting input
VREF           in      1.20 V              CTIA reference and detector bias
IBIAS          in      10 uA into the pin  master bias, temperature-stable
RST, SMP       in      VDDL logic          reset and sample phases from frame_timer
TRIM[5:0]      in      VDDL logic          trim code from trim_reg, 32 after reset
OUT            out     1.2 to 2.45 V       buffer output into the 2 pF bus
=============  ======  ==================  ===============================================

The logic block (``melca_logic``: a two-flop reset synchronizer, ``frame_timer`` and
``trim_reg``) has these ports.

=========  ===  ==================================================================
port       dir  use
=========  ===  ==================================================================
clk        in   10 MHz readout clock
rst_n      in   asynchronous reset, low active, released through the synchronizer
sdi        in   serial trim data, MSB first
shift      in   shifts sdi into the segment on a rising clock edge
load       in   copies the segment to TRIM on a rising clock edge
sdo        out  MSB of the segment, to the next column's sdi
rst, smp   out  phases to the channel's RST and SMP
trim[5:0]  out  code to the channel's TRIM, 32 after reset
=========  ===  ==================================================================

Operating conditions
--------------------

========================  ===================================================
quantity                  range
========================  ===================================================
VDDA                      3.0 to 3.6 V
VDDL                      1.08 to 1.32 V
VREF                      1.20 V, shared by the array
IBIAS                     10 uA into the pin, temperature-stable
temperature               0 to 85 C
clock                     10 MHz
detector                  1 pF and 1 GOhm in parallel, biased at VREF
column bus                2 pF
========================  ===================================================

The trim span moves one for one with IBIAS, because the DAC units are ratioed from it while
the buffer's gm1 comes from the constant-gm cell. The trim bench was run with IBIAS at 9 and
11 uA on the extracted DAC, bias, constant-gm cell and buffer (``signoff sim`` on a copy of
the trim deck, while this datasheet was written):

==========  ======================  ======================  ======================
IBIAS       tt                      slow                    fast
==========  ======================  ======================  ======================
9 uA        17.96 / 18.57 mV        20.07 / 20.77 mV        16.14 / 16.69 mV
11 uA       21.91 / 22.68 mV        24.50 / 25.38 mV        19.69 / 20.36 mV
==========  ======================  ======================  ======================

The trim rows (span up and down at least 16 mV, monotonic) therefore hold from 9 to 11 uA at
every corner, with 0.14 mV to spare at fast and 9 uA. Every other row was run at 10 uA only,
so 10 uA is the one IBIAS at which every row is shown to hold.

Every sg13_hv device whose gate swings the whole VDDA (the phase drivers and the switches)
uses L of at least 0.6 um (NMOS) or 0.5 um (PMOS), the lengths at which the PDK runs its own
I/O devices at 3.6 V.

Supply order. VDDA may come first, with VDDL up to 50 us late: the lv nodes of the DAC then
stay under 1.32 V while VDDL is off and within VDDL + 0.1 V once it is up (rows
lv_nodes_vddl_off and lv_nodes_vddl_on, bench startup_vddl_late). Both supplies ramped
together were run once on a copy of the start-up deck (lv nodes at most 0.91 V at tt and
1.07 V at slow). From a supply ramp of 10 us the channel output settles within 5 mV of its
dark level 5.3 us after the ramp, with rst_n released after the ramp has ended (row startup).
Where rst_n is released during the ramp, the first frames after it read high and the output
settles later.

VREF and the detector common must come up with VDDA or after it, never ahead of it. IBIAS may
lead VDDA. The benches startup_vref_early, startup_ibias_early and startup_vref_with_vdda ramp
VDDL first and VDDA 50 us later, with VREF (and the detector common) and IBIAS each ramped
with VDDL or with VDDA, and print how far any p+ drain in a well on VDDA (CTIA_OUT, the tail,
HOLD, OUT) and the input pair's drains over their well on TAIL rise while VDDA is not yet up.
They were run with `signoff sim` at the corners below while the column was being drawn, with
the core cells extracted and the DAC and phase drivers from their schematics as they stood
then, and are not part of CI.

==============================================  ======  ======================  =================
VREF, detector common, IBIAS                    corner  p+ drain over VDDA      pair drain
                                                                                over its well
==============================================  ======  ======================  =================
all three with VDDL, 50 us ahead of VDDA        tt      0.27 V (CTIA_OUT)       0.16 V
all three with VDDL, 50 us ahead of VDDA        fast    0.15 V (CTIA_OUT)       0.18 V
IBIAS with VDDL, VREF and the common with VDDA  tt      0.1 mV                  0
all three with VDDA                             tt      0.02 mV                 0
all three with VDDA                             slow    0.02 mV                 0
all three with VDDA                             fast    1.1 mV (OUT)            0
==============================================  ======  ======================  =================

With VREF ahead, DET sits 0.9 V above the unpowered VDDA and lifts CTIA_OUT and the tail with
it for as long as VDDA is off. IBIAS ahead of VDDA raises only its own pin (1.2 V above VDDA),
which reaches n+ drains and gates alone.

VDDL must come up with VDDA or after it. The benches were run again on the drawn column at tt
with the level-shifter nodes of both phase drivers added to the nodes they watch. With VDDL
50 us ahead of VDDA, the feed from VDDL that keeps the level shifter's nodes off VSS holds node
B of the RST driver 0.51 V above the unpowered VDDA in both runs (VREF with VDDL and VREF with
VDDA), which forward-biases a PMOS drain into its well on VDDA. The other nodes stayed as
above: CTIA_OUT 0.28 V and the tail 0.24 V over VDDA with VREF ahead, and at most 2.8 mV with
VREF and the common with VDDA.

Timing
------

The integration window runs from the falling edge of RST to the falling edge of SMP. SMP
covers the last 8 clocks of integration, because the CTIA must recover the charge shared with
Ch, which still holds the previous frame. RST rises one clock after SMP falls, so RST and SMP
never overlap, and the hold lasts the rest of the frame, while the next frame integrates.

===================  ===============  ====================
phase                clocks           at 10 MHz
===================  ===============  ====================
RST high             5                0.5 us
integration          INT_CYCLES (50)  5.0 us
SMP high             last 8 of them   0.8 us
idle after SMP       1                0.1 us
frame                INT_CYCLES + 6   5.6 us
===================  ===============  ====================

INT_CYCLES must be at least 9. At 8, the length of the sample, SMP rises on the clock edge on
which RST falls and only the phase drivers' skew keeps them apart. Nothing in the RTL checks it
yet.

The trim codes of an array load through one chain. With shift high, each rising clock edge
moves sdi into the segment, MSB first, and sdo shows the segment's MSB, so the code for the
column farthest down the chain is shifted in first. With load high, a rising edge copies the
segment, as it stood before that edge, to TRIM, so the DAC never sees a code while it shifts.
After reset the segment and TRIM both hold 32, and the first RST falls 7 clocks after rst_n
is released (2 synchronizer clocks and 5 reset clocks). Shift and load are ignored for the two
synchronizer clocks after rst_n is released, so the first shift must come on the third rising
edge or later.

The logic was taken through the PDK's stock OpenROAD flow at its slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) libraries with a 5 % derate on both. It is 87 cells (22 flip-flops) in a
100 by 100 um die, with a worst setup slack of 78.9 ns and a worst hold slack of 0.13 ns on
the 100 ns clock, and no routing violation.

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, 0 C, wcs resistors and
capacitors) and fast (ff, 3.6 V, 1.32 V, 85 C, bcs resistors and capacitors). Every figure is
from the sign-off run, ``signoff run signoff/melca.toml`` as CI made it on commit a28c35e,
unless the table says otherwise. Its source is one of these:

- extracted column: the whole column extracted as one netlist from its layout, wires between
  the blocks included, with the parallel fingers of each device merged,
- extracted cells: the leaf cells that the bench instantiates, each extracted from its own
  layout,
- model: the Python model fitted to block runs of the extracted cells at the same corner,
- RTL: the logic in Icarus or through the stock flow.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - slow
     - fast
     - bench, source
   * - full scale, 50 nA for 5 us (V)
     - 1.20 to 1.30 at tt, 1.10 to 1.45
     - 1.228
     - 1.119
     - 1.360
     - channel, extracted column
   * - trimmed offset at 27 C, 10 samples (mV)
     - ±0.5
     - -0.29 to 0.16
     - -0.40 to 0.33
     - -0.25 to 0.12
     - offset, extracted column
   * - trimmed offset at 0 C, 10 samples (mV)
     - ±1.5 (±1.0 stretch)
     - -0.26 to 0.30
     - -0.37 to 0.34
     - -0.44 to 0.08
     - offset, extracted column
   * - trimmed offset at 85 C, 10 samples (mV)
     - ±1.5 (±1.0 stretch)
     - -0.53 to 0.48
     - -0.60 to 0.36
     - -0.55 to 0.23
     - offset, extracted column
   * - untrimmed offset, sigma of 10 samples (mV)
     - printed
     - 2.94
     - 2.78
     - 3.11
     - offset, extracted column
   * - trim span up / down (mV)
     - at least 16
     - 19.9 / 20.6
     - 22.3 / 23.1
     - 17.9 / 18.5
     - trim, extracted DAC, bias, constant-gm cell and buffer
   * - smallest code step (mV)
     - at least 0
     - 0.642
     - 0.718
     - 0.577
     - trim, extracted DAC, bias, constant-gm cell and buffer
   * - largest code-step change under a 2 mV gradient across the DAC array (mean steps)
     - at most 0.05
     - 0.00033
     -
     -
     - trim_gradient, schematic DAC with a shift on each unit from its drawn place, extracted bias, constant-gm cell and buffer
   * - linearity, 1 to 50 nA (% of 1.25 V)
     - at most 0.3
     - 0.017
     - 0.016
     - 0.010
     - linearity, extracted column
   * - settling 80 ns after a 1.2 V step, worst of 0, 27, 85 C (mV)
     - at most 1
     - 0.128
     - 0.094
     - 0.098
     - settling, extracted cells
   * - input-referred noise at 85 C (e- rms)
     - at most 800 (600 stretch)
     - 709
     - 722
     - 696
     - noise, extracted column, estimate from .noise
   * - power with a 10 MHz readout (mW)
     - at most 1.6
     - 1.09
     - not run
     - not run
     - power, extracted column
   * - model against transistors, 1 to 50 nA (% of 1.25 V)
     - at most 0.5
     - 0.086
     - 0.095
     - 0.159
     - model, model and extracted column
   * - CTIA phase margin in reset and while sampling (SMP high), worst of 0, 27, 85 C (deg)
     - at least 60
     - 89.8
     - 90.6
     - 89.5
     - ctia_loop, extracted cells
   * - buffer phase margin, worst of 0, 27, 85 C (deg)
     - at least 60
     - 77.6
     - 82.9
     - 71.9
     - buffer_loop, extracted cells
   * - start-up after a 10 us supply ramp, rst_n released after it (us)
     - at most 20
     - 5.29
     - 5.26
     - 5.31
     - startup, extracted column
   * - logic bench failures / unknown outputs after reset
     - 0 / 0
     - 0 / 0
     -
     -
     - rtl, RTL
   * - logic setup / hold slack, worst of slow and fast (ns)
     - at least 0
     - 78.9 / 0.13
     -
     -
     - flow, RTL
   * - routing violations of the logic
     - 0
     - 0
     -
     -
     - flow, RTL

The loop bench does not run integration with SMP low, where CTIA_OUT carries no hold or reset
load and the margin is lowest.

A held frame follows CTIA_OUT through the open sample switch at about 3e-4 V/V, so it moves
while the next frame integrates. The linearity bench reads each frame 1 us into its hold and
again in its last read slot, 10 ns before SMP rises, and the largest move between the two was
0.34, 0.30 and 0.41 mV at tt, slow and fast, for the frame held while 50 nA integrates. The linearity
figure above is the worse of the two readings. An array that reads a column late in the hold
sees the frame shifted by up to that amount, which depends on the current of the next frame.

The noise is an estimate from .noise of each switched state, because ngspice has no periodic
noise analysis. At slow, 85 C in the CI run its terms are 613 e- for the charge frozen on DET
when RST opens, 241 e- for the OTA at the sample, 285 e- for the buffer, 65 e- for the
sampling kT/C and 44 e- for the detector shunt, with 1.210 pF on DET of which 50 fF is the
column's extracted wiring. The 600 e- stretch row is missed. Without a sample of the
reset level the reset term alone stays above sqrt(kT (Cint + Cd)), about 520 e- at 85 C.

The model records below come from ``make model-sweep``, which fits the model at 0, 27 and
85 C at each corner's process and supply, run on the drawn column after the CI run of commit
7a63562 (blocks from their extracted cells, the column's wiring from its extraction).

.. list-table::
   :header-rows: 1

   * - model record
     - tt
     - slow
     - fast
   * - linearity over 100 currents, 1 to 50 nA (% of 1.25 V)
     - 0.0002
     - 0.0004
     - 0.0004
   * - conversion gain (mV/nA)
     - 24.60
     - 22.39
     - 27.29
   * - trim step at 27 C (mV)
     - 0.643
     - 0.721
     - 0.568
   * - largest DNL at 27 C (mV)
     - 0.038
     - 0.053
     - 0.026
   * - untrimmed offset at code 32, 27 C (mV)
     - 1.50
     - 1.44
     - 1.43
   * - offset trimmed at 27 C, read at 0, 27 and 85 C (mV)
     - 0.20, 0.22, 0.25
     - 0.02, 0.00, -0.05
     - -0.36, -0.27, -0.16
   * - noise of one frame at 27 C (e- rms)
     - 649
     - 662
     - 637

The model's linearity takes every frame over exactly 5 us after a frame of the same current.
The linearity bench on the transistors reads frames in an order that puts 1 nA after 50 nA,
with windows taken from the co-simulated logic's edges, so its figure also holds the frame
memory and the placement of those edges. The model's offsets are those of a channel without
mismatch, trimmed to its own best code.

Trim procedure
--------------

The procedure is ``melca.trim.trim``. It trims one column in the dark at 27 C, at the
column's own process and supply, and runs in the same way on the transistors (the offset
bench) and on the model (the tests).

1. Set code 16 and read the dark output. Set code 48 and read it again. A reading is the mean
   of at least 128 dark frames, each read after a short dark integration.
2. Take the line through the two readings, each less VREF, and find the code where it crosses
   zero. Round it to the nearest code and keep it within 0 to 63.
3. Set that code and read again. This is the verification.
4. If the verified offset is more than 0.5 mV from zero, read the neighbouring code toward
   zero (one code down for a positive offset, one up for a negative one) and keep whichever
   of the two codes reads closer to zero. No further step is taken.
5. Load the kept code into the column's trim register.

A column fails with its reason, and gets no code, in any of these cases:

- a reading is missing, or is not a list of frames, or holds a value that is not a number,
- a reading holds fewer than 128 frames (no caller can lower this floor),
- the standard error of a reading's frames is over 0.1 mV,
- a reading's mean lies outside 1.0 to 2.8 V, where the buffer sits on a rail,
- the output does not rise with the code between codes 16 and 48,
- the offset still misses 0.5 mV at code 0 or 63 (out of trim range),
- the offset still misses 0.5 mV after the one step.

One dark frame carries 0.48 to 0.56 mV rms of read noise at OUT at 27 C (662 e- on 221 fF at
slow, 649 e- on 201 fF at tt and 637 e- on 182 fF at fast, from the noise terms of
``make model-sweep`` on the extracted column), so a 128-frame reading carries 0.042 to
0.050 mV rms. The procedure checks against the limit
itself. Its guard band lies in the step: the best code leaves at most half a step plus the
DNL, 0.36 + 0.05 mV at the slow corner's 0.721 mV step, which keeps about 0.09 mV, or twice
the rms of one reading, between the worst trimmed column and the 0.5 mV limit. The
offset bench runs the procedure on the transistors with one reading per code, handed over as
a noise-free level, because ngspice transients carry no noise. In the tests the procedure trims 1000 model columns at each corner,
each with its own offset (sigma of the offset bench's samples), DAC unit errors (0.45 % a unit)
and noise drawn from a fixed seed, and 1000 of 1000 land within 0.5 mV at tt, slow and fast
with no column failed. A miss would be listed there, not failed.

Model
-----

``melca.model`` gives the output of one frame as

::

    OUT = VREF + Vos + LSB (code - 31.5) + DNL(code) + Q / Cint (1 - e(OUT)) + p(OUT) + n

with Q = I · t_int, e the finite-gain error and the ramp lag of the loop, p the S&H pedestal,
a memory term for the charge shared with the previous frame's hold, and n a Gaussian draw of
the frame's noise. Every parameter comes from a block run at the corner and temperature of
the model.

===========================  ==========  ============================================================
parameter                    unit        block run
===========================  ==========  ============================================================
Cint                         F           ctia_network, AC at 100 kHz with RST low, plus the column's
                                         extracted coupling from DET to CTIA_OUT beyond the network's
DET capacitance              F           ctia_ota and ctia_network, AC at 100 kHz, plus the 1 pF detector
                                         and the column's extracted wiring on DET between the blocks
OTA DC transfer              V           ctia_ota with its loop closed at DC, output swept 1.05 to 2.75 V
dark level                   V           CTIA and S&H with their phase drivers, a dark frame
ramp lag                     s           the same run, the shortfall of a 50 nA frame less the finite gain
memory                       1           the same run, a dark frame after the 50 nA frame
pedestal and its slope       V, V/V      the same run, HOLD less CTIA_OUT at the dark and the 50 nA level
follower offset              V           col_buffer with the DAC at code 32, DC, HOLD 1.1 to 2.75 V
trim transfer, LSB, DNL      V           col_buffer and trim_dac, DC, all 64 codes
noise of one frame           e- rms      the noise bench's terms at the same temperature
===========================  ==========  ============================================================

The model bench (``python3 -m melca.model_bench``) fits the parameters at the corner it runs
at, then runs the whole channel on transistors with its logic at 5, 25, 50, 1 and 10 nA (one
frame each, 1 nA right after 50 nA) and compares every frame with the model's prediction of
it. The logic's edges land up to 1.5 ns off the clock grid, so each frame's integration window
is taken from that frame's own RST and SMP edges. The fitted ramp lag is 44 to 52 ns, about
1 % of the swing, and the memory is about 90 ppm of the step between two frames.

Layout
------

The column is one hard macro, ``melca_channel``, 40 um wide (the column pitch) and 911.34 um
tall, 36,454 um2, from ``make layout`` and ``signoff run signoff/core.toml``. It holds
2,199.1 um2 of MIM (Cint 132, Ch 1334, Cc 733). The PDK recommends at most 174,800 um2 of MIM a
chip, which allows 79 columns, so a wider array needs Ch or Cc in another capacitor. The 12 pF
reset load is hv NMOS gate and takes no MIM. Columns abut side by side or mirrored, and their
rails join. The thick oxide over the DAC's unit rows reaches both side edges and joins the next
column's, so a cell placed beside the last column keeps its thin-oxide active 0.27 um (TGO.b)
and its own thick oxide 0.86 um (TGO.e) from that edge, or joins the oxide. The CTIA's n-well
sits exactly half the NW.b rule from each side, so two columns meet that rule with no margin.
The LEF is ``build/lef/melca_channel.lef`` from ``make layout``.

================  ==========================  ======  ==================================
pin               layer                       edge    position (um)
================  ==========================  ======  ==================================
DET               TopMetal2, 2 um wide        top     x 30.0 to 32.0
OUT               Metal4, 0.4 um wide         bottom  x 27.5
IBIAS             Metal4, 0.4 um wide         bottom  x 10.5
RST               Metal4, 0.4 um wide         bottom  x 8.5
SMP               Metal4, 0.4 um wide         bottom  x 7.0
TRIM0 to TRIM5    Metal4, 0.4 um wide         bottom  x 29.02, 25.06, 21.11, 17.14,
                                                      11.46, 2.09
VDDA              Metal5 rails, 0.8 um wide   sides   y 18.33, 554.64, 641.09, 690.53,
                                                      793.26, 893.54
VSS               Metal5 rails, 0.8 um wide   sides   y 17.13, 522.94, 555.84, 689.33,
                                                      707.23, 796.26, 909.04
VDDL              Metal5 rails, 0.8 um wide   sides   y 19.53, 691.73, 894.74
VREF              Metal5 rail, 0.8 um wide    sides   y 708.43
================  ==========================  ======  ==================================

The rails run across the full width, from x = 0 to 40 um, at the same heights in every
column, and the positions are their centres.

Plots
-----

The plots are drawn by ``make datasheet-plots`` from the records of ``make model-sweep``, and
the layout by ``make plot``.

.. image:: trim_transfer.png
.. image:: offset_temperature.png
.. image:: linearity_residual.png
.. image:: noise_terms.png
.. image:: column_layout.png
