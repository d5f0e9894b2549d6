* blocks with known static trip points: each path trips at offset_x + (code - 32) times step_x, in volts
* at the input, with a gain of 660 there as in the drawn pair at ff_cold; the allpass passes its input
* through, and neither path has hysteresis

.subckt allpass vdd vss inp inn outp outn vcm vcm_ap cal rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim125_3 dtrim125_2 dtrim125_1 dtrim125_0 ib
ep outp vss inp vss 1
en outn vss inn vss 1
rref vcm_ap vss 10k
.ends

.subckt slicer_pair vdd vss a_inp a_inn b_inp b_inn vcm cal trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 dnow dlate ib_ca ib_cb
* the code of each path from its trim bits, which the kit buffers drive to the rails
bcode_a code_a vss v = (32*v(trim_a5) + 16*v(trim_a4) + 8*v(trim_a3) + 4*v(trim_a2) + 2*v(trim_a1) + v(trim_a0))/v(vdd,vss)
bcode_b code_b vss v = (32*v(trim_b5) + 16*v(trim_b4) + 8*v(trim_b3) + 4*v(trim_b2) + 2*v(trim_b1) + v(trim_b0))/v(vdd,vss)

bnow dnow vss v = v(vdd,vss)*(0.5 + 0.5*tanh(730*(v(a_inp,a_inn) - {offset_a} - (v(code_a)-32)*{step_a})))
blate dlate vss v = v(vdd,vss)*(0.5 + 0.5*tanh(730*(v(b_inp,b_inn) - {offset_b} - (v(code_b)-32)*{step_b})))
.ends

.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
ry y vgnd 10k
.ends
