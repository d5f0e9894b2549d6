* fully differential gm-c allpass, h(s) = (s^2 - s w0/q + w0^2)/(s^2 + s w0/q + w0^2), q^2 = 1/3
.include gm_cell.spice
.include cmfb_amp.spice

.subckt allpass vdd vss inp inn outp outn vcm vcm_ap cal rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim125_3 dtrim125_2 dtrim125_1 dtrim125_0 ib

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
* gain to 1.25 to 1.4 times its largest swing at 800 mv, the most that the power budget allows. the
* bandpass node stays at full scale, since the summer gains g12's offset by its bandpass weight.
* the damping is a resistor, linear at any swing and free of offset
xg1 vdd vss ainp ainn bpp bpn vcmfb1 ib gm_cell slices=16 lres=10.9 $ 1.71 mS, linear to 0.50 v at 440 uA a tail, 1.25 times the input
xrq bpp bpn vss sky130_fd_pr__res_high_po w=1.41 l=6.23 $ gq, sets q with the node's own loss
xg21 vdd vss lpn lpp bpp bpn vcmfb1 ib gm_cell slices=20 lres=14.45 lin=0.15 $ 1.75 mS, linear to 0.62 v, 1.4 times its swing; it sinks g1's whole current at dc; short, for the least load on the lowpass node
cw_bpp bpp vss 8f
cw_bpn bpn vss 8f

* lowpass node: c2 dv2/dt = g12 v1
* g21 over g12 is near 4.7, so the lowpass node swings about 1.1 times the input
xg12 vdd vss bpp bpn lpp lpn vcmfb2 ib gm_cell slices=5 lres=17.7 lcross=60 ltail=2 wtail=0.74 lload=2 lin=0.35 $ 0.40 mS, linear to 0.73 v, 1.4 times its swing; long pair, tails and loads for offset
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
* 1.54 ns at code 0 to 2.95 ns at code 15, where code 5 gives 2.01 ns (allpass_delay at every code),
* so the bank spans the resistor and capacitor corners together: codes 2 to 11 at the corners, two
* codes to spare at the low end. the bandpass step keeps c1/c2 near 2 over the codes. the switches
* are no wider than ron c w0 near 0.025 needs, since their junctions load the nodes at every code

* the code of the line rate: dtrim at 250 mb/s (rate low), dtrim125 at 125 mb/s (rate high), each
* from its own production-test search; static, so transmission gates pass it to the switches' gates
xri1 rateb rate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter
xri2 rateb rate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverter
xtf3n dtrim3 rateb dsel3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a static level into gates only
xtf3p dtrim3 rate dsel3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xts3n dtrim125_3 rate dsel3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts3p dtrim125_3 rateb dsel3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtf2n dtrim2 rateb dsel2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtf2p dtrim2 rate dsel2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xts2n dtrim125_2 rate dsel2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts2p dtrim125_2 rateb dsel2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtf1n dtrim1 rateb dsel1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtf1p dtrim1 rate dsel1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xts1n dtrim125_1 rate dsel1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts1p dtrim125_1 rateb dsel1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtf0n dtrim0 rateb dsel0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtf0p dtrim0 rate dsel0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xts0n dtrim125_0 rate dsel0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts0p dtrim125_0 rateb dsel0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bpp bank
xc3bpp bpp b3bpp sky130_fd_pr__cap_mim_m3_1 w=10.25 l=10.25 $ 204 fF
xc2bpp bpp b2bpp sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18 $ 102 fF
xc1bpp bpp b1bpp sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02 $ 51 fF
xc0bpp bpp b0bpp sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49 $ 27.3 fF
xs3bpp b3bpp dsel3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ on-resistance far below 1/(w0 c)
xs2bpp b2bpp dsel2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with its capacitor
xs1bpp b1bpp dsel1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled with its capacitor
xs0bpp b0bpp dsel0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ scaled with its capacitor
cw_b3bpp b3bpp vss 4.5f
cw_b2bpp b2bpp vss 2.3f
cw_b1bpp b1bpp vss 1.2f
cw_b0bpp b0bpp vss 0.6f

* bpn bank
xc3bpn bpn b3bpn sky130_fd_pr__cap_mim_m3_1 w=10.25 l=10.25 $ 204 fF
xc2bpn bpn b2bpn sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18 $ 102 fF
xc1bpn bpn b1bpn sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02 $ 51 fF
xc0bpn bpn b0bpn sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49 $ 27.3 fF
xs3bpn b3bpn dsel3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ on-resistance far below 1/(w0 c)
xs2bpn b2bpn dsel2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with its capacitor
xs1bpn b1bpn dsel1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled with its capacitor
xs0bpn b0bpn dsel0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ scaled with its capacitor
cw_b3bpn b3bpn vss 4.5f
cw_b2bpn b2bpn vss 2.3f
cw_b1bpn b1bpn vss 1.2f
cw_b0bpn b0bpn vss 0.6f

