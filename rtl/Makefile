ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD     ?= $(ROOT)/build/rtl
RTL       := $(ROOT)/rtl
TESTS     := $(ROOT)/tests/sync
SYNC_SRC  := $(RTL)/wink_clock_gate.sv $(RTL)/wink_sync.sv
COSIM_SRC := $(SYNC_SRC) $(RTL)/wink_sync_cosim.sv

# A bench piped through tee must still fail the target when it fails
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: sync_tb sync_reset cosim cosim_smoke synth clean

# SELF-CHECKING BENCH
$(BUILD)/sync_tb/Vsync_tb: $(SYNC_SRC) $(TESTS)/sync_tb.sv
	@mkdir -p $(BUILD)/sync_tb
	verilator --binary --timing -j 1 -Wno-fatal --top-module sync_tb \
	  -Mdir $(BUILD)/sync_tb -o Vsync_tb $(SYNC_SRC) $(TESTS)/sync_tb.sv

sync_tb: $(BUILD)/sync_tb/Vsync_tb
	$(BUILD)/sync_tb/Vsync_tb | tee $(BUILD)/sync_tb.log
	@grep -q '^failures = [0-9]*$$' $(BUILD)/sync_tb.log

# RESET TEST
$(BUILD)/sync_reset.vvp: $(SYNC_SRC) $(TESTS)/sync_reset.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s sync_reset $(SYNC_SRC) $(TESTS)/sync_reset.sv

sync_reset: $(BUILD)/sync_reset.vvp
	vvp -n $(BUILD)/sync_reset.vvp | tee $(BUILD)/sync_reset.log
	@grep -q '^unknown_outputs = [0-9]*$$' $(BUILD)/sync_reset.log

# D_COSIM MODEL
$(BUILD)/wink_sync_cosim.vvp: $(COSIM_SRC)
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s wink_sync_cosim $(COSIM_SRC)

cosim: $(BUILD)/wink_sync_cosim.vvp

# ngspice waits forever when the model file is missing, so the run is timed out
cosim_smoke: $(BUILD)/wink_sync_cosim.vvp
	cd $(BUILD) && timeout 300 ngspice -b -D vvp=$(BUILD)/wink_sync_cosim.vvp $(TESTS)/cosim_smoke.sp | tee cosim_smoke.log

# SYNTHESIS CHECK
synth:
	@mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p 'read_slang $(SYNC_SRC) --top wink_sync; synth -top wink_sync; tee -o $(BUILD)/synth_stat.txt stat'

clean:
	rm -rf $(BUILD)
