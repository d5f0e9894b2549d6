offset of both decision paths at fixed trim codes, referred to the input
.include ../cells/frontend.spice

.param code_a=32 code_b=32
.param dtrim_code=8

vsup vdd 0 {vdd}

* slow ramps about zero: untrimmed at code 32 as in slicer_cal, then at the codes given
* the up and down ramps take the same time, so the paths' delays cancel in their mean
vsig_p src_p 0 pwl(0 1.2 20n 1.18 120n 1.22 220n 1.18 320n 1.192 420n 1.208 520n 1.192)
vsig_n src_n 0 pwl(0 1.2 20n 1.22 120n 1.18 220n 1.22 320n 1.208 420n 1.192 520n 1.208)
rsrc_p src_p inp 50
rsrc_n src_n inn 50

* cal low throughout, so the dacs carry their half step as after a calibration; the codes
* step from 32 to the given ones at 230 ns
vlcal lcal 0 0
vla5 la5 0 pwl(0 {vdd} 230n {vdd} 230.2n {vdd*(floor(code_a/32)-2*floor(code_a/64))})
vla4 la4 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_a/16)-2*floor(code_a/32))})
vla3 la3 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_a/8)-2*floor(code_a/16))})
vla2 la2 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_a/4)-2*floor(code_a/8))})
vla1 la1 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_a/2)-2*floor(code_a/4))})
vla0 la0 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_a/1)-2*floor(code_a/2))})
vlb5 lb5 0 pwl(0 {vdd} 230n {vdd} 230.2n {vdd*(floor(code_b/32)-2*floor(code_b/64))})
vlb4 lb4 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_b/16)-2*floor(code_b/32))})
vlb3 lb3 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_b/8)-2*floor(code_b/16))})
vlb2 lb2 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_b/4)-2*floor(code_b/8))})
vlb1 lb1 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_b/2)-2*floor(code_b/4))})
vlb0 lb0 0 pwl(0 0 230n 0 230.2n {vdd*(floor(code_b/1)-2*floor(code_b/2))})

.include held_codes.inc

* the step, tolerance and ramp lengths of slicer_cal
.option reltol=5e-4
.tran 200p 530n

.control
run
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"
let vin = v(inp) - v(inn)
meas tran a_up find vin when v(dnow)=$vhalf rise=1 from=20n to=122n
meas tran a_down find vin when v(dnow)=$vhalf fall=1 from=122n to=225n
meas tran b_up find vin when v(dlate)=$vhalf rise=1 from=20n to=122n
meas tran b_down find vin when v(dlate)=$vhalf fall=1 from=122n to=225n
meas tran a_up_held find vin when v(dnow)=$vhalf rise=1 from=320n to=422n
meas tran a_down_held find vin when v(dnow)=$vhalf fall=1 from=422n to=525n
meas tran b_up_held find vin when v(dlate)=$vhalf rise=1 from=320n to=422n
meas tran b_down_held find vin when v(dlate)=$vhalf fall=1 from=422n to=525n
let code_a = (v(trim_a5)*32+v(trim_a4)*16+v(trim_a3)*8+v(trim_a2)*4+v(trim_a1)*2+v(trim_a0))/v(vdd)
let code_b = (v(trim_b5)*32+v(trim_b4)*16+v(trim_b3)*8+v(trim_b2)*4+v(trim_b1)*2+v(trim_b0))/v(vdd)
meas tran trim_a_code find code_a at=310n
meas tran trim_b_code find code_b at=310n
.endc
.end
