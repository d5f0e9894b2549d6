allpass step response from rest at 200, 400 and 800 mV, loaded by comparator b

.param in_cm=1.2 dtrim_code=8 rate=0
* 0 to 100% ramp of 500 ps, 400 ps from 10 to 90%
.param in_ramp=0.5n

vvdd vdd 0 {vdd}

* limiting amplifier through 50 ohm a side; each side sits at in_cm + v_from until 2 ns and then
* steps to in_cm + v_to, and the transient starts from the operating point at v_from, so every
* step starts from rest and the level before it is the settled one; the control block sets both
.param v_from=-0.05 v_to=0.05
vsp sp 0 pwl(0 {in_cm+v_from} 2n {in_cm+v_from} {2n+in_ramp} {in_cm+v_to})
vsn sn 0 pwl(0 {in_cm-v_from} 2n {in_cm-v_from} {2n+in_ramp} {in_cm-v_to})
rsp sp inp 50
rsn sn inn 50

xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
xap vdd 0 inp inn dlyp dlyn vcm vcm_ap cal rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim3 dtrim2 dtrim1 dtrim0 ib_ap allpass
xsl vdd 0 inp inn dlyp dlyn vcm cal hi lo lo lo lo lo hi lo lo lo lo lo dnow dlate ib_ca ib_cb slicer_pair

* logic levels through kit buffers: cal low, comparator trims at code 32
vlo lo_in 0 0
vhi hi_in 0 {vdd}
xblo lo_in 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
xbhi hi_in 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
xbcal lo_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* delay trim
vdt3 ldt3 0 {vdd*floor(dtrim_code/8)}
vdt2 ldt2 0 {vdd*(floor(dtrim_code/4)-2*floor(dtrim_code/8))}
vdt1 ldt1 0 {vdd*(floor(dtrim_code/2)-2*floor(dtrim_code/4))}
vdt0 ldt0 0 {vdd*(dtrim_code-2*floor(dtrim_code/2))}
xbd3 ldt3 0 0 vdd vdd dtrim3 sky130_fd_sc_hd__buf_2
xbd2 ldt2 0 0 vdd vdd dtrim2 sky130_fd_sc_hd__buf_2
xbd1 ldt1 0 0 vdd vdd dtrim1 sky130_fd_sc_hd__buf_2
xbd0 ldt0 0 0 vdd vdd dtrim0 sky130_fd_sc_hd__buf_2

* line rate, with the code above on both code inputs
vrate lrate 0 {vdd*rate}
xbrate lrate 0 0 vdd vdd rate sky130_fd_sc_hd__buf_2

* decisions into the recovery xor and its wire
xxor dnow dlate 0 0 vdd vdd edge sky130_fd_sc_hd__xor2_1
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f

* estimated wire loads as in the front end
cw_inp inp 0 30f
cw_inn inn 0 30f
cw_dlyp dlyp 0 20f
cw_dlyn dlyn 0 20f
cw_vcm vcm 0 40f
cw_vcm_ap vcm_ap 0 20f
cw_ib_ap ib_ap 0 20f
cw_ib_ca ib_ca 0 20f
cw_ib_cb ib_cb 0 20f

.control
save v(inp) v(inn) v(dlyp) v(dlyn) v(xap.bpp) v(xap.bpn) v(xap.lpp) v(xap.lpn)
* each amplitude (differential peak-to-peak) stepped up from rest at its low level and down from
* rest at its high level; after a large step the allpass output moves for hundreds of ns, so
* neither step follows the other
foreach amplitude 200 400 800
  foreach sign 1 -1
    let from = -$sign * $amplitude / 4000
    let to = -from
    set from = "$&from"
    set to = "$&to"
    set sense = fall
    if $sign > 0
      set sense = rise
    end
    alterparam v_from = $from
    alterparam v_to = $to
    reset
    * against a 20 ps step at tt and ss_hot, at 1.05, 1.2 and 1.35 v, a 50 ps step moves each
    * crossing by at most 0.6 ps and the spread by at most 0.13 ps; 12 ns after the input's crossing
    * the output has made its edge
    tran 50p 15n
    wrdata step_{$amplitude}_{$sense}.txt v(inp,inn) v(dlyp,dlyn) v(xap.bpp,xap.bpn) v(xap.lpp,xap.lpn)
  end
end
.endc
.end
