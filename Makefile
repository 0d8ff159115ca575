# ------------------------------------------------------------------------------
#  Makefile    build rules of piazza-therm
# ------------------------------------------------------------------------------

BUILD_RTL := build/rtl
COSIM_SO  := $(BUILD_RTL)/sequencer_cosim.so
RTL       := rtl/sequencer.sv rtl/sequencer_cosim.sv

# Host tuning flags stay out of the Verilator build, because gcc 12 miscompiles
# the model under -march=native on some hosts.
unexport CFLAGS CXXFLAGS CPPFLAGS LDFLAGS OPT OPT_FAST OPT_SLOW OPT_GLOBAL

VENV      := build/venv
PYTHON    := $(VENV)/bin/python3
PACKAGES  := numpy scipy matplotlib pytest

.PHONY: all venv cosim layout typical logic crossings disturbances ripple_sweep flow results datasheet test pytest signoff clean

all: venv cosim layout

# ------------------------------------------------------------------------------
#  Python environment
# ------------------------------------------------------------------------------
# The posts, command benches and tests run this interpreter, because a Debian
# system Python refuses pip.

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# ------------------------------------------------------------------------------
#  Sequencer for d_cosim
# ------------------------------------------------------------------------------

cosim: $(COSIM_SO)

# vlnggen names its outputs after the first argument ending in .v and writes
# a bare ".so" when there is none, so the wrapper is linked in under a .v name.
# ngspice exits with 0 even when the build fails, hence the final test.
$(COSIM_SO): $(RTL)
	rm -rf $(BUILD_RTL)/sequencer_cosim_obj_dir $@
	mkdir -p $(BUILD_RTL)
	ln -sf ../../rtl/sequencer_cosim.sv $(BUILD_RTL)/sequencer_cosim.v
	cd $(BUILD_RTL) && ngspice vlnggen sequencer_cosim.v ../../rtl/sequencer.sv < /dev/null
	test -f $@

# ------------------------------------------------------------------------------
#  Drawn blocks
# ------------------------------------------------------------------------------
# Each klayout.db script writes build/layout/CELL.gds from the project's root.

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUTS := build/layout/bjt_core.gds build/layout/resistors.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py
	$(KLAYOUT) -r $<
	test -f $@

# ------------------------------------------------------------------------------
#  Whole sensor at the typical corner
# ------------------------------------------------------------------------------
# Prints the eight per-period readings, their average and their spread.

typical: venv cosim layout
	rm -rf build/typical
	signoff sim signoff/piazza_therm.toml function --corner typical --out build/typical

# ------------------------------------------------------------------------------
#  Sequencer logic
# ------------------------------------------------------------------------------
# Verilator bench and Icarus reset test, run in build/logic.

logic: venv
	$(PYTHON) benches/logic.py

# ------------------------------------------------------------------------------
#  Crossings of process, supply and temperature
# ------------------------------------------------------------------------------
# Too long for CI. Slow and cold is the sign-off corner slow_cold. Each run's
# log holds its figures and rows, a failed run included; run with make -j3.

CROSSINGS        := fast_hot_low slow_passives_low fast_passives_high
CROSSING_BENCHES := opamp loop startup core_absent reading
CROSSING_RUNS    := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner).$(bench).log))

crossings: $(CROSSING_RUNS)
	@grep -H "^row\|^[a-z_]* [a-z_]*: " $^ || true

build/crossings/%.log: venv cosim layout
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(subst .,,$(suffix $*)) --corner $(basename $*) \
		--out build/crossings/$* > $@ 2>&1; echo "exit $$?" >> $@

# ------------------------------------------------------------------------------
#  Disturbances at the three corners
# ------------------------------------------------------------------------------
# Too long for CI, where the function bench runs each disturbance at the one
# corner of its row. Each log holds the shifts against the clean run; run with
# make -j3.

DISTURBANCE_RUNS := $(foreach corner,typical slow_cold fast_hot,build/disturbances/$(corner).log)

disturbances: $(DISTURBANCE_RUNS)
	@grep -H "^disturbances " $^ || true

build/disturbances/%.log: venv cosim layout
	@mkdir -p build/disturbances
	signoff sim crossings/disturbances.toml disturbances --corner $* \
		--out build/disturbances/$* > $@ 2>&1; echo "exit $$?" >> $@

# ------------------------------------------------------------------------------
#  Supply ripple from 10 kHz to 2 MHz
# ------------------------------------------------------------------------------
# Too long for CI, where the function bench runs two of these frequencies at
# one corner each. Each log holds the shift and spread of every frequency
# against the clean run; run with make -j2.

