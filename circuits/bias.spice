* ============================================================================
* bias.spice    constant-gm reference and cascoded bias mirrors
* ============================================================================
.subckt bias vbp vbpc vbnc vbtail vbcm vbdac vdd vss

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------
* PMOS unit 16/1 at 10 uA, one finger of the OTA folding source; cascode
* 50/0.5 in 10 um fingers, the density of the OTA cascode
xra_s  ra_s   vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xra_c  nref   vbpc   ra_s   vdd sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xrb_s  rb_s   vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xrb_c  vbp    vbpc   rb_s   vdd sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74

* K = 4, L = 2 um for output resistance
xn1    nref   nref   vss    vss sky130_fd_pr__nfet_01v8 w=4   l=2 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2    vbp    nref   rdeg   vss sky130_fd_pr__nfet_01v8 w=16  l=2 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74

* length sets 11.2 uA at tt. The OTA's bandwidth at ss and 100 C rises with
* the current, and 16.0 um gives it 85.2 MHz on the drawn OTA against the
* 80 MHz budget; every bias current, and the supply power, scale with it.
xrdeg  rdeg   vss    vss        sky130_fd_pr__res_high_po w=0.69 l=16.0

* vbp bypass, 20 pF of inverted PMOS gate to vdd. A full-scale step in hold
* moves the common mode of the folding nodes, which kicks vbp through the
* folding sources' Cgd, and the core restores vbp with a time constant of
* about 80 ns. Without the bypass the held output common mode was still 14 to
* 16 mV low at 195 ns at ss (drawn OTA and CMFB), with it 6.9 mV.
xbyp   vdd    vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=20  l=10 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 m=12

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The pull-up (0.4 to 0.8 uA) loses to the nref mirror once the core runs.
* Both injectors are needed because vbpc stays near vdd - |Vt| while the core
* is off, which starves the cascodes at ss and 0 C. They sink to vss, never
* into nref: current fed into nref turned xsu_dn on long before the vbp bypass
* was charged, and the core then slewed the 20 pF on its own current.
xsu_up   su   vss    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_dn   su   nref   vss    vss sky130_fd_pr__nfet_01v8 w=4    l=2  nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58

