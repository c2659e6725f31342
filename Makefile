BUILD := build/cosim
RTL := rtl/frame_timer.sv rtl/trim_reg.sv rtl/melca_logic.sv
PYTHON ?= python3

.PHONY: all setup cosim layout plot abutment channel test flow model-sweep datasheet-plots signoff clean

all: cosim

# SET-UP
setup: build/.python-packages

build/.python-packages: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# LOGIC FOR NGSPICE
# d_cosim loads this file through ivlng. Keep its path in lower case,
# because ngspice lowers the case of sim_args.
cosim: $(BUILD)/melca_logic.vvp

$(BUILD)/melca_logic.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s melca_logic -o $@ $(RTL)

# LAYOUT
# The kit's PCells load only in a Python that has the klayout module.
PYTHON_EXE ?= python3
LAYOUT_CELLS := ctia_ota ctia_network sample_hold col_buffer trim_dac bias cgm_bias phase_driver

layout: $(LAYOUT_CELLS:%=build/gds/%.gds) build/gds/melca_channel.gds build/lef/melca_channel.lef \
	build/extracted/melca_channel.reduced.spice

build/gds/%.gds: layout/%.py layout/core.py
	$(PYTHON_EXE) -m layout.core $*

# The column places the built leaf cells and draws the wires between them.
build/gds/melca_channel.gds: layout/melca_channel.py layout/core.py $(LAYOUT_CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) -m layout.melca_channel

# The abstract of the column for placement, made from its drawn GDS.
build/lef/melca_channel.lef: layout/lef.py build/gds/melca_channel.gds
	$(PYTHON_EXE) -m layout.lef

# The channel benches simulate the column from Magic's extraction with its parallel fingers
# merged into one device each.
build/extracted/melca_channel.reduced.spice: layout/reduce.py build/gds/melca_channel.gds
	signoff extract signoff/core.toml melca_channel
	$(PYTHON) -m layout.reduce

# The committed picture of the drawn column, doc/column_layout.png, is made by this target.
plot: layout
	$(PYTHON_EXE) -m layout.plot doc/column_layout.png

# Two copies of each leaf cell at the column pitch, and two columns side by side, left edge
# against left and right against right, through the PDK's own DRC deck on one thread. A DRC of
# one cell has no neighbour, so this is where the pitch is shown. benches/abutment.toml then
# runs DRC and LVS of the three column pairs, whose shared rails are labelled on one column
# only. Not run in CI.
KIT_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
abutment: layout
	$(PYTHON_EXE) -m layout.pairs build/gds/column_pairs.gds
	$(PYTHON_EXE) $(KIT_DRC) --path=build/gds/column_pairs.gds --topcell=column_pairs \
		--run_dir=build/abutment --mp=1 --no_density
	signoff run benches/abutment.toml --only drc,lvs

# LOGIC THROUGH THE STOCK FLOW
flow:
	$(PYTHON) flow/run.py

# MODEL SWEEP
# Fits the model at 0, 27 and 85 C at each corner and writes its records to build/model/.
# About ten minutes a corner on the extracted core. Not run in CI.
SWEEP_CORNERS := tt slow fast

model-sweep: setup cosim layout
	for corner in $(SWEEP_CORNERS); do \
		signoff sim benches/model_sweep.toml model_sweep --corner $$corner || exit 1; \
	done

# The committed datasheet plots, doc/*.png, are drawn from the sweep's records by this target.
datasheet-plots: setup
	$(PYTHON) -m melca.datasheet_plots

# MAIN JOB AND TESTS
channel: setup cosim layout
	signoff sim signoff/melca.toml channel --corner tt

test: setup cosim
	$(PYTHON) -m pytest -q tests

signoff: setup cosim layout
	signoff run signoff/melca.toml
	signoff run signoff/core.toml

clean:
	rm -rf build
