known paths for the control block of path_noise: single-pole comparators with noisy loads, each
* followed at d2 by a second transconductor gout into a noisy load rout with cout
* the names follow the front end, so the bench's control block runs on it unchanged

.param gm=1m rload=20k cload=80f rsource=5k
.param gout_a=0.1m gout_b=0.025m rout=10k cout=20f

.subckt res a b r=1k
rbody a b {r}
.ends

.subckt comparator inp inn gout=1m
gin gp 0 inp inn {gm}
xr1a gp 0 res r={rload}
xr1b gn 0 res r={rload}
xr2a gp 0 res r=1g
xr2b gn 0 res r=1g
cp gp 0 {cload}
cn gn 0 {cload}
gd2 0 d2 gp gn {gout}
xr3 d2 0 res r={rout}
cd2 d2 0 {cout}
.ends

.subckt cell out
xr1 out 0 res r={rsource}
.ends

.subckt allpass outp outn
xg12 outp cell
rquiet outn 0 {rsource} noisy=0
.ends

.subckt slicer_pair b_inp b_inn
rcap cap 0 1k noisy=0
rcan can 0 1k noisy=0
xca cap can comparator gout={gout_a}
xcb b_inp b_inn comparator gout={gout_b}
.ends

vsp src_p 0 dc 0 ac 1
xap dly_p dly_n allpass
xsl dly_p dly_n slicer_pair
rin src_p 0 1k noisy=0
