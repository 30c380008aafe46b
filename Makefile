# ============================================================================
# Makefile    build, bench and test the Rinth macro
# ============================================================================
SIGNOFF ?= signoff
CONFIG  := signoff/rinth.toml
export SPICE_USERINIT_DIR := $(CURDIR)/spice

.PHONY: all control function logic flow layout pictures plots plot-linearity plot-settling plot-spectrum crossings mismatch powerup sweep test signoff clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
all: function

function: control layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	@grep "^held channel" build/signoff/rinth.sim.function/spec/function/tt/run.log

# ----------------------------------------------------------------------------
# Control logic at transistor level
# ----------------------------------------------------------------------------
control: build/control.spice

build/control/control.v: rtl/control.sv scripts/synth_control.tcl
	mkdir -p build/control
	TMPDIR=/tmp yosys -q -l build/control/synth.log -c scripts/synth_control.tcl

build/control.spice: build/control/control.v scripts/control_spice.tcl
	tclsh scripts/control_spice.tcl build/control/control.v build/control.spice

# ----------------------------------------------------------------------------
# Control logic in Icarus and through the OpenROAD flow
# ----------------------------------------------------------------------------
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic tclsh scripts/logic.tcl

flow:
	mkdir -p build/flow
	SIGNOFF_DIR=build/flow tclsh flow/flow.tcl

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------
# Each script runs in batch Magic in a folder of its own and writes the GDS
# named by GDS_OUT.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN = ota cmfb

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/extracted/magic/%.spice) $(DRAWN:%=build/extracted/merged/%.spice)

build/gds/%.gds: layout/%.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && GDS_OUT=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/$< </dev/null >magic.log 2>&1 \
	    || { tail -n 20 build/layout/$*/magic.log; exit 1; }
	@test -s $@ || { tail -n 20 build/layout/$*/magic.log; echo "$@ was not written" >&2; exit 1; }

# Capacitance-only extraction by signoff extract, which runs Magic as the
# sign-off does and names the nets as the schematic. It refuses a
# configuration whose extracted netlist is not there yet, so the block's
# merged_netlist is emptied for this one step.
build/extracted/magic/%.spice: build/gds/%.gds signoff/%.toml circuits/%.spice
	rm -f $@
	mkdir -p build/extracted/magic
	$(SIGNOFF) extract signoff/$*.toml $* -j 1 -D merged_netlist= \
	    --out build/extracted/log/$* --to build/extracted/magic
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }

# One device for each schematic device, with every extracted capacitance
build/extracted/merged/%.spice: build/extracted/magic/%.spice circuits/%.spice scripts/merge_fingers.tcl
	tclsh scripts/merge_fingers.tcl circuits/$*.spice $< $@

# Small pictures of the built layouts, committed in doc/
PYTHON_EXE ?= python3

pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/ota.gds doc/ota_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/gds/cmfb.gds doc/cmfb_layout.png

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# Drawn from the run folders named below, by default those of signoff sim at
# PLOT_CORNER in this checkout, which are simulated first when they are
# missing. Give RUN_NAME and the folders of another run to draw that one.
# Every title names PLOT_CORNER, so it must be the corner of those folders.
# The spectrum needs the model bench's run and fails without it, or when its
# parameter file names another corner.
PLOT_CORNER    ?= tt
RUN_NAME       ?= signoff sim of $(shell git rev-parse --short HEAD)
LINEARITY_RUNS ?= build/signoff/rinth.sim.linearity/spec/linearity
SETTLING_RUN   ?= build/signoff/rinth.sim.settling/spec/settling/$(PLOT_CORNER)_temp_0
MODEL_RUN      ?= build/signoff/rinth.sim.model/spec/model/$(PLOT_CORNER)

plots: plot-linearity plot-settling plot-spectrum

plot-linearity:
	test -d $(LINEARITY_RUNS)/$(PLOT_CORNER)_vicm_0.9 || $(MAKE) control layout
	test -d $(LINEARITY_RUNS)/$(PLOT_CORNER)_vicm_0.9 || $(SIGNOFF) sim $(CONFIG) linearity --corner $(PLOT_CORNER) -j 2
	tclsh scripts/plots.tcl linearity $(LINEARITY_RUNS) $(PLOT_CORNER) "$(RUN_NAME)" doc

