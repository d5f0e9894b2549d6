Design review
=============

The architecture was reviewed by reading and hand calculation before any circuit existed. A second reading of the plan and the specification added cases 11 to 14, and a review of the first landing, which read the netlists and run logs and ran the short benches at crossings of the specification's ranges, added cases 15 to 22. Runs of the drawn and extracted comparator pair added cases 23 and 24. A review of the built specification, which ran the channel with the input moved from its nominal one quantity at a time, added cases 25 to 29, and a reading of the plan for the input window, the second line rate and the drawn core added cases 30 to 37. Each row gives the failing case, its severity, the fix taken and the run that covers it. A run named here is a bench of ``signoff/frontend.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - G and C were mixed between half circuit and whole pair, so w0 came out at half its target and the DC delay at 3.96 ns.
     - serious
     - G and C are defined per half circuit, with C = 0.2 pF a side, parasitics included.
     - ``gm_cell_ac`` prints G; ``allpass_delay`` at every corner.
   * - 2
     - The latch bound gm_x R/2 <= 0.7 admitted a latching gain stage, and a fault at gm_x R = 1 gave no hysteresis.
     - serious
     - gm_x R_load <= 0.7 with gm_x of one device and R_load of one side; the planted fault sits near 2.
     - ``slicer_trim`` (hysteresis); ``op_slicer`` prints gm_x R_load for each sample.
   * - 3
     - A beta-multiplier current grows the I R drop of the resistor-loaded comparator stages by 1.4 to 1.5 times from cold to hot, which put the cross-coupled tail in triode at ss_hot.
     - serious
     - A replica reference in ``bias_gen`` holds the drop across a res_high_po replica fixed; the comparator stages take their currents from it.
     - ``slicer_delay`` and ``slicer_trim`` at ss_hot; ``op_slicer`` at ss_hot and ss_cold.
   * - 4
     - The allpass's own offset (9 to 19 mV at comparator B) lay outside comparator B's calibration.
     - serious
     - During calibration the allpass input, not comparator B's, is tied to vcm, so the search nulls the whole delayed path. Long PMOS loads hold a gm cell's offset down.
     - ``slicer_cal``, which contains the allpass with mismatch.
   * - 5
     - The trim step referred to the input drifted with temperature and fell short of range at ss_cold.
     - serious
     - The DAC's unit current tracks the preamplifier's gm, the range is at least +/-30 mV at tt, and ``cal_req`` reruns the search.
     - ``slicer_trim`` at every corner; ``make drift`` (``doc/drift_run.txt``), which holds codes found at one temperature end at the other. Path B then leaves up to 2.89 mV, so the datasheet requires a new search through ``cal_req`` when the die temperature moves (Datasheet, section Calibration).
   * - 6
     - A half step present during the search is absorbed by it, so the residual stays one-sided.
     - minor
     - The half step is switched in when ``cal`` falls.
     - ``slicer_cal``; ``sar_bench`` with known offsets; ``make model-calibration``, whose residuals lie within half a step when the comparators are quiet (``tests/test_model_records.py``).
   * - 7
     - A step from -100 to +10 mV measured the falling decision at 100 mV of overdrive.
     - minor
     - Two steps, -100 to +10 mV and +100 to -10 mV about the measured trip point, each printed, the worse judged.
     - ``slicer_delay``.
   * - 8
     - The transition pulse is about 0.88 of the DC delay, and nothing measured it.
     - minor
     - The channel bench prints pulse width, its extremes and spread.
     - ``channel``.
   * - 9
     - Bandpass-node parasitics (80 to 180 fF a side) exceeded what the bank's lowest setting leaves.
     - minor
     - Short input devices, C counts every parasitic, each node has its own bank.
     - ``allpass_delay``, which prints the DC delay of all 16 codes at every corner and crossing.
   * - 10
     - Forty 60 s mismatch runs do not fit 30 minutes of CI on two cores.
     - minor
     - A bit every 3 cycles and a 16-cycle wait, both offset measurements in one transient.
     - The whole CI on eight cores, timed on a clean clone at 23 minutes 41 seconds on commit 39f476b (README). Two cores were not measured, since CI runs on eight.
   * - 11
     - One comparator sample decides each bit. Allpass and comparator noise of about 1.5 mV rms at comparator B makes the last bits random, which silent transient benches cannot show.
     - serious
     - ``cal_sar`` decides each bit by a majority of ``VOTES`` samples. The count, 145, comes from ``path_noise`` (the allpass and comparator B in the calibration state) and path B's step at ss_hot, so that a wrong low bit beyond 1.5 mV has a probability below 1e-4 with the offset placed worst. The basis is in the Calibration manual, section Vote count.
     - ``path_noise`` (rows path_noise_a and path_noise_b); ``sar_bench`` with a seeded noisy comparator at the product count; ``make model-calibration`` (``doc/model_calibration.md``), 1000 power-ups at each corner with each path's noise from ``path_noise`` and its offsets from ``offset_trip``, none above 1.5 mV.
   * - 12
     - The delay trim is chosen from an AC figure that production test cannot measure. A tester that trims the XOR pulse to 2.0 ns would set the DC delay near 2.27 ns.
     - serious
     - The tester's measurement is the mean XOR pulse over the rising and falling transitions of a repeating 11110000 at 250 Mb/s, at 27 C and 1.8 V, against a target pulse measured on the typical part at the code whose DC delay lies nearest 2.0 ns (Calibration manual, section Delay trim at production test). ``allpass_delay`` and the channel bench choose dtrim from it, and the DC delay rows judge the result at the corner.
     - ``allpass_delay`` (delay_dc, dtrim_span) at every corner and crossing; ``channel``.
   * - 13
     - The channel row counted pulses only, so pulses between 1.0 and 2.5 ns would pass.
     - serious
     - The channel bench first trims the delay as production test would (the corner's process at 27 C and 1.8 V, nearest 2.0 ns), then runs the burst at the corner. The pulse checker counts as an error any pulse outside 1.4 to 2.1 ns at mid-supply, or more than 0.2 ns from the burst's median.
     - ``channel`` with ``benches/pulses.py`` and its tests.
   * - 14
     - The ``cal_req`` and ``cal_done`` handshake was undefined, so a held request could restart the search while a burst arrives.
     - serious
     - Four-phase handshake: ``cal_done`` falls when a run starts, rises only after the inputs are reconnected and ``RELEASE_CYCLES`` have passed, and a new run needs the request seen low first.
     - ``sar_bench`` with early and late release and a request held through power-up.
   * - 15
     - The allpass common mode left regulation under mismatch. The CMFB amplifier's 160 kOhm degeneration turned about 1 uA of source mismatch into 80 to 180 mV of error, the PMOS loads of G1, Gq and G21 fell into triode at ss_cold, the DC gain spread from 0.21 to 0.99, and the whole channel gave pulse errors in four of eight mismatch samples at ss_cold and two at ss_hot. No row saw it, because the allpass, channel and model benches ran on nominal devices.
     - serious
     - The CMFB sense pair is undegenerated, in weak inversion, on one tail, and its output mirrors scale its current down by 40/wout, so the loop's transconductance stays low while every mismatch is a threshold difference. The common-mode error is now at most a few tens of mV in every sample.
     - ``op_allpass`` (rows cm_error and device_margin, 10 samples at the four corners and 5 at each crossing); ``allpass_delay`` with 10 samples at tt, ss_hot and ss_cold (delay_dc_mismatch, delay_ratio_mismatch, flatness_mismatch, gain_dc_mismatch); ``channel`` with 4 samples at ss_hot and ss_cold (channel_mismatch); ``make op-point``, recorded; ``make channel-mismatch`` (20 samples at each slow corner, ``doc/channel_mismatch.txt``), with no pulse error in any of the 40.
   * - 16
     - The lowpass-node common-mode loop had 13 to 21 degrees of phase margin at ss with low R and C, 85 C and 1.62 V.
     - serious
     - The new CMFB amplifier sets each loop's unity-gain frequency with a scaled output mirror (wout 1.5 on the lowpass loop) and 20 fF Miller capacitors, which holds every loop above 45 degrees at the four corners and six crossings, at trim codes 0 and 15.
     - ``loop_stability`` in ``signoff/frontend.toml`` and ``signoff/crossings.toml``.
   * - 17
     - The allpass reference current follows 1/(mu R^2) from the beta multiplier, from 13.4 uA at ff with high R and C, -20 C, to 33.5 uA at ss with low R and C, 85 C, where power reached 8.4 mW and a tail had 7 mV of margin.
     - serious
     - Not taken yet. The beta multiplier's law is the one that the delay wants over temperature, and the wider bank absorbs the process spread, but the lowpass node's loss grows with the current while its cross-coupled cancellation follows 1/R, so the gain at DC falls to 0.852 at ff, 85 C, 1.62 V. Two bias laws and wider tails were tried (Design failures, sections Bias generator and Allpass) and none held the gain without a delay drift above 4%. The crossing rows bound the consequences: every device stays saturated (13.6 mV worst) and power stays below 10 mW. The gain row is printed as unmet with its best figure, 0.852, and carries the three attempts as ``out_of_reach`` in ``signoff/crossings.toml``.
     - ``op_allpass`` (device_margin) and ``allpass_delay`` at every crossing; ``bias_startup`` in both configurations; power in ``channel`` and in ``make crossings``.
   * - 18
     - The delay trim ran out of range: the top code at both ss crossings with low R and C and at ff, 85 C, 1.62 V, code 2 at ss_hot, ss_cold and ff with high R and C, and after a 27 C trim the DC delay fell 14% at ss with low R and C, 85 C.
     - serious
     - Only the lowpass bank trims the delay (it goes as 2 Gq C2/(G12 G21)), at twice its former step, and the bandpass bank at 1.5 times that step holds C1/C2 near 2 at every code. The transconductances are scaled so that the typical part trims near the middle of the bank. After a 27 C trim the DC delay moves by at most about 4% at either temperature end.
     - ``allpass_delay`` (dtrim_span, delay_dc) at every corner and crossing; ``make crossings``.
   * - 19
     - Path B's untrimmed offset had a sigma of about 10 mV at tt against its 5 mV budget, so its smallest trim range, 28.6 mV, was 2.6 sigma and about one part in a hundred could not be trimmed. G12's input offset is forced onto the bandpass node, the summer doubles it, and the two tails of each degenerated pair add their mismatch as dI/G.
     - serious
     - Comparator B's DAC runs at twice the unit current (``trim_dac`` parameter scale), so path B's range is 50 to 70 mV while both comparators stay one circuit. Four changes at the allpass's cause were tried and not kept, because each cost flatness, drift or model agreement (Design failures, section Allpass). The wider step raises the vote count of case 11.
     - ``offset_trip`` with 30 samples at tt (offset_yield_a and offset_yield_b, sigma of offset over range at most 1/4.5); ``slicer_cal`` (offset_trimmed).
   * - 20
     - Comparator A's series gates made path A 0.23 ns slower than path B at ss_cold, against 0.12 to 0.14 ns at the other corners, so the pulse moved by about 0.1 ns after one trim.
     - minor
     - Comparator B has copies of A's series gates, always on, and of its shunt gates, always off, with the same wire loads. The paths now match within 16 ps at every corner and crossing, and the production-test trim takes out what remains.
     - ``slicer_delay`` (skew figures) at every corner and crossing; ``channel``.
   * - 21
     - Comparator delay was 1.33 ns of the 1.5 ns limit at ss_hot on the schematic, with little room for the trim DAC's drains and wires once drawn.
     - minor
     - Gain-stage loads of 5.8 kOhm and a 90 uA third stage bring it to 1.19 ns at ss_hot. With 10 fF more on each preamplifier output the schematic gives 1.26 ns, and with every wire load doubled 1.33 ns, an estimate from edited copies of the bench, not from a drawn layout.
     - ``slicer_delay`` (comparator_delay) in both configurations.
   * - 22
     - Records understated: the recorded operating points stopped after about thirty figures and had no PMOS load margins, the offset_untrimmed row's worst column showed its first sample (8.1 mV) where the greatest was 25.0 mV, and benches named an absolute path of the kit.
     - minor
     - ``make op-point`` writes every figure of every run from the runs' own logs, ``op_allpass`` and ``op_slicer`` print every load margin, the documents take offset_untrimmed's greatest value from ``values.csv``, and no bench names a kit path.
     - ``make op-point``; ``tests/test_slicer_benches.py``.
   * - 23
     - The first drawing of the comparator pair carried 1.70 pF of wiring capacitance, and its extracted comparator delay was 1.525 ns at tt and 1.912 ns at ss_hot, against 1.5 ns; the preamplifier outputs carried 24 fF each against 10 fF estimated.
     - serious
     - Shunt feedback of 18 kOhm on the first inverter, the gain stage at 240 uA on 2.9 kOhm loads, and W3/W6 inverters (Design failures, section Drawn comparator pair). The extracted pair's delay is at most 1.41 ns, at ss_cold.
     - ``slicer_delay`` (comparator_delay) in ``signoff/slicer_pair.toml`` and ``signoff/frontend.toml``, on the extracted pair at every corner.
   * - 24
     - The merge of the extracted pair's parallel fingers gave each group one instance with ``m``, and the kit draws a fet's mismatch once an instance, so merged fingers shared one draw: path A's untrimmed offset over its trim range had a sigma of 0.247 over 30 samples at tt, against 1/4.5.
     - serious
     - The merge also gives ``mult`` = the number of fingers, which the kit's fet divides its mismatch by, so a merged device spreads as the fingers drawn. The sigma is 0.168 on path A and 0.191 on path B at tt.
     - ``offset_trip`` with 30 samples at tt; ``tests/test_merge_parallel.py``.
   * - 25
     - The allpass was linear only to about the nominal input. Its gain at large signal was 0.76 at 800 mV at tt and 0.82 at ss_hot with the nominal input, and at ff_cold 600 mV moved the output's zero crossing from 1.83 to 2.31 ns, so every pulse failed. The delay rows are small-signal AC figures and saw none of it.
     - serious
     - The damping is a res_high_po resistor, G1, G21 and G12 carry more current on more degeneration, and G21 over G12 is near 4.7 so the lowpass node swings about 1.1 times the input. Each integrator cell is linear within 10% of its gain to 1.25 (G1), 1.45 (G21) and 1.55 (G12) times its swing at 800 mV, not the twice that the plan asked, which would cost about 2.3 mW more and pass 10 mW at tt. Read from rest (case 40), the spread of the crossing and the gain at 800 mV hold at tt, ff_cold and ss_cold and miss at ss_hot and at the hot crossings with low R and C, all listed as pending; the gain at those crossings is listed as out of reach after three attempts. Under mismatch at ss_hot the summer's output loads, which set the gain there, trade it against the output's speed at ss_hot (Design failures, section Input window), and the row is listed as out of reach after three attempts (``doc/attempts/window_summer_loads.md``, ``window_summer_cancellation.md``, ``gain_800mv_summer.md``).
     - ``allpass_step`` (crossing_spread, gain_800mv) at every corner, with five mismatch samples at ss_hot and ss_cold, and at every crossing in ``signoff/crossings.toml``; ``make input-window``.
   * - 26
     - Every allpass node followed the sensed input common mode, so the channel failed at 1.3 V at ss_hot and at 1.05 V at ss_cold.
     - serious
     - The three common-mode loops hold the allpass's nodes at ``vcm_ap``, 0.74 of vdd from a res_high_po divider in ``bias_gen`` (1.2 V at 1.62 V), and the bias diode and every tail run at half the former current density, so only the input cells, comparator A, its series gates and the calibration shunts see the input's common mode. At 800 mV and 1.35 V at ss_hot 8 of 64 pulses pass 2.1 ns (mean 2.088 ns), because the output's crossing comes 0.106 ns later there and the trim at ss_hot has no code to spare; listed as out of reach after three attempts (``doc/attempts/window_*.md``).
     - ``allpass_step`` (crossing_spread_cm) and ``op_allpass`` (device_margin_cm) at 1.05 and 1.35 V at ss_hot and ss_cold; ``make input-window``; channel_window.
   * - 27
     - The drawn pair left 6% of the comparator delay at ss_cold (1.404 ns), with about 24 fF of wiring on each preamplifier output.
     - minor
     - Not redrawn yet; it waits for the drawn core. The wider series gates of case 31 bring the extracted delay to 1.162 ns at ss_cold with a 1.2 V input and 1.472 ns with 1.05 V.
     - ``slicer_delay`` (comparator_delay) on the extracted pair in both configurations.
   * - 28
     - The delay trim sat two codes from the bank's end at ss_hot and ss_cold with the pair extracted and the allpass's wiring estimated, and drawing the allpass adds capacitance that lowers the code.
     - minor
     - The banks' steps are a sixth larger, because the input window's cells added capacitance to the lowpass node. The codes are 2 to 11 at the corners and 2 to 12 at the crossings, so the margin at the low end is still two codes, and the drawn allpass will decide it.
     - ``allpass_delay`` (dtrim_span) at every corner and crossing.
   * - 29
     - Figures at the edge of their limits: the comparator noise estimate (a stretch row) was 0.496 mV against 0.5 mV, and the fast-Liberty hold slack of the logic was 0.09 ns.
     - minor
     - The comparator noise estimate is 0.435 mV at ss_hot with the wider series gates. The logic is unchanged and its hold slack is still 0.09 ns, met.
     - ``slicer_noise``; ``sar_flow``.
   * - 30
     - A common mode of 1.0 to 1.4 V does not fit at 1.62 V: at 1.0 V the series gates before comparator A are near the slow, cold threshold, and the input cells' and comparator A's tails lose their headroom at the low gate of an 800 mV input.
     - serious
     - The window is 1.05 to 1.35 V. The series pfets of both comparators are W48 (two W24 fingers a side): at 1.05 V and ss_cold their resistance at W8 was 7.45 kOhm and the extracted delay 2.78 ns, now 1.472 ns. Comparator A's tail keeps 120 mV of margin there, so it was not changed.
     - ``slicer_delay`` and ``slicer_trim`` run with cm at 1.05 and 1.35 V and ``slicer_cal`` with in_cm at both ends at ss_hot and ss_cold, recorded in Design failures; device_margin_cm.
   * - 31
     - The allpass output cannot follow the undershoot of 1.72 times the amplitude at 800 mV and 1.62 V, about 0.69 V against a summer window of about 0.6 V.
     - serious
     - The summer's bandpass cells may limit during the undershoot, about 1 ns before the crossing, and the integrator cells stay linear. The crossing holds: its spread is at most 0.06 ns at ss_hot and ss_cold.
     - ``allpass_step`` at ss_hot and ss_cold with mismatch.
   * - 32
     - Fast edges at 125 Mb/s give extra pulses, since the allpass's feedthrough of a fast edge lasts twice as long against the same comparator.
     - serious
     - Not taken yet: the second line rate is not built. At 250 Mb/s the channel is clean with 50 ps edges at every corner (``make input-window``).
     - Listed as not built in ``signoff/pending``.
   * - 33
     - The linearity fix can push the delayed path's offset past its trim range, because a bandpass node scaled down by k is gained by 2k in the summer and more tail current raises the tails' share.
     - serious
     - The Calibration manual budgets path b's untrimmed offset from its terms. Scaling the bandpass node by 1.5 gave a sigma over range of 0.327, so the node stays at full scale, and G12, whose offset the summer gains by 2.28, has a long pair, long tails and long loads, the summer's cells long tails. The sigma over range is 0.184 on path b, against 0.191 before, and the offset after calibration at most 1.22 mV. Path b's noise rose by 40%, so the vote count is 215.
     - ``offset_trip`` with 30 samples at tt (offset_yield_a, offset_yield_b); ``slicer_cal`` (offset_trimmed); ``sar_bench`` with the new noise.
   * - 34
     - CI time with a second rate: every row at both rates would double about 80 CPU minutes.
     - minor
     - Not taken yet: the second line rate is not built. With the input window's rows the clean-clone CI run took 29 minutes 25 seconds and 38 minutes 8 seconds on eight cores in two runs of the same circuits; with the calibration benches at half their time it takes 19 minutes 26 seconds (the clean-clone run of eab2f33), so the rate's rows will still need time found elsewhere.
     - The clean-clone CI run recorded in the README.
   * - 35
     - The plan's limits at 125 Mb/s were ambiguous.
     - minor
     - Not taken yet: the second line rate is not built.
     - Listed as not built in ``signoff/pending``.
   * - 36
     - A copy of the capacitance for the second rate that repeats neither the bank nor the parasitics moves the slow and fast corners by several percent.
     - minor
     - Not taken yet: the second line rate is not built.
     - Listed as not built in ``signoff/pending``.
   * - 37
     - Cells sized for the wider input add capacitance to the bandpass node, and a top-plate switch for the rate's capacitance has no headroom at 1.62 V.
     - minor
     - The damping resistor took the place of a seven-slice gm cell on the bandpass node, G21's input pair is L = 0.15 for the least load on the lowpass node, and the lowest code's delay is 1.55 ns at tt. The rate's switches are not built yet.
     - ``allpass_delay`` at every code at the four corners.
   * - 38
     - Drawn comparators oscillate near their trip point, where calibration decides its last bits.
     - serious
     - Output spine moved from ``d1``'s riser, vss spine between: 2.4 fF became 0.27 fF.
     - ``slicer_settle`` (comparator_settle); ``offset_static`` (offset_trimmed_static).
   * - 39
     - The datasheet and Calibration manual state a test sequence and figures that the current design does not bear out.
     - minor
     - Restated from the clean-clone run of this design; delay trim after calibration.
     - The documents' runs.
   * - 40
     - The 800 mV rows read each level 12 ns after its step, before the allpass settled, and passed.
     - serious
     - Steps start from the DC operating point, gain read at rest; misses at ss_hot and hot crossings pending.
     - ``allpass_step``, both configurations.
