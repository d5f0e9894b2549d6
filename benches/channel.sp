whole channel: reset, calibration, then a PRBS7 burst from idle
.include ../cells/frontend.spice
.include logic.inc
.include channel_stimulus.inc

.param dtrim_code=8

vsup vdd 0 {vdd}

* limiting amplifier output, 50 ohm each side
rsrc_p src_p inp 50
rsrc_n src_n inn 50

vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd})
vreq req_src 0 0

* cal straight from the search
abuf_cal scal qcal logic_wire
.model logic_wire d_buffer rise_delay=1p fall_delay=1p

.tran 50p 1530n

.control
run
meas tran cal_done_s when v(cal_done)={vdd/2} rise=1
let cal_done_ns = cal_done_s * 1e9
print cal_done_ns
let code_a = (v(trim_a5)*32+v(trim_a4)*16+v(trim_a3)*8+v(trim_a2)*4+v(trim_a1)*2+v(trim_a0))/v(vdd)
let code_b = (v(trim_b5)*32+v(trim_b4)*16+v(trim_b3)*8+v(trim_b2)*4+v(trim_b1)*2+v(trim_b0))/v(vdd)
meas tran trim_a_code find code_a at=990n
meas tran trim_b_code find code_b at=990n
meas tran supply_a avg i(vsup) from=1000n to=1510n
let power_mw = -supply_a * v(vdd)[0] * 1e3
print power_mw
wrdata pulses.txt v(pulse) v(inp,inn)
wrdata channel.txt v(inp,inn) v(dnow) v(dlate) v(pulse)
.endc
.end
