# farlane-slicer

A delay-matched edge-detect front end for a SKY130 burst-mode optical receiver at 250 Mb/s. It takes the differential output of the limiting amplifier and makes two CMOS decisions, `dnow` and `dlate`, whose edges are one analog delay apart. The recovery block XORs them, so every data transition gives one pulse whose width follows the delay. The delay is a fully differential gm-C second-order allpass with right-half-plane zeros mirroring its poles and Q² = 1/3, the constant-resistance alternative to a Bessel-Thomson delay (Choma, *Passive, Constant Resistance, Broadband Delay Filter*, sections 2.0 and 4.0). Its delay at DC is 2√3/ω0 = 2.0 ns with no magnitude roll-off. Both decisions come from identical continuous-time comparators whose offsets a successive-approximation search trims at power-up.

The allpass takes inputs from 200 to 800 mV peak-to-peak at a common mode of 1.05 to 1.35 V. Its damping is a res_high_po resistor, which is linear at any swing, and its gm cells are degenerated and carry the current that keeps each within 10% of its gain over 1.25 to 1.55 times its largest swing at 800 mV. Every node pair of the allpass is held at its own reference `vcm_ap`, 0.74 of vdd from the bias generator (1.2 V at 1.62 V), so the input's common mode reaches only the input cells, comparator A and the calibration gates.

```
                 +---------------------------- slicer_pair ---------------------------+
 inp/inn --+-----|-> [sw] comparator A + trim_dac A ---------------------------------> dnow
           |     |                                                                    |
           +-[sw]--> allpass (gm-C, dtrim) -----> comparator B + trim_dac B ---------> dlate
           |         ^ vcm_ap                                                         |
           |     +--------------------------------------------------------------------+
           +-> bias_gen (beta multiplier, replica bias, vcm sense, vcm_ap) --> ib_*, vcm, vcm_ap
  clk, rst_n, cal_req --> cal_sar (SystemVerilog, sky130_fd_sc_hd) --> cal, trim_a, trim_b, cal_done
```

Every analog block is hand-written SPICE on the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 (`cells/`). The calibration logic is synthesisable SystemVerilog (`rtl/`) that runs inside ngspice through d_cosim and Verilator. The comparator pair, with its trim DACs and calibration gates, is drawn in Magic from the kit's device generators (`layout/`), and every bench of the front end simulates it as extracted.

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 1d1ce57, beside the shared documents, with HOME empty, on eight cores. Its analog circuits are those of commit 4e0b53b, whose clean-clone run gave the same figures to the digits given except the offsets after calibration, which move by a code of the search in some samples; 1d1ce57 runs the calibration benches with 100 ns ramps, a 200 ps step and a relative tolerance of 5e-4, the channel's burst at a 200 ps step, the step bench at 50 ps, and the delay trim against 1.825 ns (section Delay trim at production test of the Calibration manual), each checked against the finer setting in the comment beside it. No `signoff run --release` was run on this design (section Release check). The rows are judged at the four corners of the specification (tt: 1.8 V, 27 C; ss_hot: 1.62 V, 85 C, resistors and capacitors high; ff_cold: 1.98 V, -20 C, low; ss_cold: 1.62 V, -20 C, high). The worst value over the corners is given, and mismatch rows use 10 fixed-seed samples at each corner unless the row says otherwise. The column Pair says how the comparator pair was simulated: every bench of `signoff/frontend.toml` that holds the pair simulates it as drawn and extracted (Magic, wiring capacitance, parallel fingers merged), while the bias generator, the allpass and the kit's logic cells stay schematics. signoff labels every such row "met on the schematic", because some block of its bench has no layout. `doc/datasheet.md` gives every row with its minimum, typical and maximum, its source and its run.

