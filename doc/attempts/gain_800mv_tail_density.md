# Allpass gain at 800 mV at the hot crossings, attempt 2: tails at half the bias density

The allpass's bias diode and every device mirrored from it (the gm cells' tails and cross-coupled tails, the CMFB amplifiers' tails and start-up devices) were made twice as wide at the same currents, which lowers each tail's saturation voltage by about 70 mV at ss_lowrc_hot.

It was run through `allpass_step`, `allpass_delay`, `op_allpass` and `loop_stability` of `signoff/crossings.toml` at the five crossings other than ss_cold, nominal devices, comparator pair extracted, on the design of attempt 1. The figures come from those runs' logs, which were not kept. `allpass_step` then read each level 12 ns after its step, before the allpass had settled, so the gains at 800 mV below are higher, and the spreads of the zero crossing lower, than the bench now reads from rest (Design failures, section Input window).

| Figure | Attempt 1 | Tails at half density |
|---|---|---|
| Gain at 800 mV at ss_lowrc_hot | 0.819 | 0.789 |
| Gain at 800 mV at ff_hot_low | not run | 0.795 |
| Allpass gain at DC at ss_lowrc_hot | 0.959 | 0.875 |
| Least saturation margin at ss_lowrc_hot | 0.4 mV | 71.6 mV |
| Least phase margin over the five crossings | 0.8 degrees (cmfb2, ss_lowrc_hot) | 57.7 degrees |

The margin and the loops are mended, so the change is kept, but the wider tails' junctions load the cells' source nodes and the gain falls further, as in the earlier attempt with wider tails on the gain at DC.