* lpp bank
xc3lpp lpp b3lpp sky130_fd_pr__cap_mim_m3_1 w=8.31 l=8.31 $ 145 fF
xc2lpp lpp b2lpp sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87 $ 73 fF
xc1lpp lpp b1lpp sky130_fd_pr__cap_mim_m3_1 w=4.11 l=4.11 $ 36 fF
xc0lpp lpp b0lpp sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86 $ 18.2 fF
xs3lpp b3lpp dsel3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance far below 1/(w0 c)
xs2lpp b2lpp dsel2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its capacitor
xs1lpp b1lpp dsel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its capacitor
xs0lpp b0lpp dsel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its capacitor
cw_b3lpp b3lpp vss 3f
cw_b2lpp b2lpp vss 1.6f
cw_b1lpp b1lpp vss 0.8f
cw_b0lpp b0lpp vss 0.4f

* lpn bank
xc3lpn lpn b3lpn sky130_fd_pr__cap_mim_m3_1 w=8.31 l=8.31 $ 145 fF
xc2lpn lpn b2lpn sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87 $ 73 fF
xc1lpn lpn b1lpn sky130_fd_pr__cap_mim_m3_1 w=4.11 l=4.11 $ 36 fF
xc0lpn lpn b0lpn sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86 $ 18.2 fF
xs3lpn b3lpn dsel3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance far below 1/(w0 c)
xs2lpn b2lpn dsel2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with its capacitor
xs1lpn b1lpn dsel1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its capacitor
xs0lpn b0lpn dsel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its capacitor
cw_b3lpn b3lpn vss 3f
cw_b2lpn b2lpn vss 1.6f
cw_b1lpn b1lpn vss 0.8f
cw_b0lpn b0lpn vss 0.4f

* damping at 125 mb/s: doubling the capacitance alone leaves 1.5 db of peaking near w0 at code 5
* (tt), growing with the code, since part of the balance of the zeros against the poles at 250 mb/s
* comes from the cells' own parasitics, which do not scale. a resistor across the bandpass node
* with rate high adds about 30% to gq and puts the flat code at code 5 again. the node sits at
* vcm_ap, 1.2 v and more, where only a pfet switch conducts
xrd1 bpp dmp vss sky130_fd_pr__res_high_po w=1.41 l=9 $ 2.3 kohm, half of the damping
xqd dmp rateb dmn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ a few hundred ohm, a tenth of the damping
xrd2 dmn bpn vss sky130_fd_pr__res_high_po w=1.41 l=9 $ matched to xrd1

* the copies for 125 mb/s: with rate high every integrator node carries about twice its capacitance,
* so w0 halves and q, g, the currents and the linear range stay as they are. the node's own
* capacitance is copied by a mim capacitor, which follows the cap corner where the devices' own
* capacitance does not, so the corners spread further at 125 mb/s. the bank copies are 2.1 times the
* bank, a step of 0.3 ns at tt against 0.2 ns for a plain copy, so the corners take codes 2 to 10
* as at 250 mb/s. each copy's bottom plate goes through a rate switch to vss, and a bank copy's on
* through its code switch, so that with rate low a node sees only the plates and the rate
* switches' junctions

* bpp at 125 mb/s
xcrbpp bpp rfbpp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 440 fF, keeps c1 over c2, and so q, near its ratio at 250 mb/s
xqrbpp rfbpp rate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ron c w0 near 0.05 at 125 mb/s; its junction loads the node at 250
cw_rfbpp rfbpp vss 9.5f
xc3rbpp bpp r3bpp sky130_fd_pr__cap_mim_m3_1 w=14.86 l=14.86 $ 432 fF, 2.1 times xc3bpp
xq3rbpp r3bpp rate m3bpp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rate switch at the plate, narrow, since at 250 mb/s its junction is the copy's load
xs3rbpp m3bpp dsel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ code switch below it, hidden at 250 mb/s
cw_r3bpp r3bpp vss 9.5f
xc2rbpp bpp r2bpp sky130_fd_pr__cap_mim_m3_1 w=10.41 l=10.41 $ 210 fF, 2.1 times xc2bpp
xq2rbpp r2bpp rate m2bpp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2rbpp m2bpp dsel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_r2bpp r2bpp vss 4.8f
xc1rbpp bpp r1bpp sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 $ 101 fF, 2.1 times xc1bpp
xq1rbpp r1bpp rate m1bpp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1rbpp m1bpp dsel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_r1bpp r1bpp vss 2.5f
xc0rbpp bpp r0bpp sky130_fd_pr__cap_mim_m3_1 w=5.06 l=5.06 $ 48 fF, 2.1 times xc0bpp
xq0rbpp r0bpp rate m0bpp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0rbpp m0bpp dsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
cw_r0bpp r0bpp vss 1.3f

