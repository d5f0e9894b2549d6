.include comparator.spice
.include trim_dac.spice

.subckt slicer_pair vdd vss a_inp a_inn b_inp b_inn vcm cal trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 dnow dlate ib_ca ib_cb

* calibration control
xmcn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives four small gates
xmcp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* series gates of comparator a, on while cal is low
xsnp a_inp calb cap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak at 1.2 v, the pfet carries
xspp a_inp cal cap vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ w48 holds the drawn delay under 1.5 ns with a 1.05 v input at ss_cold
xsnn a_inn calb can vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn a_inn cal can vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* shunt gates to vcm, on while cal is high
xhnp cap cal vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only gates to charge
xhpp cap calb vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhnn can cal vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpn can calb vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* comparator a with its dac
xca vdd vss cap can dnow tap tan ib_ca comparator
xda vdd vss trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 cal tap tan ib_ca trim_dac

* series gates of comparator b, always on
* copies of comparator a's gates and shunts, so both paths see the same input network and delay
xsnbp b_inp vdd cbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspbp b_inp vss cbp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsnbn b_inn vdd cbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspbn b_inn vss cbn vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* shunt gates of comparator b, always off
xhnbp cbp vss vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpbp cbp vdd vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhnbn cbn vss vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpbn cbn vdd vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* comparator b with its dac
* the dac's step is doubled, since its range must cover the allpass's output offset as well as the comparator's
xcb vdd vss cbp cbn dlate tbp tbn ib_cb comparator
xdb vdd vss trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 cal tbp tbn ib_cb trim_dac scale=2


.ends slicer_pair
