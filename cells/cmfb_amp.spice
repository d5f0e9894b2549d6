* continuous-time common-mode feedback amplifier
* vcmfb rises with the sensed common mode and drives the gates of the pmos loads. its output is
* high impedance, and the miller capacitors that the allpass places from vcmfb to each output pair
* set the loop's unity-gain frequency at gm/cc, since the load gates alone are far too slow a pole
.subckt cmfb_amp vdd vss outp outn vcm vcmfb ib

* common-mode sense
xr1 outp sense vss sky130_fd_pr__res_high_po w=0.35 l=214 $ 200 kohm, light load on the integrator
xr2 outn sense vss sky130_fd_pr__res_high_po w=0.35 l=214 $ matched to xr1

* degenerated pair against vcm
xm1 fold sense srcs vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for a low vgs, saturated at ss_cold
xm2 vdd vcm srcr vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xm1
xr3 srcs srcr vss sky130_fd_pr__res_high_po w=0.35 l=171 $ 160 kohm, about 6 uS for the miller loop
xm3 srcs ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, half the bias diode
xm4 srcr ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm3

* output mirror and sink
xm5 fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, its drop leaves xm1 saturated
xm6 vcmfb fold vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xm5
xm7 vcmfb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, balances xm6 at zero error

.ends cmfb_amp
