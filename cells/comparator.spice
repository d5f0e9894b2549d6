.subckt comparator vdd vss inp inn out trimp trimn ib

* bias line, 5 ua a finger at tt
* the trim dac holds a fourth finger on the same line
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low density keeps the tails' vdsat near 0.1 v
xmb2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier
xmt1 t1 ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 190 ua
xm1a1 trimn inp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 a side for offset, four fingers for the common centroid
xm1a2 trimn inp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a3 trimn inp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a4 trimn inp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b1 trimp inn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b2 trimp inn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b3 trimp inn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b4 trimp inn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1a1 vdd r1a vss sky130_fd_pr__res_high_po w=0.69 l=2.32 $ two halves of 1.6 kohm, 3.2 kohm and 0.33 v drop with the dac
xr1a2 r1a trimn vss sky130_fd_pr__res_high_po w=0.69 l=2.32 $ halves so that the two loads interdigitate
xr1b1 vdd r1b vss sky130_fd_pr__res_high_po w=0.69 l=2.32
xr1b2 r1b trimp vss sky130_fd_pr__res_high_po w=0.69 l=2.32

* gain stage
* the cross-coupled pair cancels under a quarter of the load conductance, so it never latches
xmt2 t2 ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 240 ua on half the load of 120 ua, the same swing and its wiring charged twice as fast
xm2a1 gn trimp t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two fingers a side, light load on the preamplifier
xm2a2 gn trimp t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b1 gp trimn t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b2 gp trimn t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2a1 vdd r2a vss sky130_fd_pr__res_high_po w=0.69 l=2 $ two halves, 2.9 kohm
xr2a2 r2a gn vss sky130_fd_pr__res_high_po w=0.69 l=2
xr2b1 vdd r2b vss sky130_fd_pr__res_high_po w=0.69 l=2
xr2b2 r2b gp vss sky130_fd_pr__res_high_po w=0.69 l=2
xmtx tx ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 ua sets gm_x
xmxa gp gn tx vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so gm_x varies little with mismatch
xmxb gn gp tx vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential to single ended
xmt3 t3 ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 90 ua, d1 slews 0.1 ns faster than on 45 ua
xm3a dm gp t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b d1 gn t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c dm dm vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ scaled with the tail, so dm keeps its headroom at ss_cold
xm3d d1 dm vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output inverters
* the first one has shunt feedback, so the mirror's current swings d2 while d1 stays near
* the inverter's threshold, and the wiring at d1 no longer sets a slew
xm4n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong enough to swing d2 against the feedback at ss_cold
xm4p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrf1 d1 rf1 vss sky130_fd_pr__res_high_po w=0.35 l=5.15 $ 18 kohm in three segments as tall as the gain loads
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=5.15
xrf3 rf2 d2 vss sky130_fd_pr__res_high_po w=0.35 l=5.15
xm5n out d2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives an xor2_1 input and 20 ff
xm5p out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends comparator
