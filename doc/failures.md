# Design failures

Each entry gives what failed, its cause and the fix now in the design.

## Bias generator

- **Start-up pull-up aborted the simulation at ss.** A PMOS of W/L 0.42/20 fell into a model bin that stops ngspice ("Pclm not positive"). The pull-up is now 0.5/20.
- **False settling in bias_startup.** With trapezoidal integration the zero-volt ammeters kept ringing by about 1% for 100 us after the node voltages had settled, which gave a wrong reference current and a 100 us settling time at ss_cold. The bench runs with `method=gear`.
- **Positive-feedback guard skipped in loop_stability.** In ngspice control code `>` redirects output, so `tphase[0] > 90` wrote a stray file and skipped the guard; the known-answer test caught it as a 257 degree margin. The comparison now uses `gt`, and the test runs ngspice in a temporary folder.
- **Reference voltage drifted with temperature.** The first reference device (3/2) ran above its zero-temperature-coefficient current density, so the replica drop spread from 0.191 V at ss_cold to 0.202 V at ff_cold. A 6/2 device and a retuned divider hold it to 0.196 to 0.203 V.

- **Bias law at the hot crossings with low R and C.** The allpass reference follows 1/(mu R^2), from 13.4 uA (ff, high R and C, -20 C) to 33.5 uA (ss, low R and C, 85 C), so the tails keep only 35 mV (nominal) of margin at ss, low R and C, 85 C, and the DC gain there and at ff, 85 C, 1.62 V is 0.845 to 0.848. Two other laws were tried and are not in the design. The replica current (0.2 V over a res_high_po, flat in temperature) gave 69 mV of tail margin over 10 mismatch samples and 7.1 mW there, but the gain rose only to 0.885 to 0.893, and the delay after a 27 C trim moved +5.3 to +5.8% at 85 C, because gm then falls with mobility. Half beta multiplier and half replica gave +2.3 to +4.5%, a gain of 0.868 to 0.873 and 32 mV of margin over 10 samples. Still open.

## Allpass

