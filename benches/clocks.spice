* ============================================================================
* clocks.spice    standard phases at 5 MS/s
* ============================================================================
vphi1  phi1_src  0 pulse(0 {vdd} 0           {tedge} {tedge} {96n-tedge} {period})
vphi1e phi1e_src 0 pulse(0 {vdd} 0           {tedge} {tedge} {94n-tedge} {period})
vphi2  phi2_src  0 pulse(0 {vdd} {100n-tedge/2} {tedge} {tedge} {96n-tedge} {period})
rphi1  phi1_src  phi1  {rdrive}
rphi1e phi1e_src phi1e {rdrive}
rphi2  phi2_src  phi2  {rdrive}

