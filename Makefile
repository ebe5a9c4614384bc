# Havlic build

PDK_ROOT ?= $(error set PDK_ROOT to the folder that holds ihp-sg13g2)
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PRESCALER = build/prescaler
PRESCALER_RTL = rtl/prescaler.sv
PRESCALER_PORTS = fire clk rst pump residue0 residue1 residue2

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all prescaler test unit signoff demo clean

# everything built from source
all: prescaler

# prescaler views
prescaler: $(PRESCALER)/prescaler.so $(PRESCALER)/prescaler_gl.sp

# Build the Verilator library in a fresh folder, because vlnggen stops on headers left from an earlier run.
# vlnggen names the library after a .v source, so with .sv sources it writes .so and the rule renames it.
$(PRESCALER)/prescaler.so: rtl/prescaler_cosim.sv $(PRESCALER_RTL)
	rm -rf $(PRESCALER)/verilator
	mkdir -p $(PRESCALER)/verilator
	cd $(PRESCALER)/verilator && ngspice -b vlnggen -- --top-module prescaler_cosim \
		../../../rtl/prescaler_cosim.sv ../../../$(PRESCALER_RTL) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(PRESCALER)/verilator/.so || { cat $(PRESCALER)/verilator/vlnggen.log; exit 1; }
	mv $(PRESCALER)/verilator/.so $@

$(PRESCALER)/prescaler.json: $(PRESCALER_RTL) scripts/prescaler_synth.tcl
	mkdir -p $(PRESCALER)
	yosys -q -l $(PRESCALER)/synth.log -c scripts/prescaler_synth.tcl -- $@

$(PRESCALER)/prescaler_gl.sp: $(PRESCALER)/prescaler.json scripts/gate_spice.py
	python3 scripts/gate_spice.py $< $@ --top prescaler --ports "$(PRESCALER_PORTS)" \
		--kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice \
		--title "Prescaler gate-level view" --source rtl/prescaler.sv

# top level with a meter on each branch's supplies, for the power bench
METERED = build/power/havlic_metered.sp
POWER_BRANCHES = bias=xbias photon=xoneshot,xdown gate=xgate pump=xcore,xpump,xpump_latch prescaler=xlogic \
	static=xrst,xrdsel,xtrim0,xtrim1,xtrim2,xtrim3,xbuffer
.PHONY: metered
all: metered
metered: $(METERED)

$(METERED): circuits/havlic.sp scripts/meter_supplies.py Makefile
	python3 scripts/meter_supplies.py circuits/havlic.sp $@ --subckt havlic --supplies "vdd vddl" \
		--title "Havlic top level with metered supplies" $(POWER_BRANCHES)

# drawn cells
# Each drawn cell has its own klayout.db script in layout/ and its picture in doc/.
LAYOUT = build/layout
# Give each run a TMPDIR of its own. The kit's PCell library writes some modules there
# under fixed names and deletes them, so runs that start together can lose a library.
KLAYOUT = mkdir -p $(CURDIR)/$(LAYOUT)/tmp/$(@F) && TMPDIR=$(CURDIR)/$(LAYOUT)/tmp/$(@F) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN = havlic_core havlic_quench havlic_ls_down havlic_ls_up
.PHONY: layout layout_picture
all: layout
layout: $(DRAWN:%=$(LAYOUT)/%.gds)

$(LAYOUT)/%.gds: layout/%.py
	mkdir -p $(LAYOUT)
	$(KLAYOUT) -r $< -rd output=$@

$(LAYOUT)/havlic_quench.gds $(LAYOUT)/havlic_ls_down.gds: layout/cell_builder.py

# Magic's extraction of the drawn cells, the core's with its parallel units merged for the benches
# The macro's configuration names these files, so its benches start without waiting for an extraction.
EXTRACTED = build/extracted
FRONT_END = havlic_quench havlic_ls_down havlic_ls_up
.PHONY: extracted
all: extracted
extracted: $(EXTRACTED)/havlic_core_merged.spice $(FRONT_END:%=$(EXTRACTED)/%.spice)

$(FRONT_END:%=$(EXTRACTED)/%.spice): $(EXTRACTED)/%.spice: $(LAYOUT)/%.gds circuits/%.sp
	signoff extract signoff/$*.toml $*

$(EXTRACTED)/havlic_core_merged.spice: $(LAYOUT)/havlic_core.gds circuits/havlic_core.sp scripts/merge_units.py
	signoff extract signoff/havlic_core.toml havlic_core
	python3 scripts/merge_units.py $(EXTRACTED)/havlic_core.spice $@

