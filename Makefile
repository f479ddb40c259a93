PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists rtl layout pytest signoff test rx phase-sweep duty-runs crossings clean

all: netlists rtl layout

# LEAF NETLISTS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; exit 1; }

# DRAWN CORE
# The GDS and its merged capacitance-only extraction; Magic runs in build/layout
# so its scratch files stay there.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(shell command -v python3)
export PYTHON_EXE
layout: $(BUILD)/layout/sro_core.spice

$(BUILD)/layout/sro_core.gds: layout/sro_core.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && rm -f *.mag *.ext && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) $(abspath $@) > sro_core.gds.log 2>&1
	@test -s $@ || { tail -20 $(dir $@)sro_core.gds.log; exit 1; }

$(BUILD)/layout/sro_core.spice: layout/extract.tcl $(BUILD)/layout/sro_core.gds
	cd $(dir $@) && rm -f *.ext && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) $(abspath $(BUILD)/layout/sro_core.gds) $(abspath $@) > sro_core.spice.log 2>&1
	@grep -q '^.subckt sro_core' $@ || { tail -20 $(dir $@)sro_core.spice.log; exit 1; }

# the README's picture of the core, committed (layout/render.py)
doc/sro_core_layout.png: layout/render.py $(BUILD)/layout/sro_core.gds
	python3 $< $(BUILD)/layout/sro_core.gds $@

# SYNCHRONISER MODEL FOR D_COSIM
rtl:
	$(MAKE) -C rtl cosim

# TESTS
pytest:
	$(PYTHON) -m pytest -q

# Both configurations run whole; the second still runs when the first is open or failing,
# and the target fails if either does.
signoff: all
	status=0; \
	signoff run signoff/sro_core.toml || status=1; \
	signoff run signoff/wink.toml || status=1; \
	exit $$status

test: all pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# MAIN JOB: the receiver at the typical corner
rx: all
	signoff sim signoff/wink.toml rx_60 --corner tt

# RUNS OUTSIDE CI
# Each takes hours of CPU; their results are recorded in doc/runs.md.
RUNS := $(BUILD)/runs
SHORT_BENCHES := startup ota_loop slicer offset quench_timing hangover s11 window

phase-sweep: all
	signoff sim signoff/wink.toml rx_60 rx_55 --corner tt \
	  --at phase=1.5n,3n,4n,8n,12.5n,17n,21n,22n,23.5n --out $(RUNS)/phase_sweep

duty-runs: all
	signoff sim signoff/wink.toml rx_55 --corner ss_hot,ff_cold --at duty=0.45,0.55 \
	  --out $(RUNS)/duty_limits
	signoff sim signoff/wink.toml rx_55 --corner ss_hot --at n_switch=110 --at duty_late=0.45 \
	  --out $(RUNS)/duty_change

crossings: all
	signoff sim signoff/wink.toml $(SHORT_BENCHES) --corner ss_cold --samples 0 \
	  --out $(RUNS)/crossing_ss_cold
	signoff sim signoff/wink.toml $(SHORT_BENCHES) --corner ff_cold --at temp=85 --at vdd=1.08 \
	  --samples 0 --out $(RUNS)/crossing_ff_hot_low
	signoff sim signoff/crossings.toml $(SHORT_BENCHES) --corner ss_hot_bcs,ff_cold_wcs \
	  --samples 0 --out $(RUNS)/crossing_passives

clean:
	rm -rf $(BUILD)
