* ============================================================================
* clocks.spice    standard phases at 5 MS/s
* ============================================================================
* phi1 and phi1e start high, so the operating point at t = 0 is the track
* state with the summing nodes at vcm. Started low, the summing nodes float in
* .op and the OTA takes 300 ns to recover at ff.
vphi1  phi1_src  0 pulse({vdd} 0 {96n-tedge/2} {tedge} {tedge} {104n-tedge} {period})
vphi1e phi1e_src 0 pulse({vdd} 0 {94n-tedge/2} {tedge} {tedge} {106n-tedge} {period})
vphi2  phi2_src  0 pulse(0 {vdd} {100n-tedge/2} {tedge} {tedge} {96n-tedge} {period})
rphi1  phi1_src  phi1  {rdrive}
rphi1e phi1e_src phi1e {rdrive}
rphi2  phi2_src  phi2  {rdrive}

