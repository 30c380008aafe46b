* ============================================================================
* ota.spice    folded-cascode OTA with LVT input pair
* ============================================================================
.subckt ota in_p in_n out_p out_n cmc trim_p trim_n vbp vbpc vbnc vbtail vdd vss

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
* 12 fingers of 4 um per side at 12.5 uA each, the density of the trim DAC
* replica. 150 uA per side for 80 MHz of GBW at ss and 100 C, where the
* high-resistor corner of the constant-gm bias takes a quarter off gm.
xin_p  trim_n in_p   tail   vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xin_n  trim_p in_n   tail   vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* 300 uA in 30 single fingers of exactly the vbtail replica. The kit model
* gives a multi-finger device a few percent more current than the same number
* of single fingers, which moves the output CM. L = 4 um keeps the current
* within about 1 % over the 0.23 to 0.30 V of Vds that the tail sees.
* 337 uA at tt in the hold operating point. The kit scales mismatch by
* 1/sqrt(l w mult) and m copies share one draw, so mult gives the draw of the
* 30 drawn fingers; without it the tail set most of the held output CM spread.
xtail  tail   vbtail vss    vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=30 m=30

* ----------------------------------------------------------------------------
* PMOS folding sources and cascodes
* ----------------------------------------------------------------------------
* 190 uA in 16 um fingers at 10 uA; L = 1 um for offset, wide for 0.15 V Vdsat
xsrc_p trim_p vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=304 l=1 nf=19 ad=46.4 as=46.4 pd=325.8 ps=325.8
xsrc_n trim_n vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=304 l=1 nf=19 ad=46.4 as=46.4 pd=325.8 ps=325.8

* 40 uA in 10 um fingers. At 1.71 V the folding source and this cascode share
* 0.41 V under an output of 1.3 V, so W/L = 400 keeps its Vdsat near 0.1 V
* at ff and 100 C (0.22 V at 80/1). L = 0.5 um holds its Cgs on the folding
* node near that of 80/1 (321 against 324 fF at ss and 100 C).
xpc_p  out_p  vbpc   trim_p vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.38
xpc_n  out_n  vbpc   trim_n vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.38

* ----------------------------------------------------------------------------
* NMOS cascoded sinks
* ----------------------------------------------------------------------------
* 40 uA; L = 1 um for output resistance, 40 um for a Vdsat of 0.14 V at
* ff and 100 C, so that the cascode stays saturated at an output of 0.5 V
xnc_p  out_p  vbnc   sink_p vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9
xnc_n  out_n  vbnc   sink_n vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9

* four fingers a side of 10 uA (11.1 uA at tt in the hold operating point),
* all on cmc (the trim DAC returns its common current). The held output CM error
* from a current mismatch is that current over the sink gm on cmc, so the
* CMFB gets all of it.
xsn_p  sink_p cmc    vss    vss sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsc_p1 sink_p cmc    vss    vss sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsc_p2 sink_p cmc    vss    vss sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsc_p3 sink_p cmc    vss    vss sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn_n  sink_n cmc    vss    vss sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsc_n1 sink_n cmc    vss    vss sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsc_n2 sink_n cmc    vss    vss sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsc_n3 sink_n cmc    vss    vss sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends ota
