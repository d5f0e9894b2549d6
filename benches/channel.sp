whole channel: delay trim, reset, calibration, then a PRBS7 burst from idle, at either line rate
.include ../cells/frontend.spice
.include logic.inc
.include channel_stimulus.inc
* the burst, prbs7 at 0 or runs of up to 30 identical bits at 1; the two includes' sources are in series
.param pattern=0
.include channel_runs.inc

* rate low at 250 mb/s, high at 125 mb/s; the search below sets the rate's own delay trim code
.param rate=0 dtrim_code=8 dtrim125_code=8
.param unit_interval={rate ? 8e-9 : 4e-9}
* the burst's sources are already in place during the trim search, which ends at 1024 ns at
* 125 mb/s, so the burst starts after it
.param burst_start={rate ? 1.1e-6 : 1e-6}
.csparam line_rate={rate}
.csparam unit_interval_ns={unit_interval*1e9}
.csparam burst_start_ns={burst_start*1e9}
* the post's pulse window: 0.88 of the rate's delay limits (1.6 to 2.4 ns at 250 mb/s, twice that
* at 125 mb/s), the width of an ideal allpass's transition pulse, and the largest distance of one
* pulse from the burst's median width
.csparam width_min_ns={rate ? 2.8 : 1.4}
.csparam width_max_ns={rate ? 4.2 : 2.1}
.csparam spread_ns={rate ? 0.4 : 0.2}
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
* pulse of each code on a repeating 11110000 at the line rate, comparators untrimmed at code 32
* (delay_trim.py)
* an instance holds its temperature only once an analysis has run
op
let corner_temp = @rsrc_p[temp]
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"
option temp=27
alter vsup dc=1.8

* the search keeps the logic in reset and cal low, and counts the rate's own code pins through
* their codes, one period of the pattern a code, the first transition two unit intervals after
* the code changes; the other rate's pins stay low
alter @vrst[pwl] = [ 0 0 2u 0 ]
alter @vhold[pwl] = [ 0 1.8 2u 1.8 ]
let first_edge = 2 * unit_interval_ns * 1e-9
let pattern_width = 4 * unit_interval_ns * 1e-9 - 0.5e-9
let code_window = 8 * unit_interval_ns * 1e-9
let search_end = 16 * code_window
let rate_level = 1.8 * line_rate
let dtrim_high = 1.8 * (1 - line_rate)
let dtrim125_high = 1.8 * line_rate
set line_rate = "$&line_rate"
set rate_level = "$&rate_level"
set first_edge = "$&first_edge"
set pattern_width = "$&pattern_width"
set code_window = "$&code_window"
set search_end = "$&search_end"
set dtrim_high = "$&dtrim_high"
set dtrim125_high = "$&dtrim125_high"
alter vrate dc=$rate_level
let trim_high_p = trim_base_p + 0.2
let trim_high_n = trim_base_n - 0.2
set trim_base_p = "$&trim_base_p"
set trim_base_n = "$&trim_base_n"
set trim_high_p = "$&trim_high_p"
set trim_high_n = "$&trim_high_n"
alter @vpat_p[pulse] = [ $trim_base_p $trim_high_p $first_edge 0.5n 0.5n $pattern_width $code_window ]
alter @vpat_n[pulse] = [ $trim_base_n $trim_high_n $first_edge 0.5n 0.5n $pattern_width $code_window ]
foreach bit 3 2 1 0
  let code_hold = code_window * 2^$bit
  let code_high = code_hold - 0.2e-9
  let code_period = 2 * code_hold
  set code_hold = "$&code_hold"
  set code_high = "$&code_high"
  set code_period = "$&code_period"
  alter @vdt{$bit}[pulse] = [ 0 $dtrim_high $code_hold 0.2n 0.2n $code_high $code_period ]
  alter @vde{$bit}[pulse] = [ 0 $dtrim125_high $code_hold 0.2n 0.2n $code_high $code_period ]
end
save v(pulse) v(inp) v(inn)
tran 200p $search_end
wrdata trim_wave.txt v(pulse) v(inp,inn)
* the search hands its code back as control lines; the stale file goes first, so a failed search
* stops the run at source
shell rm -f trim_code.sp
shell python3 $ROOT/benches/delay_trim.py trim_wave.txt trim_code.sp 1.8 $line_rate
source trim_code.sp
print dtrim_code
print trim_pulse_ns

