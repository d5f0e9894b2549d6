.subckt trim_dac vdd vss code5 code4 code3 code2 code1 code0 cal trimp trimn ib scale=1

* unit reference
* the bank takes vgs(xmd)/xrt less a fixed replica share (xmk). vgs falls with temperature about as
* fast as the preamplifier's gm, so the step referred to the input holds within 10% over the corners
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a fourth of ib, as the comparator's fingers
xmr pr ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 23 ua into the reference
xpr pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xpa va pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds xmd and xrt
xpx nu pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy, less xmdc and xmk, into the bank
xmd va va vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for a steep vgs slope
xmdc nu va vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xmd
xrt1 va rt1 vss sky130_fd_pr__res_high_po w=0.35 l=13.45 $ three segments, 43 kohm in all, 15 ua at tt
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=13.45
xrt3 rt2 vss vss sky130_fd_pr__res_high_po w=0.35 l=13.45
xmk nu ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 6 ua replica share, sets the temperature slope
* 16 units as the bank's diode, 0.56 ua each at tt
* scale narrows them, which multiplies every source's current and the step by scale
xmu00 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58} $ unit geometry
xmu01 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu02 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu03 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu04 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu05 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu06 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu07 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu08 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu09 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu10 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu11 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu12 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu13 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu14 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}
xmu15 nu nu vss vss sky130_fd_pr__nfet_01v8 w={1/scale} l=4 ad={0.29/scale} as={0.29/scale} pd={2/scale+0.58} ps={2/scale+0.58}

* binary-weighted unit sources
xs5_00 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 mv step needs 0.56 ua, l 4 for matching
xs5_01 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_02 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_03 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_04 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_05 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_06 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_07 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_08 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_09 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_10 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_11 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_12 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_13 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_14 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_15 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_16 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_17 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_18 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_19 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_20 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_21 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_22 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_23 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_24 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_25 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_26 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_27 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_28 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_29 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_30 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_31 s5 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_00 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_01 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_02 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_03 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_04 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_05 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_06 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_07 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_08 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_09 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_10 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_11 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_12 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_13 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_14 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_15 s4 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_00 s3 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_01 s3 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_02 s3 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_03 s3 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_04 s3 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_05 s3 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_06 s3 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_07 s3 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_00 s2 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_01 s2 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_02 s2 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_03 s2 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_00 s1 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_01 s1 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_00 s0 nu vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half units: one fixed on trimn, one steered by cal
xhf trimn nu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a unit, centres code 32 while cal is high
xhc sh nu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a unit, the half step

* steering pairs
xwp5 trimp code5 s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries under 15 ua
xwn5 trimn codeb5 s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp4 trimp code4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn4 trimn codeb4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp3 trimp code3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn3 trimn codeb3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp2 trimp code2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn2 trimn codeb2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp1 trimp code1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn1 trimn codeb1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp0 trimp code0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn0 trimn codeb0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwph trimp calb sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwnh trimn cal sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* control inverters
xin5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xip5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinc calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipc calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends trim_dac