- **CMFB loop gain capped by the vcmfb pole.** The load gates on vcmfb add up to 0.5 to 1.7 pF, so a low-impedance CMFB output limited the loop gain to 3 to 6. The CMFB amplifier now has a high-impedance output compensated by Miller capacitors from vcmfb to the node pair, which cancel for differential signals.
- **Lossy integrators.** Each cell's output conductance was about 26 uS, which gave -3.8 dB at DC and 1.7 dB of ripple. The input devices went to L = 0.25 um, the CMFB sense to 200 kOhm, and every gm cell got a small degenerated cross-coupled pair that cancels its output conductance.
- **Summer output pole near 300 MHz.** The output fell 1.4 dB at 125 MHz with a unit cell as the summer's load. The load is a 3.6 kOhm res_high_po and the summer cells are 1.5 times the unit, which moves the pole to about 450 MHz.
- **Bandpass node parasitics about twice the estimate.** About 250 fF a side against 80 fF planned, mostly the junctions of the long PMOS loads, which cannot shrink because they need about 0.4 V at ss_cold. The DC delay at the lowest code exceeded 2.4 ns. The banks were resized (7.9 fF step, no fixed capacitor), the two nodes now carry unequal capacitance, and Q is set by Gq near 2 G.
- **Gq by resistor ratio at unit current.** Its input device fell to 13.5% of its tail at ss_cold. G1 and Gq are now cells of 1.75 times the unit current, each with its own degeneration.
- **CMFB input pair in triode at ss_cold.** The common mode sat 85 mV high. The pair is now 10/0.5 and its mirror 40/1.
- **cmfb2 phase margin of 3 degrees** after its Miller capacitor was cut to 10 fF. That loop has 30 fF and a 160 kOhm degeneration.
- **Common mode far from vcm under mismatch.** With a 160 kOhm degeneration the CMFB amplifier had about 6 uS, so about 1 uA of mismatch between its W2/L1 tails, its mirror and its sink became up to 191 mV of common-mode error (30 samples at tt), and the PMOS loads fell into triode at ss_cold. The amplifier now has one tail and an undegenerated pair in weak inversion, and its mirrors scale the current down by 20 (27 on the lowpass node) to keep the loop's transconductance low. Every mismatch is then a threshold difference, and the error stays within 21 mV over 10 samples at each corner.
- **Sense pole of the new CMFB pair.** A W16/L1 pair behind the two 200 kOhm sense resistors made a pole near 16 MHz, and a W2/L8 mirror at 0.16 uA made a doublet near 4 MHz, which left 22 to 27 degrees. The pair is W8/L0.5 and the mirror W1/L1.
- **CMFB pair in triode at ss_cold.** PMOS diodes of L = 2 have a threshold of 1.13 V there, which left the pair 30 mV of Vds. They are W40/L0.5 in weak inversion.
- **Delay trim out of range at the crossings.** The delay at DC is 2 Gq C2/G² plus the summer's output pole, so only the lowpass bank trims it. Its 7.9 fF step on about 120 fF of fixed capacitance spanned 1.43:1, while the resistor and capacitor corners together move the delay by 1.56:1. The lowpass step is now 15.8 fF and the bandpass step 23.7 fF, which keeps C1/C2 near 2 at every code, and G rose by a third to bring the delay back to 2 ns.
- **Longer tails for offset.** Tails of L = 2 at four times the area halved their mismatch but put their junctions on the source nodes. The transconductors then rose with frequency, flatness reached 2.4 dB at ss_lowrc_hot, and the model missed the delay by 6%. The tails stay at L = 1.
- **Longer G12 loads for offset.** Loads of L = 2 on G12 cut the output offset from 12 to 10 mV but added their junctions to the lowpass node, so the delay after a 27 C trim rose 9% at 85 C and the trim ran to code 0 at high R and C. They stay at L = 1, and the offset is still open.
- **Longer input pairs for offset.** Input pairs of L = 0.5 at the same W/L on G12 and on the summer's input cell, with the cross-coupled pair and G21 retuned, cut the output offset from 10.7 to 9.0 mV (30 samples at tt) but let the delay drift 5.1% from 27 C to 85 C at ff_hot_low. They are not in the design.
- **Slow common-mode start-up.** The CMFB amplifier's output branches carry only 50 to 70 nA, and at power-up the load gates follow vdd through their own capacitance, so the node pairs fall to vss and vcmfb has to slew down by about 1 V. The three node pairs needed 4.9 us (tt) and 8.2 us (ss_cold) after a 10 ns supply ramp to come within 30 mV of vcm, against a settling wait of 16 cycles (0.32 us). Each CMFB amplifier now has a start-up boost, a current comparator on the reference side of its pair that sinks up to one tail current from vcmfb once that side carries over 75% of the tail, and is off near balance. The worst settling is 1.36 us (ss_cold) over the corners and crossings, at either end of the delay bank, and the settling wait is 200 cycles.
- **Boost threshold set by devices of unequal length.** A W1/L2.5 sink against the W1/L1 tail carried more than the reference side's copy could at ss_cold, so the boost never fired there and settling stayed at 8.3 us. The threshold current now comes from a stack of three W1/L1 tail devices, which holds 0.30 of the tail at tt and ss_cold.
- **Miller load of the boost on the mirror pole.** With a smaller copy (W8) against a stack of six, bst sat at a higher impedance in steady state, and the copy's gate-drain capacitance, multiplied by that gain, cut cmfb1's phase margin at ff_cold from 55 to 38 degrees. The W16 copy against a stack of three, with the switch under the current limit so that bst's swing stays off vcmfb, leaves 47.4 degrees (49.5 before the boost).
- **A failed figure printed again in op_allpass.** When a device or node of its lists was missing, `let` failed and the previous device's margin was printed under the new name, since a failed `let` keeps the vector's old value. Each figure is now cleared before it is computed, and a test runs the control code with a missing device and a missing node.
- **Wider tails for headroom.** Tails of 1.5 times the width (with the bias diode, the cross-pair tails and the CMFB tails scaled alike) raised the tail margin at ss, low R and C, 85 C from 35 to 82 mV nominal, but their junctions on the source nodes lowered the DC gain there from 0.848 to 0.813 and at ff, 85 C, 1.62 V to 0.834. They are not in the design.
- **Slow corners trimmed to code 1 once the paths were matched.** The always-on gates and shunts before comparator B load the allpass outputs, which lengthened the delay by about 0.06 ns, so with the wider bank the channel bench chose code 1 at ss_cold, outside the two codes to spare at each end. Every delay transconductor (G1, Gq, G21, G12) now has its degeneration at 0.88 of its length, so the typical part trims to code 6, the slow corners to 3 and the fast and low-R crossings to 12 or 13. The trim target was measured again for these cells.
- **Pulse width follows the input's common mode at the slow corners.** `make channel-conditions` moved the input's common mode from 1.2 V with the delay trimmed on the nominal input. At ss_hot the mean pulse goes from 1.749 ns at 1.05 V to 1.944 ns at 1.25 V and 2.077 ns at 1.3 V, where 5 of 64 pulses exceed 2.1 ns, and every pulse fails at 1.35 V. At ss_cold the pulse is shortest between 1.2 and 1.25 V (1.765 and 1.768 ns) and reaches 2.050 ns at 1.05 V, where 16 pulses fail. vcm, the reference of every common-mode loop of the allpass, is the sensed input common mode, so each node pair of the allpass moves with it, but the mechanism of the delay change was not traced. Not fixed: the datasheet gives 1.1 to 1.25 V as the input common mode over which the channel was shown clean at both slow corners.