| Row | Limit | Worst figure | At | Pair | Bench |
|---|---|---|---|---|---|
| Delay at DC, after the production-test trim | 1.6 to 2.4 ns | 2.200 ns (1.962 to 2.200) | ss_hot | extracted | `allpass_delay` |
| Delay at 125 MHz over delay at DC | 0.85 to 1.15 | 0.983 (0.983 to 1.001) | ss_cold | extracted | `allpass_delay` |
| Magnitude ripple, DC to 125 MHz | at most 1.5 dB | 1.05 dB | ss_hot | extracted | `allpass_delay` |
| The three delay rows, 10 samples at tt, ss_hot and ss_cold | as above | 2.014 to 2.221 ns, 0.977 to 1.008, 1.19 dB | ss_hot, ratio at ss_cold | extracted | `allpass_delay` |
| Allpass gain at DC, 10 samples at tt, ss_hot and ss_cold | 0.9 to 1.1 | 1.057 (0.975 to 1.057) | ss_cold | extracted | `allpass_delay` |
| Delay trim code, two codes to spare | 2 to 13 | 2 to 11 (2 at ss_hot and ss_cold) | | extracted | `allpass_delay` |
| Spread of the zero-crossing delay over 200, 400 and 800 mV steps | at most 0.1 ns | 0.058 ns | ss_hot | extracted | `allpass_step` |
| The same, 5 samples at ss_hot and ss_cold | at most 0.1 ns | 0.060 ns | ss_hot | extracted | `allpass_step` |
| The same, input at 1.05 and 1.35 V common mode, at ss_hot and ss_cold | at most 0.1 ns | 0.065 ns | ss_hot, 1.05 V | extracted | `allpass_step` |
| Allpass gain at 800 mV peak-to-peak | 0.9 to 1.1 | 0.914 (0.914 to 1.019) | ss_hot | extracted | `allpass_step` |
| The same, 5 samples at ss_hot and ss_cold | 0.9 to 1.1 | 0.872, not met (pending) | ss_hot | extracted | `allpass_step` |
| Common-mode error of every allpass node pair against `vcm_ap` | at most 30 mV | 24.5 mV | ss_cold | extracted | `op_allpass` |
| Saturation margin of every allpass tail, pair and load | at least 0 | 91.6 mV | ss_cold | extracted | `op_allpass` |
| The same, input at 1.05 and 1.35 V common mode, at ss_hot and ss_cold, nominal devices | at least 0 | 31.9 mV | ss_hot, 1.05 V | extracted | `op_allpass` |
| Common mode settled after a supply ramp | at most 4 us | 2.70 us | ss_cold | not in the bench | `allpass_startup` |
| Offset after calibration, worse path | at most 1.5 mV | 1.26 mV (ff_cold); 0.94 (tt), 0.85 (ss_hot), 0.68 (ss_cold) | ff_cold | extracted | `slicer_cal` |
| Offset before trim, worse path (reported) | none | 29.6 mV, the greatest of 80 values | | extracted | `slicer_cal` |
| Untrimmed offset over trim range, sigma of 30 samples at tt | at most 1/4.5 | 0.143 (path A), 0.184 (path B) | tt | extracted | `offset_trip` |
| Trim range, smaller side | at least 20 mV | 28.8 mV | ss_cold | extracted | `slicer_trim` |
| Hysteresis | at most 0.5 mV | 0.14 mV | ss_cold | extracted | `slicer_trim` |
| Comparator delay, 10 mV overdrive through 50 ohm | at most 1.5 ns | 1.162 ns (tt 0.846, ss_hot 1.096, ff_cold 0.658) | ss_cold | extracted | `slicer_delay` |
| The three rows above, input at 1.05 and 1.35 V common mode, at ss_hot and ss_cold, nominal devices | as above | 1.472 ns, 28.3 mV, offset after calibration 0.49 mV | ss_cold, 1.05 V (delay) | extracted | `slicer_delay`, `slicer_trim`, `slicer_cal` |
| Comparator input noise, an estimate from .noise (stretch) | below 0.5 mV | 0.435 mV | ss_hot | extracted | `slicer_noise` |
| Input noise in calibration, path A and path B (reported) | none | 0.41 and 1.45 mV | ss_hot | extracted | `path_noise` |
| Total power with data running | at most 10 mW | 9.10 mW | tt | extracted | `channel` |
| Pulse errors over a PRBS7 burst after calibration | 0 | 0 at every corner | | extracted | `channel` |
| The same, 4 samples at ss_hot and at ss_cold | 0 | 0 in every sample | | extracted | `channel` |
| The same at 800 mV and 1.35 V common mode (channel_window) | 0 | 8 of 64 pulses above 2.1 ns, not met (pending) | ss_hot | extracted | `channel` |
| Phase margin, every feedback loop | at least 45 degrees | 51.6 degrees | ff_cold | extracted | `loop_stability` |
| Reference current after 10 ns and 100 us supply ramps | at least 5 uA | 13.9 uA | ss_cold | not in the bench | `bias_startup` |
| Model against transistors, delay at DC | at most 5% | 0.88% | ss_cold | extracted | `model` |
| Calibration logic, bench failures | 0 | 0 | | | `sar_bench` |
| Calibration logic, unknown outputs after reset | 0 | 0 | | | `sar_reset` |
| Calibration logic, route violations | 0 | 0 | | | `sar_flow` |
| Calibration logic, setup and hold slack at slow and fast Liberty, 5% derate | at least 0 | 13.37 and 0.75 ns (slow), 14.98 and 0.09 ns (fast) | | | `sar_flow` |

