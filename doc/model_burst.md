# Transition pulses over long random bursts, model figures

Written by `make model-burst` (model/records.py). These are figures of the real-number channel model, not of transistors, each row at the line rate that it names. The rows below were made before the second line rate was built, so every one of them is at 250 Mb/s (`rate` low), and the rows at 125 Mb/s are added when `make model-records` is run again. At each corner and rate the allpass model takes the parameters that the `model` bench measured on the allpass's blocks at that rate, and the comparators take their delays from `slicer_delay`, their trim steps from `slicer_trim` and their input noise from `path_noise`, which run at 250 Mb/s, all from `signoff sim` of `signoff/frontend.toml` at that corner with the comparator pair extracted. Each corner runs 4 power-ups at each rate, the same draws at both rates. Each draws both paths' untrimmed offsets from the mean and sigma of the trip points that `offset_trip` measured on fixed-seed mismatch samples at the corner, calibrates from reset with the input idle, the design's vote count and noisy comparators, then sends 25000 random bits at the rate with 400 ps edges and 400 mV peak-to-peak. The allpass model carries no offset of its own, so its share of path b's offset sits at comparator b. A pulse error is a missing or extra pulse, a runt (narrower than 0.5 ns), or a pulse outside 1.4 to 2.1 ns or more than 0.2 ns from its burst's median, the rule of the channel bench at 250 Mb/s. At 125 Mb/s every one of these times is doubled (runts below 1.0 ns, pulses within 2.8 to 4.2 ns and 0.4 ns of the median).

| Rate | Corner | Bits | Pulses | Pulse errors | Mean width (ns) | Sigma (ps) | Narrowest (ns) | Widest (ns) | Spread (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 250 Mb/s | tt | 100000 | 50128 | 0 | 1.8894 | 5.13 | 1.8720 | 1.9060 | 34.0 |
| 250 Mb/s | ss_hot | 100000 | 50128 | 0 | 1.9084 | 4.10 | 1.8900 | 1.9240 | 34.0 |
| 250 Mb/s | ff_cold | 100000 | 50128 | 0 | 1.8097 | 3.86 | 1.7950 | 1.8250 | 30.0 |
| 250 Mb/s | ss_cold | 100000 | 50128 | 0 | 1.8345 | 4.24 | 1.8200 | 1.8500 | 30.0 |

Each power-up:

| Rate | Corner | Power-up | Untrimmed a / b (mV) | trim_a / trim_b | Residual a / b (mV) | Pulses | Pulse errors | Mean width (ns) | Median (ns) | Sigma (ps) | Narrowest (ns) | Widest (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 250 Mb/s | tt | 1 | -1.42 / -2.86 | 33 / 34 | -0.44 / +0.93 | 12596 of 12596 | 0 | 1.8894 | 1.889 | 6.13 | 1.8720 | 1.9060 |
| 250 Mb/s | tt | 2 | +5.90 / +12.52 | 26 / 25 | -0.01 / -0.71 | 12577 of 12577 | 0 | 1.8894 | 1.889 | 3.33 | 1.8760 | 1.9030 |
| 250 Mb/s | tt | 3 | +7.30 / -0.96 | 25 / 33 | +0.41 / +0.93 | 12506 of 12506 | 0 | 1.8894 | 1.889 | 5.18 | 1.8750 | 1.9050 |
| 250 Mb/s | tt | 4 | +11.84 / -4.83 | 20 / 35 | +0.03 / +0.85 | 12449 of 12449 | 0 | 1.8894 | 1.889 | 5.46 | 1.8730 | 1.9060 |
| 250 Mb/s | ss_hot | 1 | +6.18 / +4.72 | 26 / 30 | +0.22 / +0.48 | 12596 of 12596 | 0 | 1.9083 | 1.908 | 4.70 | 1.8900 | 1.9240 |
| 250 Mb/s | ss_hot | 2 | +2.39 / -15.49 | 30 / 39 | +0.40 / -0.66 | 12577 of 12577 | 0 | 1.9084 | 1.908 | 4.01 | 1.8940 | 1.9240 |
| 250 Mb/s | ss_hot | 3 | +10.65 / +12.29 | 21 / 26 | -0.26 / -0.42 | 12506 of 12506 | 0 | 1.9084 | 1.908 | 3.80 | 1.8940 | 1.9220 |
| 250 Mb/s | ss_hot | 4 | -0.18 / +3.50 | 32 / 30 | -0.18 / -0.74 | 12449 of 12449 | 0 | 1.9083 | 1.908 | 3.81 | 1.8950 | 1.9220 |
| 250 Mb/s | ff_cold | 1 | -5.87 / +11.68 | 38 / 25 | -0.05 / -0.78 | 12596 of 12596 | 0 | 1.8097 | 1.810 | 2.82 | 1.8000 | 1.8190 |
| 250 Mb/s | ff_cold | 2 | +7.35 / -2.50 | 24 / 33 | -0.41 / -0.72 | 12577 of 12577 | 0 | 1.8097 | 1.810 | 3.00 | 1.7980 | 1.8220 |
| 250 Mb/s | ff_cold | 3 | +14.14 / +5.89 | 17 / 29 | -0.41 / +0.55 | 12506 of 12506 | 0 | 1.8097 | 1.810 | 5.55 | 1.7950 | 1.8250 |
| 250 Mb/s | ff_cold | 4 | +4.80 / +8.72 | 27 / 27 | -0.05 / -0.18 | 12449 of 12449 | 0 | 1.8097 | 1.810 | 3.46 | 1.7980 | 1.8210 |
| 250 Mb/s | ss_cold | 1 | -2.11 / +2.12 | 34 / 31 | -0.26 / +0.17 | 12596 of 12596 | 0 | 1.8345 | 1.834 | 5.03 | 1.8200 | 1.8500 |
| 250 Mb/s | ss_cold | 2 | +3.88 / -2.35 | 28 / 33 | +0.18 / -0.40 | 12577 of 12577 | 0 | 1.8345 | 1.834 | 3.46 | 1.8200 | 1.8460 |
| 250 Mb/s | ss_cold | 3 | +2.95 / +11.64 | 29 / 26 | +0.17 / -0.09 | 12506 of 12506 | 0 | 1.8345 | 1.835 | 4.12 | 1.8210 | 1.8480 |
| 250 Mb/s | ss_cold | 4 | +7.10 / +7.59 | 24 / 28 | -0.30 / -0.22 | 12449 of 12449 | 0 | 1.8345 | 1.835 | 4.20 | 1.8220 | 1.8470 |
