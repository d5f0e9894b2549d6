# Calibration

Two trims set the front end. The comparator offsets are trimmed by `cal_sar` at every power-up and on `cal_req`, and the delay is trimmed once at production test through `dtrim[3:0]`, which the chip holds in its fuse register. Every figure below is from schematic transistors or from the behavioural bench of the logic, as stated with each.

## Offset search

`rst_n` low holds `cal` high and both trim codes at 32. After reset the search waits for the bias and the common-mode loops to settle, then decides one bit of each path at a time, from bit 5 down. Each bit takes two cycles for the DAC and the synchroniser, then `VOTES` samples of the synchronised comparator output, and the bit is kept when more than half of them read 1. After bit 0 `cal` falls, which switches in the DAC's half step, and `cal_done` rises once the path has settled.

| Parameter of `cal_sar` | Default | Meaning |
|---|---|---|
| `SETTLE_CYCLES` | 200 | wait after reset, 4 us |
| `VOTES` | 49 | comparator samples per bit, majority vote |
| `RELEASE_CYCLES` | 8 | wait between `cal` falling and `cal_done` |

The settling wait covers the common mode of the allpass after power-up. After a 10 ns supply ramp its three node pairs come within 30 mV of `vcm` in at most 1.36 us over the four corners and the crossings of the specification's ranges (`allpass_startup`, worst at ss_cold), so 4 us leaves a factor of three. A calibration takes 515 cycles of the 50 MHz clock from `rst_n` rising to `cal_done`, 10.3 us (`make sar-bench`, which prints `calibration_cycles`).

The transistor benches that run the search through d_cosim (`slicer_cal`, `channel` and the drift run) set `VOTES` to 1 in the wrapper `cal_sar_cosim`, since their devices make no noise in a transient and more samples would only lengthen the runs. They start from an operating point, not from a supply ramp, so the wrapper also keeps a settling wait of 16 cycles. Their search takes 43 cycles.

## Vote count

Near the end of a search the comparator input sits within a step of its trip point, so noise decides some samples. The noise of each path in the calibration state (`cal` high, the allpass input tied to `vcm`) comes from `path_noise`: the output noise at each comparator's decision node (the gain stage's output pair), integrated from 1 kHz to 10 GHz, so that the comparator's own response sets the band, over the low-frequency gain from the comparator's input pins to that node. It is an estimate from .noise.

| Corner | Path a (mV rms) | Path b (mV rms) | Comparator bandwidth (MHz) | Allpass gain at DC | Path b at the input (mV rms) |
|---|---|---|---|---|---|
| tt | 0.353 | 1.262 | 436 | 0.969 | 1.302 |
| ss_hot | 0.383 | 1.267 | 342 | 0.900 | 1.408 |
| ff_cold | 0.328 | 1.213 | 581 | 0.976 | 1.243 |
| ss_cold | 0.303 | 1.089 | 339 | 0.959 | 1.136 |

Path b carries the allpass's output noise, about 95% of its power at tt. Close to half comes from G12, whose output the summer doubles, mostly from its tail current sources and PMOS loads, and the res_high_po resistors give about a tenth. About 91% of its power lies above 10 MHz, so samples one clock apart are independent. The 4% below 1 MHz changes little during one calibration and is not averaged by the votes, but it is counted in the figures above.

The offset after calibration is judged at the front end's input, so path b's noise and step are divided by the allpass's gain. After the half step the residual lies within half a step of zero. A wrong decision at a bit whose threshold lies a distance d from the offset leaves a residual of about d, because the later bits converge to the edge of the wrong half. The residual therefore exceeds the specification's 1.5 mV only if a decision goes wrong at d greater than the margin m = 1.5 mV less half a step. One sample at distance m is wrong with probability p = Q(m/sigma), and a majority of N samples with probability

P = sum over k > N/2 of C(N, k) p^k (1 - p)^(N - k).

The worst corner is ss_hot. There the step is 1.11 mV at the input (1.0 mV at the comparator over the gain of 0.90, from `slicer_trim`), so m = 0.94 mV, sigma = 1.41 mV and p = 0.25. Forty-nine votes give P = 8.7e-5, within the stated bound of 1e-4 for each path and calibration with the offset placed worst. Offsets spread over the trim range fail far less often. Path a has p = 4e-3 and no measurable risk. The other corners need fewer votes (39 at tt, 35 at ff_cold, 31 at ss_cold).

