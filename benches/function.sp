* ============================================================================
* function.sp    eight channels visited in turn, held outputs
* ============================================================================
.param vdd = 1.8
* KLU solves this circuit's transients in about 30 % less time than Sparse
* 1.3, with the same figures to a few uV (doc/cpu_time.rst)
.option klu
.include ../circuits/leaves.spice
.include ../circuits/rinth.spice
.include harness.spice
.include clocks.spice

* ----------------------------------------------------------------------------
* Channel inputs
* ----------------------------------------------------------------------------
* Channel c is loaded at 100 ns + c periods and held at 395 ns + c periods.
.param cm0=0.3 cm1=0.9 cm2=1.5 cm3=0.3 cm4=0.9 cm5=1.5 cm6=0.3 cm7=0.9
.param vd0=-0.35 vd1=0.30 vd2=-0.20 vd3=0.10 vd4=0.40 vd5=-0.40 vd6=0.20 vd7=-0.05
vsrc_p0 src_p0 0 {cm0+vd0/2}
vsrc_n0 src_n0 0 {cm0-vd0/2}
vsrc_p1 src_p1 0 {cm1+vd1/2}
vsrc_n1 src_n1 0 {cm1-vd1/2}
vsrc_p2 src_p2 0 {cm2+vd2/2}
vsrc_n2 src_n2 0 {cm2-vd2/2}
vsrc_p3 src_p3 0 {cm3+vd3/2}
vsrc_n3 src_n3 0 {cm3-vd3/2}
vsrc_p4 src_p4 0 {cm4+vd4/2}
vsrc_n4 src_n4 0 {cm4-vd4/2}
vsrc_p5 src_p5 0 {cm5+vd5/2}
vsrc_n5 src_n5 0 {cm5-vd5/2}
vsrc_p6 src_p6 0 {cm6+vd6/2}
vsrc_n6 src_n6 0 {cm6-vd6/2}
vsrc_p7 src_p7 0 {cm7+vd7/2}
vsrc_n7 src_n7 0 {cm7-vd7/2}
rsrc_p0 src_p0 in_p0 1k
rsrc_n0 src_n0 in_n0 1k
rsrc_p1 src_p1 in_p1 1k
rsrc_n1 src_n1 in_n1 1k
rsrc_p2 src_p2 in_p2 1k
rsrc_n2 src_n2 in_n2 1k
rsrc_p3 src_p3 in_p3 1k
rsrc_n3 src_n3 in_n3 1k
rsrc_p4 src_p4 in_p4 1k
rsrc_n4 src_n4 in_n4 1k
rsrc_p5 src_p5 in_p5 1k
rsrc_n5 src_n5 in_n5 1k
rsrc_p6 src_p6 in_p6 1k
rsrc_n6 src_n6 in_n6 1k
rsrc_p7 src_p7 in_p7 1k
rsrc_n7 src_n7 in_n7 1k

* ----------------------------------------------------------------------------
* Channel select, counting 0 to 7, and mid trim code
* ----------------------------------------------------------------------------
* Each select value is set 50 ns ahead of the phi2 edge that loads it.
vsel0 sel0_src 0 pwl(0 0 150n 0 150.5n {vdd} 350n {vdd} 350.5n 0 550n 0 550.5n {vdd} 750n {vdd} 750.5n 0
+ 950n 0 950.5n {vdd} 1150n {vdd} 1150.5n 0 1350n 0 1350.5n {vdd})
vsel1 sel1_src 0 pwl(0 0 350n 0 350.5n {vdd} 750n {vdd} 750.5n 0 1150n 0 1150.5n {vdd})
vsel2 sel2_src 0 pwl(0 0 750n 0 750.5n {vdd})
rsel0 sel0_src sel0 {rdrive}
rsel1 sel1_src sel1 {rdrive}
rsel2 sel2_src sel2 {rdrive}
vtrim trim_lo 0 0
vtrimh trim_hi 0 {vdd}
rtrim0 trim_lo trim0 {rdrive}
rtrim1 trim_lo trim1 {rdrive}
rtrim2 trim_lo trim2 {rdrive}
rtrim3 trim_lo trim3 {rdrive}
rtrim4 trim_lo trim4 {rdrive}
rtrim5 trim_hi trim5 {rdrive}

.save v(out_p) v(out_n) v(vcm)

* ----------------------------------------------------------------------------
* Held outputs at 195 ns of each period
* ----------------------------------------------------------------------------
.control
* Steps capped at 1 ns; doc/cpu_time.rst compares the figures with a 0.2 ns cap.
tran 0.2n 1.8u 0 1n
let vout = v(out_p) - v(out_n)
let vcom_wave = v(out_p) + v(out_n) - 2*v(vcm)
let expect = vector(8)
let held   = vector(8)
let common = vector(8)
let c = 0
dowhile c < 8
  let tsample = 395e-9 + c*200e-9
* a failed meas keeps the value set here, which no row can pass
  let vdiff = 1e3
  let vcom  = 1e3
  meas tran vdiff find vout at=$&tsample
  meas tran vcom  find vcom_wave at=$&tsample
  let held[c] = vdiff
  let common[c] = vcom/2
  let c = c + 1
end
let expect[0] = 2*@vsrc_p0[dc]-2*@vsrc_n0[dc]
let expect[1] = 2*@vsrc_p1[dc]-2*@vsrc_n1[dc]
let expect[2] = 2*@vsrc_p2[dc]-2*@vsrc_n2[dc]
let expect[3] = 2*@vsrc_p3[dc]-2*@vsrc_n3[dc]
let expect[4] = 2*@vsrc_p4[dc]-2*@vsrc_n4[dc]
let expect[5] = 2*@vsrc_p5[dc]-2*@vsrc_n5[dc]
let expect[6] = 2*@vsrc_p6[dc]-2*@vsrc_n6[dc]
let expect[7] = 2*@vsrc_p7[dc]-2*@vsrc_n7[dc]
let error = 1000*abs(held - expect)
let c = 0
dowhile c < 8
  let wanted = expect[c]
  let got = held[c]
  let shift = common[c]
  echo "held channel $&c: expected $&wanted V, held $&got V, common-mode error $&shift V"
  let c = c + 1
end
let error_mv = vecmax(error)
let cm_error_mv = 1000*abs(common[0])
* the worst of all eight samples, at input CMs of 0.3, 0.9 and 1.5 V
let cm_worst_mv = 1000*vecmax(abs(common))
echo "error_mv = $&error_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "cm_worst_mv = $&cm_worst_mv"
.endc
.end
