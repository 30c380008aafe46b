* ============================================================================
* trim_offset_plus.spice    shorted channel 0 with a known 12m input offset
* ============================================================================
* The common modes step as in benches/trim_short.spice.
.param vcm_a = 0.9 vcm_b = 0.9 vcm_c = 0.9
vshort  short_src 0 pwl(0 {vcm_a} 397n {vcm_a} 397.5n {vcm_b} 597n {vcm_b} 597.5n {vcm_c})
voffset offset_p short_src 12m
rin_p0 offset_p  in_p0 1k
rin_n0 short_src in_n0 1k
rin_p1 idle_src in_p1 1k
rin_n1 idle_src in_n1 1k
