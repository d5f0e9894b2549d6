# Channel at 800 mV and 1.35 V at ss_hot, attempt 3, and gain at 800 mV under mismatch at ss_hot, attempt 3: short summer loads with cancellation

Attempt 2 found the summer's loads pulling the two rows apart: short loads keep the output fast enough for clean pulses at 800 mV and 1.35 V, and wide long ones keep the gain. This attempt took the short loads (twice the W/L at L = 0.5) and gave the summer's three cells a cross-coupled pair as strong as G12's (lcross 60 against 120), to cancel the loads' output conductance and win back the gain.

It was run through `allpass_step` and `allpass_delay` at the four corners and at the six crossings, `allpass_step` with five mismatch samples at ss_hot and ss_cold, `offset_trip` over 30 samples at tt, `loop_stability` and `op_allpass` at the four corners, and the channel at ss_hot with 800 mV and 1.35 V, nominal devices unless a sample is named, comparator pair extracted, in a scratch copy of the cells, with the trim target of 1.825 ns. A stronger pair (lcross 40) was run through `allpass_step` and `allpass_delay` only. The figures come from those runs' logs, which were not kept. `allpass_step` then read each level 12 ns after its step, before the allpass had settled, so the gains at 800 mV below are higher, and the spreads of the zero crossing lower, than the bench now reads from rest (Design failures, section Input window).

| Figure | As built | Short loads, lcross 60 | Short loads, lcross 40 |
|---|---|---|---|
| Gain at 800 mV at ss_hot | 0.914 | 0.927 | 0.949 |
| Gain at 800 mV, least of five mismatch samples at ss_hot | 0.872 | 0.891 | not run |
| Gain at 800 mV at the crossings, least | 0.818 | 0.850 | 0.878 |
| Gain at DC at the crossings, greatest | 1.067 | 1.075 | 1.128 (limit 1.1) |
| Flatness at ss_hot | 1.05 dB | 1.08 dB | 1.38 dB |
| Delay trim code at ss_hot | 2 | 2 | not run |
| Path B's offset over its trim range, sigma of 30 samples at tt | 0.184 | 0.218 (limit 0.222) | not run |
| Least phase margin at the corners | 51.6 degrees | 51.4 degrees | not run |
| Channel at 800 mV, 1.35 V, ss_hot: pulse errors | 8 | 17 | not run |
| its mean pulse | 2.088 ns | 2.095 ns | not run |

The cancellation wins back part of the gain, not enough under mismatch, and its pair's capacitance on the output takes back the speed that the short loads gave: the pulses are longer than in the design as built. The short loads' mismatch also brings path B's offset close to its trim range. A stronger pair lifts the gain at the cold crossings past 1.1 before it closes the hot ones, as with G12's cancellation (the third attempt on the gain at 800 mV at the crossings). No variant is kept.

The three attempts on each row show the cause. The output node must carry 0.2 V a side at 800 mV within a 1.62 V supply, around a reference that the tails below need; its loads need a low saturation voltage and a low conductance for the gain, which costs capacitance, and every femtofarad there delays the large-signal crossing. At ss_hot the delay trim already sits at code 2, the last code that keeps two to spare, so the capacitance cannot be bought back with a lower code, and the 4-bit bank's step of about 0.09 ns leaves the part of ss_hot at 0.04 ns above its target. A bank with a finer step and a code more of span would free this trade; within the 4-bit bank both rows stay printed as unmet with their best figures in a kept design: 8 pulse errors (mean 2.088 ns) and a gain of 0.872.
