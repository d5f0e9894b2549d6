.subckt bias_gen vdd vss inp inn vcm ib_ap ib_ca ib_cb vcm_ap

* beta multiplier, 20 uA a branch at tt
* the pmos diode sits in the resistor branch because a pmos diode over an nmos diode needs 2 v at ss_cold
xm1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, long for matching
xm2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ k = 4, overdrive halved
xrbm ns vss vss sky130_fd_pr__res_high_po w=1 l=17.85 $ 6.2 kohm sets 20 uA at tt
xpbm nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide so vsg stays near 1.2 v at ss_cold
xpdi pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirror reference, l 1 for matching
cw_nb nb vss 5f
cw_pb pb vss 20f

* start-up
* su follows vdd while the core is off and pulls pb low; once nb rises xsu2 holds su near vss
xsu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-up, below 1 ua
xsu2 su nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns xsu1 by far once nb is up
xsu3 pb su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick device

* allpass bias
xpap ib_ap pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1:1 with the core

* reference voltage
* xmvr runs at the current density where its vgs has no temperature coefficient (vth falls
* as the overdrive rises), and the core's current keeps it off vdd, so a res_high_po ratio of
* that vgs is fixed over temperature and supply (0.196 to 0.203 v over the four corners)
xpvr nvr pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA, the divider takes 4 of it
xmvr nvr nvr vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ density of vgs flat from -20 to 85 c
xrtop nvr vref vss sky130_fd_pr__res_high_po w=1 l=399.1 $ 130 kohm
xrbot vref vss vss sky130_fd_pr__res_high_po w=1 l=144.24 $ 47 kohm, vref = 0.2 v
cw_vref vref vss 5f

* regulation amplifier
xpta tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA tail
xpin na rtop tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ body on source for headroom at 0.2 v input
xpip ao vref tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same
xmla na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long mirror load
xmlb ao na vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
vprb_bias vreg ao dc 0 ac 0
iprb_bias 0 ao dc 0 ac 0
xcc vdd vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pf dominant pole, to vdd so vreg rides the supply
cw_vreg vreg vss 20f

* replica and comparator biases, 0.2 v over 10 kohm
xpre rtop vreg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the pin mirrors
xrre rtop vss vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 10 kohm replica, width of the comparator loads
xpca ib_ca vreg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1:1 with the replica
xpcb ib_cb vreg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1:1 with the replica
cw_rtop rtop vss 5f

* input common-mode sense
xrsp inp vcm vss sky130_fd_pr__res_high_po w=1 l=60.37 $ 20 kohm
xrsn inn vcm vss sky130_fd_pr__res_high_po w=1 l=60.37 $ 20 kohm
cw_vcm vcm vss 10f

* allpass common-mode reference, 0.74 of vdd
* the integrator nodes sit between the pmos loads' headroom below vdd and the nmos stacks above vss,
* so the reference follows the supply; it loads only the cmfb pairs' gates
xrat vdd vcm_ap vss sky130_fd_pr__res_high_po w=0.35 l=55.1 $ 52 kohm, 1.2 v at 1.62 v as the cells were first sized for
xrab vcm_ap vss vss sky130_fd_pr__res_high_po w=0.35 l=156.9 $ 148 kohm, 9 uA through the pair at 1.8 v
xcap vcm_ap vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, supply ripple above 10 MHz stays off the loops
cw_vcm_ap vcm_ap vss 10f

.ends bias_gen
