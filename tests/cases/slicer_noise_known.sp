* comparator pair with known noise: each comparator is a transconductor gm into a noisy load
* rload with cload on gp and gn, balanced at its offset, then a second transconductor gout from
* gp less gn into a noisy load rout with cout at d2

.param offset_a=3m offset_b=-5m gm_a=1m gm_b=2m gout_a=0.1m gout_b=0.2m
.param rload=20k cload=0.8f rout=10k cout=20f

.subckt slicer_pair vdd vss a_inp a_inn b_inp b_inn vcm cal trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 dnow dlate ib_ca ib_cb
xca a_inp a_inn known_comparator offset={offset_a} gm={gm_a} gout={gout_a}
xcb b_inp b_inn known_comparator offset={offset_b} gm={gm_b} gout={gout_b}
rdnow dnow vss 10k
rdlate dlate vss 10k
.ends

.subckt known_comparator inp inn offset=0 gm=1m gout=1m
gin 0 gp inp inn {gm}
ioff 0 gn dc {gm*offset}
rp gp 0 {rload}
rn gn 0 {rload}
cp gp 0 {cload}
cn gn 0 {cload}
gout 0 d2 gp gn {gout}
rd2 d2 0 {rout}
cd2 d2 0 {cout}
.ends
