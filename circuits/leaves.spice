* ============================================================================
* leaves.spice    every leaf block of rinth, for benches run by hand
* ============================================================================
.include mux_switch.spice
.include sampler.spice
.include ota.spice
.include cmfb.spice
.include bias.spice
.include trim_dac.spice
.include clock_driver.spice
.include ../build/control.spice
