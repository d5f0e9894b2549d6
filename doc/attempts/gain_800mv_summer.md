# Allpass gain at 800 mV at the hot crossings, attempt 3: the summer's input cell and G12's cancellation

Two changes aimed at the two parts of the loss. The summer's input cell went from eight to ten slices at the same transconductance, to halve its compression at 800 mV, and G12's cross-coupled pair was made a fifth stronger (lcross 60 against 73) to cancel more of the lowpass node's loss, which sets the gain at DC.

It was run through `allpass_step` and `allpass_delay` of `signoff/crossings.toml` at ff_hot_low, ss_lowrc_hot, ss_lowrc_cold and ff_highrc_cold, and of `signoff/frontend.toml` at the four corners, nominal devices, comparator pair extracted, on the design of attempt 2. The figures come from those runs' logs, which were not kept. `allpass_step` then read each level 12 ns after its step, before the allpass had settled, so the gains at 800 mV below are higher, and the spreads of the zero crossing lower, than the bench now reads from rest (Design failures, section Input window).

| Figure | Attempt 2 | Ten slices | Ten slices and lcross 60 |
|---|---|---|---|
| Gain at 800 mV at ss_lowrc_hot | 0.789 | 0.817 | 0.827 |
| Gain at 800 mV at ff_hot_low | 0.795 | 0.812 | 0.823 |
| Gain at 800 mV at ss_hot | 0.889 | 0.904 | 0.915 |
| Allpass gain at DC at ss_lowrc_hot | 0.875 | 0.903 | 0.921 |
| Allpass gain at DC at tt | 1.027 | 1.039 | 1.059 |

Both changes are kept. A stronger cancellation raises the gain at the cold corners with the hot ones (1.06 at tt at lcross 60), so it cannot close the hot crossings alone without the gain at DC at the cold end approaching 1.1.

The three attempts show the cause. The bias current follows 1/(mu R^2) from the beta multiplier, 1.7 times typical at ss_lowrc_hot, and the lowpass node's loss grows with it while the cross-coupled cancellation follows 1/R, so the small-signal gain at DC falls by about 8% at the two hot crossings with low R and C, and the summer's compression at 800 mV takes a further 6%. Headroom at these crossings needs the tails at low density, whose junctions cost gain. A bias law that holds the gain moves the delay with temperature (the attempts of the gain at DC, section Bias generator of Design failures). The row stays printed as unmet with its best figure.

The final design then retuned the summer's bandpass weight for flatness at ss_hot (lres 7.3 against 8.1), which gives 0.818 at ff_hot_low and 0.822 at ss_lowrc_hot in a `make check` run of that design in the work tree.
