whole channel: delay trim, reset, calibration, then a PRBS7 burst from idle
.include ../cells/frontend.spice
.include logic.inc
.include channel_stimulus.inc

.param dtrim_code=8
.csparam corner_vdd={vdd}

vsup vdd 0 {vdd}

* limiting amplifier output, 50 ohm each side
rsrc_p src_p inp 50
rsrc_n src_n inn 50

vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd})
vreq req_src 0 0

* cal is held low at the operating point, so the ac trim sees the allpass connected
vhold hold_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
abridge_hold [hold_src] [dhold] logic_in
ahold_n dhold dhold_n logic_inv
ahold [scal dhold_n] qcal hold_gate
.model logic_inv d_inverter rise_delay=1p fall_delay=1p
.model hold_gate d_and rise_delay=1p fall_delay=1p

.control
* delay trim as at production test: the corner's process at 27 c and 1.8 v, nearest 2.0 ns at dc
* vectors made before the first analysis are seen from every later plot
let best_error = 1
let trim_delay_ns = 0
set best_code = 0

* an instance holds its temperature only once an analysis has run
op
let corner_temp = @rsrc_p[temp]
set corner_temp = "$&corner_temp"
option temp=27
alter vsup dc=1.8
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = floor($code / 8) * 1.8
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * 1.8
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * 1.8
  let level0 = ($code - 2 * floor($code / 2)) * 1.8
  alter vdt3 dc=$&level3
  alter vdt2 dc=$&level2
  alter vdt1 dc=$&level1
  alter vdt0 dc=$&level0
  ac lin 11 1e6 11e6
  let gain = (v(xfe.dly_p) - v(xfe.dly_n)) / (v(inp) - v(inn))
  let phase = cph(gain)
  let delay = (phase[0] - phase[10]) / (2 * pi * 10e6)
  let miss = abs(delay - 2e-9)
  if miss lt best_error
    let best_error = miss
    let trim_delay_ns = delay * 1e9
    set best_code = $code
  end
end
let dtrim_code = $best_code
print dtrim_code
print trim_delay_ns

* the burst at the corner's own temperature and supply, with the code found
let bit3 = floor(dtrim_code / 8) * corner_vdd
let bit2 = (floor(dtrim_code / 4) - 2 * floor(dtrim_code / 8)) * corner_vdd
let bit1 = (floor(dtrim_code / 2) - 2 * floor(dtrim_code / 4)) * corner_vdd
let bit0 = (dtrim_code - 2 * floor(dtrim_code / 2)) * corner_vdd
option temp=$corner_temp
alter vsup dc=$&corner_vdd
alter vdt3 dc=$&bit3
alter vdt2 dc=$&bit2
alter vdt1 dc=$&bit1
alter vdt0 dc=$&bit0
tran 50p 1530n
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"

meas tran cal_done_s when v(cal_done)=$vhalf rise=1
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
