* ============================================================================
* ota.sp    OTA, CMFB and bias in the hold loop
* ============================================================================
.param vdd=1.8
.include ../circuits/ota.spice
.include ../circuits/cmfb.spice
.include ../circuits/bias.spice
.include ../circuits/trim_dac.spice

* rshunt of 10 Tohm lets the hold-state operating point converge at ss and 0 C,
* and moves no node by more than 1 mV
.option reltol=1e-4 rshunt=1e13

* ----------------------------------------------------------------------------
* Supplies and hold-state controls
* ----------------------------------------------------------------------------
vdd_ota  vdd_ota  0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_cmfb vdd_cmfb 0 {vdd}
vcm_src  vcm_s    0 0.9
rvcm     vcm_s    vcm    100

vphi2    phi2_s   0 {vdd}
vphi2b   phi2b_s  0 0
vphi1    phi1_s   0 0
vphi1b   phi1b_s  0 {vdd}
vreset   reset_s  0 0
rphi2    phi2_s   phi2   100
rphi2b   phi2b_s  phi2_b 100
rphi1    phi1_s   phi1   100
rphi1b   phi1b_s  phi1_b 100
rreset   reset_s  reset  100

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias vbp vbpc vbnc vbtail vbcm vbdac vdd_bias 0 bias
xota  in_p in_n out_p out_n cmc trim_p trim_n vbp vbpc vbnc vbtail vdd_ota 0 ota
xcmfb out_p out_n vcm vbcm cmc_fb reset phi1 phi1_b phi2 phi2_b vdd_cmfb 0 cmfb

* trim DAC at mid code
vcode_hi code_hi 0 {vdd}
xtrim 0 0 0 0 0 code_hi vbdac vcm trim_p trim_n vdd_ota 0 trim_dac

* ----------------------------------------------------------------------------
* Hold network, 500 fF MIM units, top plates on the summing nodes
* ----------------------------------------------------------------------------
xcf_p1 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf_p2 x_p out_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf_n1 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf_n2 x_n out_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_p1 x_p plate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_p2 x_p plate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_p3 x_p plate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_p4 x_p plate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_n1 x_n plate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_n2 x_n plate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_n3 x_n plate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs_n4 x_n plate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* summing nodes including the input gates, joined bottom plates (estimates)
cp_p   x_p   0 250f
cp_n   x_n   0 250f
cplate plate 0 600f

* ADC sampling capacitors, output switch junctions (estimate)
xadc_p1 out_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xadc_p2 out_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xadc_p3 out_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xadc_p4 out_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xadc_n1 out_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xadc_n2 out_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xadc_n3 out_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xadc_n4 out_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cw_out_p out_p 0 20f
cw_out_n out_n 0 20f

* ----------------------------------------------------------------------------
* DC operating point, open above 1 Hz
* ----------------------------------------------------------------------------
* The hold state has no DC path at x_p, x_n, plate or cmc. cmc is set to the
* level of a settled CMFB, whose sense capacitors hold vcm - vbcm. It goes
* through an inductor because the leakage of the off CMFB switches would
* outweigh any resistor that is open at the analysed frequencies.
rdc_p  x_p   out_n  10G
rdc_n  x_n   out_p  10G
rdc_pl plate vcm    10G
ecm    cm_dc 0 value={v(vbcm) + 0.5*(v(out_p) + v(out_n)) - v(vcm)}
ldc_cm cm_dc cmc_fb 1T

.nodeset v(out_p)=0.9 v(out_n)=0.9 v(x_p)=0.9 v(x_n)=0.9 v(in_p)=0.9 v(in_n)=0.9 v(plate)=0.9
.nodeset v(vbp)=0.65 v(vbpc)=0.3 v(vbnc)=1.0 v(vbcm)=0.68 v(vbtail)=0.75 v(vbdac)=0.78 v(xbias.nref)=0.7 v(xbias.su)=0

* ----------------------------------------------------------------------------
* Replicas for the saturation check
* ----------------------------------------------------------------------------
* The extracted OTA has renumbered devices, so each device group is judged on
* a replica with the size of ota.spice, whose terminals copy the OTA's node
* voltages through unity VCVS. The copies draw nothing from the OTA, and the
* replica sees the same bias, body voltage, corner and temperature, so its
* vds and vdsat are those of the device it copies. The four cmc sinks of a
* side share their terminals and one replica.
ec_in_p   c_in_p   0 in_p        0 1
ec_in_n   c_in_n   0 in_n        0 1
ec_out_p  c_out_p  0 out_p       0 1
ec_out_n  c_out_n  0 out_n       0 1
ec_trim_p c_trim_p 0 trim_p      0 1
ec_trim_n c_trim_n 0 trim_n      0 1
ec_tail   c_tail   0 xota.tail   0 1
ec_sink_p c_sink_p 0 xota.sink_p 0 1
ec_sink_n c_sink_n 0 xota.sink_n 0 1
ec_cmc    c_cmc    0 cmc         0 1
ec_vbp    c_vbp    0 vbp         0 1
ec_vbpc   c_vbpc   0 vbpc        0 1
ec_vbnc   c_vbnc   0 vbnc        0 1
ec_vbtail c_vbtail 0 vbtail      0 1
ec_vdd    c_vdd    0 vdd_ota     0 1

