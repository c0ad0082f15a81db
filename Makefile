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

# RUNS OUTSIDE CI
# The tone at the two extreme corners and an 800-code offset record at ss_cold, two mismatch seeds each,
# the fewest that signoff draws. A 2560-code record costs about an hour of CPU, so CI runs the tone at typical only.
.PHONY: tone-corners tone-exact dac-charge offset-long overload
tone-corners: all
	signoff sim -j 4 --out build/signoff/tone_corners sweeps/tone_corners.toml tone

# The tt tone on the whole macro from PD release, DOUT from the kit-cell control logic, as a reference for
# the tone row's modulator deck. About 80 minutes of CPU time.
tone-exact: all
	signoff sim --out build/signoff/tone_exact sweeps/tone_corners.toml tone_exact

# The DAC's charge each period at tt with the long records' solver, with loose vntol and abstol, and with
# device bypass as well, about 20 minutes.
dac-charge: all
	signoff sim --out build/signoff/dac_charge sweeps/tone_corners.toml dac_charge

offset-long: all
	signoff sim -j 4 --out build/signoff/offset_long sweeps/offset_long.toml offset offset_long

# The overload case of the loop model on transistors at tt, about 3400 cycles on one core.
overload: all
	signoff sim --out build/signoff/overload sweeps/overload.toml overload --corner tt

test:
	python3 -m pytest -q tests

clean:
	rm -rf $(CTRL)

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
all: layout

layout: build/layout/dac_array.gds build/layout/ota1.gds build/layout/comparator.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout_$*.log 2>&1 || { tail -20 build/layout_$*.log; exit 1; }
	@test -s $@

layout-png: doc/dac_array.png doc/ota1.png doc/comparator.png

doc/%.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# CROSSINGS
# Run once outside CI, never from .ci/run. Two cores, to leave the rest of a shared machine free.
CROSSINGS_CORES ?= 2

.PHONY: crossings ladder-current

crossings: build/layout/dac_array.gds
	signoff run -j $(CROSSINGS_CORES) crossings/crossings.toml

ladder-current: build/layout/dac_array.gds
	for corner in tt ss_cold ff_hot; do \
		signoff sim -j $(CROSSINGS_CORES) --out build/signoff/ladder_current.$$corner crossings/ladder_current.toml ladder_current --corner $$corner --samples 30 || exit 1; \
	done

# CONTROL LOGIC
.PHONY: logic flow
logic:
	python3 scripts/logic_bench.py

flow:
	python3 scripts/flow_bench.py

# DATASHEET PLOTS
# From the records of one sign-off run: make datasheet RUN=build/signoff/hoamod LABEL="CI run of commit ..."
# With EXACT=build/signoff/tone_exact EXACT_LABEL="..." the spectra carry the tone of `make tone-exact` too.
RUN ?= build/signoff/hoamod
.PHONY: datasheet
datasheet: doc/dac_array.png
	@test -n "$(LABEL)" || { echo "LABEL must name the run" >&2; exit 1; }
	python3 scripts/datasheet.py --run $(RUN) --label "$(LABEL)" --out doc \
		$(if $(EXACT),--exact $(EXACT) --exact-label "$(EXACT_LABEL)")