RIPPLE_RUNS := $(foreach corner,typical slow_cold,build/ripple_sweep/$(corner).log)

ripple_sweep: $(RIPPLE_RUNS)
	@grep -H "^ripple_sweep " $^ || true

build/ripple_sweep/%.log: venv cosim layout
	@mkdir -p build/ripple_sweep
	signoff sim crossings/ripple_sweep.toml ripple_sweep --corner $* \
		--out build/ripple_sweep/$* > $@ 2>&1; echo "exit $$?" >> $@

# ------------------------------------------------------------------------------
#  Sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# Runs in build/flow and prints the violation count and the worst setup and
# hold slacks.

flow: venv
	$(PYTHON) flow/run.py

# ------------------------------------------------------------------------------
#  Results tables and datasheet plots
# ------------------------------------------------------------------------------
# Both read a finished sign-off run. The datasheet's simulations are too long
# for CI, so neither target is part of all or test.

SIGNOFF_RUN    := build/signoff
SIGNOFF_SPEC   := $(SIGNOFF_RUN)/piazza_therm/spec
RESULTS_VALUES := $(foreach config,piazza_therm bjt_core resistors,$(SIGNOFF_RUN)/$(config)/spec/values.csv)

results: venv
	$(PYTHON) doc/results.py $(RESULTS_VALUES)

SHEET_CORNERS := typical slow_cold fast_hot
SHEET_RUNS    := $(foreach corner,$(SHEET_CORNERS),model_$(corner)) loop_typical startup_typical

datasheet: venv $(foreach run,$(SHEET_RUNS),build/datasheet/$(run).log)
	$(PYTHON) doc/plot_datasheet.py \
		$(foreach corner,$(SHEET_CORNERS),--model $(corner)=build/datasheet/model_$(corner)) \
		--loop build/datasheet/loop_typical --startup build/datasheet/startup_typical \
		--spec $(SIGNOFF_SPEC)
	$(PYTHON) doc/model_sweeps.py \
		$(foreach corner,$(SHEET_CORNERS),--model $(corner)=build/datasheet/model_$(corner))

# A run's log is kept only when signoff sim succeeds. Names are BENCH_CORNER.
build/datasheet/%.log: venv cosim layout
	@mkdir -p build/datasheet
	rm -rf build/datasheet/$*
	signoff sim signoff/piazza_therm.toml $(firstword $(subst _, ,$*)) \
		--corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) \
		--out build/datasheet/$* > $@.part 2>&1
	mv $@.part $@

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------
# Every configuration in signoff/ is run whole; the open list is printed last.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv cosim layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
#  vdd_core runs outside CI
# ------------------------------------------------------------------------------
# The 1 ms ramp on the detector and shifters, and two droops of
# vdd_core in the whole sensor at slow_cold, whose state sequence is applied to
# the widest of the 30 DC mismatch samples at typical. Each log keeps its
# figures, a failed run included; run with make -j3.

CORE_CORNERS := typical slow_cold fast_hot
CORE_RAMPS   := $(foreach corner,$(CORE_CORNERS),build/corerail/ramp_$(corner).log)
CORE_DROOPS  := 0.98 0.96

.PHONY: core_ramp core_droop

core_ramp: $(CORE_RAMPS)
	@grep -H "^core_ramp\|^row" $^ || true

core_droop: build/corerail/droop.log
	@cat $<

build/corerail/ramp_%.log: venv cosim
	@mkdir -p build/corerail
	signoff sim signoff/piazza_therm.toml core_ramp --corner $* -j 1 \
		--out build/corerail/ramp_$* > $@ 2>&1; echo "exit $$?" >> $@

build/corerail/mismatch.log: venv cosim layout
	@mkdir -p build/corerail
	signoff sim signoff/piazza_therm.toml mismatch --corner typical --samples 30 -j 2 \
		--out build/corerail/mismatch > $@ 2>&1; echo "exit $$?" >> $@

build/corerail/droop_%.log: venv cosim layout
	@mkdir -p build/corerail
	signoff sim corerail/corerail.toml core_droop --corner slow_cold --at droop_level=$* -j 1 \
		--out build/corerail/droop_$* > $@ 2>&1; echo "exit $$?" >> $@

build/corerail/droop.log: build/corerail/mismatch.log $(foreach level,$(CORE_DROOPS),build/corerail/droop_$(level).log)
	$(PYTHON) benches/core_droop_eval.py build/corerail/mismatch/spec/mismatch \
		$(foreach level,$(CORE_DROOPS),build/corerail/droop_$(level)) \
		> $@ 2>&1; echo "exit $$?" >> $@