plot-settling:
	test -d $(SETTLING_RUN) || $(MAKE) control layout
	test -d $(SETTLING_RUN) || $(SIGNOFF) sim $(CONFIG) settling --corner $(PLOT_CORNER) -j 2
	tclsh scripts/plots.tcl settling $(SETTLING_RUN) $(PLOT_CORNER)_0C "$(RUN_NAME)" doc

plot-spectrum:
	tclsh scripts/plots.tcl spectrum $(MODEL_RUN) $(PLOT_CORNER) "$(RUN_NAME)" doc

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench once at ss hot, ff cold and ff hot at low supply,
# and with the passives crossed against the transistors, with the gain,
# linearity and headroom benches that low supply and heat bear on most. The
# figures are recorded in
# doc/crossings.rst by hand from build/crossings/run.log.
crossings: control layout
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/crossings.toml -j $(shell nproc) --out build/crossings/signoff \
	    sampler isolation track ota trimstep startup cmfb function gain headroom >build/crossings/run.log 2>&1; \
	    status=$$?; \
	$(SIGNOFF) sim crossings/crossings.toml -j $(shell nproc) --out build/crossings/linearity \
	    linearity --at vicm=0.3,0.9,1.5 >>build/crossings/run.log 2>&1 || status=1; \
	    cat build/crossings/run.log; exit $$status

# ----------------------------------------------------------------------------
# Long model records, outside CI
# ----------------------------------------------------------------------------
# The model bench at each corner writes its parameter file, from which the
# model runs a slow ramp (four levels a 10-bit code) and a 16384-sample
# spectrum at each input CM. A missed row of the model bench does not stop
# the records, a missing parameter file does. The figures are recorded in
# doc/sweep.rst by hand from build/sweep/run.log, failures too.
SWEEP_RUNS = build/signoff/rinth.sim.model/spec/model

sweep: control layout
	mkdir -p build/sweep
	-$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff -j 3 >build/sweep/signoff.log 2>&1; \
	    status=$$?; cat build/sweep/signoff.log; echo "signoff sim exit $$status"
	jobs=""; for corner in tt ss ff; do \
	    tclsh model/sweep.tcl $(SWEEP_RUNS)/$$corner/model.par build/sweep/$$corner \
	        >build/sweep/$$corner.log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	status=0; for job in $$jobs; do wait $$job || status=1; done; \
	for corner in tt ss ff; do echo "== $$corner"; cat build/sweep/$$corner.log; done >build/sweep/run.log; \
	cat build/sweep/run.log; exit $$status

# ----------------------------------------------------------------------------
# Power-up from a supply ramp, outside CI
# ----------------------------------------------------------------------------
# The whole circuit for 24 us at tt, ss and ff. The figures are recorded in
# doc/powerup.rst from build/powerup/run.log.
# The own mismatch rows (held output CM, gain error, trim reach) with 10
# samples at every corner; CI runs the worst corner of each alone
# (doc/mismatch.rst)
mismatch: control layout
	mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) function gain --corner tt,ss,ff --samples 10 -j $(shell nproc) \
	    --out build/mismatch/signoff >build/mismatch/run.log 2>&1; \
	    status=$$?; \
	$(SIGNOFF) sim $(CONFIG) trimstep --corner tt,ss,ff --at temp=0,100 --samples 10 -j $(shell nproc) \
	    --out build/mismatch/trimstep >>build/mismatch/run.log 2>&1 || status=1; \
	    cat build/mismatch/run.log; exit $$status

powerup: control layout
	mkdir -p build/powerup
	$(SIGNOFF) sim records/powerup.toml -j 3 --out build/powerup/signoff powerup \
	    >build/powerup/run.log 2>&1; \
	    status=$$?; cat build/powerup/run.log; exit $$status

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: control layout
	tclsh tests/run.tcl

signoff: control layout
	$(SIGNOFF) run signoff/rinth.toml
	$(SIGNOFF) run signoff/ota.toml
	$(SIGNOFF) run signoff/cmfb.toml

clean:
	rm -rf build spec
