# ============================================================================
# Makefile    build, bench and test the Rinth macro
# ============================================================================
SIGNOFF ?= signoff
CONFIG  := signoff/rinth.toml
export SPICE_USERINIT_DIR := $(CURDIR)/spice

.PHONY: all control function layout pictures crossings test signoff clean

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
# Drawn blocks
# ----------------------------------------------------------------------------
# Each script runs in batch Magic in a folder of its own and writes the GDS
# named by GDS_OUT.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/ota.gds build/gds/cmfb.gds

build/gds/%.gds: layout/%.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && GDS_OUT=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/$< </dev/null >magic.log 2>&1 \
	    || { tail -n 20 build/layout/$*/magic.log; exit 1; }
	@test -s $@ || { tail -n 20 build/layout/$*/magic.log; echo "$@ was not written" >&2; exit 1; }

# Small pictures of the built layouts, committed in doc/
PYTHON_EXE ?= python3

pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/ota.gds doc/ota_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/gds/cmfb.gds doc/cmfb_layout.png

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench once at ss hot, ff cold at low supply, and with
# the passives crossed against the transistors. The figures are recorded in
# doc/crossings.rst by hand from build/crossings/run.log.
crossings: control layout
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/crossings.toml -j $(shell nproc) --out build/crossings/signoff \
	    sampler isolation track ota trimstep startup cmfb function >build/crossings/run.log 2>&1; \
	    status=$$?; cat build/crossings/run.log; exit $$status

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
