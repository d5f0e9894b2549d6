slicer pair operating point at the trip point

.param vdd=1.8
.param cm=1.2

vdd vdd 0 {vdd}

* inputs: a slow ramp on the positive side of each comparator finds its balance
vpa spa 0 dc {cm} pwl(0 {cm-0.025} 2.5u {cm+0.025})
vna sna 0 dc {cm}
vpb spb 0 dc {cm} pwl(0 {cm-0.025} 2.5u {cm+0.025})
vnb snb 0 dc {cm}
rsa spa inp 50
rna sna inn 50
rsb spb b_inp 50
rnb snb b_inn 50

* bias and calibration state: code 32, cal low
xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
* allpass bias input
xmap ib_ap ib_ap 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhi hi 0 {vdd}
vlo lo 0 0
xbcal lo 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xba5 hi 0 0 vdd vdd ta5 sky130_fd_sc_hd__buf_2
xba4 lo 0 0 vdd vdd ta4 sky130_fd_sc_hd__buf_2
xba3 lo 0 0 vdd vdd ta3 sky130_fd_sc_hd__buf_2
xba2 lo 0 0 vdd vdd ta2 sky130_fd_sc_hd__buf_2
xba1 lo 0 0 vdd vdd ta1 sky130_fd_sc_hd__buf_2
xba0 lo 0 0 vdd vdd ta0 sky130_fd_sc_hd__buf_2
xbb5 hi 0 0 vdd vdd tb5 sky130_fd_sc_hd__buf_2
xbb4 lo 0 0 vdd vdd tb4 sky130_fd_sc_hd__buf_2
xbb3 lo 0 0 vdd vdd tb3 sky130_fd_sc_hd__buf_2
xbb2 lo 0 0 vdd vdd tb2 sky130_fd_sc_hd__buf_2
xbb1 lo 0 0 vdd vdd tb1 sky130_fd_sc_hd__buf_2
xbb0 lo 0 0 vdd vdd tb0 sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn b_inp b_inn vcm cal ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 dnow dlate ib_ca ib_cb slicer_pair

* recovery-block load
xload dnow dlate 0 0 vdd vdd pulse sky130_fd_sc_hd__xor2_1
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f

.control
* balance of each gain stage from a 20 mV/us ramp
save v(spa) v(spb) v(xdut.xca.gp) v(xdut.xca.gn) v(xdut.xcb.gp) v(xdut.xcb.gn)
tran 1n 2.5u
let bal = v(xdut.xca.gp) - v(xdut.xca.gn)
meas tran bal_a find v(spa) when bal=0 cross=1
let bal = v(xdut.xcb.gp) - v(xdut.xcb.gn)
meas tran bal_b find v(spb) when bal=0 cross=1
set bal_a = "$&bal_a"
set bal_b = "$&bal_b"
save all
alter vpa dc = $bal_a
alter vpb dc = $bal_b
op

let vcm = v(vcm)
print vcm

* comparator a
* pmos mirror output margin at the trip point
let cm_pre_a = (v(xdut.tap) + v(xdut.tan))/2
let cm_gain_a = (v(xdut.xca.gp) + v(xdut.xca.gn))/2
let mirror_a = v(xdut.xca.dm)
print cm_pre_a cm_gain_a mirror_a
let margin_t1_a_mv = (@m.xdut.xca.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xca.xmt1.msky130_fd_pr__nfet_01v8[vdsat])*1000
let margin_t2_a_mv = (@m.xdut.xca.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xca.xmt2.msky130_fd_pr__nfet_01v8[vdsat])*1000
let margin_tx_a_mv = (@m.xdut.xca.xmtx.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xca.xmtx.msky130_fd_pr__nfet_01v8[vdsat])*1000
let margin_t3_a_mv = (@m.xdut.xca.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xca.xmt3.msky130_fd_pr__nfet_01v8[vdsat])*1000
print margin_t1_a_mv margin_t2_a_mv margin_tx_a_mv margin_t3_a_mv
let margin_m3d_a_mv = (abs(@m.xdut.xca.xm3d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xca.xm3d.msky130_fd_pr__pfet_01v8[vdsat]))*1000
print margin_m3d_a_mv
let gmx_rload = @m.xdut.xca.xmxa.msky130_fd_pr__nfet_01v8[gm] * (@r.xdut.xca.xr2b1.rbody[resistance] + @r.xdut.xca.xr2b1.rhead[resistance] + @r.xdut.xca.xr2b2.rbody[resistance] + @r.xdut.xca.xr2b2.rhead[resistance])
print gmx_rload
let gmx_rload = @m.xdut.xca.xmxb.msky130_fd_pr__nfet_01v8[gm] * (@r.xdut.xca.xr2a1.rbody[resistance] + @r.xdut.xca.xr2a1.rhead[resistance] + @r.xdut.xca.xr2a2.rbody[resistance] + @r.xdut.xca.xr2a2.rhead[resistance])
print gmx_rload

* comparator b
let cm_pre_b = (v(xdut.tbp) + v(xdut.tbn))/2
let cm_gain_b = (v(xdut.xcb.gp) + v(xdut.xcb.gn))/2
let mirror_b = v(xdut.xcb.dm)
print cm_pre_b cm_gain_b mirror_b
let margin_t1_b_mv = (@m.xdut.xcb.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcb.xmt1.msky130_fd_pr__nfet_01v8[vdsat])*1000
let margin_t2_b_mv = (@m.xdut.xcb.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcb.xmt2.msky130_fd_pr__nfet_01v8[vdsat])*1000
let margin_tx_b_mv = (@m.xdut.xcb.xmtx.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcb.xmtx.msky130_fd_pr__nfet_01v8[vdsat])*1000
let margin_t3_b_mv = (@m.xdut.xcb.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcb.xmt3.msky130_fd_pr__nfet_01v8[vdsat])*1000
print margin_t1_b_mv margin_t2_b_mv margin_tx_b_mv margin_t3_b_mv
let margin_m3d_b_mv = (abs(@m.xdut.xcb.xm3d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcb.xm3d.msky130_fd_pr__pfet_01v8[vdsat]))*1000
print margin_m3d_b_mv
let gmx_rload = @m.xdut.xcb.xmxa.msky130_fd_pr__nfet_01v8[gm] * (@r.xdut.xcb.xr2b1.rbody[resistance] + @r.xdut.xcb.xr2b1.rhead[resistance] + @r.xdut.xcb.xr2b2.rbody[resistance] + @r.xdut.xcb.xr2b2.rhead[resistance])
print gmx_rload
let gmx_rload = @m.xdut.xcb.xmxb.msky130_fd_pr__nfet_01v8[gm] * (@r.xdut.xcb.xr2a1.rbody[resistance] + @r.xdut.xcb.xr2a1.rhead[resistance] + @r.xdut.xcb.xr2a2.rbody[resistance] + @r.xdut.xcb.xr2a2.rhead[resistance])
print gmx_rload
.endc

.end
