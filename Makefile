# PITRO build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL := rtl/pll_logic.sv rtl/pll_dividers.sv

COSIM_LIB := build/cosim/pll_dividers.so
GL_NETLIST := build/logic/pll_logic_gl.sp
GL_CELLS := build/logic/pll_logic_cells.txt
GL_VCO := build/logic/pll_logic_vco_gl.sp

.PHONY: all cosim gatelevel layout layout_png plots logic_test logic_bench logic_reset flow measure_test lock crossings core_ripple signoff test clean \
	tap_ac startup_slow_ramp bias_restart ripple_split ripple_ramp legal_lock ref_restart spo_mismatch model_lock model_phases model_loop divider_sweep ripple_sweep vbp_grid

all: cosim gatelevel layout

# Cosimulation library
# vlnggen writes into the current directory and names the library after the first .v file.
cosim: $(COSIM_LIB)

$(COSIM_LIB): rtl/pll_dividers_cosim.v rtl/pll_dividers.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/pll_dividers_cosim.v ../../rtl/pll_dividers.sv \
		> vlnggen.log 2>&1
	@test -f build/cosim/pll_dividers_cosim.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/pll_dividers_cosim.so $@

# Gate-level netlist
gatelevel: $(GL_NETLIST) $(GL_VCO)

$(GL_NETLIST) $(GL_CELLS) $(GL_VCO) &: $(RTL) rtl/pll_logic_gl.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c rtl/pll_logic_gl.tcl

# Layout of the drawn core, one Magic script a block
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := vco bias_gen
LAYOUT_GDS := build/layout/delay_cell.gds $(foreach block,$(LAYOUT_BLOCKS),build/layout/$(block).gds)

layout: $(LAYOUT_GDS)

build/layout/delay_cell.gds: build/layout/vco.gds

build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1
	@grep "^DRC" build/layout/$*.log
	@test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

# Pictures of the drawn blocks for the datasheet
layout_png: $(LAYOUT_GDS)
	for cell in delay_cell $(LAYOUT_BLOCKS); do \
		$(PYTHON_EXE) layout/png.py build/layout/$$cell.gds $$cell doc/$${cell}_layout.png || exit 1; \
	done

# Datasheet curves from a whole sign-off run (make test) and the model's ripple sweep
PLOT_RUN ?= build/signoff/pitro

plots: layout_png
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	tclsh doc/plots.tcl --run $(PLOT_RUN) --ripple build/model/ripple_sweep.txt --out doc

# Logic testbench, on the RTL and on the synthesised netlist
logic_test: $(GL_NETLIST)
	mkdir -p build/logic/test
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s pll_logic_tb -o build/logic/test/rtl.vvp \
		tests/logic/pll_logic_tb.sv $(RTL) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/logic/test/rtl.vvp
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s pll_logic_tb -o build/logic/test/gl.vvp \
		tests/logic/pll_logic_tb.sv build/logic/pll_logic_gl.v \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/logic/test/gl.vvp

# Reset test in Icarus from an all-unknown start; prints unknown_outputs
RESET_DIR ?= build/logic/reset

logic_reset:
	mkdir -p $(RESET_DIR)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s pll_logic_reset_tb -o $(RESET_DIR)/reset.vvp \
		tests/logic/pll_logic_reset_tb.sv $(RTL) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n $(RESET_DIR)/reset.vvp

# Stock OpenROAD flow on the logic, with slack at the slow and fast Liberty corners
flow:
	tclsh flow/logic_flow.tcl

# Divider bench around the loop model at tt; fails unless every check passes
logic_bench:
	mkdir -p build/logic/bench
	set -o pipefail; tclsh tests/logic/logic_bench.tcl --out build/logic/bench | tee build/logic/bench/summary.txt
	@grep -qx 'failures = 0' build/logic/bench/summary.txt

# Measurement scripts on synthetic waveforms
measure_test:
	tclsh tests/run.tcl

# Main job: the whole circuit locking from reset at the typical corner
lock: all
	signoff sim signoff/pitro.toml pll_lock --corner tt_1v80_27c

# Block benches at the corner crossings, outside CI (build/crossings/summary.txt)
crossings: all
	tclsh benches/crossings.tcl

# Ring period under 5 MHz ripple on VDDA alone with the control held, outside CI
core_ripple: all
	tclsh benches/crossings.tcl --locked core_ripple

# Replica tap error under supply ripple at 10 Hz, 100 kHz and 5 MHz, outside CI
tap_ac: all
	tclsh benches/crossings.tcl --locked tap_ac

# Recorded runs, outside CI; each appends its lines to build/records/summary.txt
startup_slow_ramp: all
	tclsh benches/startup_slow_ramp.tcl

bias_restart: all
	tclsh benches/bias_restart.tcl

ripple_split: all
	tclsh benches/ripple_split.tcl

ripple_ramp: all
	tclsh benches/ripple_ramp.tcl

legal_lock: all
	tclsh benches/legal_lock.tcl

ref_restart: all
	tclsh benches/ref_restart.tcl

spo_mismatch: all
	tclsh benches/spo_mismatch.tcl 5

# Loop model runs, outside CI, on a parameter file from block runs
PARAMS ?= tests/cases/model_params_tt.txt

model_lock:
	tclsh model/run.tcl --params $(PARAMS) --dir build/model/lock $(MODEL_ARGS)

# Lock from reset with the first REF edge at 16 points over one REF period.
# MODEL_ARGS=+vbp_replica gives the square-law VBP buffer with its clamp.
REF_STARTS := 5.1 7.6 10.1 12.6 15.1 17.6 20.1 22.6 25.1 27.6 30.1 32.6 35.1 37.6 40.1 42.6

model_phases:
	@for start in $(REF_STARTS); do \
		echo "first REF edge at $$start ns: $$(tclsh model/run.tcl --params $(PARAMS) --dir build/model/phases \
			+ref_start=$${start}e-9 $(MODEL_ARGS) 2>&1 | grep -E '^(settle_us|vco_min_mhz) |run.tcl' | tr '\n' ' ')"; \
	done

model_loop:
	tclsh model/loop.tcl --params $(PARAMS)

# Large-signal grid of the VBP node from block runs, for the model's grid form
CORNER ?= tt_1v80_27c

vbp_grid: all
	tclsh benches/vbp_grid.tcl $(CORNER)

# Lock of the grid form at every legal setting, on one corner's parameter file and grid
# (GRID defaults to build/model/grid_CORNER.txt of the file's corner), two runs at once
# unless JOBS=1
divider_sweep:
	tclsh model/divider_sweep.tcl --params $(PARAMS) $(if $(GRID),--grid $(GRID)) $(if $(JOBS),--jobs $(JOBS)) \
		--dir build/model/divider_sweep

ripple_sweep:
	tclsh model/ripple_sweep.tcl --params $(PARAMS) --dir build/model/ripple_sweep --table build/model/ripple_sweep.txt

# Sign-off of every configuration, then the open items
# The configurations run side by side, because the whole circuit's longest
# lock leaves cores idle; each one's output is printed whole when it ends.
signoff: all
	@mkdir -p build/ci; status=0; pids=""; configs=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); configs="$$configs $$name"; \
		signoff run $$config > build/ci/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $$configs; do cat build/ci/$$name.log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# What CI runs; the measurement tests close the output with their count
test: signoff logic_test measure_test

clean:
	rm -rf build/cosim build/logic build/layout
