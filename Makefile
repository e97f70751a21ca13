CELLS := hueptat_core hueptat_mirror hueptat_startup hueptat_refbranch hueptat_ptatbranch hueptat_buf_ptat hueptat_buf_ref hueptat_filter_timer
BENCHES := tempco line startup startup_slow sample function stab idle noise off wake wake_cycle wake_pulses en_pin
DRAWN := hueptat_core hueptat_mirror hueptat_startup hueptat_refbranch hueptat_ptatbranch hueptat_filter_timer hueptat_buf_ref hueptat_buf_ptat
CONFIG := signoff/hueptat.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNER ?= typical
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist layout plots datasheet-plots test signoff crossings mismatch-shares $(BENCHES) logic reset flow clean trim-constants

all: netlist layout

# NETLISTS
netlist: $(NETLISTS)

# xschem needs its user folder, or some runs exit 1 without a netlist.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# LAYOUT
# Each script draws its cell with Magic's device generators and writes NAME.gds into
# the folder that it is run in.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@

# Needs KLayout's Python module, which $(PYTHON_EXE) has.
plots: layout
	$(PYTHON_EXE) layout/plot.py

# BENCHES
$(BENCHES): netlist layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# LOGIC
logic:
	bash bench/logic.sh

reset:
	bash bench/reset.sh

flow:
	bash flow/run.sh

# CROSSINGS
# Outside CI: the corners in bench/crossings.toml, one run of each block's shortest bench.
crossings: netlist layout
	$(PYTHON) bench/crossings.py

# MISMATCH SHARES
# Outside CI: every device's mismatch at typical, one device at a time by one sigma of the kit's own
# draw, beside 30 seeded kit samples, written to build/mismatch_shares/. About 80 short DC runs.
mismatch-shares: netlist
	$(PYTHON) bench/mismatch_shares.py 30

# DATASHEET PLOTS
# Outside CI: reruns the decks that signoff sim leaves with their waveforms written out, and
# draws doc/plots/. About 60 tempco runs, two at a time.
datasheet-plots: netlist layout
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

# TRIM CONSTANTS
# Regenerates rtl/hueptat_trim_constants.svh and bench/trim_constants.spice from the nominal
# typical tempco run at 1.8 V. Rerun tempco afterwards, since its corrected figures use them.
TEMPCO_RUN := build/signoff/hueptat.sim.tempco/spec/tempco/typical

trim-constants: netlist layout
	signoff sim $(CONFIG) tempco --corner typical --samples 0
	$(PYTHON) bench/trim_constants.py $(TEMPCO_RUN)

# TESTS
test:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run $(CONFIG)

clean:
	rm -rf build

# MODEL
# model runs the characterisation bench at $(CORNER). model-params regenerates the committed
# typical parameters from that bench's run folder, and model-records runs outside CI.
.PHONY: model model-params model-records
MODEL_RUN := build/signoff/hueptat.sim.model/spec/model

model: netlist layout
	signoff sim $(CONFIG) model --corner $(CORNER)

model-params: netlist layout
	signoff sim $(CONFIG) model --corner typical
	@test -s $(MODEL_RUN)/typical/hueptat_params.svh
	cp $(MODEL_RUN)/typical/hueptat_params.svh model/typical/hueptat_params.svh

# Outside CI: three corners of the model over the whole supply range, written to
# doc/model_records.md.
model-records: netlist layout
	$(PYTHON) model/records.py
