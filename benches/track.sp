* ============================================================================
* track.sp    track-path distortion at 2.2998 MHz, charge on Cs
* ============================================================================
.param vdd   = 1.8
.param vicm  = 0.9
* KLU: 116 s of CPU for the three CMs at tt against 138 s with Sparse 1.3
* (both with the earlier 0.2 ns cap), with the same harmonics to the 0.1 dB
* printed (doc/cpu_time.rst)
.option klu
.include ../circuits/mux_switch.spice
.include ../circuits/sampler.spice

.param rsrc   = 1k
.param rdrive = 100
.param fin    = 2.2998meg
.param ampl   = 0.2
.param trefresh = 100n
.csparam refresh_s = {trefresh}
.csparam fin_hz = {fin}

* ============================================================================
* Supplies, reference and phases
* ============================================================================
* One hold phase refreshes the bootstrap capacitors, then the path tracks
* for the rest of the run. S_x stays closed throughout.
vsupply vdd 0 {vdd}
vground vss 0 0
vcmsrc  vcm_src 0 0.9
rcm     vcm_src vcm {rdrive}

vphi1    phi1_src    0 pwl(0 0 {trefresh} 0 {trefresh+0.5n} {vdd})
vphi1_b  phi1_b_src  0 pwl(0 {vdd} {trefresh} {vdd} {trefresh+0.5n} 0)
vphi1e   phi1e_src   0 {vdd}
vphi1e_b phi1e_b_src 0 0
vphi2    phi2_src    0 pwl(0 {vdd} {trefresh-1n} {vdd} {trefresh-0.5n} 0)
vphi2_b  phi2_b_src  0 pwl(0 0 {trefresh-1n} 0 {trefresh-0.5n} {vdd})
rphi1    phi1_src    phi1    {rdrive}
rphi1_b  phi1_b_src  phi1_b  {rdrive}
rphi1e   phi1e_src   phi1e   {rdrive}
rphi1e_b phi1e_b_src phi1e_b {rdrive}
rphi2    phi2_src    phi2    {rdrive}
rphi2_b  phi2_b_src  phi2_b  {rdrive}

venon  en_on_src  0 {vdd}
venoff en_off_src 0 0
renon  en_on_src  en_on  {rdrive}
renoff en_off_src en_off {rdrive}

* ============================================================================
* Inputs
* ============================================================================
* channel 0 carries the sine in antiphase, the seven off channels sit at vicm
vin_p  src_p0  0 sin({vicm}  {ampl} {fin})
vin_n  src_n0  0 sin({vicm} {-ampl} {fin})
vidle  idle_src 0 {vicm}
rin_p0 src_p0   in_p0 {rsrc}
rin_n0 src_n0   in_n0 {rsrc}
rin_p1 idle_src in_p1 {rsrc}
rin_p2 idle_src in_p2 {rsrc}
rin_p3 idle_src in_p3 {rsrc}
rin_p4 idle_src in_p4 {rsrc}
rin_p5 idle_src in_p5 {rsrc}
rin_p6 idle_src in_p6 {rsrc}
rin_p7 idle_src in_p7 {rsrc}
rin_n1 idle_src in_n1 {rsrc}
rin_n2 idle_src in_n2 {rsrc}
rin_n3 idle_src in_n3 {rsrc}
rin_n4 idle_src in_n4 {rsrc}
rin_n5 idle_src in_n5 {rsrc}
rin_n6 idle_src in_n6 {rsrc}
rin_n7 idle_src in_n7 {rsrc}

* ============================================================================
* Multiplexer
* ============================================================================
xmux_p0 in_p0 mux_p en_on  phi2_b vdd vss mux_switch
xmux_p1 in_p1 mux_p en_off phi2_b vdd vss mux_switch
xmux_p2 in_p2 mux_p en_off phi2_b vdd vss mux_switch
xmux_p3 in_p3 mux_p en_off phi2_b vdd vss mux_switch
xmux_p4 in_p4 mux_p en_off phi2_b vdd vss mux_switch
xmux_p5 in_p5 mux_p en_off phi2_b vdd vss mux_switch
xmux_p6 in_p6 mux_p en_off phi2_b vdd vss mux_switch
xmux_p7 in_p7 mux_p en_off phi2_b vdd vss mux_switch
xmux_n0 in_n0 mux_n en_on  phi2_b vdd vss mux_switch
xmux_n1 in_n1 mux_n en_off phi2_b vdd vss mux_switch
xmux_n2 in_n2 mux_n en_off phi2_b vdd vss mux_switch
xmux_n3 in_n3 mux_n en_off phi2_b vdd vss mux_switch
xmux_n4 in_n4 mux_n en_off phi2_b vdd vss mux_switch
xmux_n5 in_n5 mux_n en_off phi2_b vdd vss mux_switch
xmux_n6 in_n6 mux_n en_off phi2_b vdd vss mux_switch
xmux_n7 in_n7 mux_n en_off phi2_b vdd vss mux_switch
* estimated mux node wire, as in the top netlist
cwire_mux_p mux_p vss 45f
cwire_mux_n mux_n vss 45f

* ============================================================================
* Sampler and ADC load
* ============================================================================
xsampler mux_p mux_n x_p x_n out_p out_n vcm phi1 phi1_b phi1e phi1e_b
+ phi2 phi2_b vdd vss sampler
* 10 MOhm in place of the CMFB's hold on the outputs
cadc_p  out_p vss 2p
cadc_n  out_n vss 2p
rbias_p out_p vcm 10meg
rbias_n out_n vcm 10meg

.save v(x_p) v(x_n) v(xsampler.bot_p) v(xsampler.bot_n)

* ============================================================================
* Coherent record of the voltage across Cs
* ============================================================================
* 1024 samples span exactly 5 input cycles after the refresh and one cycle of
* start-up. The time step is capped at 0.5 ns (2.1 ns between samples). On the
* bootstrapped path a 0.2 ns cap read the largest harmonic at 0.3 V CM the
* same to 0.04 dB (-99.55 against -99.59 dB at tt, -98.38 against -98.39 dB
* at ss) and the harmonics near -113 to -120 dB at 0.9 and 1.5 V CM within
* 0.4 dB, in more than twice the time (track bench, tt and ss).
.control
let cycles  = 5
let samples = 1024
let period  = 1/fin_hz
let tstart  = refresh_s + period
let tstep   = cycles*period/samples
let tstop   = tstart + cycles*period
echo "record cycles $&cycles"
tran $&tstep $&tstop $&tstart 0.5n
let vcs = (v(x_p) - v(xsampler.bot_p)) - (v(x_n) - v(xsampler.bot_n))
linearize vcs
wrdata track.txt vcs
.endc
.end