The logic's bench checks the count with a seeded noisy comparator: 200 power-ups with random offsets within +/-30 mV, the ss_hot step and Gaussian noise of 0.38 and 1.41 mV rms drawn afresh every cycle. With 49 votes none of the 400 residuals exceeds 1.5 mV. The same bench with 1 vote leaves 45 of 400 beyond the limit, and with 9 votes 3 of 400.

## Delay trim at production test

The tester drives a repeating 11110000 at 250 Mb/s, 400 mV peak-to-peak differential with 400 ps edges through 50 ohm a side, at 27 C and 1.8 V, with both comparators untrimmed at code 32. It measures the pulse at the recovery XOR (`dnow` XOR `dlate` through a sky130_fd_sc_hd__xor2_1 loaded by an inv_1 and 10 fF) for each dtrim code and takes the mean of the rising transition's pulse and the falling transition's pulse. That mean cancels both comparators' offsets to first order, so the comparators need no calibration first, and it includes the part's own skew between the two decision paths. The code whose mean pulse lies nearest the target of 1.745 ns is written to the fuse register, and the lower code wins a tie.

The target is the mean pulse of the typical part at tt with dtrim 6, the code whose AC group delay at DC lies nearest 2.0 ns (1.979 ns). `allpass_delay` measured 1.7453 ns with a 0.1 ns transient step. A finer step reads each pulse up to 15 ps apart, so the search runs at that step.

`allpass_delay` and the channel bench emulate the search with one transient at the corner's process, 27 C and 1.8 V. dtrim counts through its 16 codes, each held for one period of the pattern (32 ns, a rising and a falling transition, the first 8 ns after the code changes), 512 ns in all. A code whose window lacks a pulse for a transition, or holds an extra one, is left out of the search. The channel bench keeps the logic in reset and `cal` low during the search, then runs its burst at the corner with the code found.

`allpass_delay` gives these figures on schematic transistors. The channel bench chooses the same code at each of the four corners, and its burst then gives mean pulses of 1.745 ns (tt), 1.898 ns (ss_hot), 1.704 ns (ff_cold) and 1.738 ns (ss_cold) with no pulse error.

| Corner | dtrim | Mean pulse at 27 C and 1.8 V (ns) | Delay at DC at the corner (ns) | Delay at code 0 and 15 (ns) |
|---|---|---|---|---|
| tt | 6 | 1.745 | 1.979 | 1.512 to 2.681 |
| ss_hot | 2 | 1.789 | 2.102 | 1.888 to 3.457 |
| ff_cold | 14 | 1.741 | 1.977 | 1.191 to 2.029 |
| ss_cold | 2 | 1.789 | 2.075 | 1.863 to 3.416 |

At the crossings of the specification's ranges the same search gives the following. Both ss crossings with low resistors and capacitors end at the top code, below the target, so the bank is one code short there.

| Crossing | dtrim | Mean pulse at 27 C and 1.8 V (ns) | Delay at DC at the crossing (ns) | Delay at code 0 and 15 (ns) |
|---|---|---|---|---|
| ff_hot_low | 14 | 1.741 | 1.965 | 1.208 to 2.015 |
| ss_lowrc_cold | 15 | 1.647 | 2.040 | 1.258 to 2.040 |
| ss_lowrc_hot | 15 | 1.647 | 1.707 | 1.084 to 1.707 |
| ff_highrc_cold | 1 | 1.740 | 1.862 | 1.749 to 3.364 |
| ff_highrc_hot | 1 | 1.740 | 1.906 | 1.790 to 3.447 |

## Drift over temperature

A code found at one end of the temperature range and held at the other leaves the residual that the drift run (`make drift`) records. Each mismatch sample calibrates at -20 C and at 85 C through `slicer_cal`, and `slicer_hold` applies each set of codes at the other end through voltage sources. The untrimmed trip points of the two decks agree within 0.001 mV for every sample, so both carry the same mismatch draw.

Over five samples at tt (1.8 V) and five at ss with high resistors and capacitors (1.62 V), path a stays within 1.23 mV of zero with held codes. Path b exceeds the specification's 1.5 mV in 6 of 20 cases, up to 4.63 mV. The misses come from samples whose untrimmed path-b offset is large. Sample 4 has about 24 mV on path b, and its path-b codes differ by 4 between the two ends, while no path-a code moves by more than 1, so the step of path b referred to the input moves with temperature. A search run again through `cal_req` in an idle window at the operating temperature leaves at most 0.48 mV in these samples.