signoff's table gives offset_untrimmed, a row with no limit, its first sample in the Worst column, so the figure above is the greatest value of `spec/values.csv`. The power limit applies at tt. At ff_cold the channel draws 11.30 mW.

In that run `signoff/slicer_pair.toml` ended SIGNOFF PASS, and `signoff/frontend.toml` and `signoff/crossings.toml` ended SIGNOFF OPEN: the frontend on gain_800mv_mismatch (0.872 at ss_hot sample 5) and channel_window (8 pulse errors at ss_hot), the crossings on gain_800mv (0.818 at ff_hot_low); three recorded attempts on each show them out of reach. All three stand in `signoff/pending`. The allpass gain at DC at the crossings, listed as out of reach before the input window, is met (0.904 at ss_lowrc_hot) and has left the list.

`signoff/slicer_pair.toml` holds the comparator delay on the pair alone, with the bias generator's schematic in its deck (`benches/slicer_delay_pair.sp`), and in the same run gives 0.847 ns at tt, 1.098 ns at ss_hot, 0.659 ns at ff_cold and 1.164 ns at ss_cold, all on the extracted pair. signoff notes the 29 kit devices of that deck that are in no layout. At ss_cold the schematic pair gives 0.603 ns (`signoff/crossings.toml`), so the drawn pair is 93% slower than its schematic there, where 10% was expected (Design failures, section Drawn comparator pair). The series gates of both comparators are pfets of W48, so that comparator A works with a 1.05 V input at ss_cold, where the nfet half of each gate is off. With the earlier W8 gates the extracted delay at ss_cold with a 1.05 V input was 2.78 ns, and the W48 gates give 1.472 ns there (`signoff sim signoff/frontend.toml slicer_delay --corner ss_hot,ss_cold --samples 0 --at cm=1.05,1.35`, in the work tree), which the row comparator_delay_cm now judges in CI with the trim range and the offset after calibration at both ends of the window.

The crossings of the specification's ranges that the four corners leave out are the corners of `signoff/crossings.toml`, where the pair is a schematic: slow and cold (ss_cold), fast and hot at low supply (ff_hot_low: ff, 1.62 V, 85 C, low R and C), and passives against transistors at both temperature ends (ss_lowrc_cold and ss_lowrc_hot: ss, 1.62 V, low R and C; ff_highrc_cold and ff_highrc_hot: ff, 1.98 V, high R and C). In the same run every row holds there except the allpass gain at 800 mV, which falls to 0.818 at ff_hot_low and 0.822 at ss_lowrc_hot. Three recorded attempts show it out of reach (`doc/attempts/gain_800mv_*.md`).

| Row at the crossings | Limit | Worst figure | At |
|---|---|---|---|
| Phase margin, every feedback loop | at least 45 degrees | 57.5 degrees | ff_highrc_cold |
| Reference current after supply ramps | at least 5 uA | 13.4 uA | ff_highrc_cold |
| Delay at DC, after the trim at 27 C and 1.8 V | 1.6 to 2.4 ns | 2.135 ns (2.003 to 2.135) | ff_hot_low |
| Delay at 125 MHz over delay at DC | 0.85 to 1.15 | 1.084 | ss_lowrc_hot |
| Magnitude ripple | at most 1.5 dB | 0.65 dB | ss_lowrc_hot |
| Delay trim code | 2 to 13 | 2 to 12 | |
| Allpass gain at DC | 0.9 to 1.1 | 0.904 | ss_lowrc_hot |
| Spread of the zero-crossing delay over 200 to 800 mV | at most 0.1 ns | 0.062 ns | ss_lowrc_cold |
| Allpass gain at 800 mV peak-to-peak | 0.9 to 1.1 | 0.818, not met | ff_hot_low |
| Common-mode error, 5 samples a crossing | at most 30 mV | 27.5 mV | ff_highrc_hot |
| Saturation margin, 5 samples a crossing | at least 0 | 68.3 mV | ss_lowrc_hot |
| Common mode settled after a supply ramp | at most 4 us | 2.70 us | ss_cold |
| Comparator delay, schematic pair | at most 1.5 ns | 0.603 ns | ss_cold |
| Trim range, smaller side | at least 20 mV | 28.2 mV | ss_cold |
| Hysteresis | at most 0.5 mV | 0.11 mV | ss_cold |

