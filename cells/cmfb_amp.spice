* continuous-time common-mode feedback amplifier
* vcmfb rises with the sensed common mode and drives the gates of the pmos loads. its output is
* high impedance, and the miller capacitors that the allpass places from vcmfb to each output pair
* set the loop's unity-gain frequency, since the load gates alone are far too slow a pole.
* the pair runs undegenerated in weak inversion and the mirrors scale its current down by 40/wout,
* so the loop keeps a low transconductance while every mismatch stays a threshold difference
.subckt cmfb_amp vdd vss outp outn vcm vcmfb ib wout=2

* common-mode sense
xr1 outp sense vss sky130_fd_pr__res_high_po w=0.35 l=214 $ 200 kohm, light load on the integrator
xr2 outn sense vss sky130_fd_pr__res_high_po w=0.35 l=214 $ matched to xr1

* pair against vcm, one tail
xm1 folds sense tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for a low vgs and the highest gm/i; its gate and the sense resistors make a pole, so 4 um2
xm2 foldr vcm tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm1
xm3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, its own mismatch moves no common mode

* pmos diodes
xm4 folds folds vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion and short, the lowest drop that keeps the pair saturated at ss_cold
xm5 foldr foldr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xm4

* output, sourced from the sense side and sunk from the reference side
xm6 vcmfb folds vdd vdd sky130_fd_pr__pfet_01v8 w={wout} l=0.5 ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58} ps={2*wout+0.58} $ wout/40 of xm4 sets the loop's transconductance
xm7 mirr foldr vdd vdd sky130_fd_pr__pfet_01v8 w={wout} l=0.5 ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58} ps={2*wout+0.58} $ matched to xm6
xm8 mirr mirr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its pole must sit far above the loop
xm9 vcmfb mirr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xm8

* start-up boost
* at power-up the load gates follow vdd and the node pairs fall to vss, and the output branch alone
* would need microseconds to pull vcmfb down. xm10 copies 0.4 of the reference side's current
* against 0.3 of the tail in the stack xm11a to xm11c, so bst rises only once the reference side
* carries over 75% of the tail, and xm13 then lets xm12 sink up to one tail current from vcmfb.
* near balance bst sits near vss and the boost carries no current
xm10 bst foldr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.4 of xm5; a smaller copy against a longer stack leaves bst at a higher impedance, whose miller load on foldr costs more phase
xm11a bst ib bst1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three tail devices in series, 0.3 of the tail
xm11b bst1 ib bst2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xm11c bst2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xm12 vcmfb ib bstc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one tail current, a faster boost would overshoot into the slow upward path
xm13 bstc bst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch under xm12, which keeps the swing of bst off vcmfb

.ends cmfb_amp
