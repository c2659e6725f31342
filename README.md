# MELCA

MELCA is a hard macro for one column of a hybrid infrared focal-plane readout on IHP SG13G2.
A capacitive transimpedance amplifier (CTIA) integrates 1 to 50 nA of detector current onto a
200 fF cap_cmim, a transmission-gate sample-and-hold keeps one frame while the next one
integrates, and a two-stage Miller buffer drives the 2 pF column bus. A 6-bit current-steering
trim DAC in the buffer's first-stage load cancels the column offset, which is the fixed-pattern
noise seen first. The buffer's input pair is biased from a constant-gm cell while the DAC units
are ratioed from IBIAS, so the trim step is 2 · I_unit · R / k. The whole column is drawn as
one placeable cell, 40 by 911.34 um, with its LEF.

```
            VREF                               SMP (VDDL)                TRIM[5:0] (VDDL)
              |                                    |                         |
 DET --+---[+ CTIA -]--- CTIA_OUT ---[TG S&H + half dummy]--- HOLD ---[buffer, 2-stage Miller]--- OUT -> 2 pF bus
       |    |  Cint 200 fF  |              Ch 2 pF               first-stage load <- trim DAC
       |    +--[reset sw]---+--[sw]-- reset load 12 pF (hv MOS)  <- RST (VDDL)
  detector (bench)         bias (IBIAS 10 uA) + constant-gm cell
  I, 1 pF, 1 GOhm          phase drivers (VDDL to VDDA) for RST and SMP
                           frame_timer + trim_reg (SystemVerilog, co-simulated in ngspice)
```

## Results

Every figure below comes from `signoff run signoff/melca.toml`, the run that CI makes, on the
drawn column. The benches that include the whole channel simulate the column extracted as one
netlist, wires between the blocks included, and the benches of a block alone simulate that
block's own extracted cell, so no bench simulates a schematic. The corners are tt (3.3 V,
27 C), slow (ss, 3.0 V, 0 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives), and the
offset bench takes 10 fixed-seed mismatch samples at each. The figures are from the CI run of
commit a28c35e on a fresh clone with an empty HOME.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| full scale, 50 nA for 5 us (V) | 1.20 to 1.30 at tt, 1.10 to 1.45 | 1.228 | 1.119 | 1.360 | channel |
| trimmed offset at 27 C, 10 samples (mV) | ±0.5 | −0.29 to 0.16 | −0.40 to 0.33 | −0.25 to 0.12 | offset |
| trimmed offset at 0 C, 10 samples (mV) | ±1.5 (±1.0 stretch) | −0.26 to 0.30 | −0.37 to 0.34 | −0.44 to 0.08 | offset |
| trimmed offset at 85 C, 10 samples (mV) | ±1.5 (±1.0 stretch) | −0.53 to 0.48 | −0.60 to 0.36 | −0.55 to 0.23 | offset |
| untrimmed offset sigma, 10 samples (mV) | printed | 2.94 | 2.78 | 3.11 | offset |
| trim span up / down (mV) | at least 16 | 19.9 / 20.6 | 22.3 / 23.1 | 17.9 / 18.5 | trim |
| smallest code step (mV) | at least 0 | 0.642 | 0.718 | 0.577 | trim |
| mean code step, lsb_mv (mV) | 0.53 to 0.80 planned | 0.644 | 0.720 | 0.578 | trim |
| largest step change under a 2 mV gradient (mean steps) | at most 0.05 (own row) | 0.00033 | | | trim_gradient |
| linearity, 1 to 50 nA, read 1 us into the hold and in its last slot (% of 1.25 V) | at most 0.3 | 0.017 | 0.016 | 0.010 | linearity |
| settling 80 ns after a 1.2 V step (mV) | at most 1 | 0.128 | 0.094 | 0.098 | settling |
| input-referred noise at 85 C (e- rms) | at most 800 (600 stretch) | 709 | 722 | 696 | noise |
| power, 10 MHz readout (mW) | at most 1.6 | 1.09 | not run | not run | power |
| CTIA phase margin in reset and while sampling (SMP high) (deg) | at least 60 | 89.8 | 90.6 | 89.5 | ctia_loop |
| buffer phase margin (deg) | at least 60 | 77.6 | 82.9 | 71.9 | buffer_loop |
| model against transistors, 1 to 50 nA (% of 1.25 V) | at most 0.5 | 0.086 | 0.095 | 0.159 | model |
| start-up after a 10 us supply ramp, rst_n released after it (us) | at most 20 | 5.29 | 5.26 | 5.31 | startup |
| lv nodes of the DAC with VDDL off (V) | at most 1.32 (own row) | 0.86 | 0.99 | 0.69 | startup_vddl_late |
| lv nodes under VDDL + 0.1 V once up (V) | at least 0 (own row) | 0.096 | 0.097 | 0.095 | startup_vddl_late |
| frame-to-frame memory, dark after 50 nA (mV) | under 0.3 planned | 0.24 | 0.29 | 0.20 | channel |
| largest move of a held frame from 1 us into the hold to its last slot (mV) | printed | 0.34 | 0.30 | 0.41 | linearity |
| DET excursion against VREF (mV) | printed | −135 / 159 | −131 / 156 | −137 / 162 | channel |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | rtl (Icarus) |
| logic setup / hold slack, worst of slow and fast (ns) | at least 0 | 78.9 / 0.13 | | | flow (stock OpenROAD flow) |
| routing violations of the logic | 0 | 0 | | | flow |

