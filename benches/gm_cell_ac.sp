gm cell transconductance and output conductance, loaded as in the bandpass node

.include cells/bias_gen.spice
.include cells/gm_cell.spice
.include cells/cmfb_amp.spice

vvdd vdd 0 {vdd}

* input at 1.2 v common mode through 50 ohm a side, also sensed by the bias generator
vsp sp 0 dc 1.2 ac 0.5
vsn sn 0 dc 1.2 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
xlca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcb ib_cb ib_cb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_vcm vcm 0 40f
cw_ib_ap ib_ap 0 20f

* the allpass bias diode
xmb ib_ap ib_ap 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unit cell and the input cell of the bandpass node, each into an ammeter
xdut vdd 0 inp inn dp dn vcmfb ib_ap gm_cell
xg1 vdd 0 inp inn g1p g1n vcmfb ib_ap gm_cell slices=16 lres=10.9
vmp dp np dc 0
vmn dn nn dc 0
vm1p g1p np dc 0
vm1n g1n nn dc 0

* the damping resistor and the common-mode loop of the bandpass node
xrq np nn 0 sky130_fd_pr__res_high_po w=1.41 l=6.23
xcm vdd 0 np nn vcm_ap vcmfbx ib_ap cmfb_amp wout=2
vprb vcmfb vcmfbx dc 0
xccp np vcmfb sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xccn nn vcmfb sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* the node is held at ac ground through large capacitors, or driven to read the output conductance
cbp np tp 1n
cbn nn tn 1n
vtp tp 0 dc 0 ac 0
vtn tn 0 dc 0 ac 0

.control
save vmp#branch vm1p#branch v(np) v(nn) v(inp) v(inn) v(vcm)
op
let cm_error_mv = 1e3*((v(np) + v(nn))/2 - v(vcm_ap))
print cm_error_mv

* g: one side's output current over that side's input voltage
ac lin 1 1e6 1e6
let g_ms = 1e3*real(i(vmp))/real((v(inp) - v(inn))/2)
let g1_ratio = real(i(vm1p))/real(i(vmp))
print g_ms g1_ratio

alter vsp ac = 0
alter vsn ac = 0
alter vtp ac = 0.5
alter vtn ac = 0.5
alter vtn acphase = 180
ac lin 1 1e6 1e6
let gout_us = -1e6*real(i(vmp))/0.5
print gout_us
.endc

.end
