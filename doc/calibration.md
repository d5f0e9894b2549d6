# Calibration

Two trims set the front end. The comparator offsets are trimmed by `cal_sar` at every power-up and on `cal_req`, and the delay is trimmed once at production test through `dtrim[3:0]`, which the chip holds in its fuse register. Every figure below is from transistors, with the comparator pair extracted and the other blocks as schematics, or from the behavioural bench of the logic, as stated with each. C1 is the clean-clone run of `.ci/run` on commit 7a33b50.

## Offset search

`rst_n` low holds `cal` high and both trim codes at 32. After reset the search waits for the bias and the common-mode loops to settle, then decides one bit of each path at a time, from bit 5 down. Each bit takes two cycles for the DAC and the synchroniser, then `VOTES` samples of the synchronised comparator output, and the bit is kept when more than half of them read 1. After bit 0 `cal` falls, which switches in the DAC's half step, and `cal_done` rises once the path has settled.

| Parameter of `cal_sar` | Default | Meaning |
|---|---|---|
| `SETTLE_CYCLES` | 200 | wait after reset, 4 us |
| `VOTES` | 215 | comparator samples per bit, majority vote |
| `RELEASE_CYCLES` | 8 | wait between `cal` falling and `cal_done` |

The settling wait covers the common mode of the allpass after power-up. After a 10 ns supply ramp its three node pairs come within 30 mV of their reference `vcm_ap` in at most 2.70 us over the four corners and the crossings of the specification's ranges (`allpass_startup`, worst at ss_cold), so 4 us leaves a factor of 1.5. A calibration takes 1511 cycles of the 50 MHz clock from `rst_n` rising to `cal_done`, 30.2 us (`make sar-bench`, which prints `calibration_cycles`).

The transistor benches that run the search through d_cosim (`slicer_cal`, `channel` and the drift run) set `VOTES` to 1 in the wrapper `cal_sar_cosim`, since their devices make no noise in a transient and more samples would only lengthen the runs. They start from an operating point, not from a supply ramp, so the wrapper also keeps a settling wait of 16 cycles. Their search takes 43 cycles.

## Vote count

Near the end of a search the comparator input sits within a step of its trip point, so noise decides some samples. The noise of each path in the calibration state (`cal` high, the allpass input tied to `vcm`) comes from `path_noise`, an estimate from .noise. It is read at two nodes of each comparator, the gain stage's output pair (`gp`, `gn`) and the output stage (`d2`), whose decision the synchroniser samples. At each node the output noise, integrated from 1 kHz to 10 GHz so that the comparator's own response sets the band, is divided by the low-frequency gain from the comparator's input pins to that node. The two readings agree within 10%, because the output stage is flat to beyond the gain stage's band.

| Corner | Path a, at `gp`, `gn` and at `d2` (mV rms) | Path b, at `gp`, `gn` and at `d2` (mV rms) | Bandwidth a and b (MHz) | Allpass gain at DC | Path b at the input, at `gp`, `gn` and at `d2` (mV rms) |
|---|---|---|---|---|---|
| tt | 0.369 and 0.358 | 1.353 and 1.360 | 725 and 600 | 1.035 | 1.307 and 1.313 |
| ss_hot | 0.415 and 0.397 | 1.399 and 1.403 | 620 and 523 | 0.986 | 1.419 and 1.423 |
| ff_cold | 0.331 and 0.326 | 1.265 and 1.275 | 853 and 691 | 1.055 | 1.199 and 1.209 |
| ss_cold | 0.316 and 0.285 | 1.179 and 1.161 | 603 and 487 | 1.043 | 1.130 and 1.113 |

These figures come from `path_noise` and `allpass_delay` in C1.

Path b carries the allpass's output noise, which rose by about 40% when the allpass's cells took the current for an 800 mV input. The poly resistors give about 5% of it (`poly_share_b`, 4.7 to 5.3% in C1); the shares of the other devices were not broken down for this design. About 91% of its power lies above 10 MHz, so samples one clock apart are independent. The 4% below 1 MHz changes little during one calibration and is not averaged by the votes, but it is counted in the figures above.

The offset after calibration is judged at the front end's input, so path b's noise and step are divided by the allpass's gain. After the half step the residual lies within half a step of zero. A wrong decision at a bit whose threshold lies a distance d from the offset leaves a residual of about d, because the later bits converge to the edge of the wrong half. The residual therefore exceeds the specification's 1.5 mV only if a decision goes wrong at d greater than the margin m = 1.5 mV less half a step. One sample at distance m is wrong with probability p = Q(m/sigma), and a majority of N samples with probability

P = sum over k > N/2 of C(N, k) p^k (1 - p)^(N - k).

