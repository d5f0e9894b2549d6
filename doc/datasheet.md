# farlane-slicer: delay-matched edge-detect front end

## Description

farlane-slicer takes the differential output of a limiting amplifier at 250 Mb/s and makes two CMOS decisions, `dnow` and `dlate`, whose edges are one analog delay apart. A recovery block that XORs them gets one pulse for each data transition, and the pulse width follows the delay. The delay is a fully differential gm-C second-order allpass with right-half-plane zeros mirroring its poles and Q² = 1/3, so its group delay at DC, 2√3/ω0 = 2.0 ns, is maximally flat and its magnitude has no roll-off (Choma, *Passive, Constant Resistance, Broadband Delay Filter*, sections 2.0 and 4.0). The gm cells are set against a res_high_po bias and the capacitors are cap_mim_m3_1, so the delay tracks RC, and a 4-bit capacitor bank trimmed once at production test takes out the process spread.

Both decisions come from identical three-stage continuous-time comparators with no hysteresis. Each has a 6-bit current-steering offset-trim DAC, which the calibration logic `cal_sar` sets at power-up and on request. During calibration the input of comparator A and the input of the allpass are tied to the sensed input common mode, so the search on the delayed path nulls the allpass's offset together with comparator B's.

The IP is designed on SKY130 (sky130A) with nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, and the calibration logic on sky130_fd_sc_hd. The comparator pair with its DACs and input switches (`slicer_pair`) is drawn. The bias generator and the allpass are schematics.

## Block diagram

```
                 +--------------------------- slicer_pair (drawn) --------------------+
 inp/inn --+-----|-> [sw] comparator A + trim_dac A ---------------------------------> dnow
           |     |                                                                    |
           +-[sw]--> allpass (gm-C, dtrim[3:0]) --> comparator B + trim_dac B -------> dlate
           |     +--------------------------------------------------------------------+
           +-> bias_gen (beta multiplier, replica bias, vcm sense) --> ib_ap, ib_ca, ib_cb, vcm

  clk, rst_n, cal_req --> cal_sar (sky130_fd_sc_hd) --> cal, trim_a[5:0], trim_b[5:0], cal_done
                              ^ cmp_a = dnow, cmp_b = dlate
```

## Pins

The analog macro is the subcircuit `frontend` (`cells/frontend.spice`). The calibration logic is the module `cal_sar` (`rtl/cal_sar.sv`), placed beside it and wired as in the diagram.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `vdd` | supply | | 1.62 to 1.98 V, one domain for the analog blocks and the logic |
| `vss` | supply | | ground |
| `inp`, `inn` | in | analog | differential input from the limiting amplifier, common mode 1.1 to 1.25 V |
| `dnow` | out | `vdd` CMOS | decision of comparator A on the input |
| `dlate` | out | `vdd` CMOS | decision of comparator B on the allpass output |
| `dtrim[3:0]` | in | `vdd` static | delay trim code from the fuse register, written at production test |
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
| Input amplitude, differential peak-to-peak | | 400 | | mV |
| Input edge, 10 to 90% | | 400 | | ps |
| Input common mode | 1.1 | 1.2 | 1.25 | V |
| Source impedance, each side | | 50 | | ohm |
| Line rate | | 250 | | Mb/s |
| Load on `dnow` and `dlate` | | one sky130_fd_sc_hd__xor2_1 input and 20 fF | | |
| Calibration clock | | 50 | | MHz |

The specification's rows are judged at the typical values above, at these four corners:

| Corner | Process | Supply | Temperature | res_high_po and cap_mim_m3_1 |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_cold | fast | 1.98 V | -20 C | low |
| ss_cold | slow | 1.62 V | -20 C | high |

The channel has also been run at the two slow corners with one input condition at a time moved from its typical value, the delay trimmed on the typical input (C1, `doc/channel_conditions.txt`, nominal devices, pair extracted). Within the ranges below every pulse of the 127-bit burst lay within 1.4 to 2.1 ns and within 0.2 ns of the median.

| Condition | Shown clean at ss_hot and ss_cold | Mean pulse over that range | Failed |
|---|---|---|---|
| Input common mode | 1.1 to 1.25 V, and also 1.05 V at ss_hot and 1.3 and 1.35 V at ss_cold | 1.783 to 1.944 ns (ss_hot), 1.765 to 1.881 ns (ss_cold) | 1.3 V at ss_hot (5 of 64 pulses above 2.1 ns), 1.35 V at ss_hot (all 64), 1.05 V at ss_cold (16) |
| Input amplitude | 200 and 400 mV peak-to-peak | 1.701 to 1.863 ns | none; nothing below 200 mV was run |
| Input edge, 10 to 90% | 200, 400 and 600 ps | 1.743 to 1.877 ns | none; nothing outside 200 to 600 ps was run |

