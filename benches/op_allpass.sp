allpass operating point with its bias generator, as in the front end

vvdd vdd 0 {vdd}

* input at rest, 1.2 v common mode through 50 ohm a side
vcmi icm 0 1.2
rinp icm inp 50
rinn icm inn 50

xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb bias_gen
xap vdd 0 inp inn dlyp dlyn vcm cal code3 code2 code1 code0 ib_ap allpass
xsl vdd 0 inp inn dlyp dlyn vcm cal high low low low low low high low low low low low dnow dlate ib_ca ib_cb slicer_pair

* logic levels through kit buffers: cal low, dtrim at code 8, comparator trims at code 32
vhigh high_in 0 {vdd}
vlow low_in 0 0
xbhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbcal low_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbc3 high_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbc2 low_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbc1 low_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbc0 low_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* decisions into the recovery xor and its wire
xxor dnow dlate 0 0 vdd vdd edge sky130_fd_sc_hd__xor2_1
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f

* estimated wire loads as in the front end
cw_inp inp 0 30f
cw_inn inn 0 30f
cw_dlyp dlyp 0 20f
cw_dlyn dlyn 0 20f
cw_vcm vcm 0 40f
cw_ib_ap ib_ap 0 20f
cw_ib_ca ib_ca 0 20f
cw_ib_cb ib_cb 0 20f

.control
op

* common modes
let cm_in = (v(xap.ainp) + v(xap.ainn))/2
let cm_bp = (v(xap.bpp) + v(xap.bpn))/2
let cm_lp = (v(xap.lpp) + v(xap.lpn))/2
let cm_out = (v(dlyp) + v(dlyn))/2
let vcm = v(vcm)
let vcmfb1 = v(xap.vcmfb1)
let vcmfb2 = v(xap.vcmfb2)
let vcmfb3 = v(xap.vcmfb3)
let ib_ap = v(ib_ap)
print vcm cm_in cm_bp cm_lp cm_out vcmfb1 vcmfb2 vcmfb3 ib_ap

