noise of both decision paths in calibration, referred to each comparator's input

vsup vdd 0 {vdd}

* limiting amplifier output, 50 ohm each side, at its common mode
vsp src_p 0 dc 1.2 ac 1
vsn src_n 0 dc 1.2
rsrc_p src_p inp 50
rsrc_n src_n inn 50

* calibration state through kit buffers: cal high, both trims at code 32
vhigh high_in 0 {vdd}
vlow low_in 0 0
xbhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbcal high_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* the front end's blocks at the top, as in the frontend subcircuit, so that the pair's inner nets
* are one level down, where the extracted netlist's names are found
xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
xap vdd 0 inp inn dly_p dly_n vcm vcm_ap cal low low high low low low high low low ib_ap allpass
xsl vdd 0 inp inn dly_p dly_n vcm cal
+ high low low low low low
+ high low low low low low dnow dlate ib_ca ib_cb slicer_pair
cw_inp inp 0 30f
cw_inn inn 0 30f
cw_dly_p dly_p 0 20f
cw_dly_n dly_n 0 20f
cw_vcm vcm 0 40f
cw_vcm_ap vcm_ap 0 20f
cw_ib_ap ib_ap 0 20f
cw_ib_ca ib_ca 0 20f
cw_ib_cb ib_cb 0 20f
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f
xxor dnow dlate 0 0 vdd vdd pulse sky130_fd_sc_hd__xor2_1

* differential test currents into each comparator's input pins, for the gain to its decision node
* (ideal current sources, so they load nothing; they carry no noise and no dc)
iap 0 xsl.cap dc 0 ac 1u
ian 0 xsl.can dc 0 ac 1u 180
ibp 0 dly_p dc 0 ac 1u
ibn 0 dly_n dc 0 ac 1u 180

.control
save all

* gain from each comparator's input to its decision node, the gain stage's output pair
ac dec 20 1k 10g
let gain_a = mag(v(xsl.xca.gp) - v(xsl.xca.gn)) / mag(v(xsl.cap) - v(xsl.can))
let gain_b = mag(v(xsl.xcb.gp) - v(xsl.xcb.gn)) / mag(v(dly_p) - v(dly_n))
let gain_a_dc = gain_a[0]
let gain_b_dc = gain_b[0]
print gain_a_dc gain_b_dc

* and to each first output inverter, single ended
let gain_a_out = mag(v(xsl.xca.d2)) / mag(v(xsl.cap) - v(xsl.can))
let gain_b_out = mag(v(xsl.xcb.d2)) / mag(v(dly_p) - v(dly_n))
let gain_a_out_dc = gain_a_out[0]
let gain_b_out_dc = gain_b_out[0]
print gain_a_out_dc gain_b_out_dc

let half_a = gain_a_dc / sqrt(2)
let half_b = gain_b_dc / sqrt(2)
set half_a = "$&half_a"
set half_b = "$&half_b"
meas ac bw_a when gain_a=$half_a fall=1
meas ac bw_b when gain_b=$half_b fall=1
let bandwidth_a_mhz = bw_a / 1e6
let bandwidth_b_mhz = bw_b / 1e6
print bandwidth_a_mhz bandwidth_b_mhz
set gain_a_dc = "$&gain_a_dc"
set gain_b_dc = "$&gain_b_dc"
set gain_a_out_dc = "$&gain_a_out_dc"
set gain_b_out_dc = "$&gain_b_out_dc"

* output noise at each decision node, integrated far past the comparator's own roll-off, over its gain:
* an estimate from .noise, since ngspice's devices are silent in a transient
* the poly check takes the degeneration resistor of g12, the allpass's largest source; the drawn
* comparators' resistors are renumbered by extraction, so no check can name them
noise v(xsl.xcb.gp, xsl.xcb.gn) vsp dec 20 1k 10g 1
let path_b_noise_mv = onoise_total / $gain_b_dc * 1e3
print path_b_noise_mv
if path_b_noise_mv le 0
  echo "Error: path b shows no noise"
end
let poly_share_b = onoise_total_r.xap.xg12.xr1.rbody^2 / onoise_total^2
print poly_share_b
if poly_share_b lt 1e-3
  echo "Error: the poly resistors make no noise"
end

noise v(xsl.xca.gp, xsl.xca.gn) vsp dec 20 1k 10g 1
let path_a_noise_mv = onoise_total / $gain_a_dc * 1e3
print path_a_noise_mv
if path_a_noise_mv le 0
  echo "Error: path a shows no noise"
end

* the same read at each first output inverter over its gain at 1 khz, so that any peaking of the
* output stage counts; a zero or nan gives no figure
noise v(xsl.xcb.d2) vsp dec 20 1k 10g 1
let path_b_noise_out_mv = onoise_total / $gain_b_out_dc * 1e3
if path_b_noise_out_mv gt 0
  print path_b_noise_out_mv
else
  echo "Error: path b shows no noise at d2"
end

noise v(xsl.xca.d2) vsp dec 20 1k 10g 1
let path_a_noise_out_mv = onoise_total / $gain_a_out_dc * 1e3
if path_a_noise_out_mv gt 0
  print path_a_noise_out_mv
else
  echo "Error: path a shows no noise at d2"
end
.endc

.end
