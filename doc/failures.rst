Design failures
===============

Each failure met while building the channel and drawing its core, with its cause and fix.
Unless a section says otherwise, the figures in these notes come from schematic runs made
while designing, either through `signoff sim` on the bench named or on scratch copies of its
deck at tt unless a corner is named. They are not kept as runs of their own, and the sign-off run gives the current figures.

CTIA
----

Input pair gm too low
  With W/L of about 100 the sg13_hv_pmos pair is still in moderate inversion at 20 uA a
  side, and gm was 0.27 mS against the 0.37 mS needed for a 26 ns recovery from the charge
  shared with Ch. Fix: W/L of 400 a side at L = 0.5 um, which gives 0.41 mS at tt.

Gate-resistance noise
  Single 100 um fingers carry about 1.4 kOhm of gate resistance in PSP, and the noise factor
  F rose to 1.82. Fix: 10 fingers a device, which brought F to 1.65.

Top-mirror noise
  With 10 uA top branches the PMOS mirror added 0.45 of the pair's noise power. Fix: top
  branches at 5 uA with 25 uA sinks and 18 kOhm degeneration, which gives F = 1.39.

Reset pedestal drift
  The reset pedestal was 18 mV and moved 1.6 mV from 0 to 85 C, the whole trimmed-offset
  budget, because the reset-load switch opened together with the reset switch and left OUT
  soft at that moment. Fix: a 100 kOhm rppd delays the load switch gate by about 5 ns, and the
  dummy is 2.1 um wide. The pedestal now moves by 0.1 mV over the range.

Loop bench read the wrong loop
  Current injection at the DET and OUT pins gave a flat -3.5 dB in reset because the switch
  couples the pins passively, and driving VREF read 5 deg high in integration. Fix: the CTIA
  is split into ctia_ota and ctia_network, and the bench injects between them (Tian).

Crosstalk in the loop bench
  The AC probe on the whole cell, left on during the Tian runs, coupled through the shared
  phase and VREF lines and read 17 deg of margin. Fix: it runs in a pass of its own.

Operating point of the loop bench
  The open hold node and the reset load with RST low have no DC path, and the fallback left
  OUT at the rail. Fix: rshunt of 1 TOhm and a node set at 1.2 V in the bench.

Column buffer, constant-gm cell and trim DAC
--------------------------------------------

DAC reference without compliance
  A bench current source into the DAC's rppd and diode had no compliance, and the fast
  operating point diverged with IREF at -1e15 V. Fix: the DAC takes IREF from the bias block.

Start-up branch stayed on
  The always-on PMOS (0.5/30 um) gave 1.6 uA and the 2/1 um pull-down could not hold the kick
  node low, so the kick set the cell current in place of R. Fix: a 0.4/100 um PMOS (0.4 uA)
  and a 10/1 um pull-down.

Buffer phase margin 49.5 deg at tt
  An 80/2 um mirror load put the mirror pole near 40 MHz. Fix: a 24/0.6 um load and Rz raised
  from 2 to 4 kOhm.

Trim steps quantised to 10 uV
  Values passed through ngspice's $& variables keep six digits. Fix: the trim bench carries
  the output as its deviation from 1.2 V in uV.

Falling settling error of 5.8 mV at the slow corner
  The OUT swing coupled through the sink's Cgd into VBN, a 4 uA diode node, and the sink
  current collapsed for over 100 ns. Fix: a cascode on the sink, biased from a new VCN branch
  of the constant-gm cell.

Settling error still 2 mV with the cascode
  The tail's Cgd kicks VBN on every input step, and the Miller stage turns a drifting sink
  current into an input error of Cc/gm1 times dV(LDA)/dt. Fix: a 150 kOhm and 1 pF low-pass
  between VBN and the sink gate, and a 2 pF decoupling gate on VCN.

Phase margin 60.5 deg at the fast corner, 0 C
  Under the cascode the sink runs at 0.3 V of Vds, its current fell to 141 uA, and gm2 fell
  with it. Fix: 43 sink units, the 24/0.6 um load and Cc of 1.1 pF.

