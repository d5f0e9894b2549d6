# farlane-slicer

A delay-matched edge-detect front end for a SKY130 burst-mode optical receiver at 250 Mb/s. It takes the differential output of the limiting amplifier and makes two CMOS decisions, `dnow` and `dlate`, whose edges are one analog delay apart. The recovery block XORs them, so every data transition gives one pulse whose width follows the delay. The delay is a fully differential gm-C second-order allpass with right-half-plane zeros mirroring its poles and Q² = 1/3, the constant-resistance alternative to a Bessel-Thomson delay (Choma, *Passive, Constant Resistance, Broadband Delay Filter*, sections 2.0 and 4.0). Its delay at DC is 2√3/ω0 = 2.0 ns with no magnitude roll-off. Both decisions come from identical continuous-time comparators whose offsets a successive-approximation search trims at power-up.

```
                 +---------------------------- slicer_pair ---------------------------+
 inp/inn --+-----|-> [sw] comparator A + trim_dac A ---------------------------------> dnow
           |     |                                                                    |
           +-[sw]--> allpass (gm-C, dtrim) -----> comparator B + trim_dac B ---------> dlate
           |     +--------------------------------------------------------------------+
           +-> bias_gen (beta multiplier, replica bias, vcm sense) --> ib_*, vcm
  clk, rst_n, cal_req --> cal_sar (SystemVerilog, sky130_fd_sc_hd) --> cal, trim_a, trim_b, cal_done
```

Every analog block is hand-written SPICE on the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 (`cells/`). The calibration logic is synthesisable SystemVerilog (`rtl/`) that runs inside ngspice through d_cosim and Verilator. The comparator pair, with its trim DACs and calibration gates, is drawn in Magic from the kit's device generators (`layout/`), and every bench of the front end simulates it as extracted.

## Results

The figures below come from the release check, `signoff run --release` on each configuration, on a clean clone of commit db752f3 (section Release check), at the four corners of the specification (tt: 1.8 V, 27 C; ss_hot: 1.62 V, 85 C, resistors and capacitors high; ff_cold: 1.98 V, -20 C, low; ss_cold: 1.62 V, -20 C, high). They are the same, to the digits given, as those of the clean-clone CI run of commit 39f476b, since no circuit or judged bench has changed since. The worst value over the corners is given, and mismatch rows use 10 fixed-seed samples at each corner unless the row says otherwise. The column Pair says how the comparator pair was simulated: every bench of `signoff/frontend.toml` that holds the pair simulates it as drawn and extracted (Magic, wiring capacitance, parallel fingers merged), while the bias generator, the allpass and the kit's logic cells stay schematics. signoff labels every such row "met on the schematic", because some block of its bench has no layout. `doc/datasheet.md` gives every row with its minimum, typical and maximum, its source and its run.