The loop and settling figures are the worst over 0, 27 and 85 C, and the noise figure is at
85 C. Power is a row of the typical corner only, and the logic rows run once, in Icarus and
through the PDK's stock OpenROAD flow at its own slow and fast libraries with a 5 % derate.
The gradient row runs at tt only, because a gradient moves each step through the drawn
array's geometry, which no corner changes (0.00034 at slow and 0.00030 at fast while the DAC
was drawn). The frame memory holds about 0.15 mV of the DAC's slow settling after power-up,
since the channel bench reads its first dark frame 11 us after the supplies (doc/failures.rst).
The linearity bench reads every frame twice, 1 us into its hold and 10 ns before the next
sample, and its figure is the worse of the two.

| bench | netlist it simulates |
|---|---|
| channel, linearity, power, startup, startup_vddl_late, offset, noise, and the model's channel run | melca_channel extracted as one netlist, parallel fingers merged (build/extracted/melca_channel.reduced.spice) |
| trim, trim_gradient, settling, buffer_loop | trim_dac, bias, cgm_bias and col_buffer, each extracted on its own (the gradient bench's DAC is a copy of the schematic with a threshold shift on each unit) |
| ctia_loop | ctia_ota and ctia_network extracted, sample_hold extracted |
| the model's block runs | each leaf cell it needs, extracted on its own |
| rtl, flow | the RTL, in Icarus and through the stock flow |

The column is listed in the configuration beside its leaf cells. A deck that includes
`melca_channel.spice` then gets the column's extraction in place of the whole hierarchy below
it, and a deck that instantiates a leaf cell alone gets that cell's own extraction. The
channel's netlist is Magic's extraction of the column with every finger of a device merged
into one device of the summed width (`layout/reduce.py`, every extracted capacitance kept),
which runs a channel bench about three times faster than Magic's netlist as it stands with the
same figures (doc/failures.rst).

The whole CI run (`.ci/run` on a fresh clone with an empty HOME, commit 7a63562) took 49.8
minutes on 8 cores and 261 CPU minutes, and ended SIGNOFF PASS on both configurations. The
channel's sign-off took 48.2 minutes of it (2373 s of rows and 517 s of planted faults) and the
drawn cells' about 1.5. The longest single runs were the model bench (about 10 minutes a
corner), the linearity bench (about 9) and the start-up bench (about 7), each with the other
runs filling the cores. signoff starts the runs in the order of the rows, so the model and
start-up rows, late in the locked list, start late. That is over the 30 minutes aimed at, and
the long runs take 60 minutes of time-out each, twice signoff's own, so a slower or loaded host
does not fail a design that meets its rows.

