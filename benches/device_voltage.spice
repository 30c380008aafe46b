* ============================================================================
* device_voltage.spice    sources and loads of the track-path stress run
* ============================================================================
* scripts/device_voltage.tcl includes this file and clocks.spice, and adds
* the mux switches, the sampler and the clock driver by port name.

.param period  = 200n
.param tedge   = 0.5n
.param rdrive  = 100
.param rsrc    = 1k
* Enables change 1 ns after the phi2 edge that clocks the control logic.
.param tswitch = 101n

* ============================================================================
* Supplies and reference
* ============================================================================
vsupply vdd     0 {vdd}
vground vss     0 0
vcmsrc  vcm_src 0 0.9
rcm     vcm_src vcm {rdrive}

* ============================================================================
* Inputs
* ============================================================================
* Channel 0 ramps over the full input range, 0.1 to 1.7 V, in the first two
* tracks, back down while it is off and up again after it is selected once
* more. The other channels sit at the ends of the range, so that the mux node
* jumps across the whole range when the selection changes.
vin_p0 src_p0 0 pwl(0 0.1 {tswitch+period} 1.7 {tswitch+8*period} 0.1 {11*period} 1.7)
vin_n0 src_n0 0 pwl(0 1.7 {tswitch+period} 0.1 {tswitch+8*period} 1.7 {11*period} 0.1)
vin_p1 src_p1 0 0.1
vin_n1 src_n1 0 1.7
vin_p2 src_p2 0 1.7
vin_n2 src_n2 0 0.1
vin_p3 src_p3 0 0.1
vin_n3 src_n3 0 1.7
vin_p4 src_p4 0 1.7
vin_n4 src_n4 0 0.1
vin_p5 src_p5 0 0.1
vin_n5 src_n5 0 1.7
vin_p6 src_p6 0 0.9
vin_n6 src_n6 0 0.9
vin_p7 src_p7 0 1.7
vin_n7 src_n7 0 0.1
rin_p0 src_p0 in_p0 {rsrc}
rin_n0 src_n0 in_n0 {rsrc}
rin_p1 src_p1 in_p1 {rsrc}
rin_n1 src_n1 in_n1 {rsrc}
rin_p2 src_p2 in_p2 {rsrc}
rin_n2 src_n2 in_n2 {rsrc}
rin_p3 src_p3 in_p3 {rsrc}
rin_n3 src_n3 in_n3 {rsrc}
rin_p4 src_p4 in_p4 {rsrc}
rin_n4 src_n4 in_n4 {rsrc}
rin_p5 src_p5 in_p5 {rsrc}
rin_n5 src_n5 in_n5 {rsrc}
rin_p6 src_p6 in_p6 {rsrc}
rin_n6 src_n6 in_n6 {rsrc}
rin_p7 src_p7 in_p7 {rsrc}
rin_n7 src_n7 in_n7 {rsrc}

* ============================================================================
* Channel enables
* ============================================================================
* Channel 0 is selected for two periods, channels 1 to 7 for one each, and
* channel 0 again for the last two, so every channel turns on and off with
* the mux node at the other end of the range.
ven0 en0_src 0 pwl(0 {vdd} {tswitch+1*period} {vdd} {tswitch+1*period+tedge} 0
+ {tswitch+8*period} 0 {tswitch+8*period+tedge} {vdd})
ven1 en1_src 0 pwl(0 0 {tswitch+1*period} 0 {tswitch+1*period+tedge} {vdd}
+ {tswitch+2*period} {vdd} {tswitch+2*period+tedge} 0)
ven2 en2_src 0 pwl(0 0 {tswitch+2*period} 0 {tswitch+2*period+tedge} {vdd}
+ {tswitch+3*period} {vdd} {tswitch+3*period+tedge} 0)
ven3 en3_src 0 pwl(0 0 {tswitch+3*period} 0 {tswitch+3*period+tedge} {vdd}
+ {tswitch+4*period} {vdd} {tswitch+4*period+tedge} 0)
ven4 en4_src 0 pwl(0 0 {tswitch+4*period} 0 {tswitch+4*period+tedge} {vdd}
+ {tswitch+5*period} {vdd} {tswitch+5*period+tedge} 0)
ven5 en5_src 0 pwl(0 0 {tswitch+5*period} 0 {tswitch+5*period+tedge} {vdd}
+ {tswitch+6*period} {vdd} {tswitch+6*period+tedge} 0)
ven6 en6_src 0 pwl(0 0 {tswitch+6*period} 0 {tswitch+6*period+tedge} {vdd}
+ {tswitch+7*period} {vdd} {tswitch+7*period+tedge} 0)
ven7 en7_src 0 pwl(0 0 {tswitch+7*period} 0 {tswitch+7*period+tedge} {vdd}
+ {tswitch+8*period} {vdd} {tswitch+8*period+tedge} 0)
ren0 en0_src en0 {rdrive}
ren1 en1_src en1 {rdrive}
ren2 en2_src en2 {rdrive}
ren3 en3_src en3 {rdrive}
ren4 en4_src en4 {rdrive}
ren5 en5_src en5 {rdrive}
ren6 en6_src en6 {rdrive}
ren7 en7_src en7 {rdrive}

* ============================================================================
* Estimated wire loads and ADC load
* ============================================================================
* as in the top netlist
cwire_mux_p mux_p vss 45f
cwire_mux_n mux_n vss 45f
cwire_p1    p1    vss 30f
cwire_p1_b  p1_b  vss 30f
cwire_p1e   p1e   vss 30f
cwire_p1e_b p1e_b vss 30f
cwire_p2    p2    vss 30f
cwire_p2_b  p2_b  vss 30f
cwire_en0   en0   vss 30f
cwire_en1   en1   vss 30f
cwire_en2   en2   vss 30f
cwire_en3   en3   vss 30f
cwire_en4   en4   vss 30f
cwire_en5   en5   vss 30f
cwire_en6   en6   vss 30f
cwire_en7   en7   vss 30f
* 10 MOhm in place of the CMFB's hold on the outputs
cadc_p  out_p vss 2p
cadc_n  out_n vss 2p
rbias_p out_p vcm 10meg
rbias_n out_n vcm 10meg
