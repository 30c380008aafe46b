* ============================================================================
* trim_short.spice    channel 0 shorted at the trim common mode
* ============================================================================
.param vcmin = 0.9
vshort short_src 0 {vcmin}
rin_p0 short_src in_p0 1k
rin_n0 short_src in_n0 1k
rin_p1 idle_src in_p1 1k
rin_n1 idle_src in_n1 1k
