line rate change: a burst at one rate, the rate changed and calibration run again while idle, then a PRBS7 burst at the other
.include ../cells/frontend.spice
.include logic.inc
.include channel_stimulus.inc
.param pattern=0
.include channel_runs.inc

* rate is the first burst's, low at 250 mb/s and high at 125 mb/s; the judged prbs7 burst runs at
* the other. each rate's delay trim code comes from its own search below
.param rate=0 dtrim_code=8 dtrim125_code=8
.param first_interval={rate ? 8e-9 : 4e-9}
* the bursts' sources are already in place during the trim searches, the longer of which ends at
* 1024 ns, so the first burst starts after it
.param first_start=1.1u
.param unit_interval={rate ? 4e-9 : 8e-9}
.param burst_start=2.5u
.csparam first_rate={rate}
.csparam unit_interval_ns={unit_interval*1e9}
.csparam burst_start_ns={burst_start*1e9}
* the post's pulse window at the second burst's rate, as in the channel bench
.csparam width_min_ns={rate ? 1.4 : 2.8}
.csparam width_max_ns={rate ? 2.1 : 4.2}
.csparam spread_ns={rate ? 0.2 : 0.4}
.csparam corner_vdd={vdd}
.csparam trim_base_p={1.1-in_cm+in_swing}
.csparam trim_base_n={1.3-in_cm-in_swing}

vsup vdd 0 {vdd}

* limiting amplifier output, 50 ohm each side. the pattern sources carry the delay trim's
* repeating 11110000 and are zero afterwards; the first burst's source sits above them
vpat_p pat_p src_p 0
vpat_n pat_n src_n 0
rsrc_p first_p inp 50
rsrc_n first_n inn 50

* first burst, 1111000011001010 at the first rate, on top of the idle zero; the n side mirrors it
vfirst_p first_p pat_p pwl(0 0
+ {first_start} 0 {first_start+in_ramp} {2*in_swing}
+ {first_start+4*first_interval} {2*in_swing} {first_start+4*first_interval+in_ramp} 0
+ {first_start+8*first_interval} 0 {first_start+8*first_interval+in_ramp} {2*in_swing}
+ {first_start+10*first_interval} {2*in_swing} {first_start+10*first_interval+in_ramp} 0
+ {first_start+12*first_interval} 0 {first_start+12*first_interval+in_ramp} {2*in_swing}
+ {first_start+13*first_interval} {2*in_swing} {first_start+13*first_interval+in_ramp} 0
+ {first_start+14*first_interval} 0 {first_start+14*first_interval+in_ramp} {2*in_swing}
+ {first_start+15*first_interval} {2*in_swing} {first_start+15*first_interval+in_ramp} 0)
efirst_n first_n pat_n first_p pat_p -1

vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd})
vreq req_src 0 0

* cal is held low at first, so the trim searches see the allpass connected
vhold hold_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
abridge_hold [hold_src] [dhold] logic_in
ahold_n dhold dhold_n logic_inv
ahold [scal dhold_n] qcal hold_gate
.model logic_inv d_inverter rise_delay=1p fall_delay=1p
.model hold_gate d_and rise_delay=1p fall_delay=1p

.control
* an instance holds its temperature only once an analysis has run
op
let corner_temp = @rsrc_p[temp]
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"
set first_rate = "$&first_rate"

* delay trim at each rate as in the channel bench, 125 mb/s first, each on its own code pins
option temp=27
alter vsup dc=1.8
alter @vrst[pwl] = [ 0 0 2u 0 ]
alter @vhold[pwl] = [ 0 1.8 2u 1.8 ]
let trim_high_p = trim_base_p + 0.2
let trim_high_n = trim_base_n - 0.2
set trim_base_p = "$&trim_base_p"
set trim_base_n = "$&trim_base_n"
set trim_high_p = "$&trim_high_p"
set trim_high_n = "$&trim_high_n"
save v(pulse) v(inp) v(inn)
foreach search_rate 1 0
  let search_interval = 4e-9 * (1 + $search_rate)
  let first_edge = 2 * search_interval
  let pattern_width = 4 * search_interval - 0.5e-9
  let code_window = 8 * search_interval
  let search_end = 16 * code_window
  let rate_level = 1.8 * $search_rate
  let dtrim_high = 1.8 * (1 - $search_rate)
  let dtrim125_high = 1.8 * $search_rate
  set rate_level = "$&rate_level"
  set first_edge = "$&first_edge"
  set pattern_width = "$&pattern_width"
  set code_window = "$&code_window"
  set search_end = "$&search_end"
  set dtrim_high = "$&dtrim_high"
  set dtrim125_high = "$&dtrim125_high"
  alter vrate dc=$rate_level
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
  tran 200p $search_end
  wrdata trim_wave.txt v(pulse) v(inp,inn)
  shell rm -f trim_code.sp
  shell python3 $ROOT/benches/delay_trim.py trim_wave.txt trim_code.sp 1.8 $search_rate
  source trim_code.sp
  if $search_rate eq 1
    set dtrim125_found = "$&dtrim_code"
  else
    set dtrim_found = "$&dtrim_code"
  end
