static trip point of both decision paths at held trim codes, referred to the input
.include ../cells/frontend.spice

.param code_a=32 code_b=32
.param dtrim_code=8 in_cm=1.2

vsup vdd 0 {vdd}

* differential input from vdiff, through 50 ohm a side at the common mode
vcm_in cm 0 {in_cm}
vdiff diff 0 0
esrc_p src_p cm diff 0 0.5
esrc_n src_n cm diff 0 -0.5
rsrc_p src_p inp 50
rsrc_n src_n inn 50

* cal low, so the dacs carry their half step as after a calibration, and the codes as static levels
vlcal lcal 0 0
vla5 la5 0 {vdd*floor(code_a/32)}
vla4 la4 0 {vdd*(floor(code_a/16)-2*floor(code_a/32))}
vla3 la3 0 {vdd*(floor(code_a/8)-2*floor(code_a/16))}
vla2 la2 0 {vdd*(floor(code_a/4)-2*floor(code_a/8))}
vla1 la1 0 {vdd*(floor(code_a/2)-2*floor(code_a/4))}
vla0 la0 0 {vdd*(code_a-2*floor(code_a/2))}
vlb5 lb5 0 {vdd*floor(code_b/32)}
vlb4 lb4 0 {vdd*(floor(code_b/16)-2*floor(code_b/32))}
vlb3 lb3 0 {vdd*(floor(code_b/8)-2*floor(code_b/16))}
vlb2 lb2 0 {vdd*(floor(code_b/4)-2*floor(code_b/8))}
vlb1 lb1 0 {vdd*(floor(code_b/2)-2*floor(code_b/4))}
vlb0 lb0 0 {vdd*(code_b-2*floor(code_b/2))}

.include held_codes.inc

.control
save v(vdd) v(inp) v(inn) v(dnow) v(dlate) v(trim_a5) v(trim_a4) v(trim_a3) v(trim_a2) v(trim_a1) v(trim_a0)
+ v(trim_b5) v(trim_b4) v(trim_b3) v(trim_b2) v(trim_b1) v(trim_b0)

* the kit's hspice compatibility solves each point of a dc sweep afresh, about a second a point here,
* so a coarse sweep brackets each trip and a fine one across the bracket reads it; dnow and dlate move
* about 3 mv wide (a gain near 660 at ff_cold), so a point every 200 uv reads a trip within 0.1 uv of
* a point every 10 uv, and one every 500 uv within 3 uv

* held codes: a step of path b's trim is 0.9 to 2 mv at the input, so 8 mv either side still finds a
* residual several codes wide
dc vdiff -8m 8m 1m
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"
let high = v(vdd)[0]
set high = "$&high"
let code_a = (v(trim_a5)*32+v(trim_a4)*16+v(trim_a3)*8+v(trim_a2)*4+v(trim_a1)*2+v(trim_a0))/v(vdd)
let code_b = (v(trim_b5)*32+v(trim_b4)*16+v(trim_b3)*8+v(trim_b2)*4+v(trim_b1)*2+v(trim_b0))/v(vdd)
meas dc code_a_held find code_a at=0
meas dc code_b_held find code_b at=0
meas dc near_a_held when v(dnow)=$vhalf rise=1
meas dc last_a_held when v(dnow)=$vhalf cross=last
meas dc near_b_held when v(dlate)=$vhalf rise=1
meas dc last_b_held when v(dlate)=$vhalf cross=last
let edge = near_a_held - 1m
set from_a = "$&edge"
let edge = near_a_held + 1m
set to_a = "$&edge"
let edge = near_b_held - 1m
set from_b = "$&edge"
let edge = near_b_held + 1m
set to_b = "$&edge"

dc vdiff $from_a $to_a 200u
let vin = v(inp) - v(inn)
meas dc trip_a_held find vin when v(dnow)=$vhalf rise=1
dc vdiff $from_b $to_b 200u
let vin = v(inp) - v(inn)
meas dc trip_b_held find vin when v(dlate)=$vhalf rise=1

* code 32 on both paths over the trim range of path b, for the record
alter vla5 dc = $high
alter vlb5 dc = $high
foreach bit la4 la3 la2 la1 la0 lb4 lb3 lb2 lb1 lb0
  alter v$bit dc = 0
end
dc vdiff -70m 70m 5m
let code_a = (v(trim_a5)*32+v(trim_a4)*16+v(trim_a3)*8+v(trim_a2)*4+v(trim_a1)*2+v(trim_a0))/v(vdd)
let code_b = (v(trim_b5)*32+v(trim_b4)*16+v(trim_b3)*8+v(trim_b2)*4+v(trim_b1)*2+v(trim_b0))/v(vdd)
meas dc code_a_untrimmed find code_a at=0
meas dc code_b_untrimmed find code_b at=0
meas dc near_a_untrimmed when v(dnow)=$vhalf rise=1
meas dc last_a_untrimmed when v(dnow)=$vhalf cross=last
meas dc near_b_untrimmed when v(dlate)=$vhalf rise=1
meas dc last_b_untrimmed when v(dlate)=$vhalf cross=last
let edge = near_a_untrimmed - 5m
set from_a = "$&edge"
let edge = near_a_untrimmed + 5m
set to_a = "$&edge"
let edge = near_b_untrimmed - 5m
set from_b = "$&edge"
let edge = near_b_untrimmed + 5m
set to_b = "$&edge"

dc vdiff $from_a $to_a 500u
let vin = v(inp) - v(inn)
meas dc trip_a_untrimmed find vin when v(dnow)=$vhalf rise=1
dc vdiff $from_b $to_b 500u
let vin = v(inp) - v(inn)
meas dc trip_b_untrimmed find vin when v(dlate)=$vhalf rise=1
.endc
.end