* the burst at the corner's own temperature and supply, with the code found on the rate's pins
option temp=$corner_temp
alter vsup dc=$corner_vdd
alter @vrst[pwl] = [ 0 0 40n 0 40.2n $corner_vdd ]
alter @vhold[pwl] = [ 0 $corner_vdd 20n $corner_vdd 20.2n 0 ]
let rate_level = line_rate * $corner_vdd
set rate_level = "$&rate_level"
alter vrate dc=$rate_level
alter @vpat_p[pulse] = [ 0 0 $first_edge 0.5n 0.5n $pattern_width $code_window ]
alter @vpat_n[pulse] = [ 0 0 $first_edge 0.5n 0.5n $pattern_width $code_window ]
foreach bit 3 2 1 0
  let code_bit = floor(dtrim_code / 2^$bit) - 2 * floor(dtrim_code / 2^($bit + 1))
  let dtrim_bit = code_bit * (1 - line_rate) * $corner_vdd
  let dtrim125_bit = code_bit * line_rate * $corner_vdd
  set dtrim_bit = "$&dtrim_bit"
  set dtrim125_bit = "$&dtrim125_bit"
  alter @vdt{$bit}[pulse] = [ $dtrim_bit $dtrim_bit 0 0.2n 0.2n 1u 2u ]
  alter @vde{$bit}[pulse] = [ $dtrim125_bit $dtrim125_bit 0 0.2n 0.2n 1u 2u ]
end

* burst timing: the codes are read just before the burst, the supply over it
let burst_end = (burst_start_ns + 127 * unit_interval_ns) * 1e-9
let tran_end = burst_end + 22e-9
let supply_end = burst_end + 2e-9
let codes_at = burst_start_ns * 1e-9 - 10e-9
let burst_start = burst_start_ns * 1e-9
set burst_start = "$&burst_start"
set tran_end = "$&tran_end"
set supply_end = "$&supply_end"
set codes_at = "$&codes_at"

* only what the measures and the written waves read
save v(pulse) v(inp) v(inn) v(dnow) v(dlate) v(xfe.dly_p) v(xfe.dly_n) v(cal_done) v(vdd) i(vsup)
save v(trim_a5) v(trim_a4) v(trim_a3) v(trim_a2) v(trim_a1) v(trim_a0)
save v(trim_b5) v(trim_b4) v(trim_b3) v(trim_b2) v(trim_b1) v(trim_b0)
* a 200 ps step gives the mean pulse of a 100 ps one within 0.4 ps and the longest and shortest
* within 4 ps at tt and ff_cold, in less time (100 ps gave those of 50 ps within 1 ps at tt); the
* edges set the step where the pulses are
tran 200p $tran_end
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"

meas tran cal_done_s when v(cal_done)=$vhalf rise=1
let cal_done_ns = cal_done_s * 1e9
print cal_done_ns
let code_a = (v(trim_a5)*32+v(trim_a4)*16+v(trim_a3)*8+v(trim_a2)*4+v(trim_a1)*2+v(trim_a0))/v(vdd)
let code_b = (v(trim_b5)*32+v(trim_b4)*16+v(trim_b3)*8+v(trim_b2)*4+v(trim_b1)*2+v(trim_b0))/v(vdd)
meas tran trim_a_code find code_a at=$codes_at
meas tran trim_b_code find code_b at=$codes_at
meas tran supply_a avg i(vsup) from=$burst_start to=$supply_end
let power_mw = -supply_a * v(vdd)[0] * 1e3
print power_mw
echo "unit_interval_ns = $&unit_interval_ns" > pulse_window.txt
echo "width_min_ns = $&width_min_ns" >> pulse_window.txt
echo "width_max_ns = $&width_max_ns" >> pulse_window.txt
echo "spread_ns = $&spread_ns" >> pulse_window.txt
echo "burst_start_ns = $&burst_start_ns" >> pulse_window.txt
wrdata pulses.txt v(pulse) v(inp,inn)
wrdata channel.txt v(inp,inn) v(dnow) v(dlate) v(pulse) v(xfe.dly_p,xfe.dly_n)
.endc
.end
