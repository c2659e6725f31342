# MELCA

MELCA is a hard macro for one column of a hybrid infrared focal-plane readout on IHP SG13G2.
A capacitive transimpedance amplifier (CTIA) integrates 1 to 50 nA of detector current onto a
200 fF cap_cmim, a transmission-gate sample-and-hold keeps one frame while the next one
integrates, and a two-stage Miller buffer drives the 2 pF column bus. A 6-bit current-steering
trim DAC in the buffer's first-stage load cancels the column offset, which is the fixed-pattern
noise seen first. The buffer's input pair is biased from a constant-gm cell while the DAC units
are ratioed from IBIAS, so the trim step 2 · I_unit · R / k holds over temperature. The whole
column is drawn as one placeable cell, 40 by 911.34 um, with its LEF.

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
extracted core: ctia_ota, ctia_network, sample_hold and col_buffer are simulated from the
netlists extracted from their layouts, and the trim DAC, bias, constant-gm cell and phase
drivers from their schematics with junction areas and estimated wire loads. Its corners are tt
(3.3 V, 27 C), slow (ss, 3.0 V, 0 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives),
and the offset bench takes 10 fixed-seed mismatch samples at each.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| full scale, 50 nA for 5 us (V) | 1.20 to 1.30 at tt, 1.10 to 1.45 | 1.230 | 1.121 | 1.363 | channel |
| trimmed offset at 27 C, 10 samples (mV) | ±0.5 | −0.32 to 0.26 | −0.35 to 0.30 | −0.25 to 0.22 | offset |
| trimmed offset at 0 C, 10 samples (mV) | ±1.5 (±1.0 stretch) | −0.34 to 0.23 | −0.33 to 0.35 | −0.31 to 0.11 | offset |
| trimmed offset at 85 C, 10 samples (mV) | ±1.5 (±1.0 stretch) | −0.29 to 0.27 | −0.41 to 0.14 | −0.24 to 0.41 | offset |
| untrimmed offset sigma, 10 samples (mV) | printed | 2.09 | 2.03 | 2.18 | offset |
| trim span up / down (mV) | at least 16 | 20.3 / 21.0 | 22.7 / 23.5 | 18.2 / 18.8 | trim |
| smallest code step (mV) | at least 0 | 0.654 | 0.732 | 0.586 | trim |
| mean code step, lsb_mv (mV) | 0.53 to 0.80 planned | 0.655 | 0.735 | 0.587 | trim |
| linearity, 1 to 50 nA (% of 1.25 V) | at most 0.3 | 0.012 | 0.017 | 0.013 | linearity |
| settling 80 ns after a 1.2 V step (mV) | at most 1 | 0.065 | 0.016 | 0.050 | settling |
| input-referred noise at 85 C (e- rms) | at most 800 (600 stretch) | 695 | 708 | 682 | noise |
| power, 10 MHz readout (mW) | at most 1.6 | 1.11 | not run | not run | power |
| CTIA phase margin (deg) | at least 60 | 89.8 | 90.5 | 89.5 | ctia_loop |
| buffer phase margin (deg) | at least 60 | 81.1 | 86.1 | 75.7 | buffer_loop |
| model against transistors, 1 to 50 nA (% of 1.25 V) | at most 0.5 | 0.037 | 0.031 | 0.050 | model |
| start-up after a 10 us ramp (us) | at most 20 | 5.27 | 5.27 | 5.31 | startup |
| lv nodes of the DAC with VDDL off (V) | at most 1.32 (own row) | 0.91 | 1.06 | 0.69 | startup_vddl_late |
| lv nodes under VDDL + 0.1 V once up (V) | at least 0 (own row) | 0.10 | 0.10 | 0.10 | startup_vddl_late |
| frame-to-frame memory, dark after 50 nA (mV) | under 0.3 planned | 0.075 | 0.069 | 0.086 | channel |
| DET excursion against VREF (mV) | printed | −138 / 162 | −134 / 159 | −141 / 166 | channel |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | rtl (Icarus) |
| logic setup / hold slack, worst of slow and fast (ns) | at least 0 | 78.9 / 0.13 | | | flow (stock OpenROAD flow) |
| routing violations of the logic | 0 | 0 | | | flow |

The loop and settling figures are the worst over 0, 27 and 85 C, and the noise figure is at
85 C. Power is a row of the typical corner only, and the logic rows run once, in Icarus and
through the PDK's stock OpenROAD flow at its own slow and fast libraries with a 5 % derate.
The benches that co-simulate the logic move by a few uV between two runs of the same inputs
and seed (linearity by about 0.002 % of full scale), and we have seen this in no other bench.
The whole CI run of this landing (commit e8d34e2, on a fresh clone with an empty HOME) took
22.0 minutes on 8 cores and 156 CPU minutes. The channel's sign-off took 21.7 of them (1211 s
of rows, 92 s of planted faults), and its longest single runs are the linearity bench at about
370 s a corner and the model bench at about 330 s a corner. signoff starts the benches in the
order of the configuration, which lists the long ones first. Two earlier runs of this landing,
with other simulations beside them on the machine, took 29.2 and 26.0 minutes with the same
figures.

