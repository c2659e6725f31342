Design failures
===============

Each failure met while building the first transistor-level channel, with its cause and fix.
The figures in these notes come from schematic runs made while designing, either through
`signoff sim` on the bench named or on scratch copies of its deck at tt unless a corner is
named. They are not kept as runs of their own, and the sign-off run gives the current figures.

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