The worst corner is ss_hot. Comparator B's DAC runs at twice the unit current, so that its range covers 4.5 sigma of path b's untrimmed offset, and its step there is 2.04 mV at the comparator (`slicer_trim`). The count was set on the design before the second line rate, where the step was 2.06 mV at the input over a gain of 0.991, so m = 0.47 mV, and path b's noise was 1.46 mV at the input, read at the gain stage, so sigma = 1.46 mV and p = 0.374. A majority of 211 samples gives P below 1e-4, and the count is set a little above, at 215 (P = 8.1e-5), the stated bound being 1e-4 for each path and calibration with the offset placed worst. Offsets spread over the trim range fail far less often. Path a, with a step of 0.99 mV and 0.42 mV of noise, has p = 8e-3 and no measurable risk at that count. The other corners need fewer votes (125 at tt, 83 at ff_cold, 97 at ss_cold). In C1 path b's noise at ss_hot is 1.42 mV at the input read at either node, with a step of 2.07 mV at the input (m = 0.47 mV, p = 0.37), so the count stands. The count was 145 before the allpass was widened for the input window, against 1.06 mV of noise at ss_hot.

The logic's bench checks the count with a seeded noisy comparator: 200 power-ups with random offsets within +/-30 mV on path a and +/-60 mV on path b, the ss_hot steps (0.99 and 2.06 mV) and Gaussian noise of 0.42 and 1.46 mV rms drawn afresh every cycle. With 215 votes none of the 400 residuals exceeds 1.5 mV (`make sar-bench`). The counts of misses with fewer votes were measured at the former noise of 1.09 mV: 49 of 400 with 1 vote, 10 with 9 votes and 2 with 25.

The real-number model repeats the check at each corner with that corner's own figures (`make model-calibration`, `doc/model_calibration.md`). Its record is of the design before the input window, with 145 votes and that design's noise and offsets, and was not made again. Its comparators take their steps from `slicer_trim` and their noise from `path_noise`, drawn afresh every clock period, and each of 1000 power-ups draws both paths' offsets from the mean and sigma of 30 `offset_trip` samples at the corner. With 145 votes no power-up leaves more than 1.5 mV at any corner. The greatest residual is 1.26 mV, on path b at ss_hot, where half a step is 1.06 mV at the input. These are model figures.

## Offset budget of the delayed path

