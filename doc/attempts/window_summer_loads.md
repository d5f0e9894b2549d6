# Channel at 800 mV and 1.35 V at ss_hot, attempt 2, and gain at 800 mV under mismatch at ss_hot, attempt 2: the summer's output loads

At 800 mV the allpass output swings about 0.2 V a side around `vcm_ap`, 1.2 V at 1.62 V. At the top of the swing the PMOS loads of the summer's three cells (`xsin`, `xsbp1`, `xsbp2`, W/L 12.5 per slice at L = 1) near the edge of saturation, which compresses the output (gain at 800 mV 0.914 at ss_hot against 0.99 at small signal) and delays its zero crossing; in the channel at 800 mV and 1.35 V the allpass's crossing comes 0.106 ns later than at 400 mV and 1.2 V, while comparator A's and B's own delays move by less than 0.03 ns (read off the channel waves of the clean-clone run of 4e0b53b). The attempt lowered the loads' saturation voltage by a wider W/L, at three lengths.

Each variant was run through `allpass_step` and `allpass_delay` at the four corners and at the six crossings, `allpass_step` with its five mismatch samples at ss_hot and ss_cold (the first two variants), and the channel at ss_hot with 800 mV and 1.35 V, nominal devices, comparator pair extracted, in scratch copies of the cells. The runs of the variants at 1.5 W/L and at L = 0.5 through `allpass_step` and `allpass_delay`, and every crossings run, used the trim target of 1.831 ns; the variant at L = 0.75 at the corners, with its mismatch samples, and every channel run used the target of 1.825 ns that the design now uses (the pulse of the code whose delay lies nearest 2.0 ns, section Delay trim at production test of the Calibration manual). The variant at L = 0.75 took code 1 at ss_hot with either target. The figures come from those runs' logs, which were not kept. `allpass_step` then read each level 12 ns after its step, before the allpass had settled, so the gains at 800 mV below are higher, and the spreads of the zero crossing lower, than the bench now reads from rest (Design failures, section Input window).

| Figure | As built | 1.5 W/L, L = 1 | 2 W/L, L = 0.75 | 2 W/L, L = 0.5 |
|---|---|---|---|---|
| Gain at 800 mV at ss_hot | 0.914 | 0.939 | 0.929 | 0.884 |
| Gain at 800 mV, least of five mismatch samples at ss_hot | 0.872 | 0.905 | 0.897 | not run |
| Gain at 800 mV at the crossings, least | 0.818 | 0.861 | 0.857 | 0.808 |
| Gain at DC at the crossings, least | 0.904 | 0.951 | 0.940 | 0.885 |
| Flatness at ss_hot | 1.05 dB | 1.49 dB | 1.42 dB (1.485 over ten mismatch samples) | 0.90 dB |
| Delay trim code at ss_hot | 2 | 1 | 1 | 2 |
| Channel at 800 mV, 1.35 V, ss_hot: pulse errors | 8 | 0 | 0 | 0 |
| its mean pulse | 2.088 ns | 2.041 ns | 2.025 ns | 2.057 ns |

Wider loads raise the gain at 800 mV, but their capacitance slows the output: at the trim code of the design as built the delay grows, and at ss_hot the trim then takes code 1, which leaves one code to spare against the two of `dtrim_span`. The channel's pulses at 800 mV and 1.35 V are clean in both of those variants only because they run one code lower. Short loads give the output less capacitance and clean pulses at code 2, but their output conductance takes the gain at 800 mV at ss_hot to 0.884 and the gain at DC at ff_hot_low to 0.885, two rows that the design as built meets. No variant is kept.
