# farlane-slicer: delay-matched edge-detect front end

## Description

farlane-slicer takes the differential output of a limiting amplifier at 250 Mb/s or 125 Mb/s and makes two CMOS decisions, `dnow` and `dlate`, whose edges are one analog delay apart. A recovery block that XORs them gets one pulse for each data transition, and the pulse width follows the delay. The delay is a fully differential gm-C second-order allpass with right-half-plane zeros mirroring its poles and Q² = 1/3, so its group delay at DC, 2√3/ω0 = 2.0 ns, is maximally flat and its magnitude has no roll-off (Choma, *Passive, Constant Resistance, Broadband Delay Filter*, sections 2.0 and 4.0). The gm cells are set against a res_high_po bias and the capacitors are cap_mim_m3_1, so the delay tracks RC, and a 4-bit capacitor bank trimmed once at production test takes out the process spread.

The static input `rate` selects the line rate. High for 125 Mb/s, it switches in a copy of each integrator node's capacitance, bottom plate to a switch as in the trim banks, which halves ω0 and doubles the delay to 4.0 ns, and a damping resistor across the bandpass node that keeps the magnitude flat at the lower ω0. Each rate has its own trim code, `dtrim` at 250 Mb/s and `dtrim125` at 125 Mb/s, both from the fuse register, and the allpass passes the one of the selected rate to its banks. A change of `rate` is made in an idle window and followed by a calibration through `cal_req`.

The allpass is built for inputs of 200 to 800 mV peak-to-peak. Its damping is a res_high_po resistor across the bandpass node, which is linear at any swing, draws no current and adds no offset. Its integrator cells (G1, G21 and G12) are degenerated and carry the current that keeps each within 10% of its gain over 1.25 to 1.55 times its largest swing at 800 mV. A linear range of twice the swing would take the channel past the 10 mW budget. The common-mode loop of every node pair holds it at `vcm_ap`, a reference of 0.74 vdd from the bias generator (1.2 V at 1.62 V), so the input's common mode reaches only the input cells (G1 and the summer's input cell), comparator A, its series gates and the calibration shunts.

Both decisions come from identical three-stage continuous-time comparators with no hysteresis. Each has a 6-bit current-steering offset-trim DAC, which the calibration logic `cal_sar` sets at power-up and on request. During calibration the input of comparator A and the input of the allpass are tied to the sensed input common mode `vcm`, so the search on the delayed path nulls the allpass's offset together with comparator B's. The series gates before each comparator have pfets of W48, so that comparator A works with an input at 1.05 V at 1.62 V and -20 C, where the gates' nfets are off.

The IP is designed on SKY130 (sky130A) with nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, and the calibration logic on sky130_fd_sc_hd. The comparator pair with its DACs and input switches (`slicer_pair`) is drawn. The bias generator and the allpass are schematics.

## Block diagram

```
                 +--------------------------- slicer_pair (drawn) --------------------+
 inp/inn --+-----|-> [sw] comparator A + trim_dac A ---------------------------------> dnow
           |     |                                                                    |
           +-[sw]--> allpass (gm-C, dtrim[3:0], dtrim125[3:0], rate) --> comparator B -> dlate
           |         ^ vcm_ap                                                         |
           |     +--------------------------------------------------------------------+
           +-> bias_gen (beta multiplier, replica bias, vcm sense, vcm_ap) --> ib_ap, ib_ca, ib_cb, vcm, vcm_ap

  clk, rst_n, cal_req --> cal_sar (sky130_fd_sc_hd) --> cal, trim_a[5:0], trim_b[5:0], cal_done
                              ^ cmp_a = dnow, cmp_b = dlate
```

## Pins

The analog macro is the subcircuit `frontend` (`cells/frontend.spice`). The calibration logic is the module `cal_sar` (`rtl/cal_sar.sv`), placed beside it and wired as in the diagram. `vcm_ap` is internal to `frontend`.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `vdd` | supply | | 1.62 to 1.98 V, one domain for the analog blocks and the logic |
| `vss` | supply | | ground |
| `inp`, `inn` | in | analog | differential input from the limiting amplifier, 200 to 800 mV peak-to-peak at a common mode of 1.05 to 1.35 V |
| `dnow` | out | `vdd` CMOS | decision of comparator A on the input |
| `dlate` | out | `vdd` CMOS | decision of comparator B on the allpass output |
| `rate` | in | `vdd` static | line rate from the chip's register: low for 250 Mb/s and a 2.0 ns delay, high for 125 Mb/s and 4.0 ns; changed only in an idle window, followed by `cal_req` |
| `dtrim[3:0]` | in | `vdd` static | delay trim code at 250 Mb/s from the fuse register, written at production test |
| `dtrim125[3:0]` | in | `vdd` static | delay trim code at 125 Mb/s from the fuse register, written at production test from its own search at that rate |
| `cal` | in | `vdd` | from `cal_sar`: high ties the allpass input and comparator A's input to the sensed common mode, low adds each DAC's half step |
| `trim_a[5:0]`, `trim_b[5:0]` | in | `vdd` | from `cal_sar`: offset trim codes of comparators A and B, offset binary, 32 is the centre |
| `clk` | in (`cal_sar`) | `vdd` | calibration clock, 50 MHz |
| `rst_n` | in (`cal_sar`) | `vdd`, asynchronous | power-on reset, active low; its release starts a calibration |
| `cal_req` | in (`cal_sar`) | asynchronous | request for a new calibration in an idle window, four-phase with `cal_done` |
| `cmp_a`, `cmp_b` | in (`cal_sar`) | asynchronous | `dnow` and `dlate`, synchronised inside |
| `cal_done` | out (`cal_sar`) | `clk` | high once both paths are trimmed and reconnected |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Input amplitude, differential peak-to-peak | 200 | 400 | 800 | mV |
| Input edge, 10 to 90% | 50 | 400 | 600 | ps |
| Input common mode | 1.05 | 1.2 | 1.35 | V |
| Identical bits in a run | | | 30 | bits |
| Source impedance, each side | | 50 | | ohm |
| Line rate, `rate` low | | 250 | | Mb/s |
| Line rate, `rate` high | | 125 | | Mb/s |
| Load on `dnow` and `dlate` | | one sky130_fd_sc_hd__xor2_1 input and 20 fF | | |
| Calibration clock | | 50 | | MHz |

