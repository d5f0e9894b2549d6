loop gain of every feedback loop by Tian's method

.include cells/bias_gen.spice
.include cells/allpass.spice
.include cells/slicer_pair.spice

* The method is that of Striving for Small-Signal Stability (IEEE Circuits and Devices Magazine,
* 2001), in the return-ratio form of the general feedback theorem.
* Each loop holds a probe pair at its break point, x on the driving side and y on the loaded side:
*   vprb_<tag> y x dc 0 ac 0
*   iprb_<tag> 0 x dc 0 ac 0
* Run 1 sets vprb to 1 and gives a = v(x)/v(y). Run 2 injects 1 into x through iprb and gives
* b = i(vprb), the current from y to x inside the source. The voltage and current return ratios
* are Tv = -a and Ti = -(1 + b)/b, and the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) becomes
*   T = (a + a b - b)/(b - a b - 1)
* with T > 0 at low frequency for negative feedback, so the phase margin is 180 + arg T at |T| = 1.
* A loop that starts near +180 degrees (positive feedback) is shifted by one turn so that it reads
* a margin at or below zero, and a loop that never reaches unity gain fails its measure.

.param dtrim_code=0 rate=0

* supply and input, 1.2 v common mode through 50 ohm
vvdd vdd 0 {vdd}
vcmi icm 0 1.2
rinp icm inp 50
rinn icm inn 50

xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
xap vdd 0 inp inn dly_p dly_n vcm vcm_ap cal rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim3 dtrim2 dtrim1 dtrim0 ib_ap allpass
xsl vdd 0 inp inn dly_p dly_n vcm cal
+ hi lo lo lo lo lo hi lo lo lo lo lo dnow dlate ib_ca ib_cb slicer_pair

* logic levels through kit buffers: cal low, trim codes at 32
xblo lo_in 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
xbhi hi_in 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
xbcal lo_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
vlo lo_in 0 0
vhi hi_in 0 {vdd}

* delay trim bits, both ends of the bank in turn
xbd3 ldt3 0 0 vdd vdd dtrim3 sky130_fd_sc_hd__buf_2
xbd2 ldt2 0 0 vdd vdd dtrim2 sky130_fd_sc_hd__buf_2
xbd1 ldt1 0 0 vdd vdd dtrim1 sky130_fd_sc_hd__buf_2
xbd0 ldt0 0 0 vdd vdd dtrim0 sky130_fd_sc_hd__buf_2
vdt3 ldt3 0 {vdd*floor(dtrim_code/8)}
vdt2 ldt2 0 {vdd*(floor(dtrim_code/4)-2*floor(dtrim_code/8))}
vdt1 ldt1 0 {vdd*(floor(dtrim_code/2)-2*floor(dtrim_code/4))}
vdt0 ldt0 0 {vdd*(dtrim_code-2*floor(dtrim_code/2))}

* line rate, with the code above on both code inputs
vrate lrate 0 {vdd*rate}
xbrate lrate 0 0 vdd vdd rate sky130_fd_sc_hd__buf_2

* outputs into the recovery xor and its wire
xxor dnow dlate 0 0 vdd vdd pulse sky130_fd_sc_hd__xor2_1
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f

* estimated wire loads as in the front end
cw_inp inp 0 30f
cw_inn inn 0 30f
cw_dly_p dly_p 0 20f
cw_dly_n dly_n 0 20f
cw_vcm vcm 0 40f
cw_vcm_ap vcm_ap 0 20f
cw_ib_ap ib_ap 0 20f
cw_ib_ca ib_ca 0 20f
cw_ib_cb ib_cb 0 20f

.control
* one entry a loop: tag, instance, and the x and y nets of its probe
set tags = ( bias cmfb1 cmfb2 cmfb3 )
set paths = ( xbias xap xap xap )
set xnets = ( ao vcmfb1x vcmfb2x vcmfb3x )
set ynets = ( vreg vcmfb1 vcmfb2 vcmfb3 )
set count = 4
set codes = ( 0 15 )

foreach code $codes
  alterparam dtrim_code = $code
  reset
  echo "dtrim code $code"

  let k = 1
  while k <= $count
    set tag = $tags[$&k]
    set path = $paths[$&k]
    set xnet = $xnets[$&k]
    set ynet = $ynets[$&k]

    alter @v.{$path}.vprb_{$tag}[acmag] = 1
    alter @i.{$path}.iprb_{$tag}[acmag] = 0
    ac dec 40 0.1 10g
    set voltage_run = $curplot
    alter @v.{$path}.vprb_{$tag}[acmag] = 0
    alter @i.{$path}.iprb_{$tag}[acmag] = 1
    ac dec 40 0.1 10g
    alter @i.{$path}.iprb_{$tag}[acmag] = 0

    let a = {$voltage_run}.v({$path}.{$xnet})/{$voltage_run}.v({$path}.{$ynet})
    let b = i(v.{$path}.vprb_{$tag})
    let t = (a + a*b - b)/(b - a*b - 1)
    let tmag = mag(t)
    let tphase = 180/pi*cph(t)
    let tphase = tphase - 360*(tphase[0] gt 90)
    meas ac fu_{$tag} when tmag=1 fall=1
    meas ac phase_{$tag} find tphase when tmag=1 fall=1

    unlet phase_margin_deg
    let phase_margin_deg = 180 + phase_{$tag}
    let ugf_{$tag}_mhz = fu_{$tag}/1e6
    let dc_gain_{$tag}_db = db(t[0])
    print phase_margin_deg ugf_{$tag}_mhz dc_gain_{$tag}_db
    let k = k + 1
  end
end
.endc

.end