- **Pulse width follows the input's common mode (closed).** The entry above is closed by holding every allpass node at its own reference, `vcm_ap` from the bias generator, so that the input's common mode reaches only the input cells (G1 and the summer's input cell), comparator A, its series gates and the calibration shunts.

### Input window

- **Integrators compressed at 800 mV.** The first allpass held its nodes' swing only to about the nominal input, and a step of 800 mV peak-to-peak gave a large-signal gain of 0.76 and a zero crossing 0.39 ns later than at 200 mV at tt (`allpass_step` on commit 83bfd16's cells). G1 and Gq were lightly degenerated (0.44 and 0.54 kOhm between the sources), so their range was set by their input devices' overdrive, 0.26 V for G1 against a swing of 0.4 V, and the lowpass node swung 2.2 times the input because G21 was a third of G1. The damping is now a res_high_po resistor, which is linear at any swing, needs no current and adds no offset at the output. G1, G21 and G12 carry more current on more degeneration, G21 over G12 is near 4.7 so the lowpass node swings about 1.1 times the input. Read 12 ns after each step the spread of the crossing was then at most 0.06 ns over the corners; read from rest it is 0.136 ns at ss_hot (below, Large-signal rows read before the allpass settled).
- **Bandpass node scaled down by 1.5: offset.** Halving the bandpass swing by G1 at two thirds of the damping and a summer weight of three needs less current, but the summer then gains G12's input offset and its tails' and loads' mismatch by three. Over 30 samples at tt path B's untrimmed offset had a sigma of 20.1 mV and a sigma over range of 0.327 against 1/4.5 (`offset_trip`). Longer input pairs on G12 and the summer's bandpass cells brought it to 0.219 but added about 200 fF to each bandpass node, which pushed the delay trim to code 0 at ss_hot and ss_cold and flatness to 2.7 dB. The bandpass node stays at full scale.
- **Twice the swing in every integrator cell is past the power budget.** With the bandpass node at full scale, a linear range of twice the 800 mV swing needs about 28 slices in G1 and 32 in G21, where the design has 16 and 20, about 1.3 mA and 2.3 mW more, which would take the channel past 10 mW at tt. The cells hold 1.25 (G1), 1.45 (G21) and 1.55 (G12) times their swing within 10% of their gain. With steps from rest the rows that this range serves hold at tt, ff_cold and ss_cold (spread at most 0.059 ns, gain at 800 mV at least 0.958) and miss at ss_hot (0.136 ns and 0.838, S1).
- **G1's range raised the spread.** Widening G1 to 20 slices with G21 unchanged gave a spread of 0.63 ns at ss_cold, against 0.12 ns, because the lowpass node then swung further into G21's compression. G21 is the cell that sinks G1's whole current at DC, and it got the four slices instead (spread 0.008 ns at ss_cold).
- **Long tails carried 35% more current.** Tails of L = 2 at the W/L of the L = 1 bias diode carried 36.6 against 27.1 uA (tt, 27 C), because the longer device has the lower threshold, and power rose from 8.7 to 9.6 mW in the operating point. The tails of the cells that the summer gains (G12, the summer's three cells) are L = 2 at 0.74 of that width (`wtail`), which tracks within 1.3% over the tt, ss and ff processes.
- **Tails out of saturation at ss_lowrc_hot.** At ss with low R and C, 85 C and 1.62 V the bias current is 1.7 times typical. With the reference at 0.7 vdd (1.13 V) the tails of G21, G12 and the summer's bandpass cells had -25 to -17 mV of margin, cmfb2 had -32 degrees of phase margin at ss_lowrc_cold, and the gain at 800 mV fell to 0.47. The reference is now 0.74 vdd (1.2 V at 1.62 V, the common mode that the first allpass was sized for), and the bias diode and every tail are twice as wide at the same current, which lowers each tail's saturation voltage by about 70 mV. The least margin over the crossings' mismatch samples is then 68 mV, and every loop keeps at least 51.6 degrees at the corners and 57.5 at the crossings.
- **Trim span compressed by the lowpass node's own capacitance.** G21's 20 slices of input gates and G12's longer loads raised the lowpass node's fixed capacitance, so a code moved the delay by 3.9% against 5.6%, and the trim codes ran from 3 (ss) to 15 (ff_cold). G21's input pair is L = 0.15, whose offset reaches only the lowpass node's operating point, and both banks' steps are a sixth larger (18.2 and 27.3 fF). The codes are 2 to 11 over the corners and 2 to 12 over the crossings.
- **Output pole from comparator B's wider gates.** Widening the series gates of both comparators (section Drawn comparator pair) put about 30 fF more on the allpass output and lengthened the delay by about 0.08 ns, one trim code. The transconductances were raised by about 9% to recentre the bank.
- **Gain at 800 mV at the hot crossings with low R and C.** The lowpass node's loss grows with the bias current, which follows 1/(mu R^2), while its cross-coupled cancellation follows 1/R, so the gain at DC falls at ff_hot_low and ss_lowrc_hot, and at 800 mV the compression of the summer's input cell adds to it. Read 12 ns after each step, the gain at 800 mV there was 0.47 with the reference at 0.7 vdd, 0.82 at 0.74 vdd, 0.79 with the tails at half density, 0.82 with the summer's input cell at ten slices and 0.83 with G12's cross-coupled pair a fifth stronger (lcross 60 against 73). Read from rest the design gives 0.692 at ss_lowrc_hot and 0.717 at ff_hot_low, and the spread of the crossing there is 0.161 and 0.158 ns (S1). Both rows stay listed, the gain with these attempts recorded (`doc/attempts/`).
- **The output node between the gain at 800 mV and the crossing at 800 mV and 1.35 V.** At 800 mV the allpass output swings about 0.2 V a side around 1.2 V within 1.62 V, and at ss_hot the summer's PMOS loads near the edge of saturation at the top of the swing: the gain at 800 mV is 0.838 from rest (0.808 in the worst mismatch sample, S1; 0.914 and 0.872 when read 12 ns after each step), and in the channel at 800 mV and 1.35 V the allpass's zero crossing comes 0.106 ns later than at 400 mV and 1.2 V, so 8 of 64 pulses pass 2.1 ns (mean 2.088 ns). Wider loads lift the gain (0.905 in that sample at 1.5 times the W/L, read 12 ns after each step) but their capacitance slows the output, and the trim at ss_hot then drops to code 1, one code short of the two to spare; short wide loads give clean pulses at code 2 (mean 2.057 ns) but a gain of 0.884 at 800 mV at ss_hot (12 ns reading) and 0.885 at DC at ff_hot_low; a cross-coupled pair on the short loads wins back part of the gain and loses the pulses (17 errors). Holding the allpass nodes at a fixed 1.2 V, to take the supply's part out of the 4% by which the delay after the 27 C, 1.8 V trim grows at ss_hot, doubles that part instead, since the delay falls with the loads' headroom. Both rows stay printed as unmet, out of reach within the 4-bit delay trim after three recorded attempts each (`doc/attempts/window_*.md`); a bank with a finer step and a code more of span would free the trade.
- **Large-signal rows read before the allpass settled.** `allpass_step` ramped to each amplitude, let it rest 10 ns, stepped up and down, and read each level 12 ns after its crossing. After a step of 800 mV the allpass output goes on moving for some hundreds of ns: with that deck's last level held to 1.5 us at ss_hot, output over input was 0.906 at the bench's reading 12 ns after the step, 0.870 about 85 ns after it, 0.836 about 385 ns after it and 0.833 from about 700 ns on (a run made when the fault was found, whose log was not kept), and the lowpass pair's common mode was still 37 mV from its DC value at the reading, so one of the common-mode loops is the likely slow part; it was not traced further. Every 800 mV figure of the bench was high, and the gain at 800 mV (0.913) and the spread of the crossing (0.065 ns) were shown as met at ss_hot. Each step now starts from the DC operating point of its first level and the gain is read from the levels before the two steps. From rest the gain at 800 mV is 0.838 at ss_hot (0.808 in the worst mismatch sample), 0.692 at ss_lowrc_hot and 0.717 at ff_hot_low, and the spread is 0.136 ns at ss_hot (0.211 ns under mismatch, 0.151 ns at 1.35 V) and 0.161 ns at ss_lowrc_hot (S1). These rows are listed as missed. At 400 mV the settled gain is 0.958 at ss_hot.

### Second line rate

- **The copies loaded the nodes at 250 Mb/s.** The first copies for 125 Mb/s had each bit's code switch at the plate and the rate switch below it, at the banks' widths. With `rate` low their junctions and plates still hung on the nodes, 80 fF more on each bandpass node and 43 fF on each lowpass node at tt (node admittance at 1 and 3 GHz), which moved the delay at code 0 from 1.55 to 1.74 ns and the typical trim to code 3, so the slow corners would have left the bank. The rate switch now sits at each copy's plate and is narrow, the code switch below it, and the banks' own switches are half as wide (their on-resistance still under 0.025 of 1/(w0 C)). With `rate` low the nodes then carry 15 fF (bandpass) and 5.5 fF (lowpass) more.
- **Peaking at 125 Mb/s.** Doubling every integrator node's capacitance alone gave the same phase as at 250 Mb/s at half the frequency but a magnitude ripple of 1.5 dB at code 5 and 3.4 dB at code 15 (tt). Copies on ideal switches gave the same, and a larger bandpass copy made it worse, so neither the switches nor C1/C2 caused it. Part of the balance of the zeros against the poles at 250 Mb/s comes from the cells' own parasitics, which do not scale with the capacitance. A resistor of about 4.6 kOhm across the bandpass node with `rate` high, through a pfet because the node sits at 1.2 V and more, adds about 30% to the damping and leaves 0.1 dB at tt.
- **The MIM copy widened the corners.** The node's own capacitance is mostly the cells' devices, and its copy is MIM, which follows the cap corner. With bank copies equal to the banks, the codes at 125 Mb/s ran from 1 (ss_hot, ss_cold) to 12 (ff_cold). The bank copies are 2.1 times the banks, so a code moves the delay by about 0.3 ns at tt, and the fixed copies are smaller, which gives codes 2 to 10.
- **The lowpass node's common-mode loop with the copies to vss.** The copies' plates and junctions loaded the lowpass node's common mode, and cmfb2 kept 33 degrees at code 15 at ff_cold with `rate` high (tt 44.6). The lowpass copies are now pairs of capacitors in series across lpp and lpn, joined through the switches, which only the differential mode sees. cmfb2 then keeps 46.0 degrees there, against 50.4 with `rate` low.
- **The trim at 250 Mb/s after the copies.** With the comparator pair extracted, the plates and junctions of the copies lengthened the delay at code 5 from 2.033 to 2.087 ns at tt, code 4 became the code nearest 2.0 ns, and the slow corners trimmed to code 1. A smaller Miller capacitor on the lowpass node (20 fF against 25 fF) would have taken the delay back, but cmfb2 fell to 44.3 degrees at code 15 at ff_cold. G12's degeneration is 18.0 kOhm against 19.3, which raises its transconductance by 7% and lowers its linear range from 1.55 to 1.45 times its swing, and the codes are 2 to 11 over the corners again.
- **Targets measured on the schematic pair.** The first targets of both rates came from `allpass_delay` runs with the comparator pair as a schematic, whose pulses are about 0.07 ns shorter than with the pair extracted, and the channel bench then trimmed the typical part a code low. The targets are measured with the pair extracted, as the benches that use them run it.
- **Floating plates of the lowpass copies (found, not mended).** Each lowpass copy is a pair of capacitors joined through switches with no DC path to vss, so the simulator's operating point puts the plates at 0 V, but after power-up or a change of rate in silicon they can follow the node's common mode up to about 1.2 V, where the switches' gate drive is too small to turn them on, until junction leakage discharges them. Long keepers of W0.42/L20 from each plate pair to vss with `rate` high (their gate capacitance on the plates) gave a delay of 5.75 ns at tt and a failed operating point at ss_hot in `allpass_delay` at 125 Mb/s, so they are not in the design. A keeper that holds the plates without loading them, and a transient from power-up that shows it, are still to be done.
- **Fast edges at 125 Mb/s.** A 50 ps edge was expected to leave the allpass output on the wrong side of zero long enough at 125 Mb/s to make extra pulses. The channel at ff_cold with 50 ps edges (10 to 90%) gave none at either rate, so the delayed path is not band-limited, and the fastest edge is 50 ps at both rates.

## Comparators and trim DACs

- **Gain stage close to latching at ss_cold.** gm_x R_load reached 0.69 with only 15 mV of tail margin, because the cross-coupled pair (W1/L1 on a 20 uA tail) ran deep in strong inversion. The pair is now W2/L1 on an 8 uA tail, which gives 0.35 to 0.48 over corners and mismatch samples and at least 142 mV of tail margin.
- **Trim step 1.30 times larger hot than cold.** A plain mirrored unit current does not fall with mobility as the preamplifier's gm does. The unit bank now takes Vgs(W8/L1)/R through a 43 kOhm res_high_po less a fixed replica share, which holds the step within 5% over the corners.
- **Offset of about 12 mV (A) and 6 mV (B), one sigma.** The input fingers were W2/L0.15, 1.2 um2 a side. They are now W4/L0.5 (8 um2 a side), which gives about 5 and 2.6 mV. The larger pair slowed the ss_hot decision to 1.47 ns, so the preamplifier tail went from 120 to 190 uA with 3 kOhm loads, which brought it back to 1.33 ns.
- **Series gates dominated comparator A's noise.** With W2/W4 gates A read 0.46 mV against 0.37 mV for B. W4/W8 gates bring A to 0.39 mV.
- **DC sweeps ran for minutes.** With `ngbehavior=hsa`, which signoff sets, every DC sweep point does gmin stepping (over 200 s against 8 s). Every trip and balance point now comes from a slow transient ramp.
- **Stale save list in the noise bench.** `.noise` reported no data because a `save` list from the ramp carried over. `save all` now comes before the noise and operating-point analyses.

- **Path B's trim range short of its untrimmed offset.** Over 30 mismatch samples at tt the delayed path's untrimmed offset had a sigma of 13.4 mV (path A 4.2 mV), because it carries the allpass's output offset, while the smaller side of its trim range was 28.6 to 37.3 mV, about 2.4 sigma. Comparator B's DAC now runs at `scale=2`, which halves the width of the bank's diode units and doubles every source current and the step. Its range is 50 to 77 mV, and offset_ratio_b has a sigma of 0.213 against 1/4.5. The step grows to about 2 mV, and offset after calibration at tt stays at or below 0.67 mV.
- **Path A slower than path B at ss_cold.** At 1.62 V with a 1.2 V input the NMOS half of each series calibration gate is off, so only comparator A saw the PMOS's resistance, and path A was 0.23 ns slower than path B (0.12 to 0.14 ns at the other corners). Comparator B now has copies of the series gates, always on, and of the shunt gates, always off, so both inputs see the same network.
- **Comparator delay close to its limit at ss_hot.** 1.33 ns of the 1.5 ns limit on the schematic. A stage-by-stage probe of the falling decision gave 0.10 ns in the gates, 0.23 ns in the preamplifier, 0.30 ns in the gain stage recovering from a 0.9 V swing, 0.44 ns for `d1` to slew on 45 uA, and 0.26 ns in the inverters. The gain-stage loads went from 7.5 to 5.8 kOhm and the third stage from 45 to 90 uA with its mirror doubled, which gives 1.19 ns, with every path within 0.02 ns of the other at the four corners and the six crossings. Larger output inverters were tried and were slower, since they load `d1`.
- **slicer_trim lost comparator B's end codes.** With the doubled step, B's trip points at codes 0 and 63 lie near -62 and +62 mV, outside the bench's +/-45 mV ramp, so every measure of B at those codes found nothing. B's ramp now has its own sources, moved by 40 mV toward the end code under test, at the same 20 mV/us.
- **Stale figures after a failed measure.** slicer_delay and slicer_trim printed every edge under one name, so a measure that found no event left the previous edge's value in place and it was printed again as a pass. Each figure is now cleared with `unlet` before it is made, and the known-answer test of slicer_delay checks that a dead path prints no figure.
- **Kit path written into three benches.** slicer_trim, slicer_delay, slicer_noise and op_slicer loaded the models from a fixed path, which exists on one machine only. The line is gone, since signoff supplies the models.

## Drawn comparator pair

- **Load resistors off the kit's drawn widths.** The schematic's loads were res_high_po of W1, which the kit draws only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. They are now W0.69 in series halves (l 2.32 in the preamplifier, l 5.15 in the gain stage at first), which keep the same resistance and let each pair of loads interdigitate, and the DAC's reference resistor is three W0.35 segments in series.
- **Trim DACs overlapping.** Each DAC (60.3 um wide) is centred under its comparator, and the two halves of the upper row stood 56.5 um apart, so the DACs overlapped by 3.8 um and Magic and KLayout found 30 kinds of error there. The halves now stand one pitch apart, the wider of the upper row and the DAC plus 4 um.
- **Via3 at the end of the calibration riser.** The metal3 riser ended flush with its via3, 0.06 um short of the enclosure on two adjacent sides. It now runs 0.2 um past both vias.
- **Comparator delay on the first drawing: attempt 1.** The first extraction carried 1.70 pF of wiring capacitance. At tt the delay was 1.525 ns (`signoff sim signoff/slicer_pair.toml slicer_delay --corner tt`), and 1.912 ns at ss_hot, from the same extracted netlist run through that bench's deck with the ss models, 1.62 V and 85 C, outside signoff. With every wiring capacitor removed the same netlist gave 1.081 ns at ss_hot. A stage-by-stage probe of the falling decision at ss_hot put the excess in the preamplifier's recovery (+0.23 ns, 24 fF on each of tap and tan against 10 fF estimated), the gain stage (+0.15 ns, 12 fF on gp and gn against 3 fF), the slew of `d1` (+0.21 ns, 9 fF against 2 fF) and `d2` (+0.12 ns, 7 fF, routed through both channels of the comparator). Twice the current in the third stage, tried on the extracted netlist, gained only 0.04 ns.
- **Attempt 2: shunt feedback on the first inverter.** An 18 kOhm res_high_po (three W0.35 segments) from `d2` back to `d1` holds `d1` near the inverter's threshold, so the mirror's current swings `d2` and the wiring at `d1` no longer sets a slew, and the inverters were redrawn so that `d2` stays on one track. The delay fell to 1.207 ns at tt and 1.551 ns at ss_hot (same two runs as above). 13, 18, 24 and 30 kOhm gave 1.561, 1.551, 1.603 and 1.654 ns at ss_hot. The first inverter now draws a standing current, about 55 uA a comparator at tt (0.11 mA more for the pair in an operating point of the extracted netlist than with the resistors taken out).
- **Attempt 3: the gain stage at twice the current on half the load.** With 240 uA on 2.9 kOhm loads (120 uA on 5.9 kOhm before) the stage keeps its 0.7 V swing and charges its wiring twice as fast, and gm_x R_load falls to about a quarter. The delay is 1.068 ns at tt and 1.387 ns at ss_hot (same two runs). 1.5 times the current on two thirds of the load gave 1.436 ns.
- **Comparator delay at ss_cold on the extracted pair.** The first clean-clone run after attempt 3 gave 1.812 ns at ss_cold (1.62 V, -20 C), while ss_hot was 1.389 ns. At ss_cold the W1/W2 first inverter could not hold `d2` against the feedback resistor, which pulled it only to 1.06 V, and `d2` crossed the second inverter's threshold slowly. A lower feedback resistance was worse (2.71 ns at 12 kOhm). The first inverter is now W3/W6 and the second W3/W6, which gives 1.404 ns at ss_cold, 1.219 ns at ss_hot and 0.980 ns at tt (the extracted netlist through slicer_delay's decks of those corners, outside signoff, and `signoff sim` at tt).
- **Extracted delay far above the schematic's.** At tt the schematic gives a comparator delay of 0.541 ns and the extracted pair 0.980 ns (`signoff sim signoff/slicer_pair.toml slicer_delay --corner tt`, with `--schematic` and without), 81% more where 10% was expected. The schematic has carried no wire loads since the pair was drawn, and extraction puts about 24 fF on each preamplifier output, 12 fF on each gain-stage output, 15 fF on `d1`, 12 fF on `dm` and 8 fF on `d2`, where each stage swings on a few kOhm. Not closed: the limit of 1.5 ns holds on the extracted pair at every corner, with 0.09 ns to spare at ss_cold, and a smaller drawing, with the DACs' outputs brought closer to the preamplifier loads, is the next step if the margin must grow.
- **Merged fingers shared one mismatch draw.** On the clean-clone run of commit 7723f65 the sigma of path A's untrimmed offset over its trim range was 0.247 over 30 samples at tt, against at most 1/4.5 (0.149 on the schematic of commit 541e01e), and the sigma of path A's trim range was 3.04 mV. The cause was in the extracted netlist, not in the circuit: the finger merge gave each group of parallel fingers `m` = their count, and the kit's fet draws its threshold mismatch once an instance and divides it by sqrt(l*w*mult), so a merged input pair of four W4 fingers spread as one W4 finger, twice the sigma of the four drawn, and each binary group of the DAC's unit sources as one unit. The merge now also gives `mult` = the count. `signoff sim signoff/frontend.toml offset_trip --corner tt --samples 30` then gives 0.168 on path A (range sigma 2.04 mV) and 0.191 on path B, on the extracted pair; no device changed.
- **Tail tracks shorted.** When the gain tail grew to 20 fingers the tx and t3 tracks, which shared a level of the comparator's upper channel, overlapped and joined, and LVS found the t3 node with only the tail's drains. t3 has its own level, and the comparator's script now stops when two tracks of one level meet.
- **Probes that extraction renumbers.** op_slicer reads device operating points by name (`@m`), and slicer_noise and path_noise summed the noise of named load resistors, which extraction renumbers. op_slicer runs in the crossings' configuration, where the pair is a schematic, and the noise benches check the poly noise of the allpass's resistor only.
- **Series gates at a 1.05 V input.** At ss_cold and 1.62 V with the input at 1.05 V the nfet half of each series gate is off (its threshold with body effect is 0.93 V) and the W8 pfet, whose well is at vdd, has almost no overdrive, 7.45 kOhm against 1.62 kOhm at 1.2 V. The extracted comparator delay was 2.78 ns. The pfets are now W48, drawn as two W24 fingers a side, for both comparators (B's always-on copies follow A's): W32 gave 1.607 ns and W40 1.526 ns extracted, since each wider device adds channel capacitance that cancels most of its lower resistance. W48 gives 1.472 ns at ss_cold and 1.05 V, and 1.164 ns at 1.2 V. Three W16 fingers a side failed DRC (a vss via 0.35 um from the trim DAC's on the channel track); two W24 fingers make the gates cell 4.9 um taller than the comparator, and the pair's area is 18,482 um2.
- **Comparators oscillate at their trip point.** With its input held within about 1 mV of its trip point, each drawn comparator toggled at 0.6 to 1.1 GHz: 54 output transitions in 40 ns at tt and 90 to 91 at ff_cold on both paths, with the gain from the input to `d2` peaking 20.7 to 22.1 dB above its value at 1 MHz (`slicer_settle` on the pair of commit 28e3acc), and none at 1.62 V. In calibration the inputs are shorted, so the last bits of a search were decided inside the oscillating band, by the phase that the synchroniser met. The schematic pair settles. The cause was the drawing: the `d1` riser and the output's port spine ran side by side on metal3 for about 23 um, 0.47 um apart, which put 2.4 fF from each output back onto its own `d1`. That closes a positive loop round both output inverters while the shunt feedback holds `d1` and `d2` at the inverters' threshold, where both have their full gain. The `d1` riser now stands on the left of its inverter and the output on the right, with a vss spine between them, which leaves 0.27 fF. The held inputs then give no transition and no peaking at any of the four corners (`signoff sim signoff/frontend.toml slicer_settle --corner tt,ff_cold,ss_hot,ss_cold` in the work tree). The benches had missed it because every trip point came from a ramp or a sweep that crosses the band in picoseconds, and the noise benches read the gain stage, before the output inverters.

## Calibration logic and benches

- **d_cosim bit order.** The first channel run never left reset, because d_cosim lists a vector port's bits from the most significant down, so the clock went to `cmp_b`. The wrapper now takes `din[4]` as the clock and maps every bit in that order.
- **Vector XSPICE buffers.** A `d_buffer` takes one bit, and a vector connection stopped ngspice with "Scalar connection expected". The benches drive the trim pins straight from d_cosim and gate only `cal`.
- **Channel bench lost its trim state.** The delay trim in the channel bench runs sixteen AC analyses in its control block, then the burst. Vectors made after the first analysis live in that analysis's plot, so the best code and the corner temperature vanished or went stale, and one run simulated the burst at -273 C because an instance's temperature reads zero before any analysis. The bench now makes its running vectors before the first analysis, keeps the corner temperature in a shell variable read after an operating point, and never destroys a plot.
- **Delay trim left out of the first channel bench.** With the middle code at every corner, the ss_hot and ss_cold bursts gave pulses over 2.1 ns, and every transition counted as an error. The bench now trims the delay per corner before the burst.
- **Trim search pulses 0.12 ns longer than the channel's.** The first pulse-width search in allpass_delay left the xor2_1 unloaded, while the channel bench loads it with an inv_1 and 10 fF, which slows its rising output by about 0.19 ns. At tt the two benches chose codes 6 and 8 from the same target. allpass_delay now loads the gate as the channel does, and the target was measured again (1.745 ns).
- **Trim pulses moved with the transient step.** At a 50 ps step the search took 90 s at tt, and at 100 ps every pulse read about 15 ps shorter, a fifth of a code. The search now holds each code for one period of the pattern at a 0.1 ns step (40 s at tt), and the target was measured at that step.
- **One comparator sample per trim bit.** In calibration path b carries the allpass's noise, 1.1 to 1.3 mV rms at comparator b's input against a margin of about 0.95 mV at ss_hot, so single samples mislead the low bits. The logic's bench, given that noise, left 45 of 400 residuals beyond 1.5 mV. The vote count was set to 49, and later to 145 when path B's step doubled (Calibration, section Vote count).
- **Held codes drift beyond 1.5 mV on path b.** In the drift run, codes found at one end of the temperature range and held at the other first left up to 4.63 mV on path b (6 of 20 cases beyond 1.5 mV). With the new common-mode loop and path B's doubled step they leave up to 2.89 mV (5 of 20) and at most 1.04 mV on path a. Path b's codes now move by at most one step between -20 and 85 C, but that step is about 2 mV. Not fixed in the cells. A search at the operating temperature leaves at most 0.92 mV, so a large temperature change needs a new search through `cal_req`.
- **Vote count set before path B's step doubled.** The count of 49 assumed a step of 1.11 mV on path B at ss_hot. With comparator B's DAC at twice the unit current the step is 2.15 mV at the input there, which leaves 0.42 mV between half a step and 1.5 mV, so one sample is wrong with a probability of 0.35 and the count is now 145.
- **CI over 30 minutes with the mismatch rows.** The first clean-clone run with the new rows took 30.5 minutes on eight cores (223 core-minutes), 80 of them in the 40 slicer_cal runs. The slicer_cal and channel transients now run at a 100 ps step, which gives the same trip points within 0.05 uV and the same pulses within 1 ps at tt, the mismatch samples of allpass_delay run the AC of their own code only, and `make check` runs the two configurations side by side.
- **CI over 30 minutes with the input window's rows.** Clean-clone runs of commit 4e0b53b took 29 minutes 25 seconds and, of its docs-only successor, 38 minutes 8 seconds. A run with each simulation timed (`/usr/bin/time` on every ngspice call) put 59 of 214 CPU minutes in the 44 slicer_cal runs, 45 in the 13 channel runs and 36 in allpass_delay, and each run took about 1.9 times its CPU time alone when the machine was full. The calibration benches now ramp over 100 ns, step at 200 ps and solve to a relative tolerance of 5e-4 (the same trip points within 15 uV at ss_cold, 43 s against 71 s a run alone, then 23 s), the channel's burst steps at 200 ps (a 200 ps step on both of the channel's transients gave the same mean pulse within 0.4 ps at tt and ff_cold in 12% less time; the trim search keeps its 100 ps, at which its target was measured) and saves only what it reads, the step bench steps at 50 ps (the same crossings within 0.5 ps and spread within 0.1 ps, 0.4 of the time), and the tests run beside the configurations. The clean-clone run of eab2f33, the same benches, took 19 minutes 26 seconds (134 CPU minutes) with nothing else running. Left as they were: a looser tolerance or XSPICE's own timestep tolerance in the channel (2 to 30 ps on the pulses), faster ramps in slicer_trim (they double the hysteresis reading, 0.135 to 0.271 mV at ss_cold), and a coarser step in allpass_startup (cm_settle 4% shorter).

## Model

- **Node capacitance read wrong.** The model bench first read C2 as 35 fF (64% error at tt), because the node replicas shared one AC-ground node for the inputs and outputs of the cells leading off the node, which closed the integrator loop. Those inputs now go to vcm, and the AC ground carries outputs only.
- **A textbook w0 and Q model would not agree.** It missed G1 sitting 9% above the damping and the summer's output pole (320 to 485 ps). The model now follows the node equations, the measured summer weights and the pole.
- **The planted summer fault would have crashed the bench.** With the fault the transistors give a phase advance, and the group-delay code rejected a negative delay. The bench takes the delay at DC as it comes and the error against its magnitude.
- **Every burst pulse counted as a runt.** A variable declared with an initialiser inside an `always` block is set once at time 0, so every width read zero. The variable is now declared, then assigned.
- **Pulse widths stepped by the 10 ps sample period.** The comparator model places each crossing by linear interpolation while data is running.
- **Burst pulses judged by the window alone.** The model's long-burst run counted pulses outside 1.4 to 2.1 ns but not those more than 0.2 ns from the burst's median, which the channel bench also counts. It now keeps every width and counts both, and a test with comparator A 0.3 ns faster on its falling edge finds about half the pulses beyond the median rule.
- **Untrimmed offset without the half step.** The model took each comparator's offset as the negative of its measured trip point, but the trip points are measured with `cal` low, where the DAC's half step is in, so every offset was half a step off. The offset at the comparator's pins is now step/2 less the trip point (times the allpass gain on path b), with a test in both signs and at a gain of 0.5.
- **Calibration runs too long for a thousand power-ups.** At 10 ps a sample the allpass model takes about 16 s of simulation for one 21.8 us calibration. In calibration the allpass input is tied to vcm, so its output is zero, and the calibration record runs `cal_sar` with the two comparator models alone (`model/model_cal.sv`), 1000 power-ups in about 10 s a corner, while the long bursts calibrate through the whole channel model.
