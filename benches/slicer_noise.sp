slicer pair input noise of the linear stages

.param vdd=1.8
.param cm=1.2
.param b5=1 blo=0

vdd vdd 0 {vdd}

* inputs: a slow ramp on the positive side of each comparator finds its balance
vpa spa 0 dc {cm} ac 1 pwl(0 {cm-0.025} 2.5u {cm+0.025})
vna sna 0 dc {cm}
vpb spb 0 dc {cm} ac 1 pwl(0 {cm-0.025} 2.5u {cm+0.025})
vnb snb 0 dc {cm}
rsa spa inp 50
rna sna inn 50
rsb spb b_inp 50
rnb snb b_inn 50

* bias and calibration state: code 32, cal low
.include pair_codes.inc

.control
* balance of each gain stage from a 20 mV/us ramp
save v(spa) v(spb) v(xdut.xca.gp) v(xdut.xca.gn) v(xdut.xcb.gp) v(xdut.xcb.gn)
tran 1n 2.5u
let bal = v(xdut.xca.gp) - v(xdut.xca.gn)
meas tran bal_a find v(spa) when bal=0 cross=1
let bal = v(xdut.xcb.gp) - v(xdut.xcb.gn)
meas tran bal_b find v(spb) when bal=0 cross=1
set bal_a = "$&bal_a"
set bal_b = "$&bal_b"
alter vpa dc = $bal_a
alter vpb dc = $bal_b

save all

* input-referred noise of the preamplifier and gain stage, 1 kHz to 1 GHz: an estimate from .noise,
* since the decision itself is a large-signal event that .noise cannot see
noise v(xdut.xca.gp, xdut.xca.gn) vpa dec 20 1k 1g 1
let noise_in_mv = inoise_total*1e3
print noise_in_mv

noise v(xdut.xcb.gp, xdut.xcb.gn) vpb dec 20 1k 1g 1
let noise_in_mv = inoise_total*1e3
print noise_in_mv

* gain from each input to its first output inverter at 1 khz, one input driven at a time
alter vpb acmag = 0
ac lin 1 1k 1k
let gain_out_a = mag(v(xdut.xca.d2))
print gain_out_a
set gain_out_a = "$&gain_out_a"
alter vpa acmag = 0
alter vpb acmag = 1
ac lin 1 1k 1k
let gain_out_b = mag(v(xdut.xcb.d2))
print gain_out_b
set gain_out_b = "$&gain_out_b"
alter vpa acmag = 1

* the same noise read after the output inverter, single ended and integrated to 10 ghz over the
* gain at 1 khz, so that any peaking of the output stage counts
noise v(xdut.xca.d2) vpa dec 20 1k 10g 1
let noise_out_mv = onoise_total / $gain_out_a * 1e3
if noise_out_mv gt 0
  print noise_out_mv
else
  echo "Error: comparator a shows no noise at d2"
end

noise v(xdut.xcb.d2) vpb dec 20 1k 10g 1
let noise_out_mv = onoise_total / $gain_out_b * 1e3
if noise_out_mv gt 0
  print noise_out_mv
else
  echo "Error: comparator b shows no noise at d2"
end
.endc

.end