* bpn at 125 mb/s
xcrbpn bpn rfbpn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ matched to xcrbpp
xqrbpn rfbpn rate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_rfbpn rfbpn vss 9.5f
xc3rbpn bpn r3bpn sky130_fd_pr__cap_mim_m3_1 w=14.86 l=14.86 $ 432 fF, 2.1 times xc3bpn
xq3rbpn r3bpn rate m3bpn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3rbpn m3bpn dsel3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_r3bpn r3bpn vss 9.5f
xc2rbpn bpn r2bpn sky130_fd_pr__cap_mim_m3_1 w=10.41 l=10.41 $ 210 fF, 2.1 times xc2bpn
xq2rbpn r2bpn rate m2bpn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2rbpn m2bpn dsel2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_r2bpn r2bpn vss 4.8f
xc1rbpn bpn r1bpn sky130_fd_pr__cap_mim_m3_1 w=7.28 l=7.28 $ 101 fF, 2.1 times xc1bpn
xq1rbpn r1bpn rate m1bpn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1rbpn m1bpn dsel1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_r1bpn r1bpn vss 2.5f
xc0rbpn bpn r0bpn sky130_fd_pr__cap_mim_m3_1 w=5.06 l=5.06 $ 48 fF, 2.1 times xc0bpn
xq0rbpn r0bpn rate m0bpn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0rbpn m0bpn dsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
cw_r0bpn r0bpn vss 1.3f

* lowpass node at 125 mb/s: each copy is a pair of capacitors in series across lpp and lpn, joined
* through the switches, so that only the differential mode sees it. on a plate to vss the lowpass
* node's common-mode loop lost 17 degrees at code 15 (ff_cold)
xcrlpp lpp rflpp sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 $ 129 fF, sets the delay at 125 mb/s: 3.87 ns at code 5 (tt)
xcrlpn lpn rflpn sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 $ matched to xcrlpp
xqrlp rflpp rate rflpn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the mid-point of the pair, a virtual ground for the signal
cw_rflpp rflpp vss 2.9f
cw_rflpn rflpn vss 2.9f
xc3rlpp lpp r3lpp sky130_fd_pr__cap_mim_m3_1 w=12.05 l=12.05 $ 283 fF, 2.1 times xc3lpp
xc3rlpn lpn r3lpn sky130_fd_pr__cap_mim_m3_1 w=12.05 l=12.05 $ matched to xc3rlpp
xq3rlpp r3lpp rate m3lpp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a rate switch at each plate keeps the two sides alike
xs3rlp m3lpp dsel3 m3lpn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq3rlpn r3lpn rate m3lpn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_r3lpp r3lpp vss 6.3f
cw_r3lpn r3lpn vss 6.3f
xc2rlpp lpp r2lpp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 139 fF, 2.1 times xc2lpp
xc2rlpn lpn r2lpn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ matched to xc2rlpp
xq2rlpp r2lpp rate m2lpp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2rlp m2lpp dsel2 m2lpn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2rlpn r2lpn rate m2lpn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_r2lpp r2lpp vss 3.4f
cw_r2lpn r2lpn vss 3.4f
xc1rlpp lpp r1lpp sky130_fd_pr__cap_mim_m3_1 w=5.96 l=5.96 $ 67 fF, 2.1 times xc1lpp
xc1rlpn lpn r1lpn sky130_fd_pr__cap_mim_m3_1 w=5.96 l=5.96 $ matched to xc1rlpp
xq1rlpp r1lpp rate m1lpp vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xs1rlp m1lpp dsel1 m1lpn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1rlpn r1lpn rate m1lpn vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
cw_r1lpp r1lpp vss 1.7f
cw_r1lpn r1lpn vss 1.7f
xc0rlpp lpp r0lpp sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 $ 32 fF, 2.1 times xc0lpp
xc0rlpn lpn r0lpn sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 $ matched to xc0rlpp
xq0rlpp r0lpp rate m0lpp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs0rlp m0lpp dsel0 m0lpn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0rlpn r0lpn rate m0lpn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_r0lpp r0lpp vss 0.8f
cw_r0lpn r0lpn vss 0.8f
.ends allpass
