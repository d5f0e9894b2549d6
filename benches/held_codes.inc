* kit buffers from the levels on lcal, la5 to la0 and lb5 to lb0 into the front end, in the order
* of logic.inc, so that a mismatch sample draws exactly as in slicer_cal
xbcal lcal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xba5 la5 0 0 vdd vdd trim_a5 sky130_fd_sc_hd__buf_2
xba4 la4 0 0 vdd vdd trim_a4 sky130_fd_sc_hd__buf_2
xba3 la3 0 0 vdd vdd trim_a3 sky130_fd_sc_hd__buf_2
xba2 la2 0 0 vdd vdd trim_a2 sky130_fd_sc_hd__buf_2
xba1 la1 0 0 vdd vdd trim_a1 sky130_fd_sc_hd__buf_2
xba0 la0 0 0 vdd vdd trim_a0 sky130_fd_sc_hd__buf_2
xbb5 lb5 0 0 vdd vdd trim_b5 sky130_fd_sc_hd__buf_2
xbb4 lb4 0 0 vdd vdd trim_b4 sky130_fd_sc_hd__buf_2
xbb3 lb3 0 0 vdd vdd trim_b3 sky130_fd_sc_hd__buf_2
xbb2 lb2 0 0 vdd vdd trim_b2 sky130_fd_sc_hd__buf_2
xbb1 lb1 0 0 vdd vdd trim_b1 sky130_fd_sc_hd__buf_2
xbb0 lb0 0 0 vdd vdd trim_b0 sky130_fd_sc_hd__buf_2

* fuse register bits of the delay trim, static during a run
xbd3 ldt3 0 0 vdd vdd dtrim3 sky130_fd_sc_hd__buf_2
xbd2 ldt2 0 0 vdd vdd dtrim2 sky130_fd_sc_hd__buf_2
xbd1 ldt1 0 0 vdd vdd dtrim1 sky130_fd_sc_hd__buf_2
xbd0 ldt0 0 0 vdd vdd dtrim0 sky130_fd_sc_hd__buf_2
vdt3 ldt3 0 {vdd*floor(dtrim_code/8)}
vdt2 ldt2 0 {vdd*(floor(dtrim_code/4)-2*floor(dtrim_code/8))}
vdt1 ldt1 0 {vdd*(floor(dtrim_code/2)-2*floor(dtrim_code/4))}
vdt0 ldt0 0 {vdd*(dtrim_code-2*floor(dtrim_code/2))}

* line rate low, at 250 mb/s, and the 125 mb/s delay trim at code 0
xbrate low 0 0 vdd vdd rate sky130_fd_sc_hd__buf_2
xbe3 low 0 0 vdd vdd dtrim125_3 sky130_fd_sc_hd__buf_2
xbe2 low 0 0 vdd vdd dtrim125_2 sky130_fd_sc_hd__buf_2
xbe1 low 0 0 vdd vdd dtrim125_1 sky130_fd_sc_hd__buf_2
xbe0 low 0 0 vdd vdd dtrim125_0 sky130_fd_sc_hd__buf_2
vlow low 0 0

* the front end with its output loads: one xor2_1 input each and 20 fF of wire
xfe vdd 0 inp inn rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim125_3 dtrim125_2 dtrim125_1 dtrim125_0 cal
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 dnow dlate frontend
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f
xxor dnow dlate 0 0 vdd vdd pulse sky130_fd_sc_hd__xor2_1
xload pulse 0 0 vdd vdd pulse_b sky130_fd_sc_hd__inv_1
cw_pulse pulse 0 10f
