* fully differential gm-c allpass, h(s) = (s^2 - s w0/q + w0^2)/(s^2 + s w0/q + w0^2), q^2 = 1/3
.include gm_cell.spice
.include cmfb_amp.spice

.subckt allpass vdd vss inp inn outp outn vcm vcm_ap cal dtrim3 dtrim2 dtrim1 dtrim0 ib

* bias diode, mirrored to every tail
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA reference for the tails, wide so every tail keeps 0.18 v of vdsat at ss_lowrc_hot

* input switches, the input tied to vcm while cal is high
xmi1 calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter
xmi2 calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverter
xms1 inp calb ainp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak at 1.2 v, the pfet carries the gate
xms2 inp cal ainp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low resistance into the input gates
xms3 inn calb ainn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xms1
xms4 inn cal ainn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xms2
xms5 ainp cal vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shunt, only charges gates
xms6 ainp calb vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt
xms7 ainn cal vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shunt
xms8 ainn calb vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt
cw_ainp ainp vss 5f
cw_ainn ainn vss 5f

* bandpass node: c1 dv1/dt = g1 vin - gq v1 - g21 v2
* linear range is carried by degeneration and current: each integrator cell stays within 10% of its
* gain to 1.25 to 1.55 times its largest swing at 800 mv, the most that the power budget allows. the
* bandpass node stays at full scale, since the summer gains g12's offset by its bandpass weight.
* the damping is a resistor, linear at any swing and free of offset
xg1 vdd vss ainp ainn bpp bpn vcmfb1 ib gm_cell slices=16 lres=10.9 $ 1.71 mS, linear to 0.50 v at 440 uA a tail, 1.25 times the input
xrq bpp bpn vss sky130_fd_pr__res_high_po w=1.41 l=6.23 $ gq, sets q with the node's own loss
xg21 vdd vss lpn lpp bpp bpn vcmfb1 ib gm_cell slices=20 lres=14.7 lin=0.15 $ 1.72 mS, linear to 0.63 v, 1.45 times its swing; it sinks g1's whole current at dc; short, for the least load on the lowpass node
cw_bpp bpp vss 8f
cw_bpn bpn vss 8f

* lowpass node: c2 dv2/dt = g12 v1
* g21 over g12 is near 4.7, so the lowpass node swings about 1.1 times the input
xg12 vdd vss bpp bpn lpp lpn vcmfb2 ib gm_cell slices=5 lres=19.3 lcross=60 ltail=2 wtail=0.74 lload=2 lin=0.35 $ 0.37 mS, linear to 0.80 v, 1.55 times its swing; long pair, tails and loads for offset
cw_lpp lpp vss 4f
cw_lpn lpn vss 4f

* summer: out = in - 2 bp into a resistor of 2/g
xsin vdd vss ainp ainn outp outn vcmfb3 ib gm_cell slices=10 lres=19.7 ltail=2 wtail=0.74 $ 0.72 mS, linear to 0.80 v, twice the input
xsbp1 vdd vss bpn bpp outp outn vcmfb3 ib gm_cell slices=6 lres=7.3 ltail=2 wtail=0.74 lin=0.35 $ 0.82 mS each, may limit in the undershoot, 1 ns before the crossing
xsbp2 vdd vss bpn bpp outp outn vcmfb3 ib gm_cell slices=6 lres=7.3 ltail=2 wtail=0.74 lin=0.35
xrl outp outn vss sky130_fd_pr__res_high_po w=1.41 l=10.74 $ 2.7 kohm, unity gain with xsin
cw_outp outp vss 5f
cw_outn outn vss 5f

* common-mode loops, each with its stability probe and miller capacitors
xcm1 vdd vss bpp bpn vcm_ap vcmfb1x ib cmfb_amp wout=2
vprb_cmfb1 vcmfb1 vcmfb1x dc 0 ac 0
iprb_cmfb1 0 vcmfb1x dc 0 ac 0
xcc1p bpp vcmfb1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, part of the integrating capacitance
xcc1n bpn vcmfb1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ matched to xcc1p

xcm2 vdd vss lpp lpn vcm_ap vcmfb2x ib cmfb_amp wout=1.5
vprb_cmfb2 vcmfb2 vcmfb2x dc 0 ac 0
iprb_cmfb2 0 vcmfb2x dc 0 ac 0
xcc2p lpp vcmfb2 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, one cell on this node so its loop needs more
xcc2n lpn vcmfb2 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ matched to xcc2p

