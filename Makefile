PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists rtl test signoff rx clean

all: netlists rtl

# LEAF NETLISTS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; exit 1; }

clean:
	rm -rf $(BUILD)
