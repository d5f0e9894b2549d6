# Calibration

Two trims set the front end. The comparator offsets are trimmed by `cal_sar` at every power-up and on `cal_req`, and the delay is trimmed once at production test through `dtrim[3:0]`, which the chip holds in its fuse register. Every figure below is from schematic transistors or from the behavioural bench of the logic, as stated with each.

## Offset search

`rst_n` low holds `cal` high and both trim codes at 32. After reset the search waits for the bias and the common-mode loops to settle, then decides one bit of each path at a time, from bit 5 down. Each bit takes two cycles for the DAC and the synchroniser, then `VOTES` samples of the synchronised comparator output, and the bit is kept when more than half of them read 1. After bit 0 `cal` falls, which switches in the DAC's half step, and `cal_done` rises once the path has settled.

| Parameter of `cal_sar` | Default | Meaning |
|---|---|---|
| `SETTLE_CYCLES` | 200 | wait after reset, 4 us |
| `VOTES` | 145 | comparator samples per bit, majority vote |
| `RELEASE_CYCLES` | 8 | wait between `cal` falling and `cal_done` |

The settling wait covers the common mode of the allpass after power-up. After a 10 ns supply ramp its three node pairs come within 30 mV of `vcm` in at most 1.36 us over the four corners and the crossings of the specification's ranges (`allpass_startup`, worst at ss_cold), so 4 us leaves a factor of three. A calibration takes 1091 cycles of the 50 MHz clock from `rst_n` rising to `cal_done`, 21.8 us (`make sar-bench`, which prints `calibration_cycles`).

The transistor benches that run the search through d_cosim (`slicer_cal`, `channel` and the drift run) set `VOTES` to 1 in the wrapper `cal_sar_cosim`, since their devices make no noise in a transient and more samples would only lengthen the runs. They start from an operating point, not from a supply ramp, so the wrapper also keeps a settling wait of 16 cycles. Their search takes 43 cycles.

## Vote count

Near the end of a search the comparator input sits within a step of its trip point, so noise decides some samples. The noise of each path in the calibration state (`cal` high, the allpass input tied to `vcm`) comes from `path_noise`: the output noise at each comparator's decision node (the gain stage's output pair), integrated from 1 kHz to 10 GHz, so that the comparator's own response sets the band, over the low-frequency gain from the comparator's input pins to that node. It is an estimate from .noise.

| Corner | Path a (mV rms) | Path b (mV rms) | Bandwidth a and b (MHz) | Allpass gain at DC | Path b at the input (mV rms) |
|---|---|---|---|---|---|
| tt | 0.373 | 1.002 | 540 and 475 | 1.032 | 0.971 |
| ss_hot | 0.408 | 1.022 | 428 and 383 | 0.963 | 1.062 |
| ff_cold | 0.343 | 0.947 | 709 and 602 | 1.033 | 0.917 |
| ss_cold | 0.320 | 0.866 | 450 and 370 | 1.016 | 0.852 |

These figures come from `path_noise` in `make check` on schematic transistors.

Path b carries the allpass's output noise, about 95% of its power at tt. Close to half comes from G12, whose output the summer doubles, mostly from its tail current sources and PMOS loads, and the res_high_po resistors give about a tenth. About 91% of its power lies above 10 MHz, so samples one clock apart are independent. The 4% below 1 MHz changes little during one calibration and is not averaged by the votes, but it is counted in the figures above.

The offset after calibration is judged at the front end's input, so path b's noise and step are divided by the allpass's gain. After the half step the residual lies within half a step of zero. A wrong decision at a bit whose threshold lies a distance d from the offset leaves a residual of about d, because the later bits converge to the edge of the wrong half. The residual therefore exceeds the specification's 1.5 mV only if a decision goes wrong at d greater than the margin m = 1.5 mV less half a step. One sample at distance m is wrong with probability p = Q(m/sigma), and a majority of N samples with probability

P = sum over k > N/2 of C(N, k) p^k (1 - p)^(N - k).

The worst corner is ss_hot. Comparator B's DAC runs at twice the unit current, so that its range covers 4.5 sigma of path b's untrimmed offset, and its step there is 2.07 mV at the comparator (`slicer_trim`), 2.15 mV at the input over the gain of 0.963. So m = 0.43 mV, sigma = 1.06 mV and p = 0.34. A majority of 135 samples gives P below 1e-4, and the count is set a little above, at 145 (P = 5.7e-5), the stated bound being 1e-4 for each path and calibration with the offset placed worst. Offsets spread over the trim range fail far less often. Path a, with a step of 0.99 mV and 0.41 mV of noise, has p = 7e-3 and no measurable risk at that count. The other corners need fewer votes (69 at tt, 51 at ff_cold, 55 at ss_cold).

