slicer pair trip point at every trim code from slow ramps

.param vdd=1.8
.param cm=1.2
* the run covers codes first_code to first_code + codes - 1, so groups of codes can run side by side
.param first_code=0 codes=64 code=0
.param step_a=1m step_b=2m span_a=12m span_b=20m
.csparam first_code={first_code}
.csparam codes={codes}

* trim bits of the code, the same code on both dacs
.param b5={floor(code/32)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b0={code - 2*floor(code/2)}

vdd vdd 0 {vdd}

* each path ramps through its span about the nominal trip point (code - 32) times its step, up in 1 us
* and back; path b's 20 mV/us moves a trip point by 0.02 mV for each ns of comparator delay
.param start_a={(code-32)*step_a - span_a/2} stop_a={(code-32)*step_a + span_a/2}
.param start_b={(code-32)*step_b - span_b/2} stop_b={(code-32)*step_b + span_b/2}
vp sp 0 pwl(0 {cm+start_a/2} 0.1u {cm+start_a/2} 1.1u {cm+stop_a/2} 1.2u {cm+stop_a/2} 2.2u {cm+start_a/2})
vn sn 0 pwl(0 {cm-start_a/2} 0.1u {cm-start_a/2} 1.1u {cm-stop_a/2} 1.2u {cm-stop_a/2} 2.2u {cm-start_a/2})
vpb spb 0 pwl(0 {cm+start_b/2} 0.1u {cm+start_b/2} 1.1u {cm+stop_b/2} 1.2u {cm+stop_b/2} 2.2u {cm+start_b/2})
vnb snb 0 pwl(0 {cm-start_b/2} 0.1u {cm-start_b/2} 1.1u {cm-stop_b/2} 1.2u {cm-stop_b/2} 2.2u {cm-start_b/2})
rsa sp inp 50
rna sn inn 50
rsb spb b_inp 50
rnb snb b_inn 50

* bias and calibration state: cal low, both codes from the bits above
xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
* allpass bias input
xmap ib_ap ib_ap 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vb5 b5 0 {b5*vdd}
vb4 b4 0 {b4*vdd}
vb3 b3 0 {b3*vdd}
vb2 b2 0 {b2*vdd}
vb1 b1 0 {b1*vdd}
vb0 b0 0 {b0*vdd}
vlo lo 0 0
xbcal lo 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xba5 b5 0 0 vdd vdd ta5 sky130_fd_sc_hd__buf_2
xba4 b4 0 0 vdd vdd ta4 sky130_fd_sc_hd__buf_2
xba3 b3 0 0 vdd vdd ta3 sky130_fd_sc_hd__buf_2
xba2 b2 0 0 vdd vdd ta2 sky130_fd_sc_hd__buf_2
xba1 b1 0 0 vdd vdd ta1 sky130_fd_sc_hd__buf_2
xba0 b0 0 0 vdd vdd ta0 sky130_fd_sc_hd__buf_2
xbb5 b5 0 0 vdd vdd tb5 sky130_fd_sc_hd__buf_2
xbb4 b4 0 0 vdd vdd tb4 sky130_fd_sc_hd__buf_2
xbb3 b3 0 0 vdd vdd tb3 sky130_fd_sc_hd__buf_2
xbb2 b2 0 0 vdd vdd tb2 sky130_fd_sc_hd__buf_2
xbb1 b1 0 0 vdd vdd tb1 sky130_fd_sc_hd__buf_2
xbb0 b0 0 0 vdd vdd tb0 sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn b_inp b_inn vcm cal ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 dnow dlate ib_ca ib_cb slicer_pair

* recovery-block load
xload dnow dlate 0 0 vdd vdd pulse sky130_fd_sc_hd__xor2_1
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f

.control
save v(vdd) v(inp) v(inn) v(b_inp) v(b_inn) v(dnow) v(dlate)

let last = first_code + codes - 1
if last > 63
  let last = 63
end
let code = first_code
while code <= last
  set code = "$&code"
  alterparam code = $code
  reset
  tran 1n 2.2u
  let vhalf = v(vdd)[0]/2
  set vhalf = "$&vhalf"
  let vda = v(inp) - v(inn)
  let vdb = v(b_inp) - v(b_inn)

  * a failed measure keeps the last code's value, so each is cleared first and a miss prints no figure
  unlet a_r a_f b_r b_f
  meas tran a_r find vda when v(dnow)=$vhalf rise=1
  meas tran a_f find vda when v(dnow)=$vhalf fall=1
  meas tran b_r find vdb when v(dlate)=$vhalf rise=1
  meas tran b_f find vdb when v(dlate)=$vhalf fall=1
  let trip_a_mv_code_$code = (a_r + a_f)*500
  let trip_b_mv_code_$code = (b_r + b_f)*500
  print trip_a_mv_code_$code
  print trip_b_mv_code_$code
  let code = code + 1
end
.endc

.end
