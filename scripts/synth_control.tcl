# ============================================================================
# synth_control.tcl    Yosys synthesis of control to sky130_fd_sc_hd
# ============================================================================
# Run from the repository root: yosys -c scripts/synth_control.tcl

yosys -import


set liberty  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir  build/control

# ABC can hang with a long TMPDIR or no TERM, so both are pinned here.
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)]} {
    set ::env(TERM) dumb
}

file mkdir $out_dir

# ----------------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang rtl/control.sv
hierarchy -check -top control
synth -top control -flatten

# ----------------------------------------------------------------------------
# Map to the standard cells
# ----------------------------------------------------------------------------
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Outputs driven straight by a flop or another output get a buffer, so the
# netlist has no assign statements.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/control.v