end
* vectors stay with the plot of their analysis, so the codes cross into the next one as variables
let dtrim_code = $dtrim_found
let dtrim125_code = $dtrim125_found
print dtrim_code dtrim125_code

* both codes on their pins, the first rate until 1.3 us, then the other one, and a new request
* for calibration at 1.4 us, once the first burst is over and the allpass has settled
option temp=$corner_temp
alter vsup dc=$corner_vdd
alter @vrst[pwl] = [ 0 0 40n 0 40.2n $corner_vdd ]
alter @vhold[pwl] = [ 0 $corner_vdd 20n $corner_vdd 20.2n 0 ]
alter @vpat_p[pulse] = [ 0 0 $first_edge 0.5n 0.5n $pattern_width $code_window ]
alter @vpat_n[pulse] = [ 0 0 $first_edge 0.5n 0.5n $pattern_width $code_window ]
foreach bit 3 2 1 0
  let dtrim_bit = (floor(dtrim_code / 2^$bit) - 2 * floor(dtrim_code / 2^($bit + 1))) * $corner_vdd
  let dtrim125_bit = (floor(dtrim125_code / 2^$bit) - 2 * floor(dtrim125_code / 2^($bit + 1))) * $corner_vdd
  set dtrim_bit = "$&dtrim_bit"
  set dtrim125_bit = "$&dtrim125_bit"
  alter @vdt{$bit}[pulse] = [ $dtrim_bit $dtrim_bit 0 0.2n 0.2n 10u 20u ]
  alter @vde{$bit}[pulse] = [ $dtrim125_bit $dtrim125_bit 0 0.2n 0.2n 10u 20u ]
end
let first_level = first_rate * $corner_vdd
let second_level = (1 - first_rate) * $corner_vdd
set first_level = "$&first_level"
set second_level = "$&second_level"
alter @vrate[pulse] = [ $first_level $second_level 1.3u 0.2n 0.2n 10u 20u ]
alter @vreq[pulse] = [ 0 $corner_vdd 1.4u 0.2n 0.2n 10u 20u ]

save v(pulse) v(inp) v(inn) v(cal_done) v(vdd) i(vsup)
save v(trim_a5) v(trim_a4) v(trim_a3) v(trim_a2) v(trim_a1) v(trim_a0)
save v(trim_b5) v(trim_b4) v(trim_b3) v(trim_b2) v(trim_b1) v(trim_b0)
let burst_end = (burst_start_ns + 127 * unit_interval_ns) * 1e-9
let tran_end = burst_end + 22e-9
let supply_end = burst_end + 2e-9
let codes_at = burst_start_ns * 1e-9 - 10e-9
let burst_start = burst_start_ns * 1e-9
set tran_end = "$&tran_end"
set supply_end = "$&supply_end"
set codes_at = "$&codes_at"
set burst_start = "$&burst_start"
tran 200p $tran_end
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"

* the first calibration, then the one requested: cal_done must fall after the request and rise
* again before the second burst
meas tran cal_done_s when v(cal_done)=$vhalf rise=1
let cal_done_ns = cal_done_s * 1e9
print cal_done_ns
let code_a = (v(trim_a5)*32+v(trim_a4)*16+v(trim_a3)*8+v(trim_a2)*4+v(trim_a1)*2+v(trim_a0))/v(vdd)
let code_b = (v(trim_b5)*32+v(trim_b4)*16+v(trim_b3)*8+v(trim_b2)*4+v(trim_b1)*2+v(trim_b0))/v(vdd)
meas tran trim_a_first_code find code_a at=1090n
meas tran trim_b_first_code find code_b at=1090n
let recal_start_s = 0
let recal_done_s = 0
meas tran recal_start_s when v(cal_done)=$vhalf fall=1 from=1.4u
meas tran recal_done_s when v(cal_done)=$vhalf rise=1 from=1.4u
if recal_start_s gt 1.4e-6 and recal_done_s gt recal_start_s and recal_done_s lt $burst_start
  let recal_completed = 1
  let recal_done_ns = (recal_done_s - 1.4e-6) * 1e9
  print recal_done_ns
else
  let recal_completed = 0
  echo "Error: calibration did not run again after the rate change, or ran into the second burst"
end
print recal_completed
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
.endc
.end
