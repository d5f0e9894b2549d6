offset of both decision paths before and after calibration, referred to the input
.include ../cells/frontend.spice
.include logic.inc

* line rate low, at 250 mb/s, and the 125 mb/s delay trim at code 0
.param rate=0 dtrim_code=8 dtrim125_code=0 in_cm=1.2

vsup vdd 0 {vdd}

* slow ramps about zero on the input's common mode: untrimmed at code 32, then after the search
* the up and down ramps take the same time, so the paths' delays cancel in their mean; 100 ns ramps
* read the trimmed offsets within 15 uV of 200 ns ones at ss_cold, where the comparators are slowest
vsig_p src_p 0 pwl(0 {in_cm} 20n {in_cm-0.02} 120n {in_cm+0.02} 220n {in_cm-0.02} 1120n {in_cm-0.003} 1220n {in_cm+0.003} 1320n {in_cm-0.003})
vsig_n src_n 0 pwl(0 {in_cm} 20n {in_cm+0.02} 120n {in_cm-0.02} 220n {in_cm+0.02} 1120n {in_cm+0.003} 1220n {in_cm-0.003} 1320n {in_cm+0.003})
rsrc_p src_p inp 50
rsrc_n src_n inn 50

* reset held while the untrimmed offset is taken; the bench holds cal low meanwhile, so the
* dacs sit at code 32 with their half step in, which the untrimmed figure includes
vrst rst_src 0 pwl(0 0 240n 0 240.2n {vdd})
vreq req_src 0 0
vhold hold_src 0 pwl(0 {vdd} 230n {vdd} 230.2n 0)
abridge_hold [hold_src] [dhold] logic_in
ahold_n dhold dhold_n logic_inv
ahold [scal dhold_n] qcal hold_gate
.model logic_inv d_inverter rise_delay=1p fall_delay=1p
.model hold_gate d_and rise_delay=1p fall_delay=1p

* a 200 ps step reads every trip point and code as 100 ps does (within 3 uV at tt, 1 uV at ss_cold;
* 100 ps reads them as 50 ps within 0.3 uV at ss_cold), in less time, and a relative tolerance of
* 5e-4 reads them as 1e-4 does (within 0.1 uV at ss_cold), in half the time
.option reltol=5e-4
.tran 200p 1330n

.control
run
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"
let vin = v(inp) - v(inn)
meas tran a_up find vin when v(dnow)=$vhalf rise=1 from=20n to=122n
meas tran a_down find vin when v(dnow)=$vhalf fall=1 from=122n to=225n
meas tran b_up find vin when v(dlate)=$vhalf rise=1 from=20n to=122n
meas tran b_down find vin when v(dlate)=$vhalf fall=1 from=122n to=225n
meas tran cal_done_s when v(cal_done)=$vhalf rise=1 from=250n
let cal_done_ns = cal_done_s * 1e9
print cal_done_ns
meas tran a_up_cal find vin when v(dnow)=$vhalf rise=1 from=1120n to=1222n
meas tran a_down_cal find vin when v(dnow)=$vhalf fall=1 from=1222n to=1325n
meas tran b_up_cal find vin when v(dlate)=$vhalf rise=1 from=1120n to=1222n
meas tran b_down_cal find vin when v(dlate)=$vhalf fall=1 from=1222n to=1325n
let code_a = (v(trim_a5)*32+v(trim_a4)*16+v(trim_a3)*8+v(trim_a2)*4+v(trim_a1)*2+v(trim_a0))/v(vdd)
let code_b = (v(trim_b5)*32+v(trim_b4)*16+v(trim_b3)*8+v(trim_b2)*4+v(trim_b1)*2+v(trim_b0))/v(vdd)
meas tran trim_a_code find code_a at=1110n
meas tran trim_b_code find code_b at=1110n

let offset_before_mv = abs(a_up + a_down) / 2 * 1e3
print offset_before_mv
let offset_before_mv = abs(b_up + b_down) / 2 * 1e3
print offset_before_mv
let offset_after_mv = abs(a_up_cal + a_down_cal) / 2 * 1e3
print offset_after_mv
let offset_after_mv = abs(b_up_cal + b_down_cal) / 2 * 1e3
print offset_after_mv
.endc
.end