xr_in_p  c_trim_n c_in_p   c_tail   0     sky130_fd_pr__nfet_01v8_lvt w=48  l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xr_in_n  c_trim_p c_in_n   c_tail   0     sky130_fd_pr__nfet_01v8_lvt w=48  l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xr_tail  c_tail   c_vbtail 0        0     sky130_fd_pr__nfet_01v8     w=24  l=4   nf=1  ad=6.96 as=6.96 pd=48.58 ps=48.58
xr_src_p c_trim_p c_vbp    c_vdd    c_vdd sky130_fd_pr__pfet_01v8     w=304 l=1   nf=19 ad=46.4 as=46.4 pd=325.8 ps=325.8
xr_src_n c_trim_n c_vbp    c_vdd    c_vdd sky130_fd_pr__pfet_01v8     w=304 l=1   nf=19 ad=46.4 as=46.4 pd=325.8 ps=325.8
xr_pc_p  c_out_p  c_vbpc   c_trim_p c_vdd sky130_fd_pr__pfet_01v8     w=200 l=0.5 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.38
xr_pc_n  c_out_n  c_vbpc   c_trim_n c_vdd sky130_fd_pr__pfet_01v8     w=200 l=0.5 nf=20 ad=29.0 as=31.9 pd=205.8 ps=226.38
xr_nc_p  c_out_p  c_vbnc   c_sink_p 0     sky130_fd_pr__nfet_01v8     w=40  l=1   nf=8  ad=5.8  as=7.25 pd=42.32 ps=52.9
xr_nc_n  c_out_n  c_vbnc   c_sink_n 0     sky130_fd_pr__nfet_01v8     w=40  l=1   nf=8  ad=5.8  as=7.25 pd=42.32 ps=52.9
xr_sc_p  c_sink_p c_cmc    0        0     sky130_fd_pr__nfet_01v8     w=5   l=1   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_sc_n  c_sink_n c_cmc    0        0     sky130_fd_pr__nfet_01v8     w=5   l=1   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
* differential loop at the OTA gates, common-mode loop at cmc; each inductor
* is a short at DC only
lbrk_p x_p    in_p 1G
lbrk_n x_n    in_n 1G
lbrk_c cmc_fb cmc  1G
cinj_p in_p   inj_p 1
cinj_n in_n   inj_n 1
cinj_c cmc    inj_c 1
vinj_p inj_p  0 dc 0 ac 0.5
vinj_n inj_n  0 dc 0 ac 0.5 180
vinj_c inj_c  0 dc 0 ac 0

.control

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let err_p   = abs(v(out_p) - v(vcm))
let err_n   = abs(v(out_n) - v(vcm))
let sat_min = 10
let sat_min = min(sat_min, abs(@m.xr_in_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_in_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_in_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr_in_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_tail.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_src_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_src_p.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_src_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_src_n.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_pc_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_pc_p.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_pc_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_pc_n.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_nc_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_nc_p.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_nc_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_nc_n.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_sc_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_sc_p.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_min = min(sat_min, abs(@m.xr_sc_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_sc_n.msky130_fd_pr__nfet_01v8[vdsat]))
let op_out_p_v       = v(out_p)
let op_out_n_v       = v(out_n)
let op_cmc_v         = v(cmc)
let op_tail_vds_v    = v(xota.tail)
let op_sat_margin_mv = 1000*sat_min
let iota_ua          = -1e6*i(vdd_ota)
let ibias_ua         = -1e6*i(vdd_bias)
let itotal_ua        = -1e6*(i(vdd_ota) + i(vdd_bias) + i(vdd_cmfb))
echo "op_out_p_v = $&op_out_p_v"
echo "op_out_n_v = $&op_out_n_v"
echo "op_cmc_v = $&op_cmc_v"
echo "op_tail_vds_v = $&op_tail_vds_v"
echo "op_sat_margin_mv = $&op_sat_margin_mv"
echo "iota_ua = $&iota_ua"
echo "ibias_ua = $&ibias_ua"
echo "itotal_ua = $&itotal_ua"

* margins only from an operating point with both outputs within 5 mV of vcm
* and every OTA device saturated (judged on its replica)
set op_good = 0
if (err_p < 5m) & (err_n < 5m) & (sat_min > 0)
  set op_good = 1
else
  echo "operating point railed: no margin"
end

* ----------------------------------------------------------------------------
* Differential loop
* ----------------------------------------------------------------------------
save out_p out_n in_p in_n x_p x_n cmc cmc_fb
ac dec 40 1 10G
let op_good = $op_good
let adm     = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
let loop_dm = -(v(x_p) - v(x_n)) / (v(in_p) - v(in_n))
let adm_db  = db(adm)
let dm_db   = db(loop_dm)
let dm_ph   = 180/pi*cph(loop_dm)
let gain_db = adm_db[0]

* a failed meas keeps the value set here
let f_gbw = -1
let f_dm  = -1
meas ac f_gbw when adm_db=0 fall=1
meas ac f_dm  when dm_db=0  fall=1
if (f_gbw > 0) & (f_dm > 0) & (op_good > 0)
  let ph_dm = 1000
  meas ac ph_dm find dm_ph at=f_dm
  let gbw_mhz     = f_gbw/1e6
  let dm_ugf_mhz  = f_dm/1e6
  let pm_deg      = 180 + ph_dm
  echo "dc_gain_db = $&gain_db"
  echo "gbw_mhz = $&gbw_mhz"
  echo "dm_ugf_mhz = $&dm_ugf_mhz"
  echo "pm_deg = $&pm_deg"
end

* ----------------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------------
alter vinj_p acmag=0
alter vinj_n acmag=0
alter vinj_c acmag=1
ac dec 40 1 10G
let op_good = $op_good
let loop_cm = -v(cmc_fb) / v(cmc)
let cm_db   = db(loop_cm)
let cm_ph   = 180/pi*cph(loop_cm)
let f_cm    = -1
meas ac f_cm when cm_db=0 fall=1
if (f_cm > 0) & (op_good > 0)
  let ph_cm = 1000
  meas ac ph_cm find cm_ph at=f_cm
  let cm_ugf_mhz = f_cm/1e6
  let cm_pm_deg  = 180 + ph_cm
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc
.end