The pulse width moves with the input's common mode, most at ss_hot (about 1 ns per volt between 1.05 and 1.25 V), so the limiting amplifier must hold its output common mode within 1.1 to 1.25 V (Design failures, section Allpass).

## Electrical characteristics

Each figure below names its source and its run. Source is *schematic* where the bench holds no drawn block, *extracted pair* where the comparator pair is simulated as drawn and extracted (Magic, wiring capacitance, parallel fingers merged) beside the schematics of the bias generator and the allpass, and *model* for the real-number model. Typ is the figure at tt on nominal devices, and Min and Max are taken over the four corners and, where the conditions say so, over fixed-seed mismatch samples. Every row of the specification is judged at every corner unless its conditions name fewer.

| Run | Command | Commit |
|---|---|---|
| R1 | `signoff run signoff/frontend.toml --release` | db752f3 |
| R2 | `signoff run signoff/slicer_pair.toml --release` | db752f3 |
| R3 | `signoff run signoff/crossings.toml --release` | 447869b |
| B1 | `make model-runs`, the block runs that give the model its parameters | design of db752f3 |
| M1 | `make model-calibration` and `make model-burst` on the runs of B1 | db752f3 |
| C1 | `make channel-conditions` | design of db752f3 |

### Allpass delay

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Group delay at DC | after the production-test trim at 27 C and 1.8 V | 1.976 (ff_cold) | 2.053 | 2.053 (tt) | 1.6 to 2.4 ns | schematic | R1 `allpass_delay` |
| Group delay at 125 MHz over the delay at DC | | 0.992 (ss_cold) | 0.996 | 1.002 (ss_hot) | 0.85 to 1.15 | schematic | R1 `allpass_delay` |
| Magnitude ripple, DC to 125 MHz | greatest less least | 0.12 (ff_cold) | 0.33 | 0.68 (ss_hot) | at most 1.5 dB | schematic | R1 `allpass_delay` |
| Group delay at DC | 10 mismatch samples each at tt, ss_hot and ss_cold | 1.967 | | 2.181 (ss_hot) | 1.6 to 2.4 ns | schematic | R1 `allpass_delay` |
| Delay ratio at 125 MHz | the same samples | 0.988 | | 1.010 | 0.85 to 1.15 | schematic | R1 `allpass_delay` |
| Magnitude ripple | the same samples | 0.28 | | 0.73 (ss_hot) | at most 1.5 dB | schematic | R1 `allpass_delay` |
| Gain at DC | the same samples | 0.954 (ss_hot) | | 1.041 (tt) | 0.9 to 1.1 | schematic | R1 `allpass_delay` |
| Delay trim code chosen at production test | | 2 (ss_hot, ss_cold) | 6 | 11 (ff_cold) | 2 to 13 | extracted pair | R1 `allpass_delay` |
| Common-mode error of every allpass node pair | 10 mismatch samples at each corner | | | 24.7 mV (ss_hot) | at most 30 mV | extracted pair | R1 `op_allpass` |
| Saturation margin of every tail, pair and load | 10 mismatch samples at each corner | 96.6 mV (ss_cold) | | | at least 0 | extracted pair | R1 `op_allpass` |
| Common mode settled within 30 mV after a 10 ns supply ramp | | 0.78 us (ff_cold) | 0.92 us | 1.36 us (ss_cold) | at most 4 us | schematic | R1 `allpass_startup` |
| Model against transistors, delay at DC | | 1.90% (ss_hot) | 2.02% | 3.21% (ss_cold) | at most 5% | model and schematic | R1 `model` |

