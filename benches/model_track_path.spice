* ============================================================================
* model_track_path.spice    channel 0 track path of the model benches
* ============================================================================
.param rdrive = 100

* ----------------------------------------------------------------------------
* Supplies, reference and enables
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vcmsrc  vcm_src 0 0.9
rcm     vcm_src vcm {rdrive}

venon  en_on_src  0 {vdd}
venoff en_off_src 0 0
renon  en_on_src  en_on  {rdrive}
renoff en_off_src en_off {rdrive}

* the seven off channels sit at the reference behind their sources
vidle   idle_src 0 0.9
ridle_p idle_src in_idle_p 143
ridle_n idle_src in_idle_n 143

* ----------------------------------------------------------------------------
* Multiplexer and sampler
* ----------------------------------------------------------------------------
xmux_p0 in_p0     mux_p en_on  phi2_b vdd vss mux_switch
xmux_p1 in_idle_p mux_p en_off phi2_b vdd vss mux_switch
xmux_p2 in_idle_p mux_p en_off phi2_b vdd vss mux_switch
xmux_p3 in_idle_p mux_p en_off phi2_b vdd vss mux_switch
xmux_p4 in_idle_p mux_p en_off phi2_b vdd vss mux_switch
xmux_p5 in_idle_p mux_p en_off phi2_b vdd vss mux_switch
xmux_p6 in_idle_p mux_p en_off phi2_b vdd vss mux_switch
xmux_p7 in_idle_p mux_p en_off phi2_b vdd vss mux_switch
xmux_n0 in_n0     mux_n en_on  phi2_b vdd vss mux_switch
xmux_n1 in_idle_n mux_n en_off phi2_b vdd vss mux_switch
xmux_n2 in_idle_n mux_n en_off phi2_b vdd vss mux_switch
xmux_n3 in_idle_n mux_n en_off phi2_b vdd vss mux_switch
xmux_n4 in_idle_n mux_n en_off phi2_b vdd vss mux_switch
xmux_n5 in_idle_n mux_n en_off phi2_b vdd vss mux_switch
xmux_n6 in_idle_n mux_n en_off phi2_b vdd vss mux_switch
xmux_n7 in_idle_n mux_n en_off phi2_b vdd vss mux_switch
* estimated mux node wire, as in the top netlist
cwire_mux_p mux_p vss 45f
cwire_mux_n mux_n vss 45f

xsampler mux_p mux_n x_p x_n out_p out_n vcm phi1 phi1_b phi1e phi1e_b
+ phi2 phi2_b vdd vss sampler
cadc_p  out_p vss 2p
cadc_n  out_n vss 2p
rbias_p out_p vcm 10meg
rbias_n out_n vcm 10meg
