* ============================================================================
* trim_short.spice    channel 0 shorted at the trim common modes
* ============================================================================
* The shorted input sits at vcm_a, steps to vcm_b at 397 ns and to vcm_c at
* 597 ns, just after the holds that end at 396 and 596 ns (scripts/trim.tcl).
.param vcm_a = 0.9 vcm_b = 0.9 vcm_c = 0.9
vshort short_src 0 pwl(0 {vcm_a} 397n {vcm_a} 397.5n {vcm_b} 597n {vcm_b} 597.5n {vcm_c})
rin_p0 short_src in_p0 1k
rin_n0 short_src in_n0 1k
rin_p1 idle_src in_p1 1k
rin_n1 idle_src in_n1 1k