The noise is an estimate from .noise of each switched state, because ngspice has no periodic
noise analysis. Its terms at slow, 85 C are 613 e- for the charge frozen on DET at reset
release, 241 e- for the OTA at the sample, 285 e- for the buffer, 65 e- for the sampling kT/C
and 44 e- for the detector shunt, with 1.210 pF on DET of which 50 fF is extracted wiring. The
stretch noise row (600 e-) is missed, and without a reset-level sample it is not expected (the
reset term alone stays above about 520 e-). It is the one item left in `signoff/pending`.

The drawn cells and the column pass their own configuration, `signoff run signoff/core.toml`:
zero DRC errors, an LVS match and the LEF check for the column, and one row on each leaf cell
alone at every corner.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| OTA open-loop gain (dB) | at least 70 | 78.8 | 79.5 | 76.5 |
| Cint with layout coupling (fF) | 180 to 225 | 201.2 | 220.9 | 181.4 |
| S&H pedestal change, 1.2 to 2.45 V (mV) | ±1 | 0.26 | 0.15 | 0.34 |
| buffer alone, phase margin (deg) | at least 60 | 83.7 | 88.2 | 78.9 |
| DAC mean LSB current (nA) | 82 to 99 | 89.35 | 89.26 | 89.43 |
| IB_DAC from the bias cell (uA) | 1.36 to 1.50 | 1.447 | 1.439 | 1.453 |
| IB_CTIA from the bias cell (uA) | 9.5 to 10.5 | 10.11 | 10.06 | 10.14 |
| constant-gm cell settled, from the start of a 10 us ramp (us) | at most 13 | 6.47 | 7.19 | 6.05 |
| one VBN unit's current (uA) | 2.7 to 5.6 | 3.73 | 3.00 | 5.05 |
| phase driver skew, OUT against OUTB (ns) | at most 1 | 0.111 | 0.118 | 0.119 |
| lowest phase-driver node (V) | at least −0.3 | −0.036 | −0.039 | −0.037 |
| column height (um) | at most 1,000 | 911.3 | | |

The crossings of the specification's ranges are recorded in doc/crossings.rst for the core
before the column was drawn. The CTIA's noise factor F in the reset state is 1.46 at tt, from
`signoff sim signoff/melca.toml ctia_noise --schematic`, a bench that `signoff run` leaves out
because no row uses it.

Six planted faults guard the parts they test, each a patch that signoff applies to a copy:
the MSB of the DAC steered through the wrong cascode in layout and schematic alike (caught by
trim_monotonic), the bias cell's DAC output unit drawn at half width (caught by trim_span_up),
the MSB's 32 units side by side at one end of the array, which passes DRC and LVS (caught by
trim_gradient), the end of the sample window compared with <= (caught by the logic bench),
the names of the CTIA pair's crossover swapped in the layout (caught by LVS in
`signoff/core.toml`), and one diode unit of the DAC reference mirror drawn as a second output
unit (caught by bias_dac_current in `signoff/core.toml`).

## Model

`melca/model.py` gives the output of one frame from the plan's equation, OUT = VREF + Vos +
LSB · (code - 31.5) + DNL(code) + Q / Cint · (1 - e(OUT)) + p(OUT) + n, and every parameter
comes from a block run of the extracted cells at the same corner and temperature (Cint and the
DET capacitance from AC runs, the OTA's DC transfer, the dark level, ramp lag, memory and
pedestal from three frames of the CTIA and S&H, the follower offset and all 64 codes from a DC
run of the buffer and DAC, and the frame noise from the noise bench). The column's wiring
between the blocks is added from its extracted netlist: on DET to ground, and between DET and
CTIA_OUT across Cint. The model bench fits it
at the corner and compares it with the transistor channel at five currents, each frame's
window taken from its own RST and SMP edges. `make model-sweep` fits the model at 0, 27 and
85 C at each corner and writes the long records to `build/model/`: linearity over 100
currents (0.0002 to 0.0004 % of full scale), the offset against temperature and the trim
transfer. `make datasheet-plots` draws the datasheet's plots from them. The trim procedure
runs against the model in `tests/test_trim_model.py`, on 1000 columns a corner with noise from
a fixed seed, and 1000 of 1000 land within 0.5 mV at tt, slow and fast. The parameter files
the tests read (`tests/cases/model_params_*_27c.json`) are copies of the sweep's output and
say so in their first key. The records, the datasheet's plots and those files come from the
sweep run on the drawn column after the CI run of commit 7a63562.