### Comparators and calibration

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Offset after calibration, each path at the input | 10 mismatch samples at each corner; the greatest is 1.26 mV at tt, 0.94 at ss_hot, 1.22 at ff_cold and 0.81 at ss_cold | 0.013 | | 1.264 mV (tt) | at most 1.5 mV | extracted pair | R1 `slicer_cal` |
| Offset before trim, each path at the input | the same samples, reported | 0.02 | | 26.2 mV (ss_hot) | none | extracted pair | R1 `slicer_cal` |
| Untrimmed offset over trim range, sigma | 30 mismatch samples at tt, path A and path B | | 0.168 and 0.191 | | at most 1/4.5 | extracted pair | R1 `offset_trip` |
| Trim range, the smaller side | path A at tt 30.6 mV, path B at tt 60.8 mV | 28.8 mV (ss_cold, path A) | | | at least 20 mV | extracted pair | R1 `slicer_trim` |
| Trim step at the comparator, path A | | 0.925 mV (ss_cold) | 0.984 mV | 0.992 mV (ss_hot) | | extracted pair | B1 `slicer_trim` |
| Trim step at the comparator, path B | | 1.838 mV (ff_cold) | 1.953 mV | 2.039 mV (ss_hot) | | extracted pair | B1 `slicer_trim` |
| Hysteresis | rising trip point less falling | 0.017 mV (ff_cold) | 0.024 mV | 0.140 mV (ss_cold) | at most 0.5 mV | extracted pair | R1 `slicer_trim` |
| Comparator delay | 10 mV overdrive through 50 ohm, worse of the rising and falling decision and of the two paths | 0.785 ns (ff_cold) | 0.979 ns | 1.404 ns (ss_cold) | at most 1.5 ns | extracted pair | R1 `slicer_delay` |
| Comparator delay, the pair alone | as above, bias generator schematic in the deck | 0.786 ns (ff_cold) | 0.980 ns | 1.406 ns (ss_cold) | at most 1.5 ns | extracted pair | R2 `slicer_delay` |
| Comparator input noise, an estimate from .noise (stretch) | | 0.339 mV (ff_cold) | 0.415 mV | 0.496 mV (ss_hot) | below 0.5 mV | extracted pair | R1 `slicer_noise` |
| Input noise in calibration, path A | at the comparator's pins, an estimate from .noise | 0.331 mV (ss_cold) | 0.382 mV | 0.430 mV (ss_hot) | none | extracted pair | R1 `path_noise` |
| Input noise in calibration, path B (allpass and comparator B) | as above | 0.878 mV (ss_cold) | 1.012 mV | 1.056 mV (ss_hot) | none | extracted pair | R1 `path_noise` |
| Calibration time | `rst_n` rising to `cal_done` at 50 MHz | | 21.8 us (1091 cycles) | | | logic RTL | R1 `sar_bench` |
| Residual offset after calibration with noise | 1000 power-ups at each corner, offsets drawn from 30 mismatch samples | | 0 above 1.5 mV | 1.26 mV (ss_hot, path B) | at most 1.5 mV | model | M1 |

### Channel

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Total power with data running | | 4.70 mW (ss_cold) | 6.84 mW | 8.53 mW (ff_cold) | at most 10 mW at tt | extracted pair | R1 `channel` |
| Pulse errors over a 127-bit PRBS7 burst after calibration | every corner | | 0 | 0 | 0 | extracted pair | R1 `channel` |
| Pulse errors, mismatch | 4 samples each at ss_hot and ss_cold | | | 0 | 0 | extracted pair | R1 `channel` |
| Mean transition pulse width | nominal devices | 1.765 ns (ss_cold) | 1.865 ns | 1.865 ns (tt) | within 1.4 to 2.1 ns and 0.2 ns of the median, each pulse | extracted pair | R1 `channel` |
| Single pulse widths | nominal devices and the 8 mismatch samples | 1.730 ns (ss_cold) | 1.858 to 1.873 ns | 1.970 ns (ss_hot) | as above | extracted pair | R1 `channel` |
| Spread of the pulse widths in one burst | nominal devices | 8 ps (ff_cold) | 15 ps | 56 ps (ss_cold) | | extracted pair | R1 `channel` |
| Pulse width over long bursts, sigma | 100,000 random bits at each corner after calibration with noise | 3.9 ps (ff_cold) | 5.1 ps | 5.1 ps (tt) | | model | M1 |
| Pulse errors over long bursts | as above | | 0 | 0 | | model | M1 |

### Bias, loops and logic