The specification's rows are judged on the typical input unless their conditions name another, at these four corners:

| Corner | Process | Supply | Temperature | res_high_po and cap_mim_m3_1 |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_cold | fast | 1.98 V | -20 C | low |
| ss_cold | slow | 1.62 V | -20 C | high |

### Input window

The table below is of the design of commit bf78aea, before the second line rate, and was not made again on this design. The channel was run over the input window at the four corners, with the delay trimmed on the typical input as at production test (W1, `make input-window`, `doc/input_window.txt`, nominal devices, comparator pair extracted). Each run calibrates and then sends a 127-bit PRBS7 burst, or a burst with runs of up to 30 identical bits, and each pulse must lie within 1.4 to 2.1 ns and within 0.2 ns of the burst's median. Every run is clean except 800 mV at 1.35 V at ss_hot, where 8 of 64 pulses exceed 2.1 ns. That combination is the row channel_window, which CI runs on this design (5 of 64 in C1), is unmet and stands in `signoff/pending`, so the window is not yet shown clean at ss_hot for the largest input at the top of the common-mode range. The allpass's own rows at 800 mV are not met either at ss_hot and at the hot crossings with low R and C (sections Allpass delay and At the crossings of the specification's ranges). At ss_hot, stepped from rest, its settled gain at 800 mV is 0.838 and its zero crossing comes 0.136 ns later than at 200 mV (S1).

| Condition, the others typical | Values | Runs | Mean pulse | Largest spread in a burst | Pulse errors |
|---|---|---|---|---|---|
| Amplitude and common mode together | 200 and 800 mV, each at 1.05 and 1.35 V | 16 | 1.641 ns (ff_cold, 800 mV, 1.05 V) to 2.088 ns (ss_hot, 800 mV, 1.35 V) | 138 ps (ss_cold, 800 mV, 1.05 V) | 8 of 64 at ss_hot, 800 mV, 1.35 V, none in the other 15 runs |
| Amplitude at 1.2 V | 300, 400, 500 and 600 mV | 16 | 1.733 ns (ff_cold, 600 mV) to 2.009 ns (ss_hot, 600 mV) | 61 ps (ss_cold, 600 mV) | none |
| Common mode at 400 mV | 1.05 and 1.35 V | 8 | 1.669 ns (ff_cold, 1.05 V) to 1.987 ns (ss_hot, 1.35 V) | 85 ps (ss_cold, 1.05 V) | none |
| Edge, 10 to 90% | 50 and 600 ps | 8 | 1.736 ns (ff_cold, 600 ps) to 1.997 ns (ss_hot, 50 ps) | 58 ps (ss_cold, 600 ps) | none |
| Runs of up to 30 identical bits | 22 transitions | 4 | 1.738 ns (ff_cold) to 1.979 ns (ss_hot) | 53 ps (ss_cold) | none |

Over 300 to 600 mV at 1.2 V the mean pulse moves at most 31 ps from its value at 400 mV (ss_hot), against the 75 ps that `make input-window` allows. Over 1.05 to 1.35 V at 400 mV it moves by up to 135 ps (ss_cold, longest at 1.05 V) and 100 ps (ss_hot, longest at 1.35 V).

## Electrical characteristics

Each figure below names its source and its run. Source is *schematic* where the bench holds no drawn block, *extracted pair* where the comparator pair is simulated as drawn and extracted (Magic, wiring capacitance, parallel fingers merged) beside the schematics of the bias generator and the allpass, and *model* for the real-number model. Typ is the figure at tt on nominal devices, and Min and Max are taken over the four corners and, where the conditions say so, over fixed-seed mismatch samples. Every row of the specification is judged at every corner unless its conditions name fewer.

C1 is the clean-clone run of `.ci/run` on commit 7a33b50, with HOME empty, beside the shared documents, on eight cores. It runs `signoff/frontend.toml`, `signoff/slicer_pair.toml`, `signoff/rate125.toml` and `signoff/crossings.toml`. S1 is `signoff sim` of `allpass_step` alone, at every corner, sample and common mode of its rows, on `signoff/frontend.toml` and `signoff/crossings.toml`, in the work tree of commit fb1ce21, whose steps start from rest; the circuit is that of C1, and S1 replaces C1's figures of that bench. W1 is the run of `make input-window` on the design of commit bf78aea, before the second line rate, whose figures are marked as that design's where they are quoted. No `signoff run --release` was run on this design.

| Run | Command | Tree |
|---|---|---|
| C1 | `.ci/run` (`make check`, all four configurations) | clean clone of 7a33b50 |
| S1 | `signoff sim signoff/frontend.toml allpass_step` and `signoff sim signoff/crossings.toml allpass_step` | work tree of fb1ce21, the circuit of 7a33b50 |
| W1 | `make input-window` (`doc/input_window.txt`) | work tree of bf78aea, the design before the second line rate |

### Allpass delay

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Group delay at DC | after the production-test trim at 27 C and 1.8 V | 1.944 (ff_cold) | 2.013 | 2.171 (ss_hot) | 1.6 to 2.4 ns | extracted pair | C1 `allpass_delay` |
| Group delay at 125 MHz over the delay at DC | | 1.001 (ss_cold) | 1.015 | 1.023 (ss_hot) | 0.85 to 1.15 | extracted pair | C1 `allpass_delay` |
| Magnitude ripple, DC to 125 MHz | greatest less least | 0.21 (tt) | 0.21 | 0.98 (ss_hot) | at most 1.5 dB | extracted pair | C1 `allpass_delay` |
| Group delay at DC | 10 mismatch samples each at tt, ss_hot and ss_cold | 1.987 (ss_cold) | | 2.202 (ss_hot) | 1.6 to 2.4 ns | extracted pair | C1 `allpass_delay` |
| Delay ratio at 125 MHz | the same samples | 0.996 (ss_cold) | | 1.031 (ss_hot) | 0.85 to 1.15 | extracted pair | C1 `allpass_delay` |
| Magnitude ripple | the same samples | 0.16 (tt) | | 1.16 (ss_hot) | at most 1.5 dB | extracted pair | C1 `allpass_delay` |
| Gain at DC | the same samples | 0.971 (ss_hot) | | 1.051 (ss_cold) | 0.9 to 1.1 | extracted pair | C1 `allpass_delay` |
| Delay trim code chosen at production test | | 2 (ss_hot, ss_cold) | 5 | 11 (ff_cold) | 2 to 13 | extracted pair | C1 `allpass_delay` |
| Spread of the output's zero-crossing delay | steps of 200, 400 and 800 mV peak-to-peak at 1.2 V, each from rest | 0.011 ns (ff_cold) | 0.044 ns | 0.136 ns (ss_hot), not met | at most 0.1 ns | extracted pair | S1 `allpass_step` |
| Spread of the zero-crossing delay | the same steps, 5 mismatch samples each at ss_hot and ss_cold | 0.027 ns (ss_cold) | | 0.211 ns (ss_hot), not met in all five samples there | at most 0.1 ns | extracted pair | S1 `allpass_step` |
| Spread of the zero-crossing delay | the same steps at 1.05 and 1.35 V common mode, ss_hot and ss_cold | 0.025 ns (ss_cold, 1.05 V) | | 0.151 ns (ss_hot, 1.35 V), not met | at most 0.1 ns | extracted pair | S1 `allpass_step` |
| Gain at large signal | output over input of an 800 mV step, both levels settled | 0.838 (ss_hot), not met | 0.967 | 1.012 (ff_cold) | 0.9 to 1.1 | extracted pair | S1 `allpass_step` |
| Gain at large signal | the same, 5 mismatch samples each at ss_hot and ss_cold | 0.808 (ss_hot), not met in all five samples there | | 0.963 (ss_cold) | 0.9 to 1.1 | extracted pair | S1 `allpass_step` |
| Common-mode error of every node pair against `vcm_ap` | 10 mismatch samples at each corner | | | 24.5 mV (ss_cold) | at most 30 mV | extracted pair | C1 `op_allpass` |
| Saturation margin of every tail, pair and load | 10 mismatch samples at each corner | 91.6 mV (ss_cold) | | | at least 0 | extracted pair | C1 `op_allpass` |
| Saturation margin of every tail, pair and load | input at 1.05 and 1.35 V common mode, ss_hot and ss_cold | 31.9 mV (ss_hot, 1.05 V) | | | at least 0 | extracted pair | C1 `op_allpass` |
| Common mode settled within 30 mV after a 10 ns supply ramp | | 1.64 us (ff_cold) | 1.89 us | 2.59 us (ss_cold) | at most 4 us | schematic | C1 `allpass_startup` |
| Model against transistors, delay at DC | | 0.45% (ff_cold) | 0.56% | 0.77% (ss_cold) | at most 5% | model and extracted pair | C1 `model` |

`allpass_step` drives the allpass, loaded by the comparator pair, through 50 ohm a side. Each amplitude is stepped up from the DC operating point at its low level and down from the DC operating point at its high level, so every step starts from a settled state, as after an unlimited rest, and each transient holds that level for 2 ns before its 500 ps step. The gain is read from the levels before the two steps and the delay from the output's zero crossing against the input's. After a step of 800 mV the output settles over some hundreds of ns, so a level read a few ns after a step overstates the settled gain. The bench runs at dtrim 8, not at a trimmed part's code, so its delays are not those of a trimmed part and only their spread and the settled gain are judged. At 400 mV, the specification's input, the settled gain is 0.958 at ss_hot and at least 0.940 over its mismatch samples.

At 125 Mb/s (`rate` high, `signoff/rate125.toml`, extracted pair, C1):

| Parameter | Conditions | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| Group delay at DC | after that rate's trim | 3.751 ns (ss_cold) | 3.875 ns | 3.931 ns (ff_cold) | 3.2 to 4.8 ns |
| Group delay at DC | 10 mismatch samples each at tt, ss_hot and ss_cold | 3.718 ns (ss_cold) | | 3.909 ns (tt) | 3.2 to 4.8 ns |
| Group delay at 62.5 MHz over the delay at DC | corners and the same samples | 1.044 (ff_cold) | 1.070 | 1.111 (ss_hot) | 0.85 to 1.15 |
| Magnitude ripple, DC to 62.5 MHz | corners and the same samples | 0.05 dB (tt) | 0.11 dB | 0.72 dB (ss_hot) | at most 1.5 dB |
| Gain at DC | | 0.986 (ss_hot) | 1.036 | 1.055 (ff_cold) | 0.9 to 1.1 |
| Delay trim code `dtrim125` | | 2 (ss_hot, ss_cold) | 5 | 10 (ff_cold) | 2 to 13 |
| Phase margin of every loop | | 46.0 deg (ff_cold) | 59.7 deg | | at least 45 deg |
| Total power with data running | tt | | 9.08 mW | | at most 10 mW |
| Pulse errors over a PRBS7 burst after calibration | every corner, 50 ps edges at ff_cold, and a burst after a change of rate at tt | | 0 | 0 | 0 |
| Model against transistors, delay at DC | | 0.22% (ss_hot) | 0.28% | 0.36% (ss_cold) | at most 5% |

### Comparators and calibration

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Offset after calibration, each path at the input | 10 mismatch samples at each corner, from ramps; the greatest is 0.80 mV at tt, 1.10 at ss_hot, 0.69 at ff_cold and 0.82 at ss_cold | 0.008 | | 1.102 mV (ss_hot) | at most 1.5 mV | extracted pair | C1 `slicer_cal` |
| Offset after calibration from the static trip points | 10 mismatch samples at ff_cold, found codes held, `.dc` at the front end's input pins | 0.008 | | 0.689 mV | at most 1.5 mV | extracted pair | C1 `offset_static` |
| Offset before trim, each path at the input | the same samples as the first row, reported | 0.006 | | 17.4 mV (ss_cold) | none | extracted pair | C1 `slicer_cal` |
| Untrimmed offset over trim range, sigma | 30 mismatch samples at tt, path A and path B | | 0.154 and 0.150 | | at most 1/4.5 | extracted pair | C1 `offset_trip` |
| Trim range, the smaller side | path A at tt 30.6 mV, path B at tt 62.2 mV | 28.8 mV (ss_cold, path A) | | | at least 20 mV | extracted pair | C1 `slicer_trim` |
| Trim step at the comparator, path A | | 0.925 mV (ss_cold) | 0.984 mV | 0.992 mV (ss_hot) | | extracted pair | C1 `slicer_trim` |
| Trim step at the comparator, path B | | 1.838 mV (ff_cold) | 1.953 mV | 2.039 mV (ss_hot) | | extracted pair | C1 `slicer_trim` |
| Hysteresis | rising trip point less falling | 0.023 mV (ff_cold) | 0.033 mV | 0.152 mV (ss_cold) | at most 0.5 mV | extracted pair | C1 `slicer_trim` |
| Comparator delay | 10 mV overdrive through 50 ohm, input at 1.2 V, worse of the rising and falling decision and of the two paths | 0.666 ns (ff_cold) | 0.851 ns | 1.168 ns (ss_cold) | at most 1.5 ns | extracted pair | C1 `slicer_delay` |
| Comparator delay | as above, input at 1.05 and 1.35 V, ss_hot and ss_cold | | | 1.479 ns (ss_cold, 1.05 V) | at most 1.5 ns | extracted pair | C1 `slicer_delay` |
| Comparator delay, the pair alone | as above at 1.2 V, bias generator schematic in the deck | 0.667 ns (ff_cold) | 0.852 ns | 1.169 ns (ss_cold) | at most 1.5 ns | extracted pair | C1 `slicer_delay` of `signoff/slicer_pair.toml` |
| Output transitions at the trip point | input held 30 uV from the static trip point after a 2 mV step from either side, last 40 ns of 60, both paths, tt and ff_cold | | 0 | 0 | 0 | extracted pair | C1 `slicer_settle` |
| Peaking of the gain from the input to `d2` | at the static trip point, over the gain at 1 MHz | | 0 dB | 0 dB | | extracted pair | C1 `slicer_settle` |
| Comparator input noise read at the gain stage's outputs `gp`, `gn` (stretch) | worse of the two, an estimate from .noise | 0.299 mV (ff_cold) | 0.358 mV | 0.435 mV (ss_hot) | below 0.5 mV | extracted pair | C1 `slicer_noise` |
| Comparator input noise read at the output stage `d2` (stretch) | worse of the two, over the gain to `d2` at 1 kHz | 0.240 mV (ss_cold) | 0.318 mV | 0.355 mV (ss_hot) | below 0.5 mV | extracted pair | C1 `slicer_noise` |
| Input noise in calibration, path A | at the comparator's pins, read at `gp`, `gn` and at `d2` | 0.316 and 0.285 mV (ss_cold) | 0.369 and 0.358 mV | 0.415 and 0.397 mV (ss_hot) | none | extracted pair | C1 `path_noise` |
| Input noise in calibration, path B (allpass and comparator B) | as above | 1.179 and 1.161 mV (ss_cold) | 1.353 and 1.360 mV | 1.399 and 1.404 mV (ss_hot) | none | extracted pair | C1 `path_noise` |
| Calibration time | `rst_n` rising to `cal_done` at 50 MHz, 215 votes a bit | | 30.2 us (1511 cycles) | | | logic RTL | `make sar-bench`, Calibration manual |

The calibration time is that of 215 votes a bit (Calibration manual, section Vote count). The trim range and the offset after calibration are also judged with the input at 1.05 and 1.35 V at ss_hot and ss_cold on nominal devices: at least 28.3 mV and at most 0.49 mV in C1. The noise rows read each comparator at a node and divide by the gain from its input to that node at low frequency. Both nodes give the figures above, because the output stage is flat up to the band's edge.

### Channel

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Total power with data running | | 6.13 mW (ss_cold) | 9.10 mW | 11.31 mW (ff_cold) | at most 10 mW at tt | extracted pair | C1 `channel` |
| Pulse errors over a 127-bit PRBS7 burst after calibration | every corner, and 50 ps edges at ff_cold | | 0 | 0 | 0 | extracted pair | C1 `channel` |
| Pulse errors, mismatch | 4 samples each at ss_hot and ss_cold | | | 0 | 0 | extracted pair | C1 `channel` |
| Pulse errors at 800 mV and 1.35 V common mode (channel_window) | ss_hot | | | 5 of 64, not met | 0 | extracted pair | C1 `channel` |
| Mean transition pulse width | nominal devices | 1.754 ns (ff_cold) | 1.833 ns | 1.979 ns (ss_hot) | within 1.4 to 2.1 ns and 0.2 ns of the median, each pulse | extracted pair | C1 `channel` |
| Single pulse widths | nominal devices | 1.748 ns (ff_cold) | 1.825 to 1.840 ns | 1.989 ns (ss_hot) | as above | extracted pair | C1 `channel` |
| Spread of the pulse widths in one burst | nominal devices | 13 ps (ff_cold) | 16 ps | 55 ps (ss_cold) | | extracted pair | C1 `channel` |

The channel over the whole input window was run on the design before the second line rate only (W1, section Input window).

### Bias, loops and logic

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop | each CMFB loop and the bias regulation, at both ends of the delay bank | 50.4 deg (ff_cold) | 62.0 deg | | at least 45 deg | extracted pair | C1 `loop_stability` |
| Reference current after 10 ns and 100 us supply ramps | | 13.9 uA (ss_cold) | 19.8 uA | 22.2 uA (ff_cold) | at least 5 uA | schematic | C1 `bias_startup` |
| Calibration logic, bench failures | self-checking bench around the model | | 0 | | 0 | logic RTL | C1 `sar_bench` |
| Calibration logic, unknown outputs after reset | Icarus | | 0 | | 0 | logic RTL | C1 `sar_reset` |
| Calibration logic, route violations | stock OpenROAD flow, sky130hd | | 0 | | 0 | logic layout | C1 `sar_flow` |
| Setup and hold slack, slow Liberty, 5% derate | 50 MHz | | 13.37 and 0.75 ns | | at least 0 | logic layout | C1 `sar_flow` |
| Setup and hold slack, fast Liberty, 5% derate | 50 MHz | | 14.97 and 0.09 ns | | at least 0 | logic layout | C1 `sar_flow` |

### At the crossings of the specification's ranges

`signoff/crossings.toml` runs the blocks' shortest benches at the crossings that the four corners leave out, with the comparator pair as a schematic: ss_cold, ff_hot_low (ff, 1.62 V, 85 C, low R and C), ss_lowrc_cold and ss_lowrc_hot (ss, 1.62 V, low R and C, -20 and 85 C), ff_highrc_cold and ff_highrc_hot (ff, 1.98 V, high R and C, -20 and 85 C). All figures are from C1, on schematics, except those of `allpass_step`, which are from S1.

| Parameter | Min | Max | Limit |
|---|---|---|---|
| Group delay at DC after the trim at 27 C and 1.8 V | 1.985 ns (ff_highrc_cold) | 2.110 ns (ff_hot_low) | 1.6 to 2.4 ns |
| Group delay at 125 MHz over the delay at DC | 1.020 (ff_highrc_cold) | 1.113 (ss_lowrc_hot) | 0.85 to 1.15 |
| Magnitude ripple | 0.10 dB | 0.60 dB (ss_lowrc_hot) | at most 1.5 dB |
| Delay trim code | 2 (ss_cold) | 12 (ff_hot_low, ss_lowrc_cold, ss_lowrc_hot) | 2 to 13 |
| Group delay at DC at 125 Mb/s | 3.828 ns (ff_highrc_cold) | 4.078 ns (ff_hot_low) | 3.2 to 4.8 ns |
| Delay ratio at 62.5 MHz and ripple at 125 Mb/s | 1.050 | 1.103 and 0.90 dB (ss_lowrc_hot) | 0.85 to 1.15, at most 1.5 dB |
| Delay trim code at 125 Mb/s | 3 (ff_highrc_cold, ff_highrc_hot, ss_cold) | 10 | 2 to 13 |
| Allpass gain at DC | 0.904 (ss_lowrc_hot) | 1.059 (ff_highrc_cold) | 0.9 to 1.1 |
| Spread of the zero-crossing delay, 200 to 800 mV steps from rest | 0.028 ns (ff_highrc_hot) | 0.161 ns (ss_lowrc_hot), not met; also 0.158 ns at ff_hot_low and 0.1002 ns at ss_lowrc_cold | at most 0.1 ns |
| Allpass gain at 800 mV peak-to-peak, settled levels | 0.692 (ss_lowrc_hot), not met; also 0.717 at ff_hot_low | 1.003 (ff_highrc_cold) | 0.9 to 1.1 |
| Common-mode error, 5 mismatch samples a crossing | | 27.5 mV (ff_highrc_hot) | at most 30 mV |
| Saturation margin, 5 mismatch samples a crossing | 68.3 mV (ss_lowrc_hot) | | at least 0 |
| Common mode settled after a supply ramp | 1.54 us | 2.59 us (ss_cold) | at most 4 us |
| Phase margin of every loop, 250 and 125 Mb/s | 56.7 and 53.6 deg (ff_highrc_cold) | | at least 45 deg |
| Reference current after supply ramps | 13.4 uA (ff_highrc_cold) | | at least 5 uA |
| Comparator delay, schematic pair | 0.360 ns | 0.603 ns (ss_cold) | at most 1.5 ns |
| Trim range, the smaller side | 28.2 mV (ss_cold) | | at least 20 mV |
| Hysteresis | | 0.113 mV (ss_cold) | at most 0.5 mV |

The allpass gain at 800 mV at ss_lowrc_hot and ff_hot_low, and the spread of its zero crossing there and at ss_lowrc_cold, are unmet (section Open items and what was not run). The gain at DC holds at every crossing.

## Typical curves

![Mean transition pulse over the input window](input_window.png)

The curve is of the design of commit bf78aea, before the second line rate, and was not drawn again. `make input-window-plot` draws the mean transition pulse of the channel against the input's amplitude (300 to 600 mV peak-to-peak at 1.2 V) and common mode (1.05 to 1.35 V at 400 mV) at the four corners, from the runs of W1 (nominal devices, comparator pair extracted, allpass and bias generator schematic, PRBS7 with 400 ps edges). Each corner's dotted lines lie 75 ps either side of its mean pulse at 400 mV.

| Curve | Runs | Figures read from it |
|---|---|---|
| Mean transition pulse over the input window | W1, the amplitude and common-mode sweeps through the typical input | at 400 mV and 1.2 V 1.821 ns (tt), 1.977 ns (ss_hot), 1.738 ns (ff_cold) and 1.810 ns (ss_cold); the largest move over 300 to 600 mV is 31 ps (ss_hot); at 1.05 V the pulse is longest at ss_cold (1.924 ns) and shortest at ff_cold (1.669 ns) |

The runs at 200 and 800 mV lie at the ends of the common-mode range and are not on the curves. They are in the table of section Input window.

### Curves of the previous design

![Allpass group delay and magnitude](allpass_response.png)

![Trip point against trim code](trim_dac.png)

![Comparator delay against overdrive](comparator_delay.png)

![Offset before and after calibration](offset_calibration.png)

![Channel waveform](channel.png)

These five curves were drawn by `make plots` on the design of commit 83bfd16, before the allpass was redesigned and the series gates widened, and were not drawn again on this design. They show that design, whose allpass trimmed to code 6 at tt, held its nodes at the sensed input common mode and had a delay at DC of 2.053 ns there. The figures of this design are those of the tables above. The offset curve was drawn from the mismatch samples of that design's release run of `signoff/frontend.toml`, and the others from `signoff sim` runs of that configuration on nominal devices, with the comparator pair extracted.

## Calibration

### Sequence

`rst_n` low holds `cal` high and both trim codes at 32. With `cal` high the series gates before comparator A open, its inputs and the allpass input are tied to `vcm`, and each comparator sees its own offset alone (the allpass's offset included on path B). When `rst_n` rises the search waits `SETTLE_CYCLES` for the bias and the common-mode loops, then decides one bit of each path at a time, from bit 5 down. Each bit takes two cycles for the DAC and the synchroniser and then `VOTES` samples of the synchronised comparator output, and the bit is kept when more than half of them read 1. After bit 0 `cal` falls, which reconnects the inputs and switches in each DAC's half step, and `cal_done` rises `RELEASE_CYCLES` later.

| Parameter of `cal_sar` | Value | Time at 50 MHz |
|---|---|---|
| `SETTLE_CYCLES` | 200 | 4.0 us |
| `VOTES` | 215 | 4.3 us a bit |
| `RELEASE_CYCLES` | 8 | 0.16 us |
| Whole calibration, `rst_n` rising to `cal_done` | 1511 cycles | 30.2 us |

The settling wait covers the common-mode start-up of the allpass (at most 2.59 us at ss_cold after a 10 ns supply ramp, C1 `allpass_startup` at the corners and the crossings). The vote count holds the chance that noise leaves a residual above 1.5 mV below 1e-4 a calibration with the offset placed worst, for path B's noise of 1.46 mV at the input at ss_hot, read at comparator B's gain stage on the design before the second line rate. In C1 path B's noise at ss_hot, referred to the front end's input over the allpass gain of 0.986, is 1.42 mV read at comparator B's gain stage and 1.42 mV read at its output stage `d2`, below that basis, so the count stands. Its basis, the noise of each path and the steps, are in the Calibration manual, section Vote count.

### Handshake

`cal_req` and `cal_done` form a four-phase handshake. After a calibration `cal_done` is high. The system raises `cal_req` only in an idle window of at least 31 us between bursts, and `cal_sar` starts again from the settling wait once it has seen the request low since the last run and then high. `cal_done` falls at once, `cal` rises and the decisions are not valid until `cal_done` rises again. The system then lowers `cal_req`. A request held high through power-up does not start a second run.

A set of codes is good at the supply and the temperature where it was found. The system must request a calibration through `cal_req` whenever either has moved since the last one. Codes found at tt (1.8 V, 27 C) and held while the supply falls to 1.62 V leave more than 1.5 mV on path B in some mismatch samples, and on path A in one. The drift run (`make drift`, `doc/drift_run.txt`, schematic transistors) was made on an earlier design, before the pair was drawn and the allpass redesigned, and was not made again. It held codes found at -20 C at 85 C and the reverse: path A stayed within 1.04 mV, path B reached 2.89 mV in 5 of 20 cases, because its step is about 2 mV and the allpass's offset moves with temperature, while a new search at the operating temperature left at most 0.92 mV. No step of temperature or supply smaller than these was run.

### Delay trim at production test

The search runs at 27 C and 1.8 V after a calibration, with `cal_done` high, so that `cal` is low and both inputs are connected. The tester then drives a repeating 11110000 at 250 Mb/s, 400 mV peak-to-peak with 400 ps edges through 50 ohm a side. For each `dtrim` code it measures the pulse of the recovery XOR, a sky130_fd_sc_hd__xor2_1 loaded by an inv_1 and 10 fF, and takes the mean of the rising transition's pulse and the falling transition's pulse. A residual offset lengthens one of the two pulses and shortens the other, so the mean cancels the calibrated residuals to first order, as it would cancel untrimmed offsets. The code whose mean lies nearest 1.837 ns is written to the fuse register, the lower code on a tie. At 125 Mb/s (`rate` high) the same search steps `dtrim125` against 3.680 ns. Each target is the mean pulse of the typical part at code 5 at its rate. The codes at each corner and crossing are in the Calibration manual, section Delay trim at production test.

## Model

`model/` holds a real-number SystemVerilog model of the channel: the allpass as its node equations in discrete time (10 ps a sample), each comparator's offset, trim step, input noise and rising and falling delay, and the `cal_sar` RTL. Its parameters at a corner come from block simulations at that corner: the `model` bench measures each gm cell, the node admittances and the summer, and `slicer_delay`, `slicer_trim`, `path_noise` and `offset_trip` give the comparators. On this design its delay at DC agrees with the transistors within 0.77% at every corner at 250 Mb/s and 0.36% at 125 Mb/s (row model_agreement, limit 5%, C1).

Two records that CI cannot hold are made with the model at each of the four corners, from block runs of `signoff/frontend.toml` with the comparator pair extracted (`make model-records`). Every figure in them is a model figure, and none stands in for a row judged on transistors. The records now in `doc/` were made on the design of commit 83bfd16, before the allpass was redesigned, with 145 votes a bit and that design's noise and offsets, and were not made again. They do not describe this design, whose path B is noisier (1.40 mV against 1.06 mV at ss_hot) and which calibrates with 215 votes.

| Record of the previous design | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Power-ups calibrated, each with offsets drawn from the spread of 30 mismatch samples | 1000 | 1000 | 1000 | 1000 |
| Residual offset after calibration, path A, greatest (mV) | 0.570 | 0.575 | 0.582 | 0.542 |
| Residual offset after calibration, path B at the input, greatest (mV) | 1.150 | 1.261 | 1.119 | 1.246 |
| Power-ups with a residual above 1.5 mV | 0 | 0 | 0 | 0 |
| Random bits after calibration (four power-ups of 25,000) | 100,000 | 100,000 | 100,000 | 100,000 |
| Pulse errors (missing, extra, runt, outside 1.4 to 2.1 ns or 0.2 ns from the median) | 0 | 0 | 0 | 0 |
| Mean pulse width (ns) | 1.889 | 1.908 | 1.810 | 1.835 |
| Pulse width sigma (ps) | 5.1 | 4.1 | 3.9 | 4.2 |
| Narrowest and widest pulse (ns) | 1.872, 1.906 | 1.890, 1.924 | 1.795, 1.825 | 1.820, 1.850 |

The full records, with the distribution of the residual, are `doc/model_calibration.md` and `doc/model_burst.md`. The model's DAC is linear, so the drawn DAC's differential error is not in the residuals, and the allpass model carries no offset or noise of its own beyond what path B's comparator is given. On the previous design the model's mean pulse at tt was 24 ps wider than the channel bench's on transistors, although its delay at DC was 2.0% shorter, and the cause was not traced.

## Layout

![Layout of slicer_pair](slicer_pair.png)

`slicer_pair` is drawn by `layout/slicer_pair.tcl` in Magic from the kit's device generators. The upper row holds the calibration buffer and each half's input gates and comparator, and each trim DAC sits below its comparator. The two halves are the same cells one pitch apart in the same orientation, so their delays match.

| Devices | Arrangement |
|---|---|
| Series gates' pfets, two W24/L0.15 fingers a side | one row over the gates' nfets, a shunt gate at each end |
| Input pair, four W4/L0.5 fingers a side | one row, dummy a b b a a b b a dummy |
| Gain pair, two W2/L0.15 fingers a side | a b b a |
| Preamplifier and gain-stage loads, res_high_po W0.69 in halves | interdigitated, dummy a b b a dummy |
| Mirror, two W6/L0.25 fingers a device | c d d c |
| DAC unit sources, W1/L4 | an 11 by 11 array in a ring of dummies, each binary group spread about its centre |
| DAC steering switches | the trimn half mirrors the trimp half |

The tracks of each differential pair span the same length. Each comparator's `d1` rises on the left of its first output inverter and its output on the right, with a vss spine between them, so the output couples 0.27 fF back onto `d1`. In C1 the kit's KLayout deck and Magic's full rules find no violation, LVS matches 338 devices and 24 ports against the schematic, and the cell measures 131 by 141 um (18,482 um²). Summed from the extracted netlist of 7a33b50, the wiring carries 1,923 fF, most of it on the supplies and the DACs' bias nodes. Each comparator's inputs behind the series gates carry about 42 fF and its preamplifier outputs about 24 fF of wiring. The picture is drawn from the GDS of 7a33b50 by `make layout-picture`.

## Open items and what was not run

Eight rows are unmet and stay in `signoff/pending`, which CI prints. Each judges an input of 800 mV, beyond the 400 mV of the specification, within the input window of section Operating conditions. Three carry three recorded attempts each as out of reach. The gains at 800 mV in those attempts were read 12 ns after each step, before the allpass had settled, and are higher than the settled figures.

| Item | Figure | Limit | Why it stands |
|---|---|---|---|
| Allpass gain at 800 mV, 5 mismatch samples at ss_hot (`frontend:spec:gain_800mv_mismatch`) | 0.808 in the fifth sample and below 0.9 in all five (nominal 0.838), S1 | 0.9 to 1.1 | The summer's output loads near the edge of saturation at the top of a 0.2 V swing at 1.62 V. Wider loads lift the gain but slow the output, which drops the delay trim at ss_hot to code 1. Three attempts are recorded (the summer's input cell and G12's cancellation, the summer's output loads, short loads with cancellation), and the row carries them as out of reach. |
| Allpass gain at 800 mV at the hot crossings with low R and C (`crossings:spec:gain_800mv`) | 0.692 at ss_lowrc_hot and 0.717 at ff_hot_low, S1 | 0.9 to 1.1 | The bias current follows 1/(mu R^2) and the lowpass node's loss grows with it, while its cross-coupled cancellation follows 1/R. Three attempts are recorded (the reference at 0.74 vdd, tails at half the bias density, the summer's input cell and G12's cancellation, `doc/attempts/gain_800mv_*.md`), and the row carries them as out of reach. |
| Pulse errors at 800 mV and 1.35 V common mode at ss_hot (`frontend:spec:channel_window`) | 5 of 64 pulses above 2.1 ns, C1 (8 of 64, mean 2.088 ns, in W1 on the design before the second line rate) | 0 | The allpass's zero crossing comes 0.106 ns later than at 400 mV and 1.2 V, and the delay after the 27 C trim is 4% longer at ss_hot, where the trim sits at code 2, the last with two codes to spare. Three attempts are recorded (a reference that does not follow the supply, the summer's output loads, short loads with cancellation, `doc/attempts/window_*.md`), and the row carries them as out of reach. |
| Allpass gain at 800 mV at ss_hot (`frontend:spec:gain_800mv`) | 0.838, S1 | 0.9 to 1.1 | The same compression as under mismatch. No change to the circuit has been tried on the settled reading. |
| Spread of the zero crossing over 200 to 800 mV at ss_hot (`frontend:spec:crossing_spread`) | 0.136 ns, S1 | at most 0.1 ns | The crossing at 800 mV comes late with the compressed output (2.899 against 2.763 ns at 200 mV). No change to the circuit has been tried on the reading from rest. |
| The same, 5 mismatch samples at ss_hot (`frontend:spec:crossing_spread_mismatch`) | 0.211 ns in the fourth sample, above 0.1 ns in all five, S1 | at most 0.1 ns | As above. |
| The same at 1.35 V common mode at ss_hot (`frontend:spec:crossing_spread_cm`) | 0.151 ns, S1 (0.096 ns at 1.05 V) | at most 0.1 ns | As above. |
| The same at the crossings (`crossings:spec:crossing_spread`) | 0.161 ns at ss_lowrc_hot, 0.158 ns at ff_hot_low and 0.1002 ns at ss_lowrc_cold, S1 | at most 0.1 ns | It is largest where the gain at 800 mV is lowest. No change to the circuit has been tried on the reading from rest. |