Each path's trim range must cover 4.5 sigma of its untrimmed offset (the rows offset_yield_a and offset_yield_b, 30 samples at tt). Path b carries the allpass's output offset as well as comparator B's. In calibration the allpass input is tied to vcm, the lowpass integrator forces the bandpass node to G12's input offset, and the summer weighs the bandpass node by a_bp = 2.28 (two cells of 0.82 mS against the input cell's 0.72 mS), so G12's offset and the summer's bandpass cells' offsets reach the output gained by a_bp, while G1's, G21's and the damping resistor's move only the lowpass node. In each degenerated cell the mismatch of the two tails and of the two loads appears whole as a current offset dI, worth dI/G at the cell's input.

The terms below are sigmas at tt, referred to the front end's input. Each device's sigma comes from 40 fixed-seed mismatch samples of that device alone at its operating current (a diode-connected device on a current source, the spread of its Vgs), and a current source's relative mismatch is that spread times its gm/I. The bench was a scratch deck run through `signoff sim` at tt, not part of the project. Every term is the difference of two devices, so sqrt(2) times one device's sigma.

| Term | Device (W/L, current) | Sigma of one device | Gain to the output | Sigma at the output (mV) |
|---|---|---|---|---|
| summer input cell, pair | 30/0.25 in 10 fingers, 275 uA | 1.64 mV | 1 | 2.3 |
| summer input cell, tails | 163/2, 275 uA | 0.18 mV, gm/I 11.9 /V | dI/Gsin | 1.2 |
| summer input cell, loads | 125/1, 275 uA | 0.54 mV, gm/I 7.6 /V | dI/Gsin | 2.2 |
| summer bandpass cells, pairs | 25.2/0.35, 165 uA, two cells | 1.46 mV | a_bp/2 each | 3.3 |
| summer bandpass cells, tails | 97.7/2, 165 uA, two cells | 0.24 mV | dI/Gsin | 1.3 |
| summer bandpass cells, loads | 75/1, 165 uA, two cells | 0.77 mV | dI/Gsin | 2.7 |
| G12, pair | 21/0.35, 137.5 uA | 1.41 mV | a_bp | 4.6 |
| G12, tails | 81.4/2, 137.5 uA | 0.30 mV | a_bp dI/G12 | 4.4 |
| G12, loads | 125/2, 137.5 uA | 0.32 mV | a_bp dI/G12 | 3.0 |
| allpass, root sum of squares | | | | 9.0 |
| comparator B, as comparator A | | | 1 | 4.2 |
| path b, root sum of squares | | | | 9.9 |

`offset_trip` measures a sigma of 10.8 mV on path b and a sigma over range of 0.184 in the `make check` run of this design, against 0.191 before the input window, and 0.143 on path a. The budget leaves out the cross-coupled pairs and the common-mode loops. The terms that the summer gains by a_bp set the design. Scaling the bandpass node down by 1.5 to save current multiplied them by 1.5 and gave a sigma over range of 0.327, and G12's tails at the bias diode's length gave 0.198 (Design failures, section Allpass), so G12 has long tails, loads and pair, the summer's cells long tails, and the bandpass node stays at full scale.

## Delay trim at production test

The search runs at 27 C and 1.8 V after a calibration, with `cal_done` high, so that `cal` is low, both comparators carry their found codes and the inputs are connected. The tester drives a repeating 11110000 at 250 Mb/s, 400 mV peak-to-peak differential with 400 ps edges through 50 ohm a side. It measures the pulse at the recovery XOR (`dnow` XOR `dlate` through a sky130_fd_sc_hd__xor2_1 loaded by an inv_1 and 10 fF) for each dtrim code and takes the mean of the rising transition's pulse and the falling transition's pulse. A residual offset on either path lengthens one of the two pulses and shortens the other, so the mean cancels the calibrated residuals to first order, as it cancels untrimmed offsets, and it includes the part's own skew between the two decision paths. The code whose mean pulse lies nearest the target is written to the fuse register, and the lower code wins a tie. At 125 Mb/s the same search steps `dtrim125` with `rate` high.

| Rate | Target | Code of the typical part |
|---|---|---|
| 250 Mb/s | 1.837 ns | 5 (mean pulse 1.837 ns, delay at DC 2.013 ns) |
| 125 Mb/s | 3.680 ns | 5 (mean pulse 3.681 ns, delay at DC 3.875 ns) |

Each target is the mean pulse of the typical part at its code 5, with the comparator pair extracted, at the search's 200 ps step. At 250 Mb/s the neighbouring codes give 1.746 ns (code 4) and 1.923 ns (code 6) at tt.

The project's own search (`allpass_delay`, and the channel bench before its burst) runs with `cal` low and both comparators untrimmed at code 32, a state that the benches set directly and the chip never holds. It connects the inputs as a calibrated part does, and its untrimmed offsets cancel in the mean as a calibrated part's residuals do. The search is one transient at the corner's process, 27 C and 1.8 V. dtrim counts through its 16 codes, each held for one period of the pattern (32 ns, a rising and a falling transition, the first 8 ns after the code changes), 512 ns in all. A code whose window lacks a pulse for a transition, or holds an extra one, is left out of the search.

`allpass_delay` gives these codes in C1, at the four corners with the pair extracted (`signoff/frontend.toml` and `signoff/rate125.toml`) and at the crossings with the pair as a schematic (`signoff/crossings.toml`), nominal devices:

| Corner or crossing | dtrim | Mean pulse at 27 C and 1.8 V (ns) | Delay at DC there (ns) | dtrim125 | Delay at DC at 125 Mb/s (ns) |
|---|---|---|---|---|---|
| tt | 5 | 1.837 | 2.013 | 5 | 3.875 |
| ss_hot | 2 | 1.874 | 2.171 | 2 | 3.860 |
| ff_cold | 11 | 1.837 | 1.944 | 10 | 3.931 |
| ss_cold | 2 | 1.874 | 2.107 | 2 | 3.751 |
| ff_hot_low | 12 | 1.838 | 2.110 | 10 | 4.078 |
| ss_lowrc_cold | 12 | 1.855 | 2.094 | 10 | 4.038 |
| ss_lowrc_hot | 12 | 1.855 | 2.058 | 10 | 3.935 |
| ff_highrc_cold | 3 | 1.876 | 1.985 | 3 | 3.828 |
| ff_highrc_hot | 3 | 1.876 | 2.074 | 3 | 4.010 |

Every corner and crossing leaves at least two codes to spare at each end of the bank at both rates, with none beyond that at the bottom at ss_hot and ss_cold. At ss_hot and ss_cold the mean pulse runs from 1.630 ns at code 0 to 3.306 ns at code 15, and at tt from 1.383 to 2.673 ns.

The delay after a 27 C trim is 8% longer at ss_hot than at tt, which brings the transition pulse at ss_hot to about 1.98 ns with the nominal input and makes it the corner nearest the pulse window's upper end (Design failures, section Allpass).

## Drift over temperature

A code found at one end of the temperature range and held at the other leaves the residual that the drift run (`make drift`) records. Each mismatch sample calibrates at -20 C and at 85 C through `slicer_cal`, and `slicer_hold` applies each set of codes at the other end through voltage sources. The untrimmed trip points of the two decks agree within 0.001 mV for every sample, so both carry the same mismatch draw.

Over five samples at tt (1.8 V) and five at ss with high resistors and capacitors (1.62 V), path a stays within 1.04 mV of zero with held codes. Path b exceeds the specification's 1.5 mV in 5 of 20 cases, up to 2.89 mV (the record that `make drift` writes, schematic). Its codes move by at most 1 between the two ends, but its step is twice path a's, so one code is worth about 2 mV, and the allpass's own offset moves with temperature. A search run at the operating temperature leaves at most 0.92 mV in these samples. A set of codes is good at the supply and the temperature where it was found: codes found at tt and held while the supply falls to 1.62 V also leave more than 1.5 mV on path b in some samples. The system requests a calibration through `cal_req` in an idle window whenever the supply or the die temperature has moved since the last one.