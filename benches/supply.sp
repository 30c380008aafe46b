* ============================================================================
* supply.sp    static supply power of each analog block
* ============================================================================
.param vdd = 1.8
.include hold_state.spice

* ----------------------------------------------------------------------------
* Supply pin of each block
* ----------------------------------------------------------------------------
* .probe names a pin by its place in the subcircuit's port list; it puts a
* 0 V probe in series with that pin only, at the top level of this deck.
.probe i(xclock:10) i(xsampler:14) i(xota:12) i(xcmfb:11) i(xbias:7) i(xtrim:11)
.probe i(xmux_p0:5) i(xmux_p1:5) i(xmux_p2:5) i(xmux_p3:5) i(xmux_p4:5) i(xmux_p5:5) i(xmux_p6:5) i(xmux_p7:5)
.probe i(xmux_n0:5) i(xmux_n1:5) i(xmux_n2:5) i(xmux_n3:5) i(xmux_n4:5) i(xmux_n5:5) i(xmux_n6:5) i(xmux_n7:5)

* ----------------------------------------------------------------------------
* Hold state, every phase static
* ----------------------------------------------------------------------------
.control
op
let total_uw = -1e6*vsupply#branch*vdd
let ota_uw = 1e6*xota:vdd#branch*vdd
let bias_uw = 1e6*xbias:vdd#branch*vdd
let trim_dac_uw = 1e6*xtrim:vdd#branch*vdd
let cmfb_uw = 1e6*xcmfb:vdd#branch*vdd
let sampler_uw = 1e6*xsampler:vdd#branch*vdd
let clock_driver_uw = 1e6*xclock:vdd#branch*vdd
let mux_p = xmux_p0:vdd#branch + xmux_p1:vdd#branch + xmux_p2:vdd#branch + xmux_p3:vdd#branch
let mux_p = mux_p + xmux_p4:vdd#branch + xmux_p5:vdd#branch + xmux_p6:vdd#branch + xmux_p7:vdd#branch
let mux_n = xmux_n0:vdd#branch + xmux_n1:vdd#branch + xmux_n2:vdd#branch + xmux_n3:vdd#branch
let mux_n = mux_n + xmux_n4:vdd#branch + xmux_n5:vdd#branch + xmux_n6:vdd#branch + xmux_n7:vdd#branch
let mux_uw = 1e6*vdd*(mux_p + mux_n)
let blocks_uw = ota_uw + bias_uw + trim_dac_uw + cmfb_uw + sampler_uw + clock_driver_uw + mux_uw
echo "total_uw = $&total_uw"
echo "ota_uw = $&ota_uw"
echo "bias_uw = $&bias_uw"
echo "trim_dac_uw = $&trim_dac_uw"
echo "cmfb_uw = $&cmfb_uw"
echo "sampler_uw = $&sampler_uw"
echo "clock_driver_uw = $&clock_driver_uw"
echo "mux_uw = $&mux_uw"
echo "blocks_uw = $&blocks_uw"
.endc
.end
