* slicer pair comparator delay at 10 mV overdrive

.param vdd=1.8
.param cm=1.2 ramp=1 step=0 trip_a=0 trip_b=0 overdrive=0.01
.param b5=1 blo=0
* comparator b's common mode, the same as a's unless set
.param cm_b={cm}

vdd vdd 0 {vdd}

* inputs: a slow ramp finds each trip point, then steps of -100 mV to +overdrive at 10 ns,
* +100 mV at 20 ns and -overdrive at 30 ns about it; each side is a ramp source in series with a step source
* the overdrive defaults to the 10 mV of the comparator_delay row
vpa ra 0 dc {cm} pwl(0 {cm-ramp*0.0125} 2.5u {cm+ramp*0.0125})
vpas spa ra dc 0 pwl(0 {step*(trip_a-0.1)/2} 10n {step*(trip_a-0.1)/2} 10.5n {step*(trip_a+overdrive)/2} 20n {step*(trip_a+overdrive)/2} 20.5n {step*(trip_a+0.1)/2} 30n {step*(trip_a+0.1)/2} 30.5n {step*(trip_a-overdrive)/2})
vna rna 0 dc {cm} pwl(0 {cm+ramp*0.0125} 2.5u {cm-ramp*0.0125})
vnas sna rna dc 0 pwl(0 {-step*(trip_a-0.1)/2} 10n {-step*(trip_a-0.1)/2} 10.5n {-step*(trip_a+overdrive)/2} 20n {-step*(trip_a+overdrive)/2} 20.5n {-step*(trip_a+0.1)/2} 30n {-step*(trip_a+0.1)/2} 30.5n {-step*(trip_a-overdrive)/2})
vpb rb 0 dc {cm_b} pwl(0 {cm_b-ramp*0.0125} 2.5u {cm_b+ramp*0.0125})
vpbs spb rb dc 0 pwl(0 {step*(trip_b-0.1)/2} 10n {step*(trip_b-0.1)/2} 10.5n {step*(trip_b+overdrive)/2} 20n {step*(trip_b+overdrive)/2} 20.5n {step*(trip_b+0.1)/2} 30n {step*(trip_b+0.1)/2} 30.5n {step*(trip_b-overdrive)/2})
vnb rnb 0 dc {cm_b} pwl(0 {cm_b+ramp*0.0125} 2.5u {cm_b-ramp*0.0125})
vnbs snb rnb dc 0 pwl(0 {-step*(trip_b-0.1)/2} 10n {-step*(trip_b-0.1)/2} 10.5n {-step*(trip_b+overdrive)/2} 20n {-step*(trip_b+overdrive)/2} 20.5n {-step*(trip_b+0.1)/2} 30n {-step*(trip_b+0.1)/2} 30.5n {-step*(trip_b-overdrive)/2})
rsa spa inp 50
rna sna inn 50
rsb spb b_inp 50
rnb snb b_inn 50

* bias and calibration state: code 32, cal low
.include pair_codes.inc

.control
save v(vdd) v(inp) v(inn) v(b_inp) v(b_inn) v(dnow) v(dlate)

* trip points from a 20 mV/us ramp, where 1 ns of delay is 0.02 mV
tran 1n 2.5u
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
let vda = v(inp) - v(inn)
let vdb = v(b_inp) - v(b_inn)
meas tran trip_a find vda when v(dnow)=$vhalf rise=1
meas tran trip_b find vdb when v(dlate)=$vhalf rise=1
set trip_a = "$&trip_a"
set trip_b = "$&trip_b"
alterparam ramp = 0
alterparam step = 1
alterparam trip_a = $trip_a
alterparam trip_b = $trip_b
reset

tran 5p 40n
let vda = v(inp) - v(inn)
let vdb = v(b_inp) - v(b_inn)
meas tran in_a_r when vda=$trip_a cross=1
meas tran in_a_f when vda=$trip_a cross=2
meas tran in_b_r when vdb=$trip_b cross=1
meas tran in_b_f when vdb=$trip_b cross=2
meas tran out_a_r when v(dnow)=$vhalf rise=1
meas tran out_a_f when v(dnow)=$vhalf fall=1
meas tran out_b_r when v(dlate)=$vhalf rise=1
meas tran out_b_f when v(dlate)=$vhalf fall=1

* a failed measure leaves no value, so each figure is cleared before it is made
unlet delay_ns
let delay_ns = (out_a_r - in_a_r)*1e9
print delay_ns
unlet delay_ns
let delay_ns = (out_a_f - in_a_f)*1e9
print delay_ns
unlet delay_ns
let delay_ns = (out_b_r - in_b_r)*1e9
print delay_ns
unlet delay_ns
let delay_ns = (out_b_f - in_b_f)*1e9
print delay_ns

* path skew on each edge, a less b
let path_a_rise_ns = (out_a_r - in_a_r)*1e9
let path_a_fall_ns = (out_a_f - in_a_f)*1e9
let path_b_rise_ns = (out_b_r - in_b_r)*1e9
let path_b_fall_ns = (out_b_f - in_b_f)*1e9
print path_a_rise_ns path_a_fall_ns path_b_rise_ns path_b_fall_ns
let skew_rise_ns = path_a_rise_ns - path_b_rise_ns
let skew_fall_ns = path_a_fall_ns - path_b_fall_ns
print skew_rise_ns skew_fall_ns
unlet skew_ns
let skew_ns = abs(skew_rise_ns)
print skew_ns
unlet skew_ns
let skew_ns = abs(skew_fall_ns)
print skew_ns
let trip_a_mv = $trip_a*1e3
let trip_b_mv = $trip_b*1e3
print trip_a_mv trip_b_mv
.endc

.end
