* comparator pair with known static trip points and output stages: each path's first inverter
* node d2 follows the input through a second-order lowpass of set q at 500 mhz, and its decision
* toggles with set period while the input stays within band of the trip point after 1 ns

.subckt slicer_pair vdd vss a_inp a_inn b_inp b_inn vcm cal trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 dnow dlate ib_ca ib_cb
xca vdd vss a_inp a_inn dnow known_comparator trip={trip_a} band={band_a} period={period_a} q={q_a}
xcb vdd vss b_inp b_inn dlate known_comparator trip={trip_b} band={band_b} period={period_b} q={q_b}
.ends

.subckt known_comparator vdd vss inp inn out trip=0 band=0 period=1n q=0.5
bgain g vss v = 75*(v(inp,inn) - trip)
rq g l {318.3/q}
lq l d2 101.3n
cq d2 vss 1p
bout out vss v = v(vdd,vss)*(0.5 + 0.5*tanh(2000*(v(inp,inn) - trip)
+ + 1000*u(time - 1n)*u(band - abs(v(inp,inn) - trip))*sin(2*pi*time/period)))
.ends
