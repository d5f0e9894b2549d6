* the comparator pair with its bias generator, cal low and both codes set by b5 and blo
xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
* allpass bias input
xmap ib_ap ib_ap 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vb5 b5 0 {b5*vdd}
vblo blo 0 {blo*vdd}
vlo lo 0 0
xbcal lo 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xba5 b5 0 0 vdd vdd ta5 sky130_fd_sc_hd__buf_2
xba4 blo 0 0 vdd vdd ta4 sky130_fd_sc_hd__buf_2
xba3 blo 0 0 vdd vdd ta3 sky130_fd_sc_hd__buf_2
xba2 blo 0 0 vdd vdd ta2 sky130_fd_sc_hd__buf_2
xba1 blo 0 0 vdd vdd ta1 sky130_fd_sc_hd__buf_2
xba0 blo 0 0 vdd vdd ta0 sky130_fd_sc_hd__buf_2
xbb5 b5 0 0 vdd vdd tb5 sky130_fd_sc_hd__buf_2
xbb4 blo 0 0 vdd vdd tb4 sky130_fd_sc_hd__buf_2
xbb3 blo 0 0 vdd vdd tb3 sky130_fd_sc_hd__buf_2
xbb2 blo 0 0 vdd vdd tb2 sky130_fd_sc_hd__buf_2
xbb1 blo 0 0 vdd vdd tb1 sky130_fd_sc_hd__buf_2
xbb0 blo 0 0 vdd vdd tb0 sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn b_inp b_inn vcm cal ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 dnow dlate ib_ca ib_cb slicer_pair

* recovery-block load
xload dnow dlate 0 0 vdd vdd pulse sky130_fd_sc_hd__xor2_1
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f