| Row | Limit | Worst figure | At | Pair | Bench |
|---|---|---|---|---|---|
| Delay at DC, after the production-test trim | 1.6 to 2.4 ns | 2.053 ns (1.976 to 2.053) | tt | not in the bench | `allpass_delay` |
| Delay at 125 MHz over delay at DC | 0.85 to 1.15 | 0.992 (0.992 to 1.002) | ss_cold | not in the bench | `allpass_delay` |
| Magnitude ripple, DC to 125 MHz | at most 1.5 dB | 0.68 dB | ss_hot | not in the bench | `allpass_delay` |
| The three delay rows, 10 samples at tt, ss_hot and ss_cold | as above | 1.967 to 2.181 ns, 0.988 to 1.010, 0.73 dB | ss_hot | not in the bench | `allpass_delay` |
| Allpass gain at DC, 10 samples at tt, ss_hot and ss_cold | 0.9 to 1.1 | 0.954 | ss_hot | not in the bench | `allpass_delay` |
| Delay trim code, two codes to spare | 2 to 13 | 2 to 11 (2 at ss_hot and ss_cold) | | extracted | `allpass_delay` |
| Common-mode error of every allpass node pair | at most 30 mV | 24.7 mV | ss_hot | extracted | `op_allpass` |
| Saturation margin of every allpass tail, pair and load | at least 0 | 96.6 mV | ss_cold | extracted | `op_allpass` |
| Common mode settled after a supply ramp | at most 4 us | 1.36 us | ss_cold | not in the bench | `allpass_startup` |
| Offset after calibration, worse path | at most 1.5 mV | 1.26 mV (tt); 0.94 (ss_hot), 1.22 (ff_cold), 0.81 (ss_cold) | tt | extracted | `slicer_cal` |
| Offset before trim, worse path (reported) | none | 26.2 mV, the greatest of 80 values | | extracted | `slicer_cal` |
| Untrimmed offset over trim range, sigma of 30 samples at tt | at most 1/4.5 | 0.168 (path A), 0.191 (path B) | tt | extracted | `offset_trip` |
| Trim range, smaller side | at least 20 mV | 28.8 mV | ss_cold | extracted | `slicer_trim` |
| Hysteresis | at most 0.5 mV | 0.14 mV | ss_cold | extracted | `slicer_trim` |
| Comparator delay, 10 mV overdrive through 50 ohm | at most 1.5 ns | 1.404 ns (tt 0.979, ss_hot 1.218, ff_cold 0.785) | ss_cold | extracted | `slicer_delay` |
| Comparator input noise, an estimate from .noise (stretch) | below 0.5 mV | 0.496 mV | ss_hot | extracted | `slicer_noise` |
| Input noise in calibration, path A and path B (reported) | none | 0.43 and 1.06 mV | | extracted | `path_noise` |
| Total power with data running | at most 10 mW | 6.84 mW | tt | extracted | `channel` |
| Pulse errors over a PRBS7 burst after calibration | 0 | 0 at every corner | | extracted | `channel` |
| The same, 4 samples at ss_hot and at ss_cold | 0 | 0 in every sample | | extracted | `channel` |
| Phase margin, every feedback loop | at least 45 degrees | 47.4 degrees | ff_cold | extracted | `loop_stability` |
| Reference current after 10 ns and 100 us supply ramps | at least 5 uA | 13.9 uA | ss_cold | not in the bench | `bias_startup` |
| Model against transistors, delay at DC | at most 5% | 3.2% | ss_cold | extracted | `model` |
| Calibration logic, bench failures | 0 | 0 | | | `sar_bench` |
| Calibration logic, unknown outputs after reset | 0 | 0 | | | `sar_reset` |
| Calibration logic, route violations | 0 | 0 | | | `sar_flow` |
| Calibration logic, setup and hold slack at slow and fast Liberty, 5% derate | at least 0 | 13.36 and 0.73 ns (slow), 14.97 and 0.09 ns (fast) | | | `sar_flow` |

signoff's table gives offset_untrimmed, a row with no limit, its first sample in the Worst column, so the figure above is the greatest value of `spec/values.csv`.

`signoff/slicer_pair.toml` holds the comparator delay on the pair alone, with the bias generator's schematic in its deck (`benches/slicer_delay_pair.sp`), and on the same run gives 0.980 ns at tt, 1.219 ns at ss_hot, 0.786 ns at ff_cold and 1.406 ns at ss_cold, all on the extracted pair; signoff notes the 26 kit devices of that deck that are in no layout. The schematic of the pair gives 0.541 ns at tt (`signoff sim signoff/slicer_pair.toml slicer_delay --corner tt --schematic`) and at most 0.781 ns at the crossings, so the drawn pair is 81% slower than its schematic at tt, against the 10% that was expected (Design failures, section Drawn comparator pair). The offset after calibration on the extracted pair is at most 1.26 mV at tt against 0.61 mV on the schematic (`signoff sim signoff/frontend.toml slicer_cal --corner tt`, with `--schematic` and without). The two netlists draw their mismatch in another order, so their samples are different circuits, and the 0.65 mV between them is more than the 0.3 mV that was expected; both lie below half of path B's trim step plus the DAC's differential error at the major transitions.