The channel bench trims the delay as production test would (the corner's process at 27 C and 1.8 V, the mean XOR pulse of a repeating 11110000 against 1.825 ns, in the Calibration manual), then calibrates and runs a 127-bit PRBS7 burst at the corner, 400 mV peak-to-peak at 1.2 V with 400 ps edges. Each pulse must lie within 1.4 to 2.1 ns and within 0.2 ns of the burst's median. In the same run, with the pair extracted:

| Corner | Delay trim code | Mean pulse width | Spread | Power |
|---|---|---|---|---|
| tt | 5 | 1.821 ns | 16 ps | 9.10 mW |
| ss_hot | 2 | 1.977 ns | 21 ps | 7.51 mW |
| ff_cold | 11 | 1.738 ns | 13 ps | 11.30 mW |
| ss_cold | 2 | 1.810 ns | 54 ps | 6.13 mW |

On the 4 mismatch samples at each slow corner the mean pulse lies within 1.964 to 1.983 ns at ss_hot and 1.801 to 1.818 ns at ss_cold, and the spread is at most 80 ps.

`make input-window` (`doc/input_window.txt`, the same tree in the work tree, pair extracted) ran the channel at the four corners over the input window, 52 runs on nominal devices: 200 and 800 mV peak-to-peak at 1.05 and 1.35 V common mode, edges of 50 and 600 ps, the burst of runs of 30 identical bits, and sweeps of amplitude (300 to 600 mV at 1.2 V) and common mode (1.05 and 1.35 V at 400 mV) through the nominal input. Every run but one is clean, with mean pulses of 1.641 to 2.009 ns. At ss_hot, 800 mV at 1.35 V gives 8 of 64 pulses above 2.1 ns (mean 2.088 ns). That combination is the row channel_window of `signoff/frontend.toml`, which stands in `signoff/pending`. Over 300 to 600 mV the mean pulse moves at most 31 ps from its value at 400 mV (ss_hot), and `make input-window-plot` draws it against amplitude and common mode into `doc/input_window.png`.

The following records were made on the design of commit 83bfd16, before the allpass was redesigned, were not made again on this design and describe that design only. `make channel-mismatch` (`doc/channel_mismatch.txt`) ran the channel on 20 mismatch samples at ss_hot and at ss_cold with no pulse error. `make op-point` (`doc/op_point.txt`) holds the operating points of every sample, and `make crossings` (`doc/crossings.txt`) the benches that no crossing row judges, the channel among them. `make channel-conditions` (`doc/channel_conditions.txt`) moved the input's common mode, swing or edge one at a time at ss_hot and ss_cold and found the pulse following the common mode. The allpass's nodes now sit at `vcm_ap` and no longer follow it (Design failures, section Allpass), and `make input-window` takes that record's place. The drift run (`make drift`, `doc/drift_run.txt`) is older still, made before the pair was drawn, and was not made again either. It shows path B leaving up to 2.89 mV when codes found at one temperature end are held at the other, while a new search at the operating temperature leaves at most 0.92 mV, so the datasheet requires a new search through `cal_req` when the die temperature moves.

The real-number model carries what CI cannot (`make model-records`, model figures). Its records are of the same earlier design, with its 145 votes a bit, and were not made again. There, 1000 power-ups at each corner left no residual above 1.5 mV (`doc/model_calibration.md`), and four calibrated power-ups of 25,000 random bits at each corner gave no pulse error (`doc/model_burst.md`). On this design the model's delay at DC agrees with the transistors within 0.88% (row model_agreement of the run above).

Every figure not met stands in `signoff/pending`, which CI prints. It holds three rows of this design, each shown out of reach by three recorded attempts (`doc/attempts/`): the allpass gain at 800 mV under mismatch at ss_hot, the same gain at the hot crossings with low R and C, and the channel at 800 mV and 1.35 V at ss_hot. The first and the last meet in a trade on the summer's output loads, where the loads that hold the gain slow the output's crossing and the delay trim at ss_hot has no code to spare to take it back (Design failures, section Input window). It also lists the second line rate and the layouts of the allpass and the bias generator, which are not built.

### Release check

No `signoff run --release` was run on this design. The one release check recorded is that of the design of commit 83bfd16, before the allpass was redesigned. It was run once on each configuration, in a clean clone beside the shared documents, on eight cores that also ran the channel-conditions sweep on two:

| Configuration | Commit | Verdict | What it reported | Time |
|---|---|---|---|---|
| `signoff/frontend.toml` | db752f3 | SIGNOFF PASS | lock, 31 of 31 rows, 3 of 3 faults | 2369 s |
| `signoff/slicer_pair.toml` | db752f3 | SIGNOFF PASS | lock, DRC, LVS (338 devices and 24 ports), pex, 2 of 2 rows, 1 of 1 fault | 148 s |
| `signoff/crossings.toml` | 447869b | SIGNOFF OPEN | lock, 12 of 13 rows; open: gain_dc, 0.852 at ff_hot_low against at least 0.9, printed with its pending reason and out of reach | 508 s |

The first release run of `signoff/crossings.toml`, on db752f3, ended SIGNOFF FAIL, because the gain row's `out_of_reach` named its three attempts in words, where signoff needs the records as files. Commit 447869b puts each attempt in a file of `doc/attempts/` and names those, and changes nothing else that the configuration reads. Commits db752f3, 447869b and 83bfd16 hold the same circuit.

## Layout of the comparator pair

`layout/slicer_pair.tcl` draws `slicer_pair` in Magic from the kit's device generators, and `make layout` runs it in batch into `build/layout/`. The upper row holds the calibration buffer, then each half's input gates and comparator, and each trim DAC hangs below its comparator. The two halves are the same cells placed one pitch apart in the same orientation, so their delays match. Each cell is drawn in rows of abutted devices with their guard rings, wired by straight metal1 stubs to metal2 tracks in the channels between rows and by metal3 spines to the cell's bottom edge. At the top, each port runs on metal3 to a metal4 track that carries its label.

| Devices | Arrangement |
|---|---|
| Series gates' pfets, two W24/L0.15 fingers a side | one row over the gates' nfets, a shunt gate at each end |
| Input pair, four W4/L0.5 fingers a side | one row, dummy a b b a a b b a dummy |
| Gain pair, two W2/L0.15 fingers a side | a b b a |
| Preamplifier and gain-stage loads, two W0.69 halves a side | interdigitated, dummy a b b a dummy |
| Mirror, two W6/L0.25 fingers a device | c d d c |
| DAC unit sources, W1/L4 | one 11 by 11 array inside a ring of dummies, each binary group spread about its centre |
| DAC steering switches | the trimn half mirrors the trimp half |

The series gates' pfets are drawn as two tall fingers a side, because three W16 fingers made the gates cell wide enough to bring its vss via within 0.35 um of the trim DAC's on the channel track. The gates cell is then 4.9 um taller than the comparator. The tracks of each differential pair (inp and inn, tap and tan, gp and gn) span the same length. Magic extracts every finger as a transistor of its own, so `make extracted` merges each set of parallel fingers into one device with m and the same junction totals (`layout/merge_parallel.py`), and both configurations simulate that netlist, which signoff matches against the schematic. At tt it gave slicer_delay's delays to the five digits printed (1.0676 ns, commit 91111c0) in 20 s against 36 s for the finger-by-finger netlist. The kit's fet draws its mismatch once an instance and divides it by sqrt(l w mult), so each merged device also gets mult = its number of fingers and spreads as the fingers drawn. Without it, a merged input pair spread as one of its fingers (Design failures, section Drawn comparator pair).

The `make check` run of this design gives an area of 18,482 um² (slicer_pair.area_um2, 131 by 141 um) and 1,918 fF of wiring capacitance (slicer_pair.wiring_fF), most of it on the supplies and the DACs' bias nodes. KLayout's deck and Magic's full rules find no violation, and LVS matches 338 devices and 24 ports. Summed from that run's extracted netlist, each comparator's inputs behind the series gates (cap, can) carry 41.5 and 42.6 fF, the preamplifier outputs (tap, tan) 24.5 and 23.9 fF, the gain-stage outputs (gp, gn) 13.0 and 11.5 fF, and `d2` 8.1 fF, against 3, 10, 3 and 0 fF estimated on the schematic. Design failures, section Drawn comparator pair, records what the drawn pair changed in the circuit: shunt feedback on the first inverter, the gain stage at twice the current on half the load, stronger inverters and the wider series gates.

`doc/slicer_pair.png`, drawn from the GDS by `make layout-picture`, shows an earlier drawing, before the series gates were widened, and was not drawn again on this design.

## Building and checking

The tools this project needs are on the machine that runs it: ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD-flow-scripts with its sky130hd platform, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`. In the clean-clone run of this design `signoff/slicer_pair.toml` ended SIGNOFF PASS and the other two configurations SIGNOFF OPEN (section Results): every row that failed there is on the pending list, each recorded as out of reach after three attempts. The datasheet's curves (`make plots`, `make input-window-plot`) need matplotlib, which CI does not install (`python3 -m pip install matplotlib`). The layout picture needs a Python with the klayout module, named by `PYTHON_EXE`.

| Command | What it does |
|---|---|
| `make` | builds the calibration logic's d_cosim library, the pair's layout and its merged extraction from source |
| `make layout` | draws the comparator pair into `build/layout/slicer_pair.gds` |
| `make extracted` | extracts the pair and merges its parallel fingers into `build/extracted/slicer_pair.spice` |
| `make layout-picture` | draws `doc/slicer_pair.png` from the GDS |
| `make check` | the whole CI: the project's own tests beside `signoff run` on every configuration in `signoff/`, then prints every log and `signoff/pending` |
| `make channel` | runs the whole channel at tt and plots it into `doc/channel.png` (also part of `make plots`) |
| `make input-window` | the whole channel at the four corners over the input window (amplitude and common mode at its corners, 50 and 600 ps edges, runs of 30 identical bits, and sweeps of amplitude and common mode through the nominal input), into `doc/input_window.txt` |
| `make input-window-plot` | the mean pulse against amplitude and common mode from the runs of `make input-window`, into `doc/input_window.png` |
| `make model-records` | the block runs that give the real-number model its parameters at the four corners (`make model-runs`), then `make model-calibration` (1000 power-ups with noise a corner, `doc/model_calibration.md`) and `make model-burst` (100,000 random bits a corner, `doc/model_burst.md`) |
| `make channel-conditions` | the whole channel at ss_hot and ss_cold with the input's common mode, swing or edge moved, into `doc/channel_conditions.txt` |
| `make plots` | the datasheet's curves, from their own runs and from the `values.csv` of the last `make check` (`CAL_VALUES`), into `doc/*.png` |
| `make op-point` | every figure of the operating points of the allpass (at the four corners) and the comparators (at the crossings, where the pair is a schematic), 10 mismatch samples at each, into `doc/op_point.txt` |
| `make crossings` | the benches that no row of `signoff/crossings.toml` judges, once at each crossing, into `doc/crossings.txt` |
| `make channel-mismatch` | the whole channel on 20 mismatch samples at ss_hot and at ss_cold, with the pair extracted, into `doc/channel_mismatch.txt` |
| `make drift` | calibration at one temperature end with the codes held at the other, into `doc/drift_run.txt` |

`.ci/run` installs what CI needs and calls `make check`, which runs the configurations side by side.

On a clean clone of commit eab2f33 beside the shared documents, with HOME empty, on eight cores and with nothing else running, the whole of `.ci/run` took 19 minutes 26 seconds (134 CPU minutes) and exited 0, with `signoff/slicer_pair.toml` at SIGNOFF PASS and `signoff/frontend.toml` and `signoff/crossings.toml` at SIGNOFF OPEN, and gave every figure of the run of 1d1ce57 unchanged; eab2f33 changes comments only. The clean-clone run of 1d1ce57 took 24 minutes 21 seconds, with short simulations of the design work beside it on the same machine for part of that time. The same circuits on commit 4e0b53b took 29 minutes 25 seconds in one clean-clone run and 38 minutes 8 seconds in another; the calibration benches, then about a third of the simulation time, now take about half as long, and the tests run beside the configurations. Design failures, section Calibration logic and benches, gives the figures.

On a clean clone of commit 39f476b, the design before the allpass was redesigned, the whole of `.ci/run` took 23 minutes 41 seconds on eight cores.

## Contents

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `frontend.spice` joins them with their wire loads |
| `benches/` | ngspice testbenches and the measurement scripts they run |
| `rtl/` | `cal_sar`, the calibration search, and its d_cosim wrapper |
| `verif/` | the logic's self-checking bench and reset test, in Icarus |
| `model/` | the real-number model of the channel, the `model` bench that characterises it against the transistors, and the generator of its records |
| `flow/` | the logic through the stock OpenROAD flow, and its slack at slow and fast Liberty |
| `layout/` | the Magic script of the comparator pair, its extraction and its picture |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the Calibration manual, design review, design failures, recorded runs, the attempts at the unmet rows, and the datasheet's curves with their plot scripts (`plots/`) |
| `tests/` | tests of the measurement code, test inputs (`cases/`) and planted faults (`faults/`) |
