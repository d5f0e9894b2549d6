comparators held at their static trip points after a small approach step

.param vdd=1.8
.param cm=1.2 b5=1 blo=0
* differential levels of each path before and after the step at 10 ns; each path starts far
* below its trip, where the operating point converges, while the other one is swept
.param start_a=-50m hold_a=-50m start_b=-50m hold_b=-50m

vdd vdd 0 {vdd}

* differential drive through 50 ohm a side: path a at 1.2 v, path b at the allpass's reference
vda da 0 dc {start_a} ac 1 pwl(0 {start_a} 10n {start_a} 10.1n {hold_a})
vdb db 0 dc {start_b} ac 1 pwl(0 {start_b} 10n {start_b} 10.1n {hold_b})
vcma cma 0 {cm}
epa spa cma da 0 0.5
ena sna cma da 0 -0.5
ecmb cmb 0 vcm_ap 0 1
epb spb cmb db 0 0.5
enb snb cmb db 0 -0.5
rsa spa inp 50
rna sna inn 50
rsb spb b_inp 50
rnb snb b_inn 50

* both codes at 32
.include pair_codes.inc

* the front end's wire loads and the xor's own load, as in use
cw_inp inp 0 30f
cw_inn inn 0 30f
cw_dly_p b_inp 0 20f
cw_dly_n b_inn 0 20f
cw_vcm vcm 0 40f
cw_vcm_ap vcm_ap 0 20f
cw_ib_ap ib_ap 0 20f
cw_ib_ca ib_ca 0 20f
cw_ib_cb ib_cb 0 20f
xpulse pulse 0 0 vdd vdd pulse_b sky130_fd_sc_hd__inv_1
cw_pulse pulse 0 10f

* copies of the decisions under the paths' own names
eout_a out_a 0 dnow 0 1
eout_b out_b 0 dlate 0 1

.control
save v(vdd) v(da) v(db) v(dnow) v(dlate) v(out_a) v(out_b) v(xdut.xca.d2) v(xdut.xcb.d2)

* static trip points by bisection of operating points, each path with the other parked far
* below its trip; a .dc sweep in the kit's hspice mode needs gmin stepping at every point
op
let vhalf = v(vdd) / 2
set vhalf = "$&vhalf"
foreach path a b
  set low = -50e-3
  set high = 50e-3
  alter vd$path dc = $low
  op
  if v(out_$path) ge $vhalf
    echo "error: path $path is above mid-supply at $low"
    quit 1
  end
  alter vd$path dc = $high
  op
  if v(out_$path) le $vhalf
    echo "error: path $path is below mid-supply at $high"
    quit 1
  end
  while $high - $low gt 0.5e-6
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vd$path dc = $middle
    op
    if v(out_$path) gt $vhalf
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip = ($low + $high) / 2
  set trip_$path = "$&trip"
  alter vd$path dc = -50e-3
  destroy all
end
let trip_a_mv = $trip_a * 1e3
let trip_b_mv = $trip_b * 1e3
print trip_a_mv trip_b_mv

* small-signal gain from each input to its first output inverter at the trip point; a stable
* stage shows no peak above its low-frequency gain
alterparam start_a = $trip_a
alterparam start_b = $trip_b
reset
* one input driven at a time, so that neither path's gain carries the other's through the bias
alter vdb acmag = 0
ac dec 20 1meg 10g
let gain_a = mag(v(xdut.xca.d2))
meas ac gain_a_low find gain_a at=1meg
meas ac gain_a_peak max gain_a
let peaking_a_db = 20 * log10(gain_a_peak / gain_a_low)
set peaking_a_db = "$&peaking_a_db"
alter vda acmag = 0
alter vdb acmag = 1
ac dec 20 1meg 10g
let gain_b = mag(v(xdut.xcb.d2))
meas ac gain_b_low find gain_b at=1meg
meas ac gain_b_peak max gain_b
let peaking_b_db = 20 * log10(gain_b_peak / gain_b_low)
let peaking_a_db = $peaking_a_db
print peaking_a_db peaking_b_db
let peaking_db = peaking_a_db
print peaking_db
let peaking_db = peaking_b_db
print peaking_db

* a 2 mv step from each side to within 30 uv of the trip point, both paths at once; every
* crossing of mid-supply by an output in the last 40 ns is a transition
foreach side -1 1
  let value = $trip_a + $side * 2e-3
  set value = "$&value"
  alterparam start_a = $value
  let value = $trip_a + $side * 30e-6
  set value = "$&value"
  alterparam hold_a = $value
  let value = $trip_b + $side * 2e-3
  set value = "$&value"
  alterparam start_b = $value
  let value = $trip_b + $side * 30e-6
  set value = "$&value"
  alterparam hold_b = $value
  reset
  tran 5p 60n
  let window = time ge 20n
  let count = length(time)
  let above = v(dnow) gt $vhalf
  let changes = abs(above[1,count-1] - above[0,count-2]) * window[1,count-1]
  let transitions = mean(changes) * length(changes)
  print transitions
  let transitions_a = transitions
  meas tran swing_a pp v(dnow) from=20n to=60n
  let above = v(dlate) gt $vhalf
  let changes = abs(above[1,count-1] - above[0,count-2]) * window[1,count-1]
  let transitions = mean(changes) * length(changes)
  print transitions
  let transitions_b = transitions
  meas tran swing_b pp v(dlate) from=20n to=60n
  let swing_a_mv = swing_a * 1e3
  let swing_b_mv = swing_b * 1e3
  echo side $side
  print transitions_a transitions_b swing_a_mv swing_b_mv
end
.endc

.end
