* isolation.sp    off T-switch isolation at 2.5 MHz into the loaded mux node
.param vdd=1.8
.include ../circuits/mux_switch.spice
.include ../circuits/sampler.spice
.option reltol=1e-4

.param rsrc  = 1k
.param rdrive= 100

* ============================================================================
* Supplies, reference and static track phases
* ============================================================================
vsupply vdd 0 {vdd}
vground vss 0 0
vcmsrc  vcm_src 0 0.9
rcm     vcm_src vcm {rdrive}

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

venon  en_on_src  0 {vdd}
venoff en_off_src 0 0
renon  en_on_src  en_on  {rdrive}
renoff en_off_src en_off {rdrive}

* ============================================================================
* One loaded mux node
* ============================================================================
* Channel 0 is on and quiet, channel 1 is off and carries the aggressor, and
* the other six are off and quiet. Both sides carry the same input level.
.subckt isolation_cell agg vlevel mux_p en_on en_off vcm phi1 phi1_b phi1e phi1e_b
+ phi2 phi2_b vdd vss
rin_p0 vlevel in_p0 1k
rin_p1 agg    in_p1 1k
rin_p2 vlevel in_p2 1k
rin_p3 vlevel in_p3 1k
rin_p4 vlevel in_p4 1k
rin_p5 vlevel in_p5 1k
rin_p6 vlevel in_p6 1k
rin_p7 vlevel in_p7 1k
rin_n0 vlevel in_n0 1k
rin_n1 vlevel in_n1 1k
rin_n2 vlevel in_n2 1k
rin_n3 vlevel in_n3 1k
rin_n4 vlevel in_n4 1k
rin_n5 vlevel in_n5 1k
rin_n6 vlevel in_n6 1k
rin_n7 vlevel in_n7 1k
xmux_p0 in_p0 mux_p en_on  phi2_b vdd vss mux_switch
xmux_p1 in_p1 mux_p en_off phi2_b vdd vss mux_switch
xmux_p2 in_p2 mux_p en_off phi2_b vdd vss mux_switch
xmux_p3 in_p3 mux_p en_off phi2_b vdd vss mux_switch
xmux_p4 in_p4 mux_p en_off phi2_b vdd vss mux_switch
xmux_p5 in_p5 mux_p en_off phi2_b vdd vss mux_switch
xmux_p6 in_p6 mux_p en_off phi2_b vdd vss mux_switch
xmux_p7 in_p7 mux_p en_off phi2_b vdd vss mux_switch
xmux_n0 in_n0 mux_n en_on  phi2_b vdd vss mux_switch
xmux_n1 in_n1 mux_n en_off phi2_b vdd vss mux_switch
xmux_n2 in_n2 mux_n en_off phi2_b vdd vss mux_switch
xmux_n3 in_n3 mux_n en_off phi2_b vdd vss mux_switch
xmux_n4 in_n4 mux_n en_off phi2_b vdd vss mux_switch
xmux_n5 in_n5 mux_n en_off phi2_b vdd vss mux_switch
xmux_n6 in_n6 mux_n en_off phi2_b vdd vss mux_switch
xmux_n7 in_n7 mux_n en_off phi2_b vdd vss mux_switch
* estimated mux node wire, about 300 um of metal2
cwire_mux_p mux_p vss 45f
cwire_mux_n mux_n vss 45f
xsampler mux_p mux_n x_p x_n out_p out_n vcm phi1 phi1_b phi1e phi1e_b
+ phi2 phi2_b vdd vss sampler
* ADC load, and 10 MOhm in place of the CMFB's hold on the outputs
cadc_p out_p vss 2p
cadc_n out_n vss 2p
rbias_p out_p vcm 10meg
rbias_n out_n vcm 10meg
* The on switches' bootstrap capacitors are open at DC. A 1 TH inductor from
* each top plate to its bottom plate plus the charge that a clocked transient
* leaves (0.85 to 0.88 vdd) holds their gates in .op, open at 2.5 MHz.
eboost_mp boost_mp 0 vol='v(xmux_p0.bot) + 0.87*vdd'
lboost_mp boost_mp xmux_p0.top 1T
eboost_mn boost_mn 0 vol='v(xmux_n0.bot) + 0.87*vdd'
lboost_mn boost_mn xmux_n0.top 1T
eboost_ip boost_ip 0 vol='v(xsampler.cbb_in_p) + 0.87*vdd'
lboost_ip boost_ip xsampler.cbt_in_p 1T
eboost_in boost_in 0 vol='v(xsampler.cbb_in_n) + 0.87*vdd'
lboost_in boost_in xsampler.cbt_in_n 1T
.ends isolation_cell

* ============================================================================
* Input levels 0.3, 0.9 and 1.5 V
* ============================================================================
vlevel_03 level_03 0 0.3
vlevel_09 level_09 0 0.9
vlevel_15 level_15 0 1.5
vagg_03   agg_03   0 dc 0.3 ac 1
vagg_09   agg_09   0 dc 0.9 ac 1
vagg_15   agg_15   0 dc 1.5 ac 1
xcell_03 agg_03 level_03 mux_03 en_on en_off vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ vdd vss isolation_cell
xcell_09 agg_09 level_09 mux_09 en_on en_off vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ vdd vss isolation_cell
xcell_15 agg_15 level_15 mux_15 en_on en_off vcm phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ vdd vss isolation_cell

.ac lin 3 2.4meg 2.6meg
.save v(mux_03) v(mux_09) v(mux_15)

.meas ac mag_03 find vm(mux_03) at=2.5meg
.meas ac iso_03 param='20*log10(mag_03)'
.meas ac mag_09 find vm(mux_09) at=2.5meg
.meas ac iso_09 param='20*log10(mag_09)'
.meas ac mag_15 find vm(mux_15) at=2.5meg
.meas ac iso_15 param='20*log10(mag_15)'
.meas ac iso_db param='max(max(iso_03, iso_09), iso_15)'

.end
