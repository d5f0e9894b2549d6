Design review
=============

The architecture was reviewed by reading and hand calculation before any circuit existed. A second reading of the plan and the specification added cases 11 to 14. Each row gives the failing case, its severity, the fix taken and the run that covers it. A run named here is a bench of ``signoff/frontend.toml`` unless it says otherwise.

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
     - ``slicer_trim`` at every corner; the drift run (not built yet, listed as pending).
   * - 6
     - A half step present during the search is absorbed by it, so the residual stays one-sided.
     - minor
     - The half step is switched in when ``cal`` falls.
     - ``slicer_cal``; ``sar_bench`` (not built yet).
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
     - ``allpass_delay``; an AC run of all 16 codes at ss_hot and ff_cold (not built yet).
   * - 10
     - Forty 60 s mismatch runs do not fit 30 minutes of CI on two cores.
     - minor
     - A bit every 3 cycles and a 16-cycle wait, both offset measurements in one transient.
     - On eight cores the whole CI takes about 20 minutes. Two cores were not measured (listed in ``signoff/pending``).
   * - 11
     - One comparator sample decides each bit. Allpass and comparator noise of about 1.5 mV rms at comparator B makes the last bits random, which silent transient benches cannot show.
     - serious
     - ``cal_sar`` takes a ``VOTES`` parameter and decides each bit by a majority of that many samples. The count still has to be set from a ``.noise`` run of the whole delayed path, and the model's calibration bench must inject that noise.
     - Still open: listed in ``signoff/pending``.
   * - 12
     - The delay trim is chosen from an AC figure that production test cannot measure. A tester that trims the XOR pulse to 2.0 ns would set the DC delay near 2.27 ns.
     - serious
     - Not yet taken. ``allpass_delay`` still trims the DC delay to 2.0 ns from AC runs.
     - Still open: listed in ``signoff/pending``.
   * - 13
     - The channel row counted pulses only, so pulses between 1.0 and 2.5 ns would pass.
     - serious
     - The channel bench first trims the delay as production test would (the corner's process at 27 C and 1.8 V, nearest 2.0 ns), then runs the burst at the corner. The pulse checker counts as an error any pulse outside 1.4 to 2.1 ns at mid-supply, or more than 0.2 ns from the burst's median.
     - ``channel`` with ``benches/pulses.py`` and its tests.
   * - 14
     - The ``cal_req`` and ``cal_done`` handshake was undefined, so a held request could restart the search while a burst arrives.
     - serious
     - Four-phase handshake: ``cal_done`` falls when a run starts, rises only after the inputs are reconnected and ``RELEASE_CYCLES`` have passed, and a new run needs the request seen low first.
     - ``sar_bench`` with early and late release (not built yet, listed as pending).
