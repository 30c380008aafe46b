* ============================================================================
* trim_dac.spice    6-bit steered offset-trim current DAC
* ============================================================================
* Diffusion sizes: ad = as = 0.29 um x w, pd = ps = 2 (w + 0.29 nf) um.

.subckt trim_dac code0 code1 code2 code3 code4 code5 vbdac vcm trim_p trim_n
+ vdd vss

* ----------------------------------------------------------------------------
* Unbalance of the replica pair
* ----------------------------------------------------------------------------
* One unit above rep_g, eight below, so rep_g = vcm - vcm/9 (100 mV under a
* 0.9 V vcm). The divider draws 3 uA from vcm.
xrd0 vcm   rep_g vss sky130_fd_pr__res_high_po w=0.69 l=70    $ top unit
xrd1 rep_g rd1   vss sky130_fd_pr__res_high_po w=0.69 l=70
xrd2 rd1   rd2   vss sky130_fd_pr__res_high_po w=0.69 l=70
xrd3 rd2   rd3   vss sky130_fd_pr__res_high_po w=0.69 l=70
xrd4 rd3   rd4   vss sky130_fd_pr__res_high_po w=0.69 l=70
xrd5 rd4   rd5   vss sky130_fd_pr__res_high_po w=0.69 l=70
xrd6 rd5   rd6   vss sky130_fd_pr__res_high_po w=0.69 l=70
xrd7 rd6   rd7   vss sky130_fd_pr__res_high_po w=0.69 l=70
xrd8 rd7   vss   vss sky130_fd_pr__res_high_po w=0.69 l=70

* ----------------------------------------------------------------------------
* Replica of four input-pair fingers per side
* ----------------------------------------------------------------------------
* 10 x the 10 uA vbdac diode gives 12.5 uA per finger, the density of the
* main pair. The pair is unbalanced by 100 mV, large against its offset, and
* the compression of the difference current at that level changes by only a
* few percent over the corners. Four fingers a side, laid as a common-centroid
* quad, cut the pair's share of the step spread by two; one finger gave 0.47
* to 0.60 mV over 10 samples at ss. The tail is at L = 4 um like the vbdac
* diode, so its 320 um2 keeps the replica current within about 1 % (sigma)
* of ten diodes.
xmrt rep_s vbdac vss   vss sky130_fd_pr__nfet_01v8     w=80 l=4   nf=8
+ ad=23.2 as=23.2 pd=164.64 ps=164.64        $ 10 x vbdac diode W=8 L=4
xmr1 rep_d1 vcm   rep_s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74          $ four main pair fingers
xmr2 rep_d2 rep_g rep_s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74          $ four main pair fingers

* ----------------------------------------------------------------------------
* Difference current
* ----------------------------------------------------------------------------
* PMOS unit W=2 L=2 carries about 1 uA. xmp3 supplies rep_d1 - rep_d2 and is
* sized near the density of xmp2, so xmp1 and xmp2 see equal Vds. xmp4 takes
* 12 of the 64 units of xmp3, because with 3 units its 12 um2 set most of the
* mirror spread.
xmp2 rep_d2 rep_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=16 m=16
+ ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 16 units, about 16 uA
xmp1 rep_d1 rep_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=16 m=16
+ ad=0.58 as=0.58 pd=4.58 ps=4.58            $ copy of xmp2
xmp3 rep_d1 rep_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=64 m=64
+ ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 64 units, about 68 uA
xmp4 bias   rep_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=12 m=12
+ ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 12/64 of the difference

* ----------------------------------------------------------------------------
* Sink bias
* ----------------------------------------------------------------------------
* NMOS unit W=1 L=16 is one LSB (about 0.38 uA), long for matching and
* for a high output resistance under the steering switch. The LSB is 3/496
* of the replica's difference current, which is four pair fingers' gm times
* vcm/9. Over the 12 fingers a side of the main pair the input-referred step
* is then a fixed fraction of vcm, about 0.55 mV. 31 diode units in place of
* 32 raise the step by 3 %, because the step fell to 0.52 mV at ss and 0 C,
* too near the 16 mV reach under mismatch.
xmnb bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 mult=31 m=31
+ ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 31 units, LSB = 3/496 of difference

* ----------------------------------------------------------------------------
* Binary-weighted sinks
* ----------------------------------------------------------------------------
* Ratios are built from repeated units (m, with mult for the mismatch draw),
* because the kit scales its corner Vt shift with the total width of a device.
xms0 sink0 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 1 unit
xms1 sink1 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 mult=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 2 units
xms2 sink2 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 mult=4 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 4 units
xms3 sink3 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 mult=8 m=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 8 units
xms4 sink4 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 mult=16 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 16 units
xms5 sink5 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 mult=32 m=32
+ ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 32 units

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* A high bit steers its sink to trim_p. The on switch also cascodes the sink.
xsp0 trim_p code0   sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn0 trim_n code0_b sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 trim_p code1   sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 trim_n code1_b sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 trim_p code2   sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 trim_n code2_b sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 trim_p code3   sink3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 trim_n code3_b sink3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4 trim_p code4   sink4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 trim_n code4_b sink4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp5 trim_p code5   sink5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad=0.58 as=0.58 pd=5.16 ps=5.16            $ 12 uA bit
xsn5 trim_n code5_b sink5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad=0.58 as=0.58 pd=5.16 ps=5.16            $ 12 uA bit

* ----------------------------------------------------------------------------
* Common-current return
* ----------------------------------------------------------------------------
* The sinks always draw 63 LSB in all. Returning 31.5 LSB to each folding node
* leaves the OTA only the difference, so the output common mode does not move
* with the LSB current over temperature. PMOS W=30 L=2 keeps 0.17 V of
* overdrive at 11.8 uA, inside the 0.27 V that the folding node leaves.
xmrs ret_d bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 mult=63 m=63
+ ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 63 units, the whole sink array
xmrd ret_d ret_d vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=1 mult=2 m=2
+ ad=8.7 as=8.7 pd=60.58 ps=60.58            $ 2 units
xmrp trim_p ret_d vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=1
+ ad=8.7 as=8.7 pd=60.58 ps=60.58            $ half of the sink array
xmrn trim_n ret_d vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 nf=1
+ ad=8.7 as=8.7 pd=60.58 ps=60.58            $ half of the sink array

* ----------------------------------------------------------------------------
* Local complements
* ----------------------------------------------------------------------------
xip0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xin0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xin1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xin2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xin3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xip4 code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xin4 code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xip5 code5_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xin5 code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cwp trim_p vss 10f    $ estimated route to the OTA folding node
cwn trim_n vss 10f    $ estimated route to the OTA folding node
cwb bias   vss 20f    $ estimated gate route across the sink array

.ends trim_dac