The crossings of the specification's ranges that the four corners leave out are the corners of `signoff/crossings.toml`, where the pair is a schematic: slow and cold (ss_cold), fast and hot at low supply (ff_hot_low: ff, 1.62 V, 85 C, low R and C), and passives against transistors at both temperature ends (ss_lowrc_cold and ss_lowrc_hot: ss, 1.62 V, low R and C; ff_highrc_cold and ff_highrc_hot: ff, 1.98 V, high R and C). In the release run of that configuration every row holds there except the allpass gain at DC, which falls to 0.852 at ff_hot_low and is listed in `signoff/pending`, so that configuration ends SIGNOFF OPEN:

| Row at the crossings | Limit | Worst figure | At |
|---|---|---|---|
| Phase margin, every feedback loop | at least 45 degrees | 47.5 degrees | ff_highrc_cold |
| Reference current after supply ramps | at least 5 uA | 13.4 uA | ff_highrc_cold |
| Delay at DC, after the trim at 27 C and 1.8 V | 1.6 to 2.4 ns | 2.153 ns (1.989 to 2.153) | ss_lowrc_cold |
| Delay at 125 MHz over delay at DC | 0.85 to 1.15 | 1.039 | ss_lowrc_hot |
| Magnitude ripple | at most 1.5 dB | 0.51 dB | ss_lowrc_hot |
| Delay trim code | 2 to 13 | 3 to 13 | |
| Allpass gain at DC | 0.9 to 1.1 | 0.852, not met | ff_hot_low |
| Common-mode error, 5 samples a crossing | at most 30 mV | 26.3 mV | ss_lowrc_hot |
| Saturation margin, 5 samples a crossing | at least 0 | 13.6 mV | ss_lowrc_hot |
| Common mode settled after a supply ramp | at most 4 us | 1.36 us | ss_cold |
| Comparator delay, schematic pair | at most 1.5 ns | 0.781 ns | ss_cold |
| Trim range, smaller side | at least 20 mV | 28.2 mV | ss_cold |
| Hysteresis | at most 0.5 mV | 0.12 mV | ss_cold |

