* ============================================================================
* cmfb.sp    sensed common-mode error of the CMFB at the end of phi1
* ============================================================================
.param vdd     = 1.8
.param period  = 200n
.param tedge   = 0.5n
.param rdrive  = 100
.param vcmref  = 0.9
.param vocm    = 0.9
.param vdiff   = 0.8
.param vsink   = 0.35
.include ../circuits/cmfb.spice
.include ../circuits/bias.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vsupply vdd     0 {vdd}
vcmsrc  vcm_src 0 {vcmref}
rcm     vcm_src vcm {rdrive}

* ----------------------------------------------------------------------------
* Outputs held at vocm +- vdiff/2
* ----------------------------------------------------------------------------
voutp out_p_src 0 {vocm + vdiff/2}
voutn out_n_src 0 {vocm - vdiff/2}
routp out_p_src out_p {rdrive}
routn out_n_src out_n {rdrive}

* ----------------------------------------------------------------------------
* Phases and reset
* ----------------------------------------------------------------------------
* phi1 starts high, as in the macro's benches, and falls at 96 ns of every
* period. Reset falls with the first phi2 edge at 100 ns, where the control
* logic releases it, so the first end of phi1 judged (295.5 ns) is one period
* after the release.
vphi1  phi1_src  0 pulse({vdd} 0 {96n-tedge/2} {tedge} {tedge} {104n-tedge} {period})
vphi1b phi1b_src 0 pulse(0 {vdd} {96n-tedge/2} {tedge} {tedge} {104n-tedge} {period})
vphi2  phi2_src  0 pulse(0 {vdd} {100n-tedge/2} {tedge} {tedge} {96n-tedge} {period})
vphi2b phi2b_src 0 pulse({vdd} 0 {100n-tedge/2} {tedge} {tedge} {96n-tedge} {period})
vrst   rst_src   0 pwl(0 {vdd} {100n-tedge/2} {vdd} {100n+tedge/2} 0)
rphi1  phi1_src  phi1   {rdrive}
rphi1b phi1b_src phi1_b {rdrive}
rphi2  phi2_src  phi2   {rdrive}
rphi2b phi2b_src phi2_b {rdrive}
rrst   rst_src   reset  {rdrive}

* ----------------------------------------------------------------------------
* Device under test, vbcm and the OTA's load on cmc
* ----------------------------------------------------------------------------
xdut  out_p out_n vcm vbcm cmc reset phi1 phi1_b phi2 phi2_b vdd 0 cmfb

* vbcm from the bias block, a schematic fixture here that rinth.toml judges,
* so that the refresh switches see its level and source impedance
xbias vbp vbpc vbnc vbtail vbcm vbdac vdd 0 bias

* The eight common-mode sink gates of the OTA, as in ota.spice (5/1, 10 uA
* each). Their drains sit at vsink, below the n cascodes, so they stay
* saturated and show the OTA's gate capacitance.
vsinksrc sink 0 {vsink}
xsink1 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink2 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink3 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink4 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink5 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink6 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink7 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink8 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.save v(cmc) v(vbcm) v(vcm) v(out_p) v(out_n)

* ----------------------------------------------------------------------------
* Sensed common-mode error at the end of phi1
* ----------------------------------------------------------------------------
* The sense capacitors should hold vcm - vbcm, which sets cmc - vbcm equal to
* the output common mode less vcm. Whatever remains is charge that the
* switches and the wiring left on cmc, and the OTA's loop moves its outputs
* by that much to cancel it. The refresh removes a start-up error with a time
* constant of about 6 periods, so the figure is the last end of phi1 of 40
* periods, and the first (295.5 ns) is printed to show the settling. Each
* sample is taken half an edge before phi1 starts to fall, because the
* opening switches kick vbcm by about 10 mV during the edge.
.control
let periods = 40
let tstop   = 200e-9*periods
tran 0.1n $&tstop

let cm_wave = 1000*(v(cmc) - v(vbcm) - (v(out_p) + v(out_n))/2 + v(vcm))
let first = 95.5e-9 + 200e-9
let last  = 95.5e-9 + 200e-9*(periods - 1)

* a failed meas keeps the value set here, which no row can pass
let cm_error_first_mv = 1000
meas tran cm_error_first_mv find cm_wave at=$&first
let cm_error_mv = 1000
meas tran cm_error_mv find cm_wave at=$&last
.endc
.end
