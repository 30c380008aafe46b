* ============================================================================
* static.spice    idle channels 2 to 7, channel 0 selected, fixed trim code
* ============================================================================
.param code = 32
.param vidle = 0.9

* ----------------------------------------------------------------------------
* Idle channels
* ----------------------------------------------------------------------------
vidle idle_src 0 {vidle}
ridle_p2 idle_src in_p2 1k
ridle_n2 idle_src in_n2 1k
ridle_p3 idle_src in_p3 1k
ridle_n3 idle_src in_n3 1k
ridle_p4 idle_src in_p4 1k
ridle_n4 idle_src in_n4 1k
ridle_p5 idle_src in_p5 1k
ridle_n5 idle_src in_n5 1k
ridle_p6 idle_src in_p6 1k
ridle_n6 idle_src in_n6 1k
ridle_p7 idle_src in_p7 1k
ridle_n7 idle_src in_n7 1k

* ----------------------------------------------------------------------------
* Select and trim pins
* ----------------------------------------------------------------------------
vsel sel_src 0 0
rsel0 sel_src sel0 {rdrive}
rsel1 sel_src sel1 {rdrive}
rsel2 sel_src sel2 {rdrive}
vtrim0 trim0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim5 trim5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rtrim0 trim0_src trim0 {rdrive}
rtrim1 trim1_src trim1 {rdrive}
rtrim2 trim2_src trim2 {rdrive}
rtrim3 trim3_src trim3 {rdrive}
rtrim4 trim4_src trim4 {rdrive}
rtrim5 trim5_src trim5 {rdrive}