xcm3 vdd vss outp outn vcm_ap vcmfb3x ib cmfb_amp wout=2
vprb_cmfb3 vcmfb3 vcmfb3x dc 0 ac 0
iprb_cmfb3 0 vcmfb3x dc 0 ac 0
xcc3p outp vcmfb3 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ 20 fF, the least that holds 45 degrees at ff_cold
xcc3n outn vcmfb3 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0 $ matched to xcc3p

* trim banks in binary steps of 18.2 fF a side on the lowpass node and 27.3 fF on the bandpass node,
* top plates (c0) on the node and the bottom plates (c1) with their estimated plate and wire load
* (cw_b*) on the switches. a higher code lengthens the delay by about 0.1 ns a step at tt, from
* 1.55 ns at code 0 to 2.99 ns at code 15, where code 5 gives 2.03 ns (allpass_delay at every code),
* so the bank spans the resistor and capacitor corners together: codes 2 to 11 at the corners and
* 2 to 12 at the crossings, two codes to spare at the low end. the bandpass step keeps c1/c2 near 2
* over the codes

* bpp bank
xc3bpp bpp b3bpp sky130_fd_pr__cap_mim_m3_1 w=10.25 l=10.25 $ 204 fF
xc2bpp bpp b2bpp sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18 $ 102 fF
xc1bpp bpp b1bpp sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02 $ 51 fF
xc0bpp bpp b0bpp sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49 $ 27.3 fF
xs3bpp b3bpp dtrim3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ on-resistance far below 1/(w0 c)
xs2bpp b2bpp dtrim2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ scaled with its capacitor
xs1bpp b1bpp dtrim1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with its capacitor
xs0bpp b0bpp dtrim0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled with its capacitor
cw_b3bpp b3bpp vss 4.5f
cw_b2bpp b2bpp vss 2.3f
cw_b1bpp b1bpp vss 1.2f
cw_b0bpp b0bpp vss 0.6f

* bpn bank
xc3bpn bpn b3bpn sky130_fd_pr__cap_mim_m3_1 w=10.25 l=10.25 $ 204 fF
xc2bpn bpn b2bpn sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18 $ 102 fF
xc1bpn bpn b1bpn sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02 $ 51 fF
xc0bpn bpn b0bpn sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49 $ 27.3 fF
xs3bpn b3bpn dtrim3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ on-resistance far below 1/(w0 c)
xs2bpn b2bpn dtrim2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ scaled with its capacitor
xs1bpn b1bpn dtrim1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with its capacitor
xs0bpn b0bpn dtrim0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled with its capacitor
cw_b3bpn b3bpn vss 4.5f
cw_b2bpn b2bpn vss 2.3f
cw_b1bpn b1bpn vss 1.2f
cw_b0bpn b0bpn vss 0.6f

* lpp bank
xc3lpp lpp b3lpp sky130_fd_pr__cap_mim_m3_1 w=8.31 l=8.31 $ 145 fF
xc2lpp lpp b2lpp sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87 $ 73 fF
xc1lpp lpp b1lpp sky130_fd_pr__cap_mim_m3_1 w=4.11 l=4.11 $ 36 fF
xc0lpp lpp b0lpp sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86 $ 18.2 fF
xs3lpp b3lpp dtrim3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ on-resistance far below 1/(w0 c)
xs2lpp b2lpp dtrim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its capacitor
xs1lpp b1lpp dtrim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its capacitor
xs0lpp b0lpp dtrim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its capacitor
cw_b3lpp b3lpp vss 3f
cw_b2lpp b2lpp vss 1.6f
cw_b1lpp b1lpp vss 0.8f
cw_b0lpp b0lpp vss 0.4f

* lpn bank
xc3lpn lpn b3lpn sky130_fd_pr__cap_mim_m3_1 w=8.31 l=8.31 $ 145 fF
xc2lpn lpn b2lpn sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87 $ 73 fF
xc1lpn lpn b1lpn sky130_fd_pr__cap_mim_m3_1 w=4.11 l=4.11 $ 36 fF
xc0lpn lpn b0lpn sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86 $ 18.2 fF
xs3lpn b3lpn dtrim3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ on-resistance far below 1/(w0 c)
xs2lpn b2lpn dtrim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with its capacitor
xs1lpn b1lpn dtrim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its capacitor
xs0lpn b0lpn dtrim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its capacitor
cw_b3lpn b3lpn vss 3f
cw_b2lpn b2lpn vss 1.6f
cw_b1lpn b1lpn vss 0.8f
cw_b0lpn b0lpn vss 0.4f

.ends allpass