The logic's bench checks the count with a seeded noisy comparator: 200 power-ups with random offsets within +/-30 mV on path a and +/-60 mV on path b, the ss_hot steps (0.99 and 2.15 mV) and Gaussian noise of 0.41 and 1.09 mV rms drawn afresh every cycle. With 145 votes none of the 400 residuals exceeds 1.5 mV. The same bench with 1 vote leaves 49 of 400 beyond the limit, with 9 votes 10 and with 25 votes 2.

The real-number model repeats the check at each corner with that corner's own figures (`make model-calibration`, `doc/model_calibration.md`). Its comparators take their steps from `slicer_trim` and their noise from `path_noise`, drawn afresh every clock period, and each of 1000 power-ups draws both paths' offsets from the mean and sigma of 30 `offset_trip` samples at the corner. With 145 votes no power-up leaves more than 1.5 mV at any corner. The greatest residual is 1.26 mV, on path b at ss_hot, where half a step is 1.06 mV at the input. These are model figures.

## Delay trim at production test

The tester drives a repeating 11110000 at 250 Mb/s, 400 mV peak-to-peak differential with 400 ps edges through 50 ohm a side, at 27 C and 1.8 V, with both comparators untrimmed at code 32. It measures the pulse at the recovery XOR (`dnow` XOR `dlate` through a sky130_fd_sc_hd__xor2_1 loaded by an inv_1 and 10 fF) for each dtrim code and takes the mean of the rising transition's pulse and the falling transition's pulse. That mean cancels both comparators' offsets to first order, so the comparators need no calibration first, and it includes the part's own skew between the two decision paths. The code whose mean pulse lies nearest the target of 1.831 ns is written to the fuse register, and the lower code wins a tie.

The target is the mean pulse of the typical part at tt with dtrim 6, the code whose AC group delay at DC lies nearest 2.0 ns (2.020 ns). `allpass_delay` measured 1.8307 ns with a 0.1 ns transient step. A finer step reads each pulse up to 15 ps apart, so the search runs at that step.

`allpass_delay` and the channel bench emulate the search with one transient at the corner's process, 27 C and 1.8 V. dtrim counts through its 16 codes, each held for one period of the pattern (32 ns, a rising and a falling transition, the first 8 ns after the code changes), 512 ns in all. A code whose window lacks a pulse for a transition, or holds an extra one, is left out of the search. The channel bench keeps the logic in reset and `cal` low during the search, then runs its burst at the corner with the code found.

`allpass_delay` gives these figures on schematic transistors (`signoff sim` of `signoff/frontend.toml` and `signoff/crossings.toml`, nominal devices). The channel bench runs the same search before its burst.

| Corner | dtrim | Mean pulse at 27 C and 1.8 V (ns) | Delay at DC at the corner (ns) | Delay at code 0 and 15 (ns) |
|---|---|---|---|---|
| tt | 6 | 1.831 | 2.020 | 1.343 to 3.023 |
| ss_hot | 3 | 1.880 | 2.164 | 1.700 to 3.948 |
| ff_cold | 12 | 1.843 | 2.036 | 1.056 to 2.276 |
| ss_cold | 3 | 1.880 | 2.104 | 1.651 to 3.845 |

At the crossings of the specification's ranges the same search gives the following. Every corner and crossing leaves at least two codes to spare at each end of the bank.

| Crossing | dtrim | Mean pulse at 27 C and 1.8 V (ns) | Delay at DC at the crossing (ns) | Delay at code 0 and 15 (ns) |
|---|---|---|---|---|
| ff_hot_low | 12 | 1.843 | 2.117 | 1.122 to 2.359 |
| ss_lowrc_cold | 13 | 1.853 | 2.162 | 1.152 to 2.315 |
| ss_lowrc_hot | 13 | 1.853 | 2.079 | 1.121 to 2.224 |
| ff_highrc_cold | 3 | 1.879 | 2.002 | 1.532 to 3.809 |
| ff_highrc_hot | 3 | 1.879 | 2.052 | 1.571 to 3.912 |

## Drift over temperature

A code found at one end of the temperature range and held at the other leaves the residual that the drift run (`make drift`) records. Each mismatch sample calibrates at -20 C and at 85 C through `slicer_cal`, and `slicer_hold` applies each set of codes at the other end through voltage sources. The untrimmed trip points of the two decks agree within 0.001 mV for every sample, so both carry the same mismatch draw.

Over five samples at tt (1.8 V) and five at ss with high resistors and capacitors (1.62 V), path a stays within 1.04 mV of zero with held codes. Path b exceeds the specification's 1.5 mV in 5 of 20 cases, up to 2.89 mV (the record that `make drift` writes, schematic). Its codes move by at most 1 between the two ends, but its step is twice path a's, so one code is worth about 2 mV, and the allpass's own offset moves with temperature. A search run at the operating temperature leaves at most 0.92 mV in these samples, so a system that sees the die temperature move by more than a few tens of degrees must request one through `cal_req` in an idle window.