DAC unit sigma above 0.6 %
  With 1/60 um units the sigma was 0.59 to 0.63 %, because the kit's absolute W sigma of 3 nm
  adds 0.3 % at W = 1 um. Fix: 1.4/84 um units, 0.42 to 0.45 % on two seeds.

Logic and phase drivers
-----------------------

Slow co-simulation
  A 0.1 ns step and transistor receivers on the logic inputs made 20 us of logic take 8.5
  minutes. Fix: a 10 ns step with no maximum step, and estimated 5 fF pin loads in place of
  the input receivers. 20 us now takes 35 s.

One transient per ngspice process
  A second tran, or reset then tran, in one session leaves Icarus without inputs, and the
  logic outputs stay low. There is no fix in ngspice. Every deck that holds the logic runs one
  transient, and the offset bench drives its phases from PWL sources through kit buffers.

Double clocking at slow edges
  An adc_bridge with a band between in_low and in_high passes a slow edge through x, and 0 to
  x to 1 clocks a flip-flop twice. Fix: both thresholds at VDDL/2.

Level-shifter pull-down length
  The pull-downs were first 0.45 um long because their gates see only VDDL, but their drains
  see the whole VDDA. Fix: 0.6 um, with the width raised from 4 to 6 um to keep the
  contention ratio.

Channel
-------

No operating point with the logic
  The co-simulated logic has no outputs at the operating point, so RST read low and the
  integrator had no DC path. Gmin and source stepping failed and every node went to NaN. Fix:
  the channel, linearity, power and start-up benches start from zero (uic), as at power-on,
  and the dac_bridge reads unknown outputs as high.

Offset readings quantised to 10 uV
  The offset bench first read OUT through a $& variable, which keeps six digits, so every
  reading was rounded to 10 uV. Fix: the deck prints OUT minus VREF in uV.

Noise analysis aborted
  The first noise decks named a .noise input source with no AC value, and ngspice aborted the
  analysis. The integration state also had no operating point, as nothing sets the CTIA output
  at DC with RST low. Fix: the input source carries ac 1, and a noiseless 1 TOhm across Cint
  sets the operating point with its pole under 1 Hz.

Decks with failed measures
  A measure that fails keeps no value, and a figure computed from it would be stale or empty.
  Every figure of the channel benches is computed from measures of the same run, and a
  missing one stops the run with an error.

Noise margin and the drawn core
-------------------------------

The notes below come from `signoff sim` runs while this part was built, on the schematic until
the cells were drawn and on the extracted cells after.

Reset noise taken as two terms
  The first noise bench added the OTA noise frozen on DET and the kT/C of Cint as separate
  terms. Both pass through the reset switch and the reset load, so they are correlated, and
  taken as one charge ((Cd + Cint) · v(DET) - Cint · v(CTIA_OUT)) / Cint the reset term was
  697 e- at fast, 85 C, about 804 e- in all. Fix: the bench runs that one probe, the reset load
  is 12 pF of hv NMOS gate (six 32/15 um devices in place of the 2 pF MIM), and Ch is 2 pF.
  The schematic then gave 693 to 699 e- at 85 C, and the extracted core 663 to 673 e-.

First dark frame inside the start-up
  With the 12 pF load the channel bench read a memory of -1.75 mV at fast, because its first
  dark frame lies within the channel's 5 us start-up from zero and was still 1.9 mV off.
  Fix: the bench runs dark, dark, 50 nA and dark frames and takes the second frame as its
  reference. The memory is then 0.115 mV at fast.

DAC switch sources lifted by the unit gates
  With VDDA ramped over 10 us and VDDL held at 0 until 50 us, the lv switch sources ns0 to ns5
  reached 3.0 V at tt and 3.3 V at slow, and 2.9 V when both supplies ramped together. While
  ngate rises each ns has no way down but its own unit, because the lv switches are off or
  weak and the cascode above a switch only sinks. The quasi-static PSP model gives the drain
  about 40 % of the 84 um unit's channel charge, far more than the unit's subthreshold current
  can clear, and the kit's NQS model puts the same node at 0.5 V. Fix: an hv PMOS clamp on
  each ns (2/0.5 um a unit, gate and well on ngate), which holds the lv nodes under 0.92 V at
  tt and 1.07 V at slow and leaves the trim outputs unchanged to 0.1 uV.

