# Allpass gain at 800 mV at the hot crossings, attempt 1: the reference at 0.74 vdd

The allpass's common-mode reference `vcm_ap` was raised from 0.7 to 0.74 of vdd, from 1.13 to 1.20 V at 1.62 V, so that the tails of the cells whose inputs sit on the bandpass and lowpass nodes keep their headroom when the bias current is 1.7 times typical.

It was run through `allpass_step` and `op_allpass` of `signoff/crossings.toml` at ss_lowrc_hot, nominal devices, with the comparator pair extracted, on the allpass of this change before its later steps (G21 at 20 slices, the banks a sixth larger, tails at the bias diode's density of 4/1 at 20 uA). The figures come from those runs' logs, which were not kept. `allpass_step` then read each level 12 ns after its step, before the allpass had settled, so the gains at 800 mV below are higher, and the spreads of the zero crossing lower, than the bench now reads from rest (Design failures, section Input window).

| Figure at ss_lowrc_hot | Reference at 0.7 vdd | Reference at 0.74 vdd |
|---|---|---|
| Gain at 800 mV | 0.469 | 0.819 |
| Spread of the crossing delay, 200 to 800 mV | 0.701 ns | 0.083 ns |
| Least saturation margin in the operating point | -24.7 mV (G21's tails) | 0.4 mV (the summer's input cell's tails) |
| Phase margin of cmfb2 | 185 degrees, out of regulation (ss_lowrc_cold: -32) | 7 degrees |

The spread row is met there, the gain row is not.
