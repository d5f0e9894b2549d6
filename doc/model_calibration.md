# Offset calibration over power-ups, model figures

Written by `make model-calibration` (model/records.py). These are figures of the real-number model, not of transistors, at 250 Mb/s. At each corner the model's comparators take their delays from `slicer_delay`, their trim steps from `slicer_trim` and their input noise from `path_noise` (an estimate from .noise), and path b's figures are referred to the input through the allpass gain at DC of the model's parameters from the `model` bench at 250 Mb/s, all from `signoff sim` of `signoff/frontend.toml` at that corner with the comparator pair extracted and the allpass and bias generator as schematics. Each of the 1000 power-ups at a corner draws both paths' untrimmed offsets from a normal distribution with the mean and sigma of the trip points that `offset_trip` measured on fixed-seed mismatch samples at that corner (input-referred, the allpass's offset included on path b). `cal_sar` then runs from reset with 145 votes a bit, against comparators whose input noise is drawn afresh every clock period with a fixed seed. The residual is the trip point at the input after calibration, with the DAC's half step in. The DAC is an ideal linear one, so the differential error of the drawn DAC at its major transitions is not in these figures.

| Corner | Path | Untrimmed mean / sigma, mV (samples) | Step at the input (mV) | Noise at the input (mV rms) | Codes | Residual mean (mV) | Residual sigma (mV) | Median of magnitude (mV) | 99th percentile (mV) | Greatest (mV) | Above 1.5 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | a | +1.58 / 5.23 (30) | 0.984 | 0.382 | 14 to 46 | +0.004 | 0.294 | 0.263 | 0.541 | 0.570 | 0 of 1000 |
| tt | b | +0.60 / 10.75 (30) | 1.891 | 0.980 | 11 to 49 | -0.020 | 0.539 | 0.447 | 1.047 | 1.150 | 0 of 1000 |
| ss_hot | a | +1.69 / 5.54 (30) | 0.992 | 0.430 | 13 to 48 | -0.006 | 0.300 | 0.271 | 0.535 | 0.575 | 0 of 1000 |
| ss_hot | b | +0.63 / 11.25 (30) | 2.119 | 1.098 | 16 to 48 | -0.017 | 0.624 | 0.532 | 1.158 | 1.261 | 0 of 1000 |
| ff_cold | a | +1.30 / 4.97 (30) | 0.970 | 0.347 | 14 to 46 | +0.002 | 0.289 | 0.252 | 0.517 | 0.582 | 0 of 1000 |
| ff_cold | b | +0.36 / 10.62 (30) | 1.780 | 0.906 | 12 to 50 | -0.021 | 0.517 | 0.435 | 0.964 | 1.119 | 0 of 1000 |
| ss_cold | a | +2.94 / 4.78 (30) | 0.925 | 0.331 | 11 to 44 | +0.004 | 0.269 | 0.229 | 0.495 | 0.542 | 0 of 1000 |
| ss_cold | b | +1.96 / 10.58 (30) | 1.954 | 0.864 | 14 to 47 | +0.001 | 0.588 | 0.524 | 1.043 | 1.246 | 0 of 1000 |

The magnitude of the residual, power-ups in each bin (mV):

| Corner | Path | below 0.25 | 0.25 to 0.5 | 0.5 to 0.75 | 0.75 to 1 | 1 to 1.25 | 1.25 to 1.5 | 1.5 and above |
|---|---|---|---|---|---|---|---|---|
| tt | a | 476 | 493 | 31 | 0 | 0 | 0 | 0 |
| tt | b | 296 | 263 | 257 | 164 | 20 | 0 | 0 |
| ss_hot | a | 445 | 526 | 29 | 0 | 0 | 0 | 0 |
| ss_hot | b | 235 | 241 | 224 | 222 | 75 | 3 | 0 |
| ff_cold | a | 496 | 488 | 16 | 0 | 0 | 0 | 0 |
| ff_cold | b | 294 | 279 | 269 | 156 | 2 | 0 | 0 |
| ss_cold | a | 553 | 440 | 7 | 0 | 0 | 0 | 0 |
| ss_cold | b | 238 | 239 | 273 | 218 | 32 | 0 | 0 |
