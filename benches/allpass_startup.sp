allpass common-mode start-up after fast and slow supply ramps

.include cells/bias_gen.spice
.include cells/allpass.spice

* supplies, 10 ns and 100 us ramps
vddf vddf 0 pwl(0 0 10n {vdd})
vdds vdds 0 pwl(0 0 100u {vdd})

* input at 1.2 v common mode through 50 ohm, one source a copy
vcmi icm 0 1.2
rinpf icm inpf 50
rinnf icm innf 50
rinpt icm inpt 50
rinnt icm innt 50
rinps icm inps 50
rinns icm inns 50

* fast ramp, the comparator biases into diodes as in the comparators, comparator b's input and its
* wire on the output
xbiasf vddf 0 inpf innf vcmf ibf ib_caf ib_cbf vcmapf bias_gen
xapf vddf 0 inpf innf dlypf dlynf vcmf vcmapf 0 0 0 0 0 0 0 0 0 0 ibf allpass
xlcaf ib_caf ib_caf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcbf ib_cbf ib_cbf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_dlypf dlypf 0 40f
cw_dlynf dlynf 0 40f

* fast ramp at the top delay code, the most capacitance on the node pairs
xbiast vddf 0 inpt innt vcmt ibt ib_cat ib_cbt vcmapt bias_gen
xapt vddf 0 inpt innt dlypt dlynt vcmt vcmapt 0 0 vddf vddf vddf vddf vddf vddf vddf vddf ibt allpass
xlcat ib_cat ib_cat 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcbt ib_cbt ib_cbt 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_dlypt dlypt 0 40f
cw_dlynt dlynt 0 40f

* slow ramp
xbiass vdds 0 inps inns vcms ibs ib_cas ib_cbs vcmaps bias_gen
xaps vdds 0 inps inns dlyps dlyns vcms vcmaps 0 0 0 0 0 0 0 0 0 0 ibs allpass
xlcas ib_cas ib_cas 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcbs ib_cbs ib_cbs 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_dlyps dlyps 0 40f
cw_dlyns dlyns 0 40f

.option method=gear
.save v(vcmapf) v(xapf.bpp) v(xapf.bpn) v(xapf.lpp) v(xapf.lpn) v(dlypf) v(dlynf)
+ v(vcmapt) v(xapt.bpp) v(xapt.bpn) v(xapt.lpp) v(xapt.lpn) v(dlypt) v(dlynt)
+ v(vcmaps) v(xaps.bpp) v(xaps.bpn) v(xaps.lpp) v(xaps.lpn) v(dlyps) v(dlyns)

.control
tran 2n 120u 0 20n

* each node pair against its reference, timed from the end of its supply ramp
set pairs = ( bp_fast lp_fast out_fast bp_top lp_top out_top bp_slow lp_slow out_slow )
set plus = ( xapf.bpp xapf.lpp dlypf xapt.bpp xapt.lpp dlypt xaps.bpp xaps.lpp dlyps )
set minus = ( xapf.bpn xapf.lpn dlynf xapt.bpn xapt.lpn dlynt xaps.bpn xaps.lpn dlyns )
set refs = ( vcmapf vcmapf vcmapf vcmapt vcmapt vcmapt vcmaps vcmaps vcmaps )
set ramp_ends = ( 10e-9 10e-9 10e-9 10e-9 10e-9 10e-9 100e-6 100e-6 100e-6 )
let tolerance = 0.03
let worst = 0
let settled = 0
let count = 0
foreach pair $pairs
  let count = count + 1
  set node_plus = $plus[$&count]
  set node_minus = $minus[$&count]
  set node_ref = $refs[$&count]
  set ramp_end = $ramp_ends[$&count]

* every figure is cleared first, since a failed let or meas keeps its old value
  unlet excess late settle_us final
  let excess = abs((v($node_plus) + v($node_minus))/2 - v($node_ref)) - tolerance
  let final = excess[length(excess) - 1]

* the last entry into the band counts only if the pair is still inside at the end
  if final gt 0
    echo "error: node pair $pair is outside the band at the end of the run"
  else
    meas tran enter_$pair when excess=0 fall=last
    let late = enter_$pair - $ramp_end
    let settle_us = 1e6*(late + abs(late))/2
    echo "node pair $pair"
    print settle_us
    let worst = (worst + settle_us + abs(worst - settle_us))/2
    let settled = settled + length(settle_us)
  end
end

* the worst is printed only when every pair settled
if settled eq count
  let cm_settle_us = worst
  print cm_settle_us
else
  echo "error: a node pair did not settle"
end
.endc
.end
