* ============================================================================
* bias.spice    constant-gm reference and cascoded bias mirrors
* ============================================================================
.subckt bias vbp vbpc vbnc vbn vbtail vbcm vbdac vdd vss

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------
* PMOS unit 16/1 at 10 uA, one finger of the OTA folding source; cascode
* 20/1 in 10 um fingers, the density of the OTA cascode
xra_s  ra_s   vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xra_c  nref   vbpc   ra_s   vdd sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xrb_s  rb_s   vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xrb_c  vbp    vbpc   rb_s   vdd sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16

* K = 4, L = 2 um for output resistance
xn1    nref   nref   vss    vss sky130_fd_pr__nfet_01v8 w=4   l=2 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xn2    vbp    nref   rdeg   vss sky130_fd_pr__nfet_01v8 w=16  l=2 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74

* length sets 10.5 uA at tt; 16.6 um in place of 17.2 raised the OTA's
* bandwidth at ss and 100 C from 79.8 to 82.9 MHz with the drawn OTA and CMFB
xrdeg  rdeg   vss    vss        sky130_fd_pr__res_high_po w=0.69 l=16.6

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

* 1/1 peaks at about 90 uA and takes vbp with its bypass down in 0.2 us;
* 2/1 drove the reference to nine times its final current and drew 4 mA
xsu_inj  vbp  su     vss    vss sky130_fd_pr__nfet_01v8 w=1    l=1  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58

* about 25 uA, which brings vbpc down ahead of vbp, so the cascodes conduct
* and trip xsu_dn before vbp overshoots; 0.42/4 let the reference reach seven
* times its final current
xsu_inj2 vbpc su     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* PMOS cascode bias
* ----------------------------------------------------------------------------
* narrow long diode, about 0.27 V of source Vds on the folding sources
xpcb   vbpc   vbpc   vdd    vdd sky130_fd_pr__pfet_01v8 w=6   l=4 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
xpcb_n vbpc   nref   vss    vss sky130_fd_pr__nfet_01v8 w=4   l=2 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* NMOS cascode bias
* ----------------------------------------------------------------------------
* self-cascode, the 0.7 um bottom device sets about 0.25 V on the sinks
xncb_s ncb_s  vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xncb_c vbnc   vbpc   ncb_s  vdd sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xncb   vbnc   vbnc   ncb_m  vss sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xncb_b ncb_m  vbnc   vss    vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 nf=1 ad=0.203 as=0.203 pd=1.98  ps=1.98

* ----------------------------------------------------------------------------
* Sink replica (vbn)
* ----------------------------------------------------------------------------
* one OTA sink finger at 10 uA, cascode at the OTA cascode density
xbn_s  bn_s   vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbn_c  vbn    vbpc   bn_s   vdd sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbn_nc vbn    vbnc   bn_m   vss sky130_fd_pr__nfet_01v8 w=6   l=1 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
xbn_n  bn_m   vbn    vss    vss sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Sink replica (vbcm)
* ----------------------------------------------------------------------------
* Two copies of one cmc finger at 10 uA, the same as the vbn finger, because
* the trim DAC returns its common current and the sinks carry the full 40 uA.
* Any error of vbcm moves the held output CM one for one, and two copies cut
* the share of a single PMOS source and NMOS finger by the square root of 2.
xbc_s1   bc_s1   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbc_c1   vbcm    vbpc    bc_s1   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbc_nc1  vbcm    vbnc    bc_m1   vss  sky130_fd_pr__nfet_01v8 w=6   l=1 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
xbc_n1   bc_m1   vbcm    vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbc_s2   bc_s2   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbc_c2   vbcm    vbpc    bc_s2   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbc_nc2  vbcm    vbnc    bc_m2   vss  sky130_fd_pr__nfet_01v8 w=6   l=1 nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
xbc_n2   bc_m2   vbcm    vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Tail replica (vbtail)
* ----------------------------------------------------------------------------
* Sixteen copies of one tail finger at 10 uA. The tail's 150 uA a side is set
* against the 40 uA of the output branch, so a single PMOS source here moved
* the held output CM by about 7 mV for each mV of its mismatch, the largest
* share of the CM spread. Sixteen copies cut that share by the square root of
* 16; eight left 15.4 mV in one of 10 samples at ss against the 15 mV row.
xbt_s1   bt_s1   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c1   vbtail  vbpc    bt_s1   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc1  vbtail  vbnc    bt_m1   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n1   bt_m1   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s2   bt_s2   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c2   vbtail  vbpc    bt_s2   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc2  vbtail  vbnc    bt_m2   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n2   bt_m2   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s3   bt_s3   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c3   vbtail  vbpc    bt_s3   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc3  vbtail  vbnc    bt_m3   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n3   bt_m3   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s4   bt_s4   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c4   vbtail  vbpc    bt_s4   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc4  vbtail  vbnc    bt_m4   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n4   bt_m4   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s5   bt_s5   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c5   vbtail  vbpc    bt_s5   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc5  vbtail  vbnc    bt_m5   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n5   bt_m5   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s6   bt_s6   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c6   vbtail  vbpc    bt_s6   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc6  vbtail  vbnc    bt_m6   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n6   bt_m6   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s7   bt_s7   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c7   vbtail  vbpc    bt_s7   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc7  vbtail  vbnc    bt_m7   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n7   bt_m7   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s8   bt_s8   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c8   vbtail  vbpc    bt_s8   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc8  vbtail  vbnc    bt_m8   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n8   bt_m8   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s9   bt_s9   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c9   vbtail  vbpc    bt_s9   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc9  vbtail  vbnc    bt_m9   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n9   bt_m9   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s10   bt_s10   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c10  vbtail  vbpc    bt_s10   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc10 vbtail  vbnc    bt_m10   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n10  bt_m10   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s11   bt_s11   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c11  vbtail  vbpc    bt_s11   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc11 vbtail  vbnc    bt_m11   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n11  bt_m11   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s12   bt_s12   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c12  vbtail  vbpc    bt_s12   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc12 vbtail  vbnc    bt_m12   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n12  bt_m12   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s13   bt_s13   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c13  vbtail  vbpc    bt_s13   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc13 vbtail  vbnc    bt_m13   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n13  bt_m13   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s14   bt_s14   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c14  vbtail  vbpc    bt_s14   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc14 vbtail  vbnc    bt_m14   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n14  bt_m14   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s15   bt_s15   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c15  vbtail  vbpc    bt_s15   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc15 vbtail  vbnc    bt_m15   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n15  bt_m15   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58
xbt_s16   bt_s16   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbt_c16  vbtail  vbpc    bt_s16   vdd  sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbt_nc16 vbtail  vbnc    bt_m16   vss  sky130_fd_pr__nfet_01v8 w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58
xbt_n16  bt_m16   vbtail  vss     vss  sky130_fd_pr__nfet_01v8 w=24  l=4 nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58

* ----------------------------------------------------------------------------
* Trim DAC reference (vbdac)
* ----------------------------------------------------------------------------
* diode fixed by the trim DAC, 10 uA at tt; W/L = 2 at L = 4 um, so that its
* 32 um2 keeps the replica tail of the DAC within about 1 % (sigma)
xbd_s  bd_s   vbp    vdd    vdd sky130_fd_pr__pfet_01v8 w=16  l=1 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xbd_c  vbdac  vbpc   bd_s   vdd sky130_fd_pr__pfet_01v8 w=20  l=1 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
xbd    vbdac  vbdac  vss    vss sky130_fd_pr__nfet_01v8 w=8   l=4 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

.ends bias