The noise is an estimate from .noise of each switched state, because ngspice has no periodic
noise analysis. Its terms at slow, 85 C are 602 e- for the charge frozen on DET at reset
release, 237 e- for the OTA at the sample, 275 e- for the buffer, 65 e- for the sampling kT/C
and 44 e- for the detector shunt, with 1.196 pF on DET of which 41 fF is extracted wiring. The
stretch noise row (600 e-) is missed, and without a reset-level sample it is not expected (the
reset term alone stays above about 520 e-). It is the one item left in `signoff/pending`.

The drawn cells also pass their own configuration, `signoff run signoff/core.toml`: zero DRC
errors, an LVS match, and one row on each cell alone at every corner (OTA gain 76.5 to
79.5 dB against 70, Cint 181 to 221 fF against 180 to 225, S&H pedestal change 0.19 to
0.39 mV against 1, buffer phase margin 79.0 to 88.3 deg against 60). The crossings of the
specification's ranges are recorded in doc/crossings.rst. The CTIA's noise factor F in the
reset state is 1.46 at tt, from `signoff sim signoff/melca.toml ctia_noise --schematic`, a
bench that `signoff run` leaves out because no row uses it.

Four planted faults guard the parts they test, each a patch that signoff applies to a copy:
a swapped complement on the DAC's MSB (caught by trim_monotonic), the DAC's reference mirror
drawn at a quarter in place of half (caught by trim_span_up; on a copy at tt the span fell to
10.5 mV and the model's LSB from 0.655 to 0.340 mV), the end of the sample window compared with <= (caught by the logic bench) and
the names of the CTIA pair's crossover swapped in the layout (caught by LVS in
`signoff/core.toml`).

## Model

`melca/model.py` gives the output of one frame from the plan's equation, OUT = VREF + Vos +
LSB · (code - 31.5) + DNL(code) + Q / Cint · (1 - e(OUT)) + p(OUT) + n, and every parameter
comes from a block run of the extracted core at the same corner and temperature (Cint and the
DET capacitance from AC runs, the OTA's DC transfer, the dark level, ramp lag, memory and
pedestal from three frames of the CTIA and S&H, the follower offset and all 64 codes from a DC
run of the buffer and DAC, and the frame noise from the noise bench). The model bench fits it
at the corner and compares it with the transistor channel at five currents, each frame's
window taken from its own RST and SMP edges. `make model-sweep` fits the model at 0, 27 and
85 C at each corner and writes the long records to `build/model/`: linearity over 100
currents (0.0002 to 0.0004 % of full scale), the offset against temperature and the trim
transfer. `make datasheet-plots` draws the datasheet's plots from them. The trim procedure
runs against the model in `tests/test_trim_model.py`, on 1000 columns a corner with noise from
a fixed seed, and 1000 of 1000 land within 0.5 mV at tt, slow and fast. The parameter files
the tests read (`tests/cases/model_params_*_27c.json`) are copies of the sweep's output and
say so in their first key.

## Layout

The whole column is drawn as one hard macro, `melca_channel`, 40 by 911.34 um (36,394 um2),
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
the left and right edges of every cell. The CTIA's n-well sits exactly half the NW.b rule from
each edge, so two columns meet that rule with no margin, and we kept it so.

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
| trim_dac | 19445 | none | 2053 |
| bias | 304 | none | 17 |
| cgm_bias | 1058 | none | 82 |
| phase_driver (twice) | 432 | none | 35 |
| melca_channel | 36394 | 2199 | 3986 |

The PDK recommends at most 174,800 um2 of MIM a chip (MIM.gR), which allows 79 columns. The
12 pF reset load is hv NMOS gate and takes no MIM. The areas and capacitances come from
`signoff run signoff/core.toml`, which judges DRC, LVS and the LEF of every cell and the column,
with one row on each leaf cell alone and the column's height.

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
included, is the mean of at least 128 dark frames. One frame carries 0.47 to 0.55 mV rms at
OUT at 27 C (slow to fast, from the model sweep's noise terms on the extracted core), so a
reading has under 0.05 mV rms. A reading with fewer frames, or whose own standard error is
over 0.1 mV, fails, and no caller can lower the floor. A column fails with its reason, and gets no code, where the
offset still misses 0.5 mV after the one step, where a reading sits outside 1.0 to 2.8 V (a
rail of the buffer), or where the output does not rise with the code.

The offset bench runs the procedure on the transistors at 27 C at each corner's process and
supply, then reads the trimmed code at 0 and 85 C with the same mismatch draw. ngspice
transients carry no noise, so the bench reads each code once and hands the procedure that
level marked as noise-free.