No operating point in the sample state
  The noise bench set the CTIA output at DC with 1 TOhm across Cint, which against the
  detector's 1 GOhm is a DC gain of 1000. With the extracted cells at tt and fast the
  operating point of the sample state failed, and a leak of 1 TOhm on every node (rshunt)
  converged to a wrong state that moved the buffer term from 172 to 235 e-. Fix: 1 GOhm
  across Cint, a DC gain of one with its pole at 800 Hz, far under the sample band. Every
  term at tt then agrees with the run before within 0.4 e-.

Pedestal bench fed from a bare resistor
  The first bench of the sample-and-hold alone fed IN through 1 kOhm and read a pedestal
  change of 1.8 mV at tt and 2.3 mV at fast over the signal range. The half-size dummy
  cancels the charge of the main switch only when that charge splits as it does in the
  channel, where CTIA_OUT carries Cint in series with the DET capacitance. Fix: the bench puts
  that 0.2 pF on IN, and the change is 0.19 to 0.39 mV over the corners.

Bent resistors in the LVS
  An rppd PCell with bends was extracted at its centre-line length (72.1 um for 69.4 um), and
  Magic and the kit's model count bends differently, so no bent length met both the LVS and
  the model. Fix: every long rppd is a chain of straight bars joined on Metal1. Each extra bar
  adds two heads of about 70 Ohm, so the bars are 0.6 to 0.8 % shorter in sum, which keeps the
  resistance within 0.8 % and the length within the LVS's 1 %.

Layout rules met while drawing
  Single-via stacks left pads under the minimum metal area (M2.d to M4.d), so small pads are
  added on the metals between. The ntap1 PCell draws 0.24 um of n-well round its tap where
  NW.e1 needs 0.62 um inside thick oxide, so the wells are drawn larger. Gaps of 0.4 to 0.6 um
  between devices left pSD slivers, so one pSD covers each PMOS row. A substrate tie 0.05 um
  inside the thick oxide broke TGO.a at the left edge of ctia_network.

Estimated wire loads in the LVS
  The LVS refuses ideal capacitors, so a drawn cell cannot keep its estimated wire loads.
  They were removed from ctia_ota, ctia_network and col_buffer once each cell matched, and the
  benches now take those loads from the extraction (for example 41 fF on DET in place of the
  20 fF estimate, 7 fF on CTIA_OUT in ctia_network in place of 20 fF).

Planted fault lost to the layout
  The planted nulling-resistor fault patched spice/col_buffer.spice, but once col_buffer took
  its layout key the benches simulate the extracted cell, so the patch no longer reached any
  run. The same slip drawn in layout/col_buffer.py (Rz of 3.1 um) left Magic's extraction of
  the patched cell running for over 25 minutes, and that run was stopped. The circuit fault
  is now a swapped complement on the DAC's MSB, which stays a schematic, and the layout fault
  is a slip in the names of the CTIA pair's crossover.

Sign-off run over its time
  With the extracted cells the sign-off run took 36 minutes on 8 cores (215 CPU minutes),
  against the 30 minutes CI aims at. The offset bench takes half of it, and the late-VDDL
  start-up ran last and alone for 8 minutes, because its clock ran through the 50 us of VDDA
  alone. Fix: the transients run on KLU (the noise decks stay on Sparse, which .noise needs),
  about a quarter faster with the same figures, and that bench's clock starts with VDDL, which
  makes it four times shorter with the same lv figures.

Model, logic and the noise rig
------------------------------

The notes below come from `signoff sim` runs while the model, the logic bench and the flow
script were built, on the extracted core.