`signoff/pending` also lists the floating plates of the 125 Mb/s lowpass copies, which have no DC path to vss, found and not mended (Design failures, section Second line rate).

`signoff/pending` also lists what is not built: the layouts of the allpass and the bias generator, whose locked limits wait in `signoff/allpass.limits.toml` and `signoff/bias_gen.limits.toml`.

These were not run, or not run in full:
- No `signoff run --release` was run on this design. The release check recorded in the README is that of the design of commit 83bfd16. C1 took 39 minutes 28 seconds on eight cores, over the 30 minutes allowed.
- `doc/input_window.txt` (W1) was made on the design before the second line rate, and was not made again. The records `doc/op_point.txt`, `doc/crossings.txt`, `doc/channel_mismatch.txt`, `doc/channel_conditions.txt`, `doc/drift_run.txt`, `doc/model_calibration.md` and `doc/model_burst.md`, and the curves of section Curves of the previous design, were made on the design of commit 83bfd16 or earlier and were not made again.
- The bias generator and the allpass are not drawn. Their figures come from schematics with estimated wire loads, and the front end's benches simulate the extracted comparator pair beside them. Several res_high_po widths of the gm cells (for example 2.1, 3.5 and 7.05 um) are not among the kit's drawn widths and must be snapped when the allpass is drawn.
- The crossings of `signoff/crossings.toml` simulate the comparator pair as a schematic, not as extracted.
- Noise figures are estimates from .noise. ngspice's devices make no noise in a transient, so the transistor benches that run the search (`slicer_cal`, `channel`) set `VOTES` to 1 and show no noise, and the calibration with noise at 215 votes exists only in the logic's own bench. The model's check of the vote count is of the previous design.
- Supply rejection, common-mode rejection of the input, jitter of the decisions and runs of identical bits longer than 30 were not simulated.
- The whole channel was run over the input window at the four corners on nominal devices only, on the design before the second line rate (W1). Beyond that, only the allpass's own rows cover the window: steps of 200 to 800 mV on 5 mismatch samples at ss_hot and ss_cold and on nominal devices at every crossing, and the steps and the operating point at 1.05 and 1.35 V at ss_hot and ss_cold.
- The drift run held codes across the whole temperature range only. The residual after smaller steps of temperature or supply is not known.
- The channel's pulse width on this design was characterised over 127-bit bursts and over the 22 transitions of the runs-of-30 burst on transistors only.