# pictures of the drawn cells for the documents, committed in doc/
layout_picture: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: $(LAYOUT)/%.gds layout/havlic_core_png.py
	$(KLAYOUT) -r layout/havlic_core_png.py -rd cell=$* -rd gds=$< -rd output=$@

# unit tests of the measurement code
unit:
	python3 -m pytest -v tests

# sign-off of every configuration, which must end in SIGNOFF PASS or SIGNOFF OPEN
signoff: all
	@echo "make: open items in signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the project's test command
test: unit signoff

# 80 photons through the whole circuit at tt, with the staircase printed and plotted
demo: all
	signoff sim signoff/havlic.toml burst --corner tt
	python3 scripts/plot_staircase.py build/signoff/havlic.sim.burst/spec/burst/tt/count.txt build/burst_tt.png

clean:
	rm -rf build

# crossed corners, run outside CI
.PHONY: crossings
crossings: prescaler extracted
	signoff run crossings/havlic_crossings.toml -j 3 --out build/crossings/run

# trim characteristic of every code at each locked corner, on the extracted core, run outside CI
.PHONY: trim_sweep
trim_sweep: prescaler layout
	signoff sim sweeps/trim_sweep.toml trim_sweep
	python3 scripts/plot_trim.py --png doc/trim.png \
		$(foreach corner,tt ss_cold ff_hot,$(corner)=build/signoff/trim_sweep.sim.trim_sweep/spec/trim_sweep/$(corner)/trim_sweep.csv)

# logic bench and reset test of the prescaler around the model, in Icarus
.PHONY: logic
logic:
	bash scripts/logic_bench.sh

# the prescaler through the stock OpenROAD flow, with its violations and slack at the slow and fast corners
.PHONY: flow
flow:
	bash scripts/prescaler_flow.sh

# counted rate against a Poisson photon rate on the model, with the model bench's parameters at tt,
# plotted as doc/count_rate.png
.PHONY: count_rate
count_rate: prescaler extracted
	signoff sim signoff/havlic.toml model --corner tt --samples 0 --out build/count_rate_model
	python3 scripts/count_rate.py --parameters build/count_rate_model/spec/model/tt/model.params

# dead time and both gate decisions against the SPAD's junction capacitance and series resistance,
# at the slow and fast corners on the schematic front end, run outside CI
# A row missed at some SPAD is a finding of the sweep, so signoff's verdict does not stop the table.
# The table reads each run's folder, because values.csv leaves out a row that any run failed, and it
# fails for each run that gave no value.
SPAD_CORNERS = ss_cold,ff_hot
SPAD_JUNCTION = 100f,150f,200f
SPAD_SERIES = 500,1k,5k
SPAD_SWEEP = build/spad_sweep
.PHONY: spad_sweep
spad_sweep: prescaler
	-signoff sim sweeps/integration.toml pulse gate_profile --corner $(SPAD_CORNERS) --samples 0 -j 2 \
		--at spad_junction=$(SPAD_JUNCTION) --at spad_series=$(SPAD_SERIES) --out $(SPAD_SWEEP)
	python3 scripts/spad_table.py $(SPAD_SWEEP)/spec --config sweeps/integration.toml \
		--corners $(SPAD_CORNERS) --junction $(SPAD_JUNCTION) --series $(SPAD_SERIES) --out $(SPAD_SWEEP)/spad_table.md

# the edge sampler with the anode held above the sense threshold for 10 us on a fast die at 70 C,
# run outside CI
.PHONY: sampler_leakage
sampler_leakage: prescaler
	signoff sim sweeps/integration.toml sampler_leakage --corner ff_hot --samples 0 -j 2 --out build/sampler_leakage

# photon pulse at ss_cold and ff_hot without and with 3 fF on every inner node of the one-shot, run outside CI
WIRING = build/oneshot_wiring
.PHONY: oneshot_wiring
oneshot_wiring: prescaler
	python3 scripts/wire_loads.py circuits/havlic_oneshot.sp $(WIRING)/havlic_oneshot.sp --subckt havlic_oneshot \
		--load 3f --title "Havlic photon one-shot with wire loads"
	signoff sim signoff/havlic.toml pulse --corner ss_cold,ff_hot --samples 0 -j 2 --out $(WIRING)/bare
	signoff sim sweeps/oneshot_wiring.toml pulse --corner ss_cold,ff_hot --samples 0 -j 2 --out $(WIRING)/loaded