HOLD left to leakage in the noise rig
  With the sample switch open nothing but the switches' leakage set HOLD at DC, and the noise
  rig's operating point put HOLD at 0.04 V at tt, 0 C and at 3.17 V at tt, 85 C. The buffer
  followed to 3.16 V, so the buffer term of the noise row was taken far from any level a frame
  is read at, and at 0 C the buffer was off and read 1313 e-. The row still passed (669 e- at
  tt). It was seen when the model sweep ran the noise bench at 0 and 27 C. Fix: a noiseless
  1 GOhm from HOLD to the CTIA output in the rig, which holds HOLD at the dark level (pole at
  80 Hz). The buffer term rose from 172 to 255 e- at tt, 85 C, and the total to 695, 708 and
  682 e- at tt, slow and fast. The noise row at the crossings was run again with the fix, and
  its highest figure is now 707 e- at ff, 3.6 V (the crossing notes).

Code sweep of the follower
  The model's DC run of the buffer and DAC at all 64 codes took 50 to 70 s, where the sweep of
  the hold level took 2 s. Every code step moves all six bits at once, the solver falls back
  to gmin stepping, and smoothing the bits over a fraction of the step made it slower (119 s).
  It stays as it is, because the model needs each code's step and the bench is short of the
  channel run anyway.

Clock buffers without parasitics in the flow
  The clock tree builder names its buffers after the clock net, in[0], and OpenSTA found no
  instance of that name with brackets in the final SPEF, so the clock nets had no wire
  parasitics in the final report. Fix: a hook renames those buffers before extraction. A first
  version renamed every instance with brackets, registers too, and the SPEF then failed to
  parse, which the script caught as a failed flow.

Per-corner slack in the flow
  OpenROAD 26Q2 has no corner option on report_worst_slack, and the stock metrics hold only
  the worst over both corners. Fix: a hook writes the setup and hold slack of each corner with
  sta::worst_slack after the final report.

Reset bound that hid the clocked paths
  A 10 ns max delay on the rst_n input set the setup figure to 9.63 ns. The reset is released
  through the synchronizer, so the bound is now one clock period and the clocked paths set the
  figure.

Fill placed after routing
  The stock flow places fill only after detailed routing, where the router never checks it.
  Fix: fill cells alone (no decap cells) are placed before detailed routing.

Sign-off run near its time again
  With the model bench and the flow added, the CI run took 29.2 minutes (204 CPU minutes),
  0.8 minutes under the 30 it aims at. signoff starts the benches in the order of the
  configuration, and the start-up bench (about 360 s a corner) was listed late and ran on
  after every offset sample had finished. Fix: the benches are listed long runs first, with
  the offset samples after them to fill the cores. The next CI runs took 26.0 and 22.0 minutes
  with the same figures.

The column as a hard macro
--------------------------

The notes below come from `signoff sim` runs and from the layout scripts while the remaining
cells and the column were drawn. The column's figures are on its extracted netlist unless a
note names the schematic.

Level-shifter nodes below ground
  A and B of each phase driver fell to -0.44 V at slow and -0.52 V at fast on every edge, in
  the driver alone and in the channel, which forward-biased the drains of xshn1 and xshn2 into
  the substrate beside the CTIA. A run of the driver alone with its waveforms showed the
  cause. The node about to rise floats between its pull-down turning off and the weak far
  PMOS turning on, and first the falling gate of its own 6 um pull-down, then the far node
  falling 3.3 V through the cross-coupled PMOS gate, pull it down. Fix: an hv NMOS from VDDL
  feeds each node while it is low, and a second lv inverter delays the A-side pull-down so
  each feed turns on before its pull-down turns off. The worst node now stays at -0.04 V at
  every corner with the same skew and edges, and row phase_driver_undershoot holds it above
  -0.3 V. Feeds of 1 um and 0.5 um left -0.17 and -0.27 V at fast.

Level-shifter feeds with VDDL ahead of VDDA
  The feeds that keep A and B off VSS come from VDDL. With VDDL up 50 us before VDDA, a run of
  the supply-order bench on the drawn column at tt held node B of the RST driver 0.51 V above
  the unpowered VDDA, which forward-biases the drain of xshp2 into its well. Not changed: the
  datasheet requires VDDL to come up with VDDA or after it, the order in which the late-VDDL
  rows are met.

