# Channel at 800 mV and 1.35 V at ss_hot, attempt 1: a reference for the allpass nodes that does not follow the supply

The pulses at 800 mV peak-to-peak and 1.35 V common mode at ss_hot are long because the allpass's delay after the 27 C, 1.8 V trim is about 4% longer at 85 C and 1.62 V (2.200 against 2.112 ns at code 2). Part of that is the supply: at 27 C the delay at ss is 2.150 ns at 1.62 V against 2.112 ns at 1.8 V. The allpass nodes sit at `vcm_ap` = 0.74 vdd, so they move with the supply, and the attempt held them at 1.2 V at every supply to see whether that part goes.

It was run through `allpass_delay` at ss_hot, nominal devices, comparator pair extracted, with `vcm_ap` driven at 1.2 V in a scratch copy of `bias_gen` (an experiment on the bench, not a circuit), at 27 and 85 C and at 1.62 and 1.8 V, against the design as built. The figures come from those runs' logs, which were not kept.

| Delay at DC at ss, code 2 | 27 C, 1.8 V | 27 C, 1.62 V | 85 C, 1.8 V | 85 C, 1.62 V |
|---|---|---|---|---|
| `vcm_ap` = 0.74 vdd (as built) | 2.112 ns | 2.150 ns | 2.154 ns | 2.200 ns |
| `vcm_ap` = 1.2 V at every supply | 2.061 ns | 2.155 ns | 2.083 ns | 2.207 ns |

The supply's part doubles (4.6% against 1.8% from 1.8 to 1.62 V at 27 C). The delay falls with the headroom above the nodes: the PMOS loads' output conductance adds to each node's loss and lowers Q, and the DC group delay of the allpass goes as 2/(Q w0). A reference tied to ground gives the loads more headroom only at the supply where the trim is made. From the two cases, about 24%/V of the delay follows the loads' headroom and about 5%/V the tails', so no divider ratio below 1 cancels it; a reference at a fixed drop below vdd would halve it, but the drop from the beta multiplier grows about 45% from -20 to 85 C and takes the headroom of the tails, which the gain at 800 mV at the hot crossings already lacks. The divider at 0.74 vdd is kept.
