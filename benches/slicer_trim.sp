slicer pair trim range and hysteresis from slow ramps

.param vdd=1.8
.param cm=1.2 b5=1 blo=0 shift_b=0

vdd vdd 0 {vdd}

* inputs: -45 mV to +45 mV and back, 20 mV/us, so 1 ns of delay moves a trip point by 0.02 mV
vp sp 0 pwl(0 {cm-0.0225} 0.1u {cm-0.0225} 4.6u {cm+0.0225} 4.7u {cm+0.0225} 9.2u {cm-0.0225})
vn sn 0 pwl(0 {cm+0.0225} 0.1u {cm+0.0225} 4.6u {cm-0.0225} 4.7u {cm-0.0225} 9.2u {cm+0.0225})
* comparator b's dac has twice the step, so its ramp is moved by shift_b to reach its end codes' trip points
vpb spb 0 pwl(0 {cm-0.0225+shift_b/2} 0.1u {cm-0.0225+shift_b/2} 4.6u {cm+0.0225+shift_b/2} 4.7u {cm+0.0225+shift_b/2} 9.2u {cm-0.0225+shift_b/2})
vnb snb 0 pwl(0 {cm+0.0225-shift_b/2} 0.1u {cm+0.0225-shift_b/2} 4.6u {cm-0.0225-shift_b/2} 4.7u {cm-0.0225-shift_b/2} 9.2u {cm+0.0225-shift_b/2})
rsa sp inp 50
rna sn inn 50
rsb spb b_inp 50
rnb snb b_inn 50

* bias and calibration state: cal low, codes from b5 and blo
.include pair_codes.inc

.control
save v(vdd) v(inp) v(inn) v(b_inp) v(b_inn) v(dnow) v(dlate)

* code 0
alterparam b5 = 0
alterparam blo = 0
alterparam shift_b = -0.04
reset
tran 1n 9.2u
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
let vda = v(inp) - v(inn)
let vdb = v(b_inp) - v(b_inn)
meas tran a0_r find vda when v(dnow)=$vhalf rise=1
meas tran a0_f find vda when v(dnow)=$vhalf fall=1
meas tran b0_r find vdb when v(dlate)=$vhalf rise=1
meas tran b0_f find vdb when v(dlate)=$vhalf fall=1
let trip_a0_mv = (a0_r + a0_f)*500
let trip_b0_mv = (b0_r + b0_f)*500
set ta0 = "$&trip_a0_mv"
set tb0 = "$&trip_b0_mv"
print trip_a0_mv trip_b0_mv

* code 32
alterparam b5 = 1
alterparam blo = 0
alterparam shift_b = 0
reset
tran 1n 9.2u
let vda = v(inp) - v(inn)
let vdb = v(b_inp) - v(b_inn)
meas tran a32_r find vda when v(dnow)=$vhalf rise=1
meas tran a32_f find vda when v(dnow)=$vhalf fall=1
meas tran b32_r find vdb when v(dlate)=$vhalf rise=1
meas tran b32_f find vdb when v(dlate)=$vhalf fall=1
let trip_a32_mv = (a32_r + a32_f)*500
let trip_b32_mv = (b32_r + b32_f)*500
set ta32 = "$&trip_a32_mv"
set tb32 = "$&trip_b32_mv"
print trip_a32_mv trip_b32_mv
unlet hysteresis_mv
let hysteresis_mv = (a32_r - a32_f)*1000
print hysteresis_mv
unlet hysteresis_mv
let hysteresis_mv = (b32_r - b32_f)*1000
print hysteresis_mv

* code 63
alterparam b5 = 1
alterparam blo = 1
alterparam shift_b = 0.04
reset
tran 1n 9.2u
let vda = v(inp) - v(inn)
let vdb = v(b_inp) - v(b_inn)
meas tran a63_r find vda when v(dnow)=$vhalf rise=1
meas tran a63_f find vda when v(dnow)=$vhalf fall=1
meas tran b63_r find vdb when v(dlate)=$vhalf rise=1
meas tran b63_f find vdb when v(dlate)=$vhalf fall=1
let trip_a63_mv = (a63_r + a63_f)*500
let trip_b63_mv = (b63_r + b63_f)*500
print trip_a63_mv trip_b63_mv

* a higher code moves the trip point up
unlet range_mv
let range_mv = $ta32 - $ta0
print range_mv
unlet range_mv
let range_mv = trip_a63_mv - $ta32
print range_mv
unlet range_mv
let range_mv = $tb32 - $tb0
print range_mv
unlet range_mv
let range_mv = trip_b63_mv - $tb32
print range_mv
unlet step_mv
let step_mv = (trip_a63_mv - $ta0)/63
print step_mv
unlet step_mv
let step_mv = (trip_b63_mv - $tb0)/63
print step_mv
.endc

.end
