known common-mode settling for the allpass start-up bench

* node pairs ramp linearly onto vcm = 1.2 v, so each enters the 30 mv band at a known time:
* bp_fast at 1.95 us, lp_fast at 0.975 us (from below), out_fast at 2.925 us (from above),
* bp_slow at 97.5 us, lp_slow at 101.7 us, out_slow at 50 us
.subckt fast vcm
vbpp bpp 0 pwl(0 0 2u 1.2)
vbpn bpn 0 pwl(0 0 2u 1.2)
vlpp lpp 0 pwl(0 0 1u 1.2)
vlpn lpn 0 pwl(0 0 1u 1.2)
.ends fast

.subckt slow vcm
vbpp bpp 0 pwl(0 0 100u 1.2)
vbpn bpn 0 pwl(0 0 100u 1.2)
vlpp lpp 0 pwl(0 0 90u 0 102u 1.2)
vlpn lpn 0 pwl(0 0 90u 0 102u 1.2)
.ends slow

xapf vcmf fast
xaps vcms slow
vcmf vcmf 0 1.2
vcms vcms 0 1.2
vdlypf dlypf 0 pwl(0 2.4 3u 1.2)
vdlynf dlynf 0 pwl(0 2.4 3u 1.2)
vdlyps dlyps 0 pwl(0 0 40u 0 60u 1.2)
vdlyns dlyns 0 pwl(0 0 40u 0 60u 1.2)

* a pair that comes within the band and leaves it again, and one that never reaches it
vleavep leavep 0 pwl(0 0 2u 1.2 100u 1.2 110u 1.3)
vleaven leaven 0 pwl(0 0 2u 1.2 100u 1.2 110u 1.3)
vshortp shortp 0 pwl(0 0 2u 1.1)
vshortn shortn 0 pwl(0 0 2u 1.1)
