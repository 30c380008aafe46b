* ============================================================================
* harness.spice    supplies, clocks, reset and loads around rinth
* ============================================================================
* A bench that includes this file drives in_p0..7 and in_n0..7 through 1 kOhm,
* sel0..2 and trim0..5 through rdrive, and the phases phi1, phi1e and phi2
* (clocks.spice or its own), and reads out_p and out_n.

.param period  = 200n
.param tedge   = 0.5n
.param trelease= 20n
.param rdrive  = 100
.param vcmref  = 0.9
.param cadc    = 2p

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
vcmsrc  vcm_src 0 {vcmref}
rcm     vcm_src vcm {rdrive}

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* rst_n rises before the first phi2 edge, which clears reset and loads sel and trim
vrst  rst_src 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
rrst  rst_src rst_n {rdrive}

* ----------------------------------------------------------------------------
* Device under test and ADC load
* ----------------------------------------------------------------------------
xdut in_p0 in_p1 in_p2 in_p3 in_p4 in_p5 in_p6 in_p7
+ in_n0 in_n1 in_n2 in_n3 in_n4 in_n5 in_n6 in_n7 out_p out_n vcm phi1 phi1e phi2
+ sel0 sel1 sel2 trim0 trim1 trim2 trim3 trim4 trim5 rst_n vdd vss rinth
cadc_p out_p 0 {cadc}
cadc_n out_n 0 {cadc}