## Layout

The whole column is drawn as one hard macro, `melca_channel`, 40 by 911.34 um (36,454 um2),
with 2,199.1 um2 of MIM (Cint, Ch and Cc). `layout/core.py` draws the eight leaf cells with the
PDK's PCells, one module a cell, and `layout/melca_channel.py` stacks them at hand-chosen
heights and draws the wires between them as boxes. Metal4 carries every vertical wire over the
cells and Metal5 every horizontal one in the gaps between them, where VDDA, VSS, VDDL and VREF
run as rails across the full width. The supplies climb the column as Metal4 straps between
the rails of two gaps, each at an x that is free over the cells between them. DET leaves
Cint's top plate on TopMetal2 for the top edge, over a VSS plate on TopMetal1 that keeps the
RST driver and its wires off it. The picture below comes from `make plot` (bottom edge on the
left).

![The drawn column, each cell named, with a 100 um bar](doc/column_layout.png)

The CTIA and buffer pairs are common centroid (the CTIA pair as A B over B A, the buffer pair
as A B B A) with dummies at the row ends. The trim DAC's 63 units and 16 reference units stand
upright in five rows of 16 at a 2.15 um pitch, each bit's units and the reference units placed
symmetric about the array's centre, with a dummy at both ends of every row and a row of short
dummies above and below. The bias mirrors are interdigitated, and the constant-gm cell's pair
sits side by side with its rppd as matched bars. Every layer keeps half its spacing rule from
the left and right edges of every cell, except the thick oxide over the DAC's unit rows, which
reaches both edges and joins the next column's: it encloses the substrate ties that run up
both sides of each unit row. The CTIA's n-well sits exactly half the NW.b rule from each edge,
so two columns meet that rule with no margin, and we kept it so.

| pin | layer | edge | position (um) |
|---|---|---|---|
| DET | TopMetal2 | top | x 30.0 to 32.0 |
| OUT | Metal4 | bottom | x 27.5 |
| IBIAS | Metal4 | bottom | x 10.5 |
| RST | Metal4 | bottom | x 8.5 |
| SMP | Metal4 | bottom | x 7.0 |
| TRIM0 to TRIM5 | Metal4 | bottom | x 29.02, 25.06, 21.11, 17.14, 11.46, 2.09 |
| VDDA | Metal5 rails, 0.8 um | both sides | y 18.33, 554.64, 641.09, 690.53, 793.26, 893.54 |
| VSS | Metal5 rails, 0.8 um | both sides | y 17.13, 522.94, 555.84, 689.33, 707.23, 796.26, 909.04 |
| VDDL | Metal5 rails, 0.8 um | both sides | y 19.53, 691.73, 894.74 |
| VREF | Metal5 rail, 0.8 um | both sides | y 708.43 |

Bottom pins are 0.4 um wide Metal4 bars from the edge, and the rails run from x = 0 to 40 um
so that abutted columns join them. `make layout` also writes the column's LEF,
`build/lef/melca_channel.lef` (`layout/lef.py`), with every pin on its own net's metal and the
rest of the drawn metal as obstruction.

| cell | drawn area (um2) | MIM (um2) | extracted wiring (fF) |
|---|---|---|---|
| ctia_ota | 3201 | none | 487 |
| ctia_network | 3643 | 132 (Cint) | 337 |
| sample_hold | 1495 | 1334 (Ch) | 24 |
| col_buffer | 3228 | 733 (Cc) | 324 |
| trim_dac | 19892 | none | 2059 |
| bias | 304 | none | 17 |
| cgm_bias | 1058 | none | 82 |
| phase_driver (twice) | 432 | none | 35 |
| melca_channel | 36454 | 2199 | 4003 |

The PDK recommends at most 174,800 um2 of MIM a chip (MIM.gR), which allows 79 columns. The
12 pF reset load is hv NMOS gate and takes no MIM. The areas and capacitances come from
`signoff run signoff/core.toml` in the CI run of commit a28c35e, which judges DRC, LVS and the
LEF of every cell and the column, with one row on each leaf cell alone and the column's height.

