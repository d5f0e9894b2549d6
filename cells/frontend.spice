* delay-matched edge-detect front end
.include bias_gen.spice
.include allpass.spice
.include slicer_pair.spice

.subckt frontend vdd vss inp inn rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim125_3 dtrim125_2 dtrim125_1 dtrim125_0 cal
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 dnow dlate

xbias vdd vss inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen

xap vdd vss inp inn dly_p dly_n vcm vcm_ap cal rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim125_3 dtrim125_2 dtrim125_1 dtrim125_0 ib_ap allpass

xsl vdd vss inp inn dly_p dly_n vcm cal
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 dnow dlate ib_ca ib_cb slicer_pair

* estimated wire loads
* input pair runs about 150 um to the allpass and the slicer pair
cw_inp inp vss 30f
cw_inn inn vss 30f
* allpass output to comparator b, about 100 um
cw_dly_p dly_p vss 20f
cw_dly_n dly_n vss 20f
* vcm reaches both cmfb sense points and the calibration shunts
cw_vcm vcm vss 40f
* the allpass reference reaches its three cmfb amplifiers
cw_vcm_ap vcm_ap vss 20f
cw_ib_ap ib_ap vss 20f
cw_ib_ca ib_ca vss 20f
cw_ib_cb ib_cb vss 20f
.ends frontend