| Parameter | Conditions | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback loop | each CMFB loop and the bias regulation, at both ends of the delay bank | 47.4 deg (ff_cold) | 54.9 deg | | at least 45 deg | extracted pair | R1 `loop_stability` |
| Reference current after 10 ns and 100 us supply ramps | | 13.9 uA (ss_cold) | 19.8 uA | 22.2 uA (ff_cold) | at least 5 uA | schematic | R1 `bias_startup` |
| Calibration logic, bench failures | self-checking bench around the model | | 0 | | 0 | logic RTL | R1 `sar_bench` |
| Calibration logic, unknown outputs after reset | Icarus | | 0 | | 0 | logic RTL | R1 `sar_reset` |
| Calibration logic, route violations | stock OpenROAD flow, sky130hd | | 0 | | 0 | logic layout | R1 `sar_flow` |
| Setup and hold slack, slow Liberty, 5% derate | 50 MHz | | 13.36 and 0.73 ns | | at least 0 | logic layout | R1 `sar_flow` |
| Setup and hold slack, fast Liberty, 5% derate | 50 MHz | | 14.97 and 0.09 ns | | at least 0 | logic layout | R1 `sar_flow` |

### At the crossings of the specification's ranges

`signoff/crossings.toml` runs the blocks' shortest benches at the crossings that the four corners leave out, with the comparator pair as a schematic: ss_cold, ff_hot_low (ff, 1.62 V, 85 C, low R and C), ss_lowrc_cold and ss_lowrc_hot (ss, 1.62 V, low R and C, -20 and 85 C), ff_highrc_cold and ff_highrc_hot (ff, 1.98 V, high R and C, -20 and 85 C). All figures are from R3, on schematics.

| Parameter | Min | Max | Limit |
|---|---|---|---|
| Group delay at DC after the trim at 27 C and 1.8 V | 1.989 ns (ff_highrc_cold) | 2.152 ns (ss_lowrc_cold) | 1.6 to 2.4 ns |
| Group delay at 125 MHz over the delay at DC | 0.999 | 1.039 (ss_lowrc_hot) | 0.85 to 1.15 |
| Magnitude ripple | 0.13 dB | 0.51 dB (ss_lowrc_hot) | at most 1.5 dB |
| Delay trim code | 3 | 13 | 2 to 13 |
| Allpass gain at DC | 0.852 (ff_hot_low), not met | 1.038 | 0.9 to 1.1 |
| Common-mode error, 5 mismatch samples a crossing | | 26.3 mV (ss_lowrc_hot) | at most 30 mV |
| Saturation margin, 5 mismatch samples a crossing | 13.6 mV (ss_lowrc_hot) | | at least 0 |
| Common mode settled after a supply ramp | 0.68 us | 1.36 us (ss_cold) | at most 4 us |
| Phase margin of every loop | 47.5 deg (ff_highrc_cold) | | at least 45 deg |
| Reference current after supply ramps | 13.4 uA (ff_highrc_cold) | | at least 5 uA |
| Comparator delay, schematic pair | 0.437 ns | 0.781 ns (ss_cold) | at most 1.5 ns |
| Trim range, the smaller side | 28.2 mV (ss_cold) | | at least 20 mV |
| Hysteresis | | 0.117 mV (ss_cold) | at most 0.5 mV |

The allpass gain at DC at ff_hot_low and ss_lowrc_hot is the one unmet row (section What was not run).

## Typical curves

![Allpass group delay and magnitude](allpass_response.png)

![Trip point against trim code](trim_dac.png)

![Comparator delay against overdrive](comparator_delay.png)

![Offset before and after calibration](offset_calibration.png)

![Channel waveform](channel.png)

`make plots` draws these curves with the scripts `benches/plot_*.py` from `signoff sim` runs of `signoff/frontend.toml` on nominal devices, with the comparator pair extracted and the bias generator and allpass as schematics (design of commit db752f3). The offset curve is drawn from the mismatch samples of the release run of `signoff/frontend.toml`.