DAC reference units cut to 16
  The 56 reference units of the trim DAC would have taken three more rows of 84 um units, and
  the column would have passed 1,000 um. Fix: 16 reference units at 1.43 uA (one seventh of
  IBIAS, from seven diode units against one output unit in the bias cell) and 187 kOhm for
  the cascode drop. The mean step at tt fell by 2 %, from 0.655 to 0.643 mV, because the
  old half-width mirror had given 2.9 % more than its ratio from its higher drain voltage.

DAC gate line slow to settle at power-up
  The 79 unit gates now charge from 1.43 uA in place of 5 uA. In a run of the DAC and buffer
  from zero (schematic, tt) the output came within 1 mV of its final level 20 us after the
  supplies, and within 0.1 mV after 27 us, against 8 and 12 us before. The start-up row (5 mV)
  is met at the same 5.3 us, but the channel bench's first dark frame, read about 11 us after
  power-up, still carries about 0.15 mV of it, which reads as frame memory (0.22 mV in place of
  0.08 mV). Not changed: the array is powered for far longer than that, and the datasheet
  states the settling.

Reset coupled onto DET by the column wiring
  The first column had a dark offset of 7.2 mV at tt against 1.4 mV with the cells apart, and
  the model agreement fell to 0.46 % of full scale. The extracted column showed the cause:
  RST (0.38 fF) and RSTH (0.50 fF against 0.22 fF for RSTHB) coupled onto DET, so the falling
  reset put about 1.4 fC on Cint. The RST trunk ran under DET's way to the top edge and past the
  RST driver, and the RSTH jog crossed under DET's TopMetal1. Fix: RST climbs the left side of
  the column from the gap under the OTA, RSTH comes down the network's right side, and a VSS
  plate on TopMetal1 lies under DET's TopMetal2 from Cint's top plate to the top edge. RST then
  couples 0.06 fF, RSTH 0.28 fF and RSTHB 0.17 fF.

Start-up row missed on the column
  The first sign-off run of the column read 23.25 us at every corner against the start-up
  row's 20 us. Its waveform showed OUT kicked 3.7 mV below its held level when RST fell, and the
  extracted column the cause: the RST trunk ran 2.5 um from OUT over the whole DAC and coupled
  15 fF onto it, and SMP ran 1 um from HOLD's way down to the buffer's input (3.3 fF onto the
  held sample). A first move of RST to the right side put it over the DAC's LDA trunk (6 fF onto
  LDA). Fix: RST climbs over the DAC's units, then over the buffer right of its input pair, and
  SMP over the buffer's tail with the VSS strap between it and OUT, both over the S&H's grounded
  plate. RST now couples 2.5 fF onto OUT and 0.3 fF onto LDA, SMP 0.45 fF onto HOLD, and the
  start-up row reads 5.29 us at tt and 5.31 us at fast. The RST and SMP trunks still couple
  about 10 and 9 fF onto the DAC's gate sheet, a common kick on both load sides.

Model missed the column's coupling on Cint
  With the column extracted, the model agreement fell from 0.04 to 0.35 % of full scale, the
  model high at 50 nA. The wires of DET and CTIA_OUT ran side by side through the OTA and added
  0.7 fF across Cint, which the network's own AC run did not hold. Fix: DET's TopMetal1 runs
  4 um from the CTIA_OUT trunk (0.3 fF), and the model adds the coupling between DET and
  CTIA_OUT that the column has beyond the network to Cint, from the extracted netlist. The
  agreement at tt is 0.08 %.

PCells of two builds at once
  Two planted faults rebuild their cells at the same time, and one build stopped: the PDK's
  PCell library writes and removes a file of a fixed name in the temporary folder while it
  loads. Fix: every drawing takes a temporary folder of its own.

Column 0.1 um2 over its MIM budget
  Cint, Ch and Cc came to 2,200.1 um2 against at most 2,200 um2 a column. Fix: Cc is 27.08 um
  square in place of 27.1 um (0.15 % less), for 2,199.1 um2.

