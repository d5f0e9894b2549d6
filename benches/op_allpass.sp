allpass operating point with its bias generator, as in the front end

vvdd vdd 0 {vdd}

* input at rest through 50 ohm a side
.param in_cm=1.2
vcmi icm 0 {in_cm}
rinp icm inp 50
rinn icm inn 50

xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
xap vdd 0 inp inn dlyp dlyn vcm vcm_ap cal low code3 code2 code1 code0 code3 code2 code1 code0 ib_ap allpass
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
cw_vcm_ap vcm_ap 0 20f
cw_ib_ap ib_ap 0 20f
cw_ib_ca ib_ca 0 20f
cw_ib_cb ib_cb 0 20f

.control
* node pairs against the allpass reference, every tail, load and pair, and the offset at the output
set pairs = ( bp lp out )
set plus = ( xap.bpp xap.lpp dlyp )
set minus = ( xap.bpn xap.lpn dlyn )
set nmos = ( xap.xg1.xm1 xap.xg1.xm2 xap.xg1.xm3 xap.xg1.xm4 xap.xg1.xm9 xap.xg1.xm10
+ xap.xg21.xm1
+ xap.xg21.xm2 xap.xg21.xm3 xap.xg21.xm4 xap.xg21.xm9 xap.xg21.xm10 xap.xg12.xm1 xap.xg12.xm2
+ xap.xg12.xm3 xap.xg12.xm4 xap.xg12.xm9 xap.xg12.xm10 xap.xsin.xm1 xap.xsin.xm2 xap.xsin.xm3
+ xap.xsin.xm4 xap.xsin.xm9 xap.xsin.xm10 xap.xsbp1.xm1 xap.xsbp1.xm2 xap.xsbp1.xm3
+ xap.xsbp1.xm4 xap.xsbp1.xm9 xap.xsbp1.xm10 xap.xsbp2.xm1 xap.xsbp2.xm2 xap.xsbp2.xm3
+ xap.xsbp2.xm4 xap.xsbp2.xm9 xap.xsbp2.xm10 xap.xcm1.xm1 xap.xcm1.xm2 xap.xcm1.xm3 xap.xcm1.xm9
+ xap.xcm2.xm1 xap.xcm2.xm2 xap.xcm2.xm3 xap.xcm2.xm9 xap.xcm3.xm1 xap.xcm3.xm2 xap.xcm3.xm3
+ xap.xcm3.xm9 )
set pmos = ( xap.xg1.xm5 xap.xg1.xm6 xap.xg21.xm5 xap.xg21.xm6
+ xap.xg12.xm5 xap.xg12.xm6 xap.xsin.xm5 xap.xsin.xm6 xap.xsbp1.xm5 xap.xsbp1.xm6 xap.xsbp2.xm5
+ xap.xsbp2.xm6 xap.xcm1.xm6 xap.xcm1.xm7 xap.xcm2.xm6 xap.xcm2.xm7 xap.xcm3.xm6 xap.xcm3.xm7 )

op

let vcm = v(vcm)
let vcm_ap = v(vcm_ap)
let ib_ap = v(ib_ap)
let supply_mw = -1e3*v(vdd)*i(vvdd)
print vcm vcm_ap ib_ap supply_mw

* common-mode error of each pair
let count = 0
foreach pair $pairs
  let count = count + 1
  unset node_plus node_minus
  unlet cm_error_mv
  set node_plus = $plus[$&count]
  set node_minus = $minus[$&count]
  let cm_error_mv = 1e3*abs((v($node_plus) + v($node_minus))/2 - v(vcm_ap))
  echo "node pair $pair"
  print cm_error_mv
end

* saturation margin, vds less vdsat, of every device listed
* each figure is cleared first, since a failed let keeps its old value and would print it again
foreach device $nmos
  unlet margin_mv
  let margin_mv = 1e3*(@m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "device $device"
  print margin_mv
end
foreach device $pmos
  unlet margin_mv
  let margin_mv = 1e3*(abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "device $device"
  print margin_mv
end

* differential output with the input at vcm
let offset_out_mv = 1e3*(v(dlyp) - v(dlyn))
print offset_out_mv
.endc

.end