| Curve | Bench and corners | Figures read from it |
|---|---|---|
| Allpass group delay and magnitude | `allpass_delay` at the four corners, each at its production-test code (tt 6, ss_hot 2, ff_cold 11, ss_cold 2) | delay at DC 2.053, 2.043, 1.976 and 1.986 ns, at 125 MHz 2.045, 2.047, 1.971 and 1.971 ns; magnitude at 125 MHz -0.05, -1.01, +0.16 and -0.46 dB; the delay falls to about 0.8 ns at 500 MHz |
| Trip point against trim code | `trim_sweep` at tt, both DACs at the same code, `cal` low (half step in) | path A -29.84, +1.54 and +32.15 mV at codes 0, 32 and 63 (mean step 0.984 mV), path B -60.28, +1.90 and +62.73 mV (1.953 mV); the largest step error, at the major transition from 31 to 32, is -0.17 of a step on A and -0.21 on B |
| Comparator delay against overdrive | `slicer_delay`'s deck with its overdrive swept (bench `slicer_overdrive`) at tt and ss_cold, steps from 100 mV of the other sign through 50 ohm | at tt 1.35 to 1.42 ns at 2 mV and 0.61 to 0.68 ns at 100 mV, at ss_cold 2.56 to 2.58 ns and 0.82 to 0.89 ns; the specification's row is at 10 mV |
| Offset before and after calibration | `slicer_cal`, 10 fixed-seed mismatch samples at each corner, each path referred to the input | 80 values (40 samples, two paths): 0.02 to 26.2 mV before calibration and at most 1.26 mV after (tt), against the 1.5 mV limit |
| Channel waveform | `channel` at tt, 1010 to 1090 ns of the burst after calibration | the allpass output crosses zero about 1.8 ns after the input, and each transition gives one pulse |

## Calibration

### Sequence

