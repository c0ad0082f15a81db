PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL := build/ctrl

.PHONY: all test clean

all: $(CTRL)/hoamod_ctrl.spice

# SYNTHESIS
$(CTRL)/typical.lib: $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(CTRL)
	cp $< $@

$(CTRL)/hoamod_ctrl.json: rtl/hoamod_ctrl.sv scripts/synth.ys $(CTRL)/typical.lib
	TMPDIR=/tmp yosys -q -l $(CTRL)/synth.log -s scripts/synth.ys

# TRANSISTOR NETLIST FOR THE WHOLE-CIRCUIT DECKS
$(CTRL)/hoamod_ctrl.spice: $(CTRL)/hoamod_ctrl.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

test:
	python3 -m pytest -q tests

clean:
	rm -rf $(CTRL)
