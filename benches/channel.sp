whole channel: delay trim, reset, calibration, then a PRBS7 burst from idle
.include ../cells/frontend.spice
.include logic.inc
.include channel_stimulus.inc
* the burst, prbs7 at 0 or runs of up to 30 identical bits at 1; the two includes' sources are in series
.param pattern=0
.include channel_runs.inc

.param dtrim_code=8
.csparam corner_vdd={vdd}
* the trim pattern rides on the idle input, so these bases hold it at 1.1 to 1.3 v a side
* whatever the burst's common mode and swing
.csparam trim_base_p={1.1-in_cm+in_swing}
.csparam trim_base_n={1.3-in_cm-in_swing}

vsup vdd 0 {vdd}

* limiting amplifier output, 50 ohm each side; the pattern sources carry the delay trim's
* repeating 11110000 on top of the idle level and are set to zero for the burst
vpat_p pat_p src_p 0
vpat_n pat_n src_n 0
rsrc_p pat_p inp 50
rsrc_n pat_n inn 50

vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd})
vreq req_src 0 0

* cal is held low at first, so the trim search sees the allpass connected
vhold hold_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
abridge_hold [hold_src] [dhold] logic_in
ahold_n dhold dhold_n logic_inv
ahold [scal dhold_n] qcal hold_gate
.model logic_inv d_inverter rise_delay=1p fall_delay=1p
.model hold_gate d_and rise_delay=1p fall_delay=1p

.control
* delay trim as at production test: the corner's process at 27 c and 1.8 v, the mean transition
* pulse of each code on a repeating 11110000, comparators untrimmed at code 32 (delay_trim.py)
* an instance holds its temperature only once an analysis has run
op
let corner_temp = @rsrc_p[temp]
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"
option temp=27
alter vsup dc=1.8

* the search keeps the logic in reset and cal low, and counts dtrim through its codes
alter @vrst[pwl] = [ 0 0 2u 0 ]
alter @vhold[pwl] = [ 0 1.8 2u 1.8 ]
let trim_high_p = trim_base_p + 0.2
let trim_high_n = trim_base_n - 0.2
set trim_base_p = "$&trim_base_p"
set trim_base_n = "$&trim_base_n"
set trim_high_p = "$&trim_high_p"
set trim_high_n = "$&trim_high_n"
alter @vpat_p[pulse] = [ $trim_base_p $trim_high_p 8n 0.5n 0.5n 15.5n 32n ]
alter @vpat_n[pulse] = [ $trim_base_n $trim_high_n 8n 0.5n 0.5n 15.5n 32n ]
alter @vdt3[pulse] = [ 0 1.8 256n 0.2n 0.2n 255.8n 512n ]
alter @vdt2[pulse] = [ 0 1.8 128n 0.2n 0.2n 127.8n 256n ]
alter @vdt1[pulse] = [ 0 1.8 64n 0.2n 0.2n 63.8n 128n ]
alter @vdt0[pulse] = [ 0 1.8 32n 0.2n 0.2n 31.8n 64n ]
save v(pulse) v(inp) v(inn)
tran 100p 512n
wrdata trim_wave.txt v(pulse) v(inp,inn)
* the search hands its code back as control lines; the stale file goes first, so a failed search
* stops the run at source
shell rm -f trim_code.sp
shell python3 $ROOT/benches/delay_trim.py trim_wave.txt trim_code.sp 1.8
source trim_code.sp
print dtrim_code
print trim_pulse_ns

* the burst at the corner's own temperature and supply, with the code found
let bit3 = floor(dtrim_code / 8) * $corner_vdd
let bit2 = (floor(dtrim_code / 4) - 2 * floor(dtrim_code / 8)) * $corner_vdd
let bit1 = (floor(dtrim_code / 2) - 2 * floor(dtrim_code / 4)) * $corner_vdd
let bit0 = (dtrim_code - 2 * floor(dtrim_code / 2)) * $corner_vdd
set bit3 = "$&bit3"
set bit2 = "$&bit2"
set bit1 = "$&bit1"
set bit0 = "$&bit0"
option temp=$corner_temp
alter vsup dc=$corner_vdd
alter @vrst[pwl] = [ 0 0 40n 0 40.2n $corner_vdd ]
alter @vhold[pwl] = [ 0 $corner_vdd 20n $corner_vdd 20.2n 0 ]
alter @vpat_p[pulse] = [ 0 0 8n 0.5n 0.5n 15.5n 32n ]
alter @vpat_n[pulse] = [ 0 0 8n 0.5n 0.5n 15.5n 32n ]
alter @vdt3[pulse] = [ $bit3 $bit3 0 0.2n 0.2n 1u 2u ]
alter @vdt2[pulse] = [ $bit2 $bit2 0 0.2n 0.2n 1u 2u ]
alter @vdt1[pulse] = [ $bit1 $bit1 0 0.2n 0.2n 1u 2u ]
alter @vdt0[pulse] = [ $bit0 $bit0 0 0.2n 0.2n 1u 2u ]
* only what the measures and the written waves read
save v(pulse) v(inp) v(inn) v(dnow) v(dlate) v(xfe.dly_p) v(xfe.dly_n) v(cal_done) v(vdd) i(vsup)
save v(trim_a5) v(trim_a4) v(trim_a3) v(trim_a2) v(trim_a1) v(trim_a0)
save v(trim_b5) v(trim_b4) v(trim_b3) v(trim_b2) v(trim_b1) v(trim_b0)
* a 200 ps step gives the mean pulse of a 100 ps one within 0.4 ps and the longest and shortest
* within 4 ps at tt and ff_cold, in less time (100 ps gave those of 50 ps within 1 ps at tt); the
* edges set the step where the pulses are
tran 200p 1530n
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
wrdata channel.txt v(inp,inn) v(dnow) v(dlate) v(pulse) v(xfe.dly_p,xfe.dly_n)
.endc
.end
