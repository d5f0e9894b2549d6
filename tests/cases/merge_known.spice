* three fingers of one pair side, one drawn the other way round, a finger with another gate,
* a resistor and a capacitor
.subckt pair vdd vss inp inn out
X0 out inp t vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=1 l=0.5
X1 t inp out vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.1 ps=1 w=1 l=0.5
X2 out inp t vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.3 ps=2 w=1 l=0.5
X3 out inn t vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 vdd out vss sky130_fd_pr__res_high_po_0p69 l=2
C0 out vss 1.5f
.ends pair