`rst_n` low holds `cal` high and both trim codes at 32. With `cal` high the series gates before comparator A open, its inputs and the allpass input are tied to `vcm`, and each comparator sees its own offset alone (the allpass's offset included on path B). When `rst_n` rises the search waits `SETTLE_CYCLES` for the bias and the common-mode loops, then decides one bit of each path at a time, from bit 5 down. Each bit takes two cycles for the DAC and the synchroniser and then `VOTES` samples of the synchronised comparator output, and the bit is kept when more than half of them read 1. After bit 0 `cal` falls, which reconnects the inputs and switches in each DAC's half step, and `cal_done` rises `RELEASE_CYCLES` later.

| Parameter of `cal_sar` | Value | Time at 50 MHz |
|---|---|---|
| `SETTLE_CYCLES` | 200 | 4.0 us |
| `VOTES` | 145 | 2.9 us a bit |
| `RELEASE_CYCLES` | 8 | 0.16 us |
| Whole calibration, `rst_n` rising to `cal_done` | 1091 cycles | 21.8 us |

The settling wait covers the common-mode start-up of the allpass (at most 1.36 us at ss_cold after a 10 ns supply ramp). The vote count holds the chance that noise leaves a residual above 1.5 mV below 1e-4 a calibration with the offset placed worst. Its basis, the noise of each path and the steps, are in the Calibration manual, section Vote count.

### Handshake

`cal_req` and `cal_done` form a four-phase handshake. After a calibration `cal_done` is high. The system raises `cal_req` only in an idle window of at least 22 us between bursts, and `cal_sar` starts again from the settling wait once it has seen the request low since the last run and then high. `cal_done` falls at once, `cal` rises and the decisions are not valid until `cal_done` rises again. The system then lowers `cal_req`. A request held high through power-up does not start a second run.

A set of codes is good at the temperature where it was found. The drift run (`make drift`, `doc/drift_run.txt`, schematic transistors) held codes found at -20 C at 85 C and the reverse: path A stayed within 1.04 mV, path B reached 2.89 mV in 5 of 20 cases, because its step is about 2 mV and the allpass's offset moves with temperature, while a new search at the operating temperature left at most 0.92 mV. The system must therefore request a calibration whenever the die temperature has moved since the last one. No step smaller than the full range was run.

### Delay trim at production test

The tester drives a repeating 11110000 at 250 Mb/s, 400 mV peak-to-peak with 400 ps edges through 50 ohm a side, at 27 C and 1.8 V, with `rst_n` low (both comparators at code 32). For each `dtrim` code it measures the pulse of the recovery XOR, a sky130_fd_sc_hd__xor2_1 loaded by an inv_1 and 10 fF, and takes the mean of the rising transition's pulse and the falling transition's pulse, which cancels both comparators' offsets to first order. The code whose mean lies nearest 1.831 ns is written to the fuse register, the lower code on a tie. The target is the mean pulse of the typical part at the code whose delay at DC lies nearest 2.0 ns. Details and the codes at each corner and crossing are in the Calibration manual, section Delay trim at production test.

## Model

`model/` holds a real-number SystemVerilog model of the channel: the allpass as its node equations in discrete time (10 ps a sample), each comparator's offset, trim step, input noise and rising and falling delay, and the `cal_sar` RTL. Its parameters at a corner come from block simulations at that corner: the `model` bench measures each gm cell, the node admittances and the summer, and `slicer_delay`, `slicer_trim`, `path_noise` and `offset_trip` give the comparators. Its delay at DC agrees with the transistors within 3.21% at every corner (row model_agreement, limit 5%).

Two records that CI cannot hold are made with the model at each of the four corners, from block runs of `signoff/frontend.toml` with the comparator pair extracted (`make model-records`). Every figure in them is a model figure, and none stands in for a row judged on transistors.

| Record | tt | ss_hot | ff_cold | ss_cold |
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

The full records, with the distribution of the residual, are `doc/model_calibration.md` and `doc/model_burst.md`. The model's DAC is linear, so the drawn DAC's differential error is not in the residuals, and the allpass model carries no offset or noise of its own beyond what path B's comparator is given. At tt the model's mean pulse is 24 ps wider than the channel bench's on transistors (1.865 ns over a 127-bit burst), although its delay at DC is 2.0% shorter than the transistors'. The cause of that difference was not traced, so the model's absolute pulse width carries about that uncertainty, while its spread over a burst is the figure it is run for.

## Layout

![Layout of slicer_pair](slicer_pair.png)

`slicer_pair` is drawn by `layout/slicer_pair.tcl` in Magic from the kit's device generators. The upper row holds the calibration buffer and each half's input gates and comparator, and each trim DAC sits below its comparator. The two halves are the same cells one pitch apart in the same orientation, so their delays match.

| Devices | Arrangement |
|---|---|
| Input pair, four W4/L0.5 fingers a side | one row, dummy a b b a a b b a dummy |
| Gain pair, two W2/L0.15 fingers a side | a b b a |
| Preamplifier and gain-stage loads, res_high_po W0.69 in halves | interdigitated, dummy a b b a dummy |
| Mirror, two W6/L0.25 fingers a device | c d d c |
| DAC unit sources, W1/L4 | an 11 by 11 array in a ring of dummies, each binary group spread about its centre |
| DAC steering switches | the trimn half mirrors the trimp half |

The tracks of each differential pair span the same length. In R2 the kit's KLayout deck and Magic's full rules find no violation, LVS matches 338 devices and 24 ports against the schematic, the cell measures 127 by 134 um (17,842 um²), and the extraction carries 1,755 fF of wiring capacitance, most of it on the supplies and the DACs' bias nodes. Each comparator's inputs carry about 25 fF and its preamplifier outputs about 24 fF of wiring. The picture is drawn from the GDS by `make layout-picture`.

## Open items and what was not run

One row of the specification's checks is unmet and stays in `signoff/pending`, which CI prints:

| Item | Best figure | Limit | Why it stands |
|---|---|---|---|
| Allpass gain at DC at the hot crossings (`crossings:spec:gain_dc`) | 0.852 at ff_hot_low (ff, 1.62 V, 85 C, low R and C), 0.857 at ss_lowrc_hot | 0.9 to 1.1 | The lowpass node's loss grows with the beta multiplier's current while its cross-coupled cancellation follows 1/R. Two other bias laws and wider tails were tried (Design failures, sections Bias generator and Allpass), and none held the gain without a delay drift above 4%. The row carries the three attempts as out of reach. The delay and flatness rows hold at those crossings. |

These were not run, or not run in full:
- The bias generator and the allpass are not drawn. Their figures come from schematics with estimated wire loads, and the front end's benches simulate the extracted comparator pair beside them. Some res_high_po widths of the scaled gm cells (for example 2.1 and 2.5 um) are not among the kit's drawn widths and must be snapped when the allpass is drawn.
- The crossings of `signoff/crossings.toml` simulate the comparator pair as a schematic, not as extracted.
- Noise figures are estimates from .noise. ngspice's devices make no noise in a transient, so the transistor benches that run the search (`slicer_cal`, `channel`) set `VOTES` to 1 and show no noise, and the calibration with noise exists only in the model and in the logic's own bench.
- Supply rejection, common-mode rejection of the input, jitter of the decisions and runs of identical bits longer than PRBS7's seven were not simulated.
- The channel was run with one input condition at a time moved, at ss_hot and ss_cold on nominal devices. No combination of conditions, no mismatch sample and no fast corner was run there.
- The drift run held codes across the whole temperature range only. The residual after smaller temperature steps is not known.
- The channel's pulse width was characterised over 127-bit bursts on transistors and over 100,000-bit bursts in the model only.
- The whole of CI was timed on eight cores and not on two.
- A programmable delay for a second line rate is not part of this release.
