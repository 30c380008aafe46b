* ============================================================================
* model_sample.spice    channel 0 sampled at a DC level by the real phases
* ============================================================================
* The summing nodes carry the amplifier's input capacitance (cx_p, cx_n) in
* place of the OTA, and the outputs are held at vcm, as S_o holds them in
* track. The island charges just after phi1e falls give the charge that S_x
* leaves on them, which the plate levels alone do not show. The bootstrap
* capacitors are only charged by the first hold, so the second track is the
* one read.
.param vlevel = 0.4
.param vicm   = 0.9
.param cx_p   = 0.25p
.param cx_n   = 0.25p
.param period = 200n
.param tedge  = 0.5n
.param rdrive = 100

* ----------------------------------------------------------------------------
* Supplies, reference and phases
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vcmsrc  vcm_src 0 0.9
rcm     vcm_src vcm {rdrive}
.include clocks.spice
xclock phi1 phi1e phi2 p1 p1_b p1e p1e_b p2 p2_b vdd vss clock_driver

venon  en_on_src  0 {vdd}
venoff en_off_src 0 0
renon  en_on_src  en_on  {rdrive}
renoff en_off_src en_off {rdrive}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
vin_p  src_p0   0 {vicm + vlevel/2}
vin_n  src_n0   0 {vicm - vlevel/2}
rin_p0 src_p0   in_p0 1k
rin_n0 src_n0   in_n0 1k
vidle  idle_src 0 {vicm}
ridle_p idle_src in_idle_p 143
ridle_n idle_src in_idle_n 143

* ----------------------------------------------------------------------------
* Multiplexer and sampler
* ----------------------------------------------------------------------------
xmux_p0 in_p0     mux_p en_on  p2_b vdd vss mux_switch
xmux_p1 in_idle_p mux_p en_off p2_b vdd vss mux_switch
xmux_p2 in_idle_p mux_p en_off p2_b vdd vss mux_switch
xmux_p3 in_idle_p mux_p en_off p2_b vdd vss mux_switch
xmux_p4 in_idle_p mux_p en_off p2_b vdd vss mux_switch
xmux_p5 in_idle_p mux_p en_off p2_b vdd vss mux_switch
xmux_p6 in_idle_p mux_p en_off p2_b vdd vss mux_switch
xmux_p7 in_idle_p mux_p en_off p2_b vdd vss mux_switch
xmux_n0 in_n0     mux_n en_on  p2_b vdd vss mux_switch
xmux_n1 in_idle_n mux_n en_off p2_b vdd vss mux_switch
xmux_n2 in_idle_n mux_n en_off p2_b vdd vss mux_switch
xmux_n3 in_idle_n mux_n en_off p2_b vdd vss mux_switch
xmux_n4 in_idle_n mux_n en_off p2_b vdd vss mux_switch
xmux_n5 in_idle_n mux_n en_off p2_b vdd vss mux_switch
xmux_n6 in_idle_n mux_n en_off p2_b vdd vss mux_switch
xmux_n7 in_idle_n mux_n en_off p2_b vdd vss mux_switch
cwire_mux_p mux_p vss 45f
cwire_mux_n mux_n vss 45f

xsampler mux_p mux_n x_p x_n out_p out_n vcm p1 p1_b p1e p1e_b p2 p2_b vdd vss sampler
cx_p  x_p vss {cx_p}
cx_n  x_n vss {cx_n}
vout_p out_p 0 0.9
vout_n out_n 0 0.9