First column LVS
  The first LVS of the column found VDDA joined to the node between Cc and Rz, and three PMOS
  of the buffer on a separate well. The buffer's VDDA label sits on a bar from 1.6 to 19.3 um,
  and the tap had been placed at 35.5 um on the Metal1 that joins Rz to Cc. Fix: the tap sits
  on the VDDA bar between the buffer's own Metal4 wires. Three connections also lacked the via
  where a riser met a jog, which a path helper with a via at every corner now draws.

Layout rules met while drawing the column
  Two via stacks on the OTA's ports left Metal4 pads under the minimum area (M4.d), and the
  IBIAS pin box reached past its Metal4 (Pin.f_M4). Fix: every tap draws a 0.4 um Metal4 pad,
  and each bottom pin is a Metal4 bar from the edge to the port. In bias and cgm_bias:
  ThickGateOx and pSD short of their spacing to a substrate tie, contacts left uncovered by a
  shortened strap, pSD between the rows of the start-up PMOS, and a Metal1 notch where a tie's
  PCell met a rail. Each was fixed in the cell's script.

DAC operating points that did not converge
  With the clamps' bodies on ngate, Newton does not converge on the DAC and buffer from
  scratch or after a code change, so every operating point comes from gmin stepping. At slow a
  few points failed every stepping, and ngspice then went on without an error and printed a
  wrong OUT (15 mV off in a DC sweep, a step of 0.04 LSB in a sweep of operating points). The
  warnings go to stderr. Fix in the gradient bench: one operating point a code, a run whose log
  holds a failed source stepping is taken again with the next stepping setting, and every code
  step must lie between 0.5 and 1.5 mean steps or the run fails. The trim deck keeps its
  50 mV check only; its runs at the three corners showed no failed stepping.

LDA and LDB coupled along the DAC
  The first DAC ran the LDA and LDB trunks side by side for about 455 um, and they coupled
  34 fF across the buffer's mirror. The buffer's phase margin at fast fell to 68.4 deg. Fix:
  ngate and VSS run between them, for 6 fF and 71.9 deg (76.7 deg with the schematic DAC).

First DRC of the DAC
  TGO.a failed on substrate rails 0.6 um from the edge, M1.d on gate contact pads, and several
  shapes lay off the 5 nm grid from the rppd bar length and computed centres. Fix: rails 0.75 um
  in, larger pads, and every coordinate snapped to 5 nm.

Channel benches three times slower on the column
  Magic's netlist of the column holds every finger as a device of its own, 601 MOS where the
  schematic has about 250 instances, and a channel run at tt took 497 s against 185 s for the
  schematic. The matrix load time per iteration had grown 2.4 times with the same number of
  iterations. Lumping the 1,666 coupling capacitors to ground saved nothing and moved the dark
  offset by 2 mV, so the coupling stays. Fix: layout/reduce.py merges the parallel fingers of
  each device (same gate, body, length and the same two nets on drain and source) into one
  device of their summed width, junctions and finger count, and keeps every extracted
  capacitor. The channel run took 137 s (156 devices) with the same full scale, memory and
  hold shift, and a dark offset 0.35 mV apart, which is the DAC's slow settling read 11 us
  after power-up.

Substrate ties out of reach, and two Metal4 risers too close
  The DAC's unit rows are 84.68 um tall with substrate rails only between them, so the middle
  45.4 um of each of the 90 units and dummies of those rows lay more than 20 um from a tie
  (LU.b), and the top 0.7 um of the buffer pair's left end lay up to 20.7 um from one. In
  the column, the RST riser ran 0.22 um from the RST driver's IN riser over 3.25 um, both
  0.4 um wide, where M4.e asks 0.24 um. The kit's deck in `signoff run signoff/core.toml`
  flagged none of them: its LU.b passes an active that reaches the 20 um halo anywhere. Fix: a
  tie up both sides of every unit row, with the thick oxide taken to the cell edges to enclose
  it, a tie up the left side of the buffer pair, and the RST riser moved to 0.27 um from the
  other.