* tail current sources, vds less vdsat
let tail_g1_m3_mv = 1e3*(v(xap.xg1.srcp) - @m.xap.xg1.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g1_m4_mv = 1e3*(v(xap.xg1.srcn) - @m.xap.xg1.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g1_m9_mv = 1e3*(v(xap.xg1.crossp) - @m.xap.xg1.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g1_m10_mv = 1e3*(v(xap.xg1.crossn) - @m.xap.xg1.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let tail_gq_m3_mv = 1e3*(v(xap.xgq.srcp) - @m.xap.xgq.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_gq_m4_mv = 1e3*(v(xap.xgq.srcn) - @m.xap.xgq.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_gq_m9_mv = 1e3*(v(xap.xgq.crossp) - @m.xap.xgq.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let tail_gq_m10_mv = 1e3*(v(xap.xgq.crossn) - @m.xap.xgq.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g21_m3_mv = 1e3*(v(xap.xg21.srcp) - @m.xap.xg21.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g21_m4_mv = 1e3*(v(xap.xg21.srcn) - @m.xap.xg21.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g21_m9_mv = 1e3*(v(xap.xg21.crossp) - @m.xap.xg21.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g21_m10_mv = 1e3*(v(xap.xg21.crossn) - @m.xap.xg21.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g12_m3_mv = 1e3*(v(xap.xg12.srcp) - @m.xap.xg12.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g12_m4_mv = 1e3*(v(xap.xg12.srcn) - @m.xap.xg12.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g12_m9_mv = 1e3*(v(xap.xg12.crossp) - @m.xap.xg12.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let tail_g12_m10_mv = 1e3*(v(xap.xg12.crossn) - @m.xap.xg12.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sin_m3_mv = 1e3*(v(xap.xsin.srcp) - @m.xap.xsin.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sin_m4_mv = 1e3*(v(xap.xsin.srcn) - @m.xap.xsin.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sin_m9_mv = 1e3*(v(xap.xsin.crossp) - @m.xap.xsin.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sin_m10_mv = 1e3*(v(xap.xsin.crossn) - @m.xap.xsin.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sbp1_m3_mv = 1e3*(v(xap.xsbp1.srcp) - @m.xap.xsbp1.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sbp1_m4_mv = 1e3*(v(xap.xsbp1.srcn) - @m.xap.xsbp1.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sbp1_m9_mv = 1e3*(v(xap.xsbp1.crossp) - @m.xap.xsbp1.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sbp1_m10_mv = 1e3*(v(xap.xsbp1.crossn) - @m.xap.xsbp1.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sbp2_m3_mv = 1e3*(v(xap.xsbp2.srcp) - @m.xap.xsbp2.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sbp2_m4_mv = 1e3*(v(xap.xsbp2.srcn) - @m.xap.xsbp2.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sbp2_m9_mv = 1e3*(v(xap.xsbp2.crossp) - @m.xap.xsbp2.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let tail_sbp2_m10_mv = 1e3*(v(xap.xsbp2.crossn) - @m.xap.xsbp2.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let tail_cm1_m3_mv = 1e3*(v(xap.xcm1.srcs) - @m.xap.xcm1.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_cm1_m4_mv = 1e3*(v(xap.xcm1.srcr) - @m.xap.xcm1.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_cm1_m7_mv = 1e3*(v(xap.vcmfb1x) - @m.xap.xcm1.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let tail_cm2_m3_mv = 1e3*(v(xap.xcm2.srcs) - @m.xap.xcm2.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_cm2_m4_mv = 1e3*(v(xap.xcm2.srcr) - @m.xap.xcm2.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_cm2_m7_mv = 1e3*(v(xap.vcmfb2x) - @m.xap.xcm2.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let tail_cm3_m3_mv = 1e3*(v(xap.xcm3.srcs) - @m.xap.xcm3.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_cm3_m4_mv = 1e3*(v(xap.xcm3.srcr) - @m.xap.xcm3.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_cm3_m7_mv = 1e3*(v(xap.vcmfb3x) - @m.xap.xcm3.xm7.msky130_fd_pr__nfet_01v8[vdsat])
print tail_g1_m3_mv tail_g1_m4_mv tail_g1_m9_mv tail_g1_m10_mv
print tail_gq_m3_mv tail_gq_m4_mv tail_gq_m9_mv tail_gq_m10_mv
print tail_g21_m3_mv tail_g21_m4_mv tail_g21_m9_mv tail_g21_m10_mv
print tail_g12_m3_mv tail_g12_m4_mv tail_g12_m9_mv tail_g12_m10_mv
print tail_sin_m3_mv tail_sin_m4_mv tail_sin_m9_mv tail_sin_m10_mv
print tail_sbp1_m3_mv tail_sbp1_m4_mv tail_sbp1_m9_mv tail_sbp1_m10_mv
print tail_sbp2_m3_mv tail_sbp2_m4_mv tail_sbp2_m9_mv tail_sbp2_m10_mv
print tail_cm1_m3_mv tail_cm1_m4_mv tail_cm1_m7_mv tail_cm2_m3_mv
print tail_cm2_m4_mv tail_cm2_m7_mv tail_cm3_m3_mv tail_cm3_m4_mv
print tail_cm3_m7_mv

* the worst margin
let tail_margin_min_mv = tail_g1_m3_mv
if tail_g1_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g1_m4_mv
end
if tail_g1_m9_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g1_m9_mv
end
if tail_g1_m10_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g1_m10_mv
end
if tail_gq_m3_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_gq_m3_mv
end
if tail_gq_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_gq_m4_mv
end
if tail_gq_m9_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_gq_m9_mv
end
if tail_gq_m10_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_gq_m10_mv
end
if tail_g21_m3_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g21_m3_mv
end
if tail_g21_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g21_m4_mv
end
if tail_g21_m9_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g21_m9_mv
end
if tail_g21_m10_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g21_m10_mv
end
if tail_g12_m3_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g12_m3_mv
end
if tail_g12_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g12_m4_mv
end
if tail_g12_m9_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g12_m9_mv
end
if tail_g12_m10_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_g12_m10_mv
end
if tail_sin_m3_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sin_m3_mv
end
if tail_sin_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sin_m4_mv
end
if tail_sin_m9_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sin_m9_mv
end
if tail_sin_m10_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sin_m10_mv
end
if tail_sbp1_m3_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sbp1_m3_mv
end
if tail_sbp1_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sbp1_m4_mv
end
if tail_sbp1_m9_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sbp1_m9_mv
end
if tail_sbp1_m10_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sbp1_m10_mv
end
if tail_sbp2_m3_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sbp2_m3_mv
end
if tail_sbp2_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sbp2_m4_mv
end
if tail_sbp2_m9_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sbp2_m9_mv
end
if tail_sbp2_m10_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_sbp2_m10_mv
end
if tail_cm1_m3_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_cm1_m3_mv
end
if tail_cm1_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_cm1_m4_mv
end
if tail_cm1_m7_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_cm1_m7_mv
end
if tail_cm2_m3_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_cm2_m3_mv
end
if tail_cm2_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_cm2_m4_mv
end
if tail_cm2_m7_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_cm2_m7_mv
end
if tail_cm3_m3_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_cm3_m3_mv
end
if tail_cm3_m4_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_cm3_m4_mv
end
if tail_cm3_m7_mv < tail_margin_min_mv
  let tail_margin_min_mv = tail_cm3_m7_mv
end
print tail_margin_min_mv
.endc

.end
