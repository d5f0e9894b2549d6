# Allpass gain at the hot crossings, attempt 2: half beta multiplier, half replica

The allpass's reference current was made half of the beta multiplier's current and half of the replica reference's, to split the temperature law between the two.

It was run as attempt 1 (`allpass_delay` and `op_allpass` of `signoff/crossings.toml` at the hot crossings with low R and C, 10 fixed-seed mismatch samples, design of commit c2f3aa5, figures in Design failures, section Bias generator; the run logs were not kept).

| Figure | Design at c2f3aa5 | Half and half |
|---|---|---|
| Allpass gain at DC at the two hot crossings | 0.845 to 0.848 | 0.868 to 0.873 |
| Tail margin at ss_lowrc_hot, 10 samples | 35 mV (nominal) | 32 mV |
| Delay at DC at 85 C after the trim at 27 C | | +2.3 to +4.5% |

The gain rose by only 0.02 and stayed below 0.9, while the delay drift grew. The change was not kept.
