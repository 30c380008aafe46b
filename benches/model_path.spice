* ============================================================================
* model_path.spice    channel 0 track path with its nodes held by sources
* ============================================================================
* The channel input, the mux node and the plate of each side are held at
* vbias by bench sources, so that the admittance between them gives the
* switch resistances and the capacitance of each node at that level. The
* path itself is benches/model_track_path.spice.
.param vbias = 0.9

* ----------------------------------------------------------------------------
* Static track phases
* ----------------------------------------------------------------------------
vphi1    phi1_src    0 {vdd}
vphi1_b  phi1_b_src  0 0
vphi1e   phi1e_src   0 {vdd}
vphi1e_b phi1e_b_src 0 0
vphi2    phi2_src    0 0
vphi2_b  phi2_b_src  0 {vdd}
rphi1    phi1_src    phi1    {rdrive}
rphi1_b  phi1_b_src  phi1_b  {rdrive}
rphi1e   phi1e_src   phi1e   {rdrive}
rphi1e_b phi1e_b_src phi1e_b {rdrive}
rphi2    phi2_src    phi2    {rdrive}
rphi2_b  phi2_b_src  phi2_b  {rdrive}

* ----------------------------------------------------------------------------
* Held nodes
* ----------------------------------------------------------------------------
vhold_in_p    in_p0           0 dc {vbias} ac 0
vhold_mux_p   mux_p           0 dc {vbias} ac 0
vhold_plate_p xsampler.bot_p  0 dc {vbias} ac 0
vhold_in_n    in_n0           0 dc {vbias} ac 0
vhold_mux_n   mux_n           0 dc {vbias} ac 0
vhold_plate_n xsampler.bot_n  0 dc {vbias} ac 0

* ----------------------------------------------------------------------------
* Bench-only DC paths
* ----------------------------------------------------------------------------
* In track the boosted gate of each on switch hangs on its bootstrap
* capacitor alone, which an operating point leaves open, so the switch
* would read off. A 1 TH inductor from each top plate to its bottom plate
* plus the boost sets the charge that the capacitor really holds and is
* open at every analysed frequency. The boosts are measured per level in a
* clocked transient (benches/model_boost.spice) and set by alter. The off
* channels and S_sh are in their refresh state and need nothing.
eboost_mux_p  base_mux_p  0 xmux_p0.bot      0 1
eboost_mux_n  base_mux_n  0 xmux_n0.bot      0 1
eboost_in_p   base_in_p   0 xsampler.cbb_in_p 0 1
eboost_in_n   base_in_n   0 xsampler.cbb_in_n 0 1
vboost_mux_p  boost_mux_p base_mux_p dc 1.5
vboost_mux_n  boost_mux_n base_mux_n dc 1.5
vboost_in_p   boost_in_p  base_in_p  dc 1.5
vboost_in_n   boost_in_n  base_in_n  dc 1.5
lboost_mux_p  boost_mux_p xmux_p0.top       1T
lboost_mux_n  boost_mux_n xmux_n0.top       1T
lboost_in_p   boost_in_p  xsampler.cbt_in_p 1T
lboost_in_n   boost_in_n  xsampler.cbt_in_n 1T
