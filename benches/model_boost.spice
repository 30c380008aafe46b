* ============================================================================
* model_boost.spice    bootstrap capacitor voltages of the track path per level
* ============================================================================
* The channel 0 inputs of both sides step through the levels of the path
* tables, one period each after a lead period at the first, and each on
* bootstrap capacitor is read late in the track phase of its level. The
* level source vlevel is written into the deck by model/model_path.tcl,
* which owns the list of levels and the periods.
.param rsrc   = 1k
.param period = 200n
.param tedge  = 0.5n

* ----------------------------------------------------------------------------
* Phases at 5 MS/s
* ----------------------------------------------------------------------------
* The phases of benches/clocks.spice, half a period late, so that the run
* starts in hold with every bootstrap in its refresh state. An operating
* point in track leaves the boosted gates floating. S_x stays closed, as in
* the track deck, because the summing nodes touch no bootstrap and would
* have no DC path at t = 0.
vphi1    phi1_src    0 pulse(0 {vdd} {100n-tedge/2} {tedge} {tedge} {96n-tedge} {period})
vphi1_b  phi1_b_src  0 pulse({vdd} 0 {100n-tedge/2} {tedge} {tedge} {96n-tedge} {period})
vphi2    phi2_src    0 pulse({vdd} 0 {96n-tedge/2} {tedge} {tedge} {104n-tedge} {period})
vphi2_b  phi2_b_src  0 pulse(0 {vdd} {96n-tedge/2} {tedge} {tedge} {104n-tedge} {period})
vphi1e   phi1e_src   0 {vdd}
vphi1e_b phi1e_b_src 0 0
rphi1    phi1_src    phi1    {rdrive}
rphi1_b  phi1_b_src  phi1_b  {rdrive}
rphi1e   phi1e_src   phi1e   {rdrive}
rphi1e_b phi1e_b_src phi1e_b {rdrive}
rphi2    phi2_src    phi2    {rdrive}
rphi2_b  phi2_b_src  phi2_b  {rdrive}

* ----------------------------------------------------------------------------
* Channel 0 inputs
* ----------------------------------------------------------------------------
rin_p0 level_src in_p0 {rsrc}
rin_n0 level_src in_n0 {rsrc}

.save v(xmux_p0.top) v(xmux_p0.bot) v(xmux_n0.top) v(xmux_n0.bot)
+ v(xsampler.cbt_in_p) v(xsampler.cbb_in_p) v(xsampler.cbt_in_n) v(xsampler.cbb_in_n)
+ v(in_p0) v(vdd)