* 1/1 peaks at 85 to 98 uA and is off within 0.03 us of the end of a 1 us
* ramp (startup bench, 0 C); 2/1 drove the reference to nine times its final
* current and drew 4 mA
xsu_inj  vbp  su     vss    vss sky130_fd_pr__nfet_01v8 w=1    l=1  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* 27 to 31 uA, which brings vbpc down ahead of vbp, so the cascodes conduct
* and trip xsu_dn before vbp overshoots; 0.42/4 let the reference reach seven
* times its final current
xsu_inj2 vbpc su     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* PMOS cascode bias
* ----------------------------------------------------------------------------
* Sets the folding sources' Vds. 12/2 leaves them 0.07 to 0.10 V above
* Vdsat, and the OTA cascodes at least 0.025 V at an output of 1.3 V and a
* 1.71 V supply. A wider diode gives the cascodes more room and the sources
* less, which costs OTA bandwidth through the sources' output conductance.
xpcb   vbpc   vbpc   vdd    vdd sky130_fd_pr__pfet_01v8 w=12  l=2 nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58
xpcb_n vbpc   nref   vss    vss sky130_fd_pr__nfet_01v8 w=4   l=2 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* NMOS cascode bias
* ----------------------------------------------------------------------------
* self-cascode; the top device has the density of the OTA cascode and the
* 1 um bottom device sets 0.20 to 0.30 V on the sinks, which leaves both the
* sinks and the cascodes saturated at an output of 0.5 V
xncb_s ncb_s  vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xncb_c vbnc   vbpc   ncb_s  vdd sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xncb   vbnc   vbnc   ncb_m  vss sky130_fd_pr__nfet_01v8 w=10  l=1 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
xncb_b ncb_m  vbnc   vss    vss sky130_fd_pr__nfet_01v8 w=1   l=1 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Sink replica (vbcm)
* ----------------------------------------------------------------------------
* Two copies of one cmc finger at 10 uA, because the trim DAC returns its
* common current and the sinks carry the full 40 uA. Any error of vbcm moves
* the held output CM one for one, and two copies cut the share of a single
* PMOS source and NMOS finger by the square root of 2. The NMOS cascodes have
* the density of the OTA's, so the replica sink sees the Vds of the OTA sinks
* to within 2 mV.
xbc_s1   bc_s1   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbc_c1   vbcm    vbpc    bc_s1   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbc_nc1  vbcm    vbnc    bc_m1   vss  sky130_fd_pr__nfet_01v8 w=10  l=1 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
xbc_n1   bc_m1   vbcm    vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbc_s2   bc_s2   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbc_c2   vbcm    vbpc    bc_s2   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbc_nc2  vbcm    vbnc    bc_m2   vss  sky130_fd_pr__nfet_01v8 w=10  l=1 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
xbc_n2   bc_m2   vbcm    vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Tail replica (vbtail)
* ----------------------------------------------------------------------------
* Eight copies of one tail finger at 10 uA. The tail's 150 uA a side is set
* against the 40 uA of the output branch, so a single PMOS source here moves
* the held output CM by several mV for each mV of its mismatch. Eight copies
* cut that share by the square root of 8, and sixteen were not needed once
* the CMFB took every sink finger and the refresh capacitors grew. The 16/1
* cascodes hold the replica tail's drain at 0.22 to 0.33 V, near the 0.23 to
* 0.27 V of the OTA tail, so the output CM of the hold operating point stays
* within 3 mV of vcm over the corners at 0 and 100 C.
xbt_s1   bt_s1   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c1   vbtail  vbpc    bt_s1   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbt_nc1  vbtail  vbnc    bt_m1   vss  sky130_fd_pr__nfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_n1   bt_m1   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s2   bt_s2   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c2   vbtail  vbpc    bt_s2   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbt_nc2  vbtail  vbnc    bt_m2   vss  sky130_fd_pr__nfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_n2   bt_m2   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s3   bt_s3   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c3   vbtail  vbpc    bt_s3   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbt_nc3  vbtail  vbnc    bt_m3   vss  sky130_fd_pr__nfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_n3   bt_m3   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s4   bt_s4   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c4   vbtail  vbpc    bt_s4   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbt_nc4  vbtail  vbnc    bt_m4   vss  sky130_fd_pr__nfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_n4   bt_m4   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s5   bt_s5   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c5   vbtail  vbpc    bt_s5   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbt_nc5  vbtail  vbnc    bt_m5   vss  sky130_fd_pr__nfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_n5   bt_m5   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s6   bt_s6   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c6   vbtail  vbpc    bt_s6   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbt_nc6  vbtail  vbnc    bt_m6   vss  sky130_fd_pr__nfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_n6   bt_m6   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s7   bt_s7   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c7   vbtail  vbpc    bt_s7   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbt_nc7  vbtail  vbnc    bt_m7   vss  sky130_fd_pr__nfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_n7   bt_m7   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s8   bt_s8   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c8   vbtail  vbpc    bt_s8   vdd  sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbt_nc8  vbtail  vbnc    bt_m8   vss  sky130_fd_pr__nfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_n8   bt_m8   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58

* ----------------------------------------------------------------------------
* Trim DAC reference (vbdac)
* ----------------------------------------------------------------------------
* diode fixed by the trim DAC, 10 uA at tt; W/L = 2 at L = 4 um, so that its
* 32 um2 keeps the replica tail of the DAC within about 1 % (sigma)
xbd_s  bd_s   vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbd_c  vbdac  vbpc   bd_s   vdd sky130_fd_pr__pfet_01v8 w=50  l=0.5 nf=5 ad=8.7   as=8.7   pd=61.74 ps=61.74
xbd    vbdac  vbdac  vss    vss sky130_fd_pr__nfet_01v8 w=8   l=4 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

.ends bias
