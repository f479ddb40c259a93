PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists rtl pytest signoff test rx clean

all: netlists rtl

# LEAF NETLISTS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; exit 1; }

# SYNCHRONISER MODEL FOR D_COSIM
rtl:
	$(MAKE) -C rtl cosim

# TESTS
pytest:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/wink.toml

test: all pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# MAIN JOB: the receiver at the typical corner
rx: all
	signoff sim signoff/wink.toml rx_60 --corner tt

clean:
	rm -rf $(BUILD)
