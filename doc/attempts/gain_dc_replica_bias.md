# Allpass gain at the hot crossings, attempt 1: replica bias

The allpass's reference current was taken from the bias generator's replica reference, a current that holds 0.2 V across a res_high_po and is flat in temperature, in place of the beta multiplier's 1/(mu R^2) current.

It was run through `allpass_delay` and `op_allpass` of `signoff/crossings.toml` at ss_lowrc_hot (ss, 1.62 V, 85 C, low R and C) and ff_hot_low (ff, 1.62 V, 85 C, low R and C), on 10 fixed-seed mismatch samples, on the design of commit c2f3aa5, where the figures were written into Design failures, section Bias generator. The run logs were not kept.

| Figure | Design at c2f3aa5 | Replica bias |
|---|---|---|
| Allpass gain at DC at the two hot crossings | 0.845 to 0.848 | 0.885 to 0.893 |
| Tail margin at ss_lowrc_hot | 35 mV (nominal) | 69 mV (10 samples) |
| Power at ss_lowrc_hot | | 7.1 mW |
| Delay at DC at 85 C after the trim at 27 C | | +5.3 to +5.8% |

The gain stayed below the row's 0.9, and the delay drifted with temperature, because the transconductance then falls with mobility while the capacitors do not move. The change was not kept.
