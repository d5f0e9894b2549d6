untrimmed offset and trim range of both decision paths, referred to the input
.include ../cells/frontend.spice

.param dtrim_code=8

vsup vdd 0 {vdd}

* three windows of slow ramps at 1 mV/ns, up and back at equal rates so the paths' delays cancel in the mean:
* code 32 over -50 to +50 mV, code 0 over -130 to +30 mV, code 63 over -30 to +130 mV
* each end is held 10 ns, longer than a path's delay, before the ramp turns
vsig_p src_p 0 pwl(0 1.175 20n 1.175 120n 1.225 130n 1.225 230n 1.175
+ 240n 1.215 250n 1.215 410n 1.135 420n 1.135 580n 1.215
+ 590n 1.185 600n 1.185 760n 1.265 770n 1.265 930n 1.185 940n 1.185)
vsig_n src_n 0 pwl(0 1.225 20n 1.225 120n 1.175 130n 1.175 230n 1.225
+ 240n 1.185 250n 1.185 410n 1.265 420n 1.265 580n 1.185
+ 590n 1.215 600n 1.215 760n 1.135 770n 1.135 930n 1.215 940n 1.215)
rsrc_p src_p inp 50
rsrc_n src_n inn 50

* cal low, so both dacs carry their half step: code 32 with the half step in is the untrimmed state
vcal cal 0 0

* trim codes 32, 0 and 63 in turn, on both paths
vmsb msb 0 pwl(0 {vdd} 232n {vdd} 232.2n 0 582n 0 582.2n {vdd})
vlsb lsb 0 pwl(0 0 582n 0 582.2n {vdd})

* delay trim from the fuse register, static
vdt3 dtrim3 0 {vdd*floor(dtrim_code/8)}
vdt2 dtrim2 0 {vdd*(floor(dtrim_code/4)-2*floor(dtrim_code/8))}
vdt1 dtrim1 0 {vdd*(floor(dtrim_code/2)-2*floor(dtrim_code/4))}
vdt0 dtrim0 0 {vdd*(dtrim_code-2*floor(dtrim_code/2))}

* line rate low, at 250 mb/s, and the 125 mb/s delay trim at code 0, through kit buffers
xbrate low 0 0 vdd vdd rate sky130_fd_sc_hd__buf_2
xbe3 low 0 0 vdd vdd dtrim125_3 sky130_fd_sc_hd__buf_2
xbe2 low 0 0 vdd vdd dtrim125_2 sky130_fd_sc_hd__buf_2
xbe1 low 0 0 vdd vdd dtrim125_1 sky130_fd_sc_hd__buf_2
xbe0 low 0 0 vdd vdd dtrim125_0 sky130_fd_sc_hd__buf_2
vlow low 0 0

xfe vdd 0 inp inn rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim125_3 dtrim125_2 dtrim125_1 dtrim125_0 cal
+ msb lsb lsb lsb lsb lsb
+ msb lsb lsb lsb lsb lsb dnow dlate frontend

* recovery-block load
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f
xxor dnow dlate 0 0 vdd vdd pulse sky130_fd_sc_hd__xor2_1

.tran 0.5n 940n

.control
save v(vdd) v(inp) v(inn) v(dnow) v(dlate)
run
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
let vin = v(inp) - v(inn)

* every crossing has its own name, so a crossing that is not found leaves no value behind
meas tran a32_up find vin when v(dnow)=$vhalf rise=1 from=20n to=130n
meas tran a32_down find vin when v(dnow)=$vhalf fall=1 from=130n to=235n
meas tran b32_up find vin when v(dlate)=$vhalf rise=1 from=20n to=130n
meas tran b32_down find vin when v(dlate)=$vhalf fall=1 from=130n to=235n
meas tran a0_down find vin when v(dnow)=$vhalf fall=1 from=250n to=420n
meas tran a0_up find vin when v(dnow)=$vhalf rise=1 from=420n to=585n
meas tran b0_down find vin when v(dlate)=$vhalf fall=1 from=250n to=420n
meas tran b0_up find vin when v(dlate)=$vhalf rise=1 from=420n to=585n
meas tran a63_up find vin when v(dnow)=$vhalf rise=1 from=600n to=770n
meas tran a63_down find vin when v(dnow)=$vhalf fall=1 from=770n to=940n
meas tran b63_up find vin when v(dlate)=$vhalf rise=1 from=600n to=770n
meas tran b63_down find vin when v(dlate)=$vhalf fall=1 from=770n to=940n

let trip_a32 = (a32_up + a32_down)*500
let trip_a0 = (a0_up + a0_down)*500
let trip_a63 = (a63_up + a63_down)*500
let trip_b32 = (b32_up + b32_down)*500
let trip_b0 = (b0_up + b0_down)*500
let trip_b63 = (b63_up + b63_down)*500

* a higher code moves the trip point up; the range is the smaller side
let side_a = vector(2)
let side_a[0] = trip_a32 - trip_a0
let side_a[1] = trip_a63 - trip_a32
let side_b = vector(2)
let side_b[0] = trip_b32 - trip_b0
let side_b[1] = trip_b63 - trip_b32
let range_a = vecmin(side_a)
let range_b = vecmin(side_b)

* a dac that moves the trip point the wrong way gives no range
if range_a gt 0
  let offset_a_mv = trip_a32
  let range_a_mv = range_a
  let offset_ratio_a = offset_a_mv/range_a_mv
  print offset_a_mv range_a_mv offset_ratio_a
else
  echo "Error: path a trim range is not positive"
end
if range_b gt 0
  let offset_b_mv = trip_b32
  let range_b_mv = range_b
  let offset_ratio_b = offset_b_mv/range_b_mv
  print offset_b_mv range_b_mv offset_ratio_b
else
  echo "Error: path b trim range is not positive"
end
.endc

.end
