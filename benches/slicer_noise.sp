slicer pair input noise of the linear stages

.param vdd=1.8
.param cm=1.2

vdd vdd 0 {vdd}

* inputs: a slow ramp on the positive side of each comparator finds its balance
vpa spa 0 dc {cm} ac 1 pwl(0 {cm-0.025} 2.5u {cm+0.025})
vna sna 0 dc {cm}
vpb spb 0 dc {cm} ac 1 pwl(0 {cm-0.025} 2.5u {cm+0.025})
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
alter vpa dc = $bal_a
alter vpb dc = $bal_b

save all

* input-referred noise of the preamplifier and gain stage, 1 kHz to 1 GHz: an estimate from .noise,
* since the decision itself is a large-signal event that .noise cannot see
noise v(xdut.xca.gp, xdut.xca.gn) vpa dec 20 1k 1g 1
let noise_in_mv = inoise_total*1e3
print noise_in_mv

noise v(xdut.xcb.gp, xdut.xcb.gn) vpb dec 20 1k 1g 1
let noise_in_mv = inoise_total*1e3
print noise_in_mv
.endc

.end
