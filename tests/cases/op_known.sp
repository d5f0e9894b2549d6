known operating points for the allpass operating-point bench

* level-1 stand-ins under the kit's device names, so that the bench's device paths resolve and
* vdsat is exactly vgs less vto
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nlevel1 w=1u l=1u
.model nlevel1 nmos level=1 vto=0.5 kp=100u
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b plevel1 w=1u l=1u
.model plevel1 pmos level=1 vto=-0.5 kp=50u
.ends sky130_fd_pr__pfet_01v8

.subckt known vdd ib_ap
* node pairs: a at 1.23 v common mode, b at 1.16 v
vap ap 0 1.25
van an 0 1.21
vbp bp 0 1.15
vbn bn 0 1.17

* nfets at vgs 0.8 v (vdsat 0.3 v): vds 1.0 v saturated, 0.1 v in triode
vgn gn 0 0.8
vdns dns 0 1.0
vdnt dnt 0 0.1
xnsat dns gn 0 0 sky130_fd_pr__nfet_01v8
xntri dnt gn 0 0 sky130_fd_pr__nfet_01v8

* pfets at vsg 0.8 v: vsd 1.0 v saturated, 0.1 v in triode
vgp gp 0 1.0
vdps dps 0 0.8
vdpt dpt 0 1.7
xpsat dps gp vdd vdd sky130_fd_pr__pfet_01v8
xptri dpt gp vdd vdd sky130_fd_pr__pfet_01v8

* bias diode
xmb ib_ap ib_ap 0 0 sky130_fd_pr__nfet_01v8
.ends known

vvdd vdd 0 1.8
vvcm vcm 0 1.2
vvcm_ap vcm_ap 0 1.2
vdlyp dlyp 0 1.2005
vdlyn dlyn 0 1.1995
iib vdd ib_ap 20u
xap vdd ib_ap known
