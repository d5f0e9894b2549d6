known loops for the loop-gain method

* Each loop is a transconductor into r1 || c1, an inverting buffer of gain a2 behind ro, and a
* load ry || cy, so T(s) = g r1 a2/(1 + s r1 c1) * ry/(ry + ro + s ro ry cy) with ro loading it.

.subckt loop_fast vdd vss
gfwd vss n1 y vss 1m
r1 n1 vss 100k
c1 n1 vss 10p
eamp xs vss n1 vss -1
ro xs x 10k
vprb_fast y x dc 0 ac 0
iprb_fast 0 x dc 0 ac 0
ry y vss 10k
cy y vss 1p
.ends loop_fast

.subckt loop_slow vdd vss
gfwd vss n1 y vss 1m
r1 n1 vss 1meg
c1 n1 vss 10p
eamp xs vss n1 vss -1
ro xs x 10k
vprb_slow y x dc 0 ac 0
iprb_slow 0 x dc 0 ac 0
ry y vss 10k
cy y vss 10p
.ends loop_slow

* dc loop gain 0.5, never reaches unity
.subckt loop_weak vdd vss
gfwd vss n1 y vss 10u
r1 n1 vss 100k
c1 n1 vss 10p
eamp xs vss n1 vss -1
ro xs x 10k
vprb_weak y x dc 0 ac 0
iprb_weak 0 x dc 0 ac 0
ry y vss 10k
cy y vss 1p
.ends loop_weak

* the fast loop with the buffer's sign turned, positive feedback
.subckt loop_positive vdd vss
gfwd vss n1 y vss 1m
r1 n1 vss 100k
c1 n1 vss 10p
eamp xs vss n1 vss 1
ro xs x 10k
vprb_positive y x dc 0 ac 0
iprb_positive 0 x dc 0 ac 0
ry y vss 10k
cy y vss 1p
.ends loop_positive

* the bench steps this parameter between its passes
.param dtrim_code=0

vvdd vdd 0 1
xfast vdd 0 loop_fast
xslow vdd 0 loop_slow
xweak vdd 0 loop_weak
xpositive vdd 0 loop_positive
