# ============================================================================
# Makefile    build, bench and test the Rinth macro
# ============================================================================
SIGNOFF ?= signoff
CONFIG  := signoff/rinth.toml
export SPICE_USERINIT_DIR := $(CURDIR)/spice

.PHONY: all control function test signoff clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
all: function

function: control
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
# Tests and sign-off
# ----------------------------------------------------------------------------
test: control
	tclsh tests/run.tcl

signoff: control
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
