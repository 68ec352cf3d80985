CELLS := bitcell precharge column_mux write_driver \
         predecoder wl_driver clock_gen input_reg sae_delay dout_latch \
         sense_amp sa_bias trim_dac

NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/calibrator_cosim.so
RTL := rtl/trim_calibrator.sv rtl/calibrator_cosim.sv
XSCHEM_HOME := $(CURDIR)/build/home
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

export PDK := ihp-sg13g2
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all setup netlist cosim layout generate check-generated test unit-test short-runs checkerboard signoff flow logic tables yield plots crossings clean

all: setup netlist cosim layout check-generated

# SET-UP
# apt packages and the Python environment, done once on a fresh machine
setup: build/venv/.ready

build/venv/.ready: .ci/setup requirements.txt
	.ci/setup
	@touch $@

netlist: $(NETLISTS)

cosim: $(COSIM)

# xschem exits 1 with no netlist where HOME has no .xschem, and its status is unreliable,
# so the rule checks the written file instead
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	@rm -f $@
	-@HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ || { cat build/netlist/$*.log; echo "netlist of $* not written"; exit 1; }

# vlnggen names its library after the first .v file and reorders ports, hence the link and the
# one-vector wrapper
$(COSIM): $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/calibrator_cosim.sv build/cosim/calibrator_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module calibrator_cosim \
	  calibrator_cosim.v ../../rtl/trim_calibrator.sv >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "$@ not built"; exit 1; }

# LAYOUT
layout: build/gds/sense_amp.gds

# The venv's python has no klayout module, so the kit's python runs the script. The kit's PCell
# library writes and deletes fixed file names in the temporary folder, so two builds side by side
# (the planted faults' copies) each get a folder of their own.
build/gds/sense_amp.gds: layout/sense_amp.py
	@mkdir -p build/gds
	@rm -rf build/gds/tmp && mkdir -p build/gds/tmp
	TMPDIR=$(CURDIR)/build/gds/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/sense_amp.py $@

# GENERATED FILES
generate:
	$(PYTHON) spice/gen_array.py spice/array.spice
	$(PYTHON) bench/macro_sequence.py macro_read bench/macro_read_stim.spice

check-generated:
	@mkdir -p build/generated
	$(PYTHON) spice/gen_array.py build/generated/array.spice
	$(PYTHON) bench/macro_sequence.py macro_read build/generated/macro_read_stim.spice
	diff -q build/generated/array.spice spice/array.spice
	diff -q build/generated/macro_read_stim.spice bench/macro_read_stim.spice

# TESTS
test: unit-test short-runs

unit-test: setup
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

short-runs: all
	$(PYTHON) tests/calibration_force.py tt ss_cold ff_hot

# SIGN-OFF
checkerboard: all
	signoff sim signoff/ophel_macro.toml macro_checkerboard --corner tt

signoff: all
	signoff run signoff/ophel_macro.toml

# FLOW
# The calibrator through the stock OpenROAD flow, by hand; signoff runs the same script as its flow bench
flow:
	rm -rf build/flow
	$(PYTHON) flow/run_flow.py build/flow

# MODEL
# RUN names the signoff run that RUNS holds, for the files written; by default the last one
RUNS ?= build/signoff/ophel_macro
RUN ?= the signoff run in $(RUNS)

logic: setup
	SIGNOFF_DIR=build/logic $(PYTHON) bench/logic.py

# the model's parameter tables from the model and model_trim runs of a signoff run
tables: setup
	$(PYTHON) model/make_tables.py --run "$(RUN)" $(RUNS)

# residual-offset yield of 1,000 amplifiers a corner by the model, outside CI
yield: setup
	$(PYTHON) model/model_yield.py --run "$(RUN)" $(RUNS)

# the datasheet's plots; matplotlib is needed here only
plots: setup
	build/venv/bin/pip install -q matplotlib
	$(PYTHON) doc/plots.py $(RUNS)

# CROSSINGS
# Outside CI and sign-off. JOBS simulations at a time, one ngspice thread each.
JOBS ?= 2
BENCHES ?= macro_read bitcell_snm sa_range

crossings: all
	$(PYTHON) bench/crossings.py --jobs $(JOBS) --benches $(BENCHES) $(if $(NOT_RUN),--not-run "$(NOT_RUN)")

clean:
	rm -rf build
