bias_gen start-up after fast and slow supply ramps

.include cells/bias_gen.spice

* supplies, 10 ns and 100 us ramps
vddf vddf 0 pwl(0 0 10n {vdd})
vdds vdds 0 pwl(0 0 100u {vdd})

* input at 1.2 v common mode through 50 ohm
vcmi icm 0 1.2
rinp icm inp 50
rinn icm inn 50

* fast ramp, loads as the bias diodes of the allpass and the comparators
xfast vddf 0 inp inn vcmf apf caf cbf vcmapf bias_gen
vmapf apf apf_l 0
vmcaf caf caf_l 0
vmcbf cbf cbf_l 0
xlapf apf_l apf_l 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcaf caf_l caf_l 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcbf cbf_l cbf_l 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* slow ramp
xslow vdds 0 inp inn vcms aps cas cbs vcmaps bias_gen
vmaps aps aps_l 0
vmcas cas cas_l 0
vmcbs cbs cbs_l 0
xlaps aps_l aps_l 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcas cas_l cas_l 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcbs cbs_l cbs_l 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trapezoidal integration rings in the ammeter currents long after the nodes settle
.option method=gear

.save i(vmapf) i(vmcaf) i(vmcbf) i(vmaps) i(vmcas) i(vmcbs) v(vcms)

.control
tran 1n 150u 0 100n

* fast ramp, 40 us after it, then the slow one 50 us after its end
meas tran apf find i(vmapf) at=40u
meas tran caf find i(vmcaf) at=40u
meas tran cbf find i(vmcbf) at=40u
let least = (apf + caf - abs(apf - caf))/2
let iref_ua = 1e6*(least + cbf - abs(least - cbf))/2
print iref_ua

* settling into 2 % of the final value, from the end of the fast ramp
let error_ap = abs(i(vmapf)/apf - 1)
let error_ca = abs(i(vmcaf)/caf - 1)
let error_cb = abs(i(vmcbf)/cbf - 1)
meas tran enter_ap when error_ap=0.02 cross=last
meas tran enter_ca when error_ca=0.02 cross=last
meas tran enter_cb when error_cb=0.02 cross=last
let settle_ns = 1e9*(enter_ap - 10n)
print settle_ns
let settle_ns = 1e9*(enter_ca - 10n)
print settle_ns
let settle_ns = 1e9*(enter_cb - 10n)
print settle_ns

meas tran aps find i(vmaps) at=150u
meas tran cas find i(vmcas) at=150u
meas tran cbs find i(vmcbs) at=150u
meas tran vcm find v(vcms) at=150u
let least = (aps + cas - abs(aps - cas))/2
let iref_ua = 1e6*(least + cbs - abs(least - cbs))/2
print iref_ua

let ib_ap_ua = 1e6*aps
let ib_ca_ua = 1e6*cas
let ib_cb_ua = 1e6*cbs
print ib_ap_ua ib_ca_ua ib_cb_ua
.endc

.end
