* known-answer stand-ins for the kit cells and the bias that the slicer benches instantiate

.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
bout xi vgnd v = v(vpwr,vgnd)*u(v(a,vgnd) - v(vpwr,vgnd)/2)
rout xi x 100
cout x vgnd 10f
.ends

.subckt sky130_fd_sc_hd__xor2_1 a b vgnd vnb vpb vpwr x
rx x vgnd 10k
.ends

.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
ry y vgnd 10k
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rds d s 10k
.ends

.subckt bias_gen vdd vss inp inn vcm ib_ap ib_ca ib_cb vcm_ap
rsp inp vcm 20k
rsn inn vcm 20k
rap vdd ib_ap 100k
rca vdd ib_ca 100k
rcb vdd ib_cb 100k
rrefh vdd vcm_ap 50k
rrefl vcm_ap vss 100k
.ends