A DRC of one cell has no neighbour. `make abutment` places two copies of each leaf cell at the
pitch and three pairs of columns (side by side, left edge against left edge, right edge
against right edge) and runs the PDK's KLayout deck on them on one thread, then
`signoff run benches/abutment.toml` runs DRC and LVS of the three pairs, in which the shared
rails are labelled on one column only. That run reported no DRC violation and an LVS match of
all three pairs (494 devices and 26 ports each), so the rails of two abutted columns join. It
is not part of CI.

## Getting started

```
make channel    # installs the Python packages, builds the logic and the layout, runs the channel bench at tt
make test       # the tests that CI runs
```

The machine needs ngspice 45 with its XSPICE code models, Icarus Verilog, Python 3 with pip,
the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, a Python with the klayout module
(`$PYTHON_EXE`), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, and
`signoff`, the sign-off command of this project. `make layout` draws the eight leaf cells and
the column into `build/gds/`, writes the column's LEF into `build/lef/` and the column's reduced
extraction into `build/extracted/`. `make signoff` runs `signoff run` on `signoff/melca.toml`
(the channel) and `signoff/core.toml` (the drawn cells and the column). Each run's last line
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
stands in `signoff/pending`.

Longer records are make targets outside CI: `make model-sweep` (the model at 0, 27 and 85 C
at each corner, about 7 minutes a corner), `make datasheet-plots` (the plots in doc/ from the
sweep's records), `make flow` (the logic through the stock flow on its own) and `make
abutment`. The datasheet is doc/datasheet.rst.

## Contents

| folder | what it holds |
|---|---|
| spice/ | one leaf block a file, and `melca_channel.spice` which joins them |
| rtl/ | `frame_timer`, `trim_reg`, the `melca_logic` wrapper for d_cosim and the two Icarus testbenches |
| benches/ | ngspice decks and the includes they share, and the crossings and abutment configurations |
| layout/ | `core.py`, the klayout.db script that draws the leaf cells, one module a cell; `melca_channel.py`, the column; `lef.py`, `reduce.py`, `pairs.py` and `plot.py` |
| melca/ | the trim procedure, the model, the noise arithmetic, the command benches (offset, noise, model, rtl), the model sweep and the datasheet plots |
| flow/ | the script and configuration that take the logic through the stock OpenROAD flow |
| signoff/ | `melca.toml`, `core.toml`, the locked limits and the pending list |
| tests/ | pytest tests, their inputs (cases/) and the planted faults |
| doc/ | datasheet, design review, failure notes, crossings and the plots |

## Channel ports

| port | dir | level | use |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog core and phase drivers |
| VDDL | supply | 1.08 to 1.32 V | DAC switches and logic |
| VSS | ground | 0 | one ground for both domains |
| DET | in | about VREF | detector bump, CTIA inverting input |
| VREF | in | 1.20 V | CTIA reference and detector bias |
| IBIAS | in | 10 uA into the pin | master bias, must be temperature-stable |
| RST, SMP | in | VDDL logic | reset and sample phases from frame_timer |
| TRIM[5:0] | in | VDDL logic | trim code from trim_reg, 32 after reset |
| OUT | out | 1.2 to 2.45 V | buffer output into the 2 pF bus |

## Trim procedure

`melca.trim.trim` reads the dark output at codes 16 and 48, interpolates the code that zeroes
the offset against VREF, sets it and reads again. Where the reading misses 0.5 mV it reads the
neighbouring code toward zero and keeps the better one. Every reading, the verification
included, is the mean of at least 128 dark frames. One frame carries 0.48 to 0.56 mV rms at
OUT at 27 C (slow to fast, from the model sweep's noise terms on the extracted core), so a
reading has under 0.05 mV rms. A reading with fewer frames, or whose own standard error is
over 0.1 mV, fails, and no caller can lower the floor. A column fails with its reason, and gets no code, where the
offset still misses 0.5 mV after the one step, where a reading sits outside 1.0 to 2.8 V (a
rail of the buffer), or where the output does not rise with the code.

The offset bench runs the procedure on the transistors at 27 C at each corner's process and
supply, then reads the trimmed code at 0 and 85 C with the same mismatch draw. ngspice
transients carry no noise, so the bench reads each code once and hands the procedure that
level marked as noise-free.
