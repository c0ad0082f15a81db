PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL := build/ctrl

.PHONY: all test clean

all: $(CTRL)/hoamod_ctrl.spice $(CTRL)/hoamod_ctrl.vvp

# SYNTHESIS
$(CTRL)/typical.lib: $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(CTRL)
	cp $< $@

$(CTRL)/hoamod_ctrl.json: rtl/hoamod_ctrl.sv scripts/synth.ys $(CTRL)/typical.lib
	TMPDIR=/tmp yosys -q -l $(CTRL)/synth.log -s scripts/synth.ys

# TRANSISTOR NETLIST FOR THE WHOLE-CIRCUIT DECKS
$(CTRL)/hoamod_ctrl.spice: $(CTRL)/hoamod_ctrl.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

# GATE NETLIST FOR D_COSIM IN THE LONG RECORDS
# Zero gate delay: the bridges and kit buffers around it give the edges their timing.
$(CTRL)/hoamod_ctrl.vvp: $(CTRL)/hoamod_ctrl.json
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s hoamod_ctrl -o $@ \
		$(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v $(CTRL)/hoamod_ctrl.v

test:
	python3 -m pytest -q tests

clean:
	rm -rf $(CTRL)

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
all: layout

layout: build/layout/dac_array.gds

build/layout/dac_array.gds: layout/dac_array.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@

layout-png: doc/dac_array.png

doc/dac_array.png: build/layout/dac_array.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@
