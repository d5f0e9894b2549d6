# Allpass gain at the hot crossings, attempt 3: wider tails

Every gm cell's tail devices were made 1.5 times wider, with the bias diode, the cross-coupled pairs' tails and the CMFB tails scaled alike, to give the tails headroom at the hot crossings.

It was run through `allpass_delay` and `op_allpass` of `signoff/crossings.toml` at ss_lowrc_hot and ff_hot_low, nominal devices, on the design of commit c2f3aa5, where the figures were written into Design failures, section Allpass. The run logs were not kept.

| Figure | Design at c2f3aa5 | Wider tails |
|---|---|---|
| Tail margin at ss_lowrc_hot | 35 mV | 82 mV |
| Allpass gain at DC at ss_lowrc_hot | 0.848 | 0.813 |
| Allpass gain at DC at ff_hot_low | 0.845 | 0.834 |

The larger tails' junctions load the cells' source nodes, so the gain fell further although the margin doubled. The change was not kept.

The three attempts show the cause. The lowpass node's loss grows with the bias current, while the cross-coupled pair that cancels it follows 1/R, so at the hot crossings with low R and C the two no longer match. A law that holds the gain moves the delay with temperature by more than the 4% that the delay budget allows after one trim at 27 C. The row stays unmet with its best figure, 0.852 at ff_hot_low, and may stand at a release.