The channel bench trims the delay as production test would (the corner's process at 27 C and 1.8 V, the mean XOR pulse of a repeating 11110000 against 1.831 ns, in the Calibration manual), then calibrates and runs a 127-bit burst at the corner. Each pulse must lie within 1.4 to 2.1 ns and within 0.2 ns of the burst's median. On the same run, with the pair extracted:

| Corner | Delay trim code | Mean pulse width | Spread | Power |
|---|---|---|---|---|
| tt | 6 | 1.865 ns | 15 ps | 6.84 mW |
| ss_hot | 2 | 1.863 ns | 25 ps | 5.63 mW |
| ff_cold | 11 | 1.788 ns | 8 ps | 8.53 mW |
| ss_cold | 2 | 1.765 ns | 56 ps | 4.70 mW |

`make channel-mismatch` (`doc/channel_mismatch.txt`, commit 39f476b's tree, pair extracted) ran the channel on 20 mismatch samples at ss_hot and at ss_cold: no pulse error in any of the 40, mean pulses of 1.842 to 1.988 ns at ss_hot and 1.745 to 1.899 ns at ss_cold, single pulses from 1.722 to 1.994 ns, and a spread of at most 73 ps. Longer runs are make targets whose records are committed in `doc/`, failures too: the operating points of every sample (`make op-point`, allpass bench with the pair extracted, comparator bench at the crossings on the schematic), the benches that no crossing row judges, the channel among them (`make crossings`, schematic pair), both made again on commit 39f476b's tree, and the drift run (`make drift`, made before the pair was drawn). The drift run shows path B leaving up to 2.89 mV when codes found at one temperature end are held at the other, while a new search at the operating temperature leaves at most 0.92 mV, so the datasheet requires a new search through `cal_req` when the die temperature moves.

`make channel-conditions` (`doc/channel_conditions.txt`, design of db752f3, pair extracted) ran the channel at ss_hot and ss_cold with the input's common mode, swing or edge moved from its nominal one at a time. Every pulse stayed within the window from 1.1 to 1.25 V of common mode, at 200 mV peak-to-peak and with 200 and 600 ps edges. The pulse moves with the common mode, most at ss_hot, where 1.3 V gives 5 pulses above 2.1 ns and 1.35 V fails every pulse, while 1.05 V fails 16 pulses at ss_cold (Design failures, section Allpass). The datasheet therefore limits the input common mode to 1.1 to 1.25 V.

The real-number model carries what CI cannot, at each of the four corners (`make model-records`, model figures). With each path's noise from `path_noise` and offsets drawn from the spread of 30 `offset_trip` samples, 1000 power-ups at each corner leave none above 1.5 mV, the greatest being 1.26 mV on path B at ss_hot (`doc/model_calibration.md`). Four calibrated power-ups of 25,000 random bits at each corner give no pulse error, a mean pulse of 1.810 to 1.908 ns and a sigma of 3.9 to 5.1 ps (`doc/model_burst.md`).

Every figure not met stands in `signoff/pending`, which CI prints. It holds one row, the allpass gain at DC at the hot crossings, which three recorded attempts show out of reach (`doc/attempts/`).

### Release check

`signoff run --release` was run once on each configuration, in a clean clone beside the shared documents, on eight cores that also ran the channel-conditions sweep on two:

| Configuration | Commit | Verdict | What it reported | Time |
|---|---|---|---|---|
| `signoff/frontend.toml` | db752f3 | SIGNOFF PASS | lock, 31 of 31 rows, 3 of 3 faults | 2369 s |
| `signoff/slicer_pair.toml` | db752f3 | SIGNOFF PASS | lock, DRC, LVS (338 devices and 24 ports), pex, 2 of 2 rows, 1 of 1 fault | 148 s |
| `signoff/crossings.toml` | 447869b | SIGNOFF OPEN | lock, 12 of 13 rows; open: gain_dc, 0.852 at ff_hot_low against at least 0.9, printed with its pending reason and out of reach | 508 s |

The first release run of `signoff/crossings.toml`, on db752f3, ended SIGNOFF FAIL, because the gain row's `out_of_reach` named its three attempts in words, where signoff needs the records as files. Commit 447869b puts each attempt in a file of `doc/attempts/` and names those, and changes nothing else that the configuration reads.

## Layout of the comparator pair

`layout/slicer_pair.tcl` draws `slicer_pair` in Magic from the kit's device generators, and `make layout` runs it in batch into `build/layout/`. The upper row holds the calibration buffer, then each half's input gates and comparator, and each trim DAC hangs below its comparator. The two halves are the same cells placed one pitch apart in the same orientation, so their delays match. Each cell is drawn in rows of abutted devices with their guard rings, wired by straight metal1 stubs to metal2 tracks in the channels between rows and by metal3 spines to the cell's bottom edge. At the top, each port runs on metal3 to a metal4 track that carries its label.

| Devices | Arrangement |
|---|---|
| Input pair, four W4/L0.5 fingers a side | one row, dummy a b b a a b b a dummy |
| Gain pair, two W2/L0.15 fingers a side | a b b a |
| Preamplifier and gain-stage loads, two W0.69 halves a side | interdigitated, dummy a b b a dummy |
| Mirror, two W6/L0.25 fingers a device | c d d c |
| DAC unit sources, W1/L4 | one 11 by 11 array inside a ring of dummies, each binary group spread about its centre |
| DAC steering switches | the trimn half mirrors the trimp half |

The tracks of each differential pair (inp and inn, tap and tan, gp and gn) span the same length. Magic extracts every finger as a transistor of its own, so `make extracted` merges each set of parallel fingers into one device with m and the same junction totals (`layout/merge_parallel.py`), and both configurations simulate that netlist, which signoff matches against the schematic. At tt it gave slicer_delay's delays to the five digits printed (1.0676 ns, commit 91111c0) in 20 s against 36 s for the finger-by-finger netlist. The kit's fet draws its mismatch once an instance and divides it by sqrt(l w mult), so each merged device also gets mult = its number of fingers and spreads as the fingers drawn; without it, a merged input pair spread as one of its fingers (Design failures, section Drawn comparator pair). `doc/slicer_pair.png` is drawn from the GDS by `make layout-picture`.

The same clean-clone run of commit 39f476b gives an area of 17,842 um² (slicer_pair.area_um2, 127 by 134 um) and 1,755 fF of wiring capacitance (slicer_pair.wiring_fF), most of it on the supplies and the DACs' bias nodes. KLayout's deck and Magic's full rules find no violation, and LVS matches 338 devices and 24 ports. Summed from the extracted netlist, each comparator's inputs carry 24.5 and 25.6 fF, the preamplifier outputs (tap, tan) 24.5 and 23.9 fF, the gain-stage outputs (gp, gn) 13.0 and 11.5 fF, and `d2` 8.1 fF, against 3, 10, 3 and 0 fF estimated on the schematic. Design failures, section Drawn comparator pair, records what the drawn pair changed in the circuit: shunt feedback on the first inverter, the gain stage at twice the current on half the load, and stronger inverters.

## Building and checking

The tools this project needs are on the machine that runs it: ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD-flow-scripts with its sky130hd platform, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`. `signoff/frontend.toml` and `signoff/slicer_pair.toml` end SIGNOFF PASS, and `signoff/crossings.toml` ends SIGNOFF OPEN on the allpass gain at DC at two hot crossings, the one row of `signoff/pending`, which is out of reach. The datasheet's curves (`make plots`) need matplotlib, which CI does not install (`python3 -m pip install matplotlib`). The layout picture needs a Python with the klayout module, named by `PYTHON_EXE`.

| Command | What it does |
|---|---|
| `make` | builds the calibration logic's d_cosim library, the pair's layout and its merged extraction from source |
| `make layout` | draws the comparator pair into `build/layout/slicer_pair.gds` |
| `make extracted` | extracts the pair and merges its parallel fingers into `build/extracted/slicer_pair.spice` |
| `make layout-picture` | draws `doc/slicer_pair.png` from the GDS |
| `make check` | the whole CI: the project's own tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make channel` | runs the whole channel at tt and plots it into `doc/channel.png` (also part of `make plots`) |
| `make model-records` | the block runs that give the real-number model its parameters at the four corners (`make model-runs`), then `make model-calibration` (1000 power-ups with noise a corner, `doc/model_calibration.md`) and `make model-burst` (100,000 random bits a corner, `doc/model_burst.md`) |
| `make channel-conditions` | the whole channel at ss_hot and ss_cold with the input's common mode, swing or edge moved, into `doc/channel_conditions.txt` |
| `make plots` | the datasheet's curves, from their own runs and from the `values.csv` of the last `make check` (`CAL_VALUES`), into `doc/*.png` |
| `make op-point` | every figure of the operating points of the allpass (at the four corners) and the comparators (at the crossings, where the pair is a schematic), 10 mismatch samples at each, into `doc/op_point.txt` |
| `make crossings` | the benches that no row of `signoff/crossings.toml` judges, once at each crossing, into `doc/crossings.txt` |
| `make channel-mismatch` | the whole channel on 20 mismatch samples at ss_hot and at ss_cold, with the pair extracted, into `doc/channel_mismatch.txt` |
| `make drift` | calibration at one temperature end with the codes held at the other, into `doc/drift_run.txt` |

`.ci/run` installs what CI needs and calls `make check`, which runs the configurations side by side. On a clean clone of commit 39f476b beside the shared documents, with HOME empty, on eight cores, the whole of `.ci/run` took 23 minutes 41 seconds and ended with `signoff/frontend.toml` and `signoff/slicer_pair.toml` at SIGNOFF PASS and `signoff/crossings.toml` at SIGNOFF OPEN. The merged extraction simulates faster than the schematic did: the run took 29 minutes 36 seconds on commit 541e01e.

## Contents

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `frontend.spice` joins them with their wire loads |
| `benches/` | ngspice testbenches and the measurement scripts they run |
| `rtl/` | `cal_sar`, the calibration search, and its d_cosim wrapper |
| `verif/` | the logic's self-checking bench and reset test, in Icarus |
| `model/` | the real-number model of the channel |
| `flow/` | the logic through the stock OpenROAD flow, and its slack at slow and fast Liberty |
| `layout/` | the Magic script of the comparator pair, its extraction and its picture |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the Calibration manual, design review, design failures, recorded runs, the attempts at the unmet row, and the datasheet's curves |
| `tests/` | tests of the measurement code, test inputs (`cases/`) and planted faults (`faults/`) |
