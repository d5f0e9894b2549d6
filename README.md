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

The table below still holds the figures of one `make check` on a clean clone of commit 541e01e, before the pair was drawn, on schematic transistors with estimated wire loads, at the four corners of the specification (tt: 1.8 V, 27 C; ss_hot: 1.62 V, 85 C, resistors and capacitors high; ff_cold: 1.98 V, -20 C, low; ss_cold: 1.62 V, -20 C, high). The worst value over the corners is given, and mismatch rows use 10 fixed-seed samples at each corner unless the row says otherwise. Since then every row of `signoff/frontend.toml` simulates the comparator pair as drawn and extracted (Magic, wiring capacitance, parallel fingers merged), and the comparator changed for its layout. The clean-clone run of commit 7723f65 gives, on the extracted pair, a comparator delay of at most 1.406 ns (ss_cold; 0.729 ns at ff_cold), and every row of the front end holds except one: the untrimmed offset of path A over its trim range has a sigma of 0.247 over 30 samples at tt against at most 1/4.5, so `signoff/frontend.toml` ends SIGNOFF FAIL (Design failures, section Drawn comparator pair). The other figures of that run have not been copied into the table.

| Row | Limit | Worst figure | At | Bench |
|---|---|---|---|---|
| Delay at DC, after the production-test trim | 1.6 to 2.4 ns | 2.164 ns (2.020 to 2.164) | ss_hot | `allpass_delay` |
| Delay at 125 MHz over delay at DC | 0.85 to 1.15 | 1.010 (0.999 to 1.010) | ss_hot | `allpass_delay` |
| Magnitude ripple, DC to 125 MHz | at most 1.5 dB | 0.53 dB | ss_hot | `allpass_delay` |
| The three delay rows, 10 samples at tt, ss_hot and ss_cold | as above | 1.934 to 2.160 ns, 1.001 to 1.019, 0.58 dB | ss_hot | `allpass_delay` |
| Allpass gain at DC, 10 samples at tt, ss_hot and ss_cold | 0.9 to 1.1 | 0.954 | ss_hot | `allpass_delay` |
| Delay trim code, two codes to spare | 2 to 13 | 3 to 12 | | `allpass_delay` |
| Common-mode error of every allpass node pair | at most 30 mV | 24.7 mV | ss_hot | `op_allpass` |
| Saturation margin of every allpass tail, pair and load | at least 0 | 96.6 mV | ss_cold | `op_allpass` |
| Common mode settled after a supply ramp | at most 4 us | 1.36 us | ss_cold | `allpass_startup` |
| Offset after calibration, worse path | at most 1.5 mV | 1.21 mV | tt | `slicer_cal` |
| Offset before trim, worse path (reported) | none | 19.7 mV, the greatest of 40 samples | | `slicer_cal` |
| Untrimmed offset over trim range, sigma of 30 samples at tt | at most 1/4.5 | 0.149 (path A), 0.178 (path B) | tt | `offset_trip` |
| Trim range, smaller side | at least 20 mV | 28.2 mV | ss_cold | `slicer_trim` |
| Hysteresis | at most 0.5 mV | 0.18 mV | ss_cold | `slicer_trim` |
| Comparator delay, 10 mV overdrive through 50 ohm | at most 1.5 ns | 1.19 ns | ss_hot | `slicer_delay` |
| Comparator input noise, an estimate from .noise (stretch) | below 0.5 mV | 0.47 mV | ss_hot | `slicer_noise` |
| Input noise in calibration, path A and path B (reported) | none | 0.41 and 1.02 mV | ss_hot | `path_noise` |
| Total power with data running | at most 10 mW | 6.50 mW | tt | `channel` |
| Pulse errors over a PRBS7 burst after calibration | 0 | 0 at every corner | | `channel` |
| The same, 4 samples at ss_hot and at ss_cold | 0 | 0 in every sample | | `channel` |
| Phase margin, every feedback loop | at least 45 degrees | 47.4 degrees | ff_cold | `loop_stability` |
| Reference current after 10 ns and 100 us supply ramps | at least 5 uA | 13.9 uA | ss_cold | `bias_startup` |
| Model against transistors, delay at DC | at most 5% | 3.2% | ss_cold | `model` |
| Calibration logic, bench failures | 0 | 0 | | `sar_bench` |
| Calibration logic, unknown outputs after reset | 0 | 0 | | `sar_reset` |
| Calibration logic, route violations | 0 | 0 | | `sar_flow` |
| Calibration logic, setup and hold slack at slow and fast Liberty, 5% derate | at least 0 | 13.36 and 0.73 ns (slow), 14.97 and 0.09 ns (fast) | | `sar_flow` |

signoff's table gives offset_untrimmed, a row with no limit, its first sample in the Worst column, so the figure above is the greatest value of `spec/values.csv`.

The crossings of the specification's ranges that the four corners leave out are the corners of `signoff/crossings.toml`: slow and cold (ss_cold), fast and hot at low supply (ff_hot_low: ff, 1.62 V, 85 C, low R and C), and passives against transistors at both temperature ends (ss_lowrc_cold and ss_lowrc_hot: ss, 1.62 V, low R and C; ff_highrc_cold and ff_highrc_hot: ff, 1.98 V, high R and C). On the same run every row holds there except the allpass gain at DC, which falls to 0.852 at ff_hot_low and 0.857 at ss_lowrc_hot and is listed in `signoff/pending`:

| Row at the crossings | Limit | Worst figure | At |
|---|---|---|---|
| Phase margin, every feedback loop | at least 45 degrees | 47.5 degrees | ff_highrc_cold |
| Reference current after supply ramps | at least 5 uA | 13.4 uA | ff_highrc_cold |
| Delay at DC, after the trim at 27 C and 1.8 V | 1.6 to 2.4 ns | 2.162 ns (2.002 to 2.162) | ss_lowrc_cold |
| Delay at 125 MHz over delay at DC | 0.85 to 1.15 | 1.037 | ss_lowrc_hot |
| Magnitude ripple | at most 1.5 dB | 0.53 dB | ss_lowrc_hot |
| Delay trim code | 2 to 13 | 3 to 13 | |
| Allpass gain at DC | 0.9 to 1.1 | 0.852, not met | ff_hot_low |
| Common-mode error, 5 samples a crossing | at most 30 mV | 26.3 mV | ss_lowrc_hot |
| Saturation margin, 5 samples a crossing | at least 0 | 13.6 mV | ss_lowrc_hot |
| Common mode settled after a supply ramp | at most 4 us | 1.36 us | ss_cold |
| Comparator delay | at most 1.5 ns | 1.14 ns | ss_cold |
| Trim range, smaller side | at least 20 mV | 28.2 mV | ss_cold |
| Hysteresis | at most 0.5 mV | 0.18 mV | ss_lowrc_cold |

The channel bench trims the delay as production test would (the corner's process at 27 C and 1.8 V, the mean XOR pulse of a repeating 11110000 against 1.831 ns, in the Calibration manual), then calibrates and runs a 127-bit burst at the corner. Each pulse must lie within 1.4 to 2.1 ns and within 0.2 ns of the burst's median. On the same run:

| Corner | Delay trim code | Mean pulse width | Spread | Power |
|---|---|---|---|---|
| tt | 6 | 1.830 ns | 19 ps | 6.50 mW |
| ss_hot | 3 | 1.977 ns | 27 ps | 5.36 mW |
| ff_cold | 12 | 1.827 ns | 11 ps | 8.07 mW |
| ss_cold | 3 | 1.868 ns | 51 ps | 4.49 mW |
| ss_hot, 4 samples | 3 | 1.933 to 1.997 ns | up to 73 ps | |
| ss_cold, 4 samples | 3 | 1.804 to 1.875 ns | up to 84 ps | |

`doc/op_point.txt` and `doc/crossings.txt` were recorded on the schematic before the comparator changed for its layout (shunt feedback, gain stage, inverters) and have not been made again for this design. Longer runs are make targets whose records are committed in `doc/`, failures too: the operating points of every sample (`make op-point`), the benches that no crossing row judges, the channel among them (`make crossings`), and the drift run (`make drift`). The drift run shows path B leaving up to 2.89 mV when codes found at one temperature end are held at the other, while a new search at the operating temperature leaves at most 0.92 mV. `make channel-mismatch` runs the channel on 20 mismatch samples at each slow corner; its record has not been made for this design yet and is listed in `signoff/pending`. The real-number model carries what CI cannot: `make model-burst` runs calibration and a 20,000-bit random burst through it at tt (model figures, `doc/model_burst.txt`). `doc/channel.png` shows the start of the burst at tt on the schematic, drawn by `make channel` on an earlier design (before the common-mode loop, the trim bank and the comparators changed). It was not redrawn for this design, because matplotlib, which the plot script imports, is not installed on this machine.

What is not built yet, and every figure not yet met, stands in `signoff/pending`, which CI prints.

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

`signoff run signoff/slicer_pair.toml --only drc,lvs,pex` on commit 7723f65 gives an area of 17,842 um² (slicer_pair.area_um2, 127 by 134 um) and 1,755 fF of wiring capacitance (slicer_pair.wiring_fF), most of it on the supplies and the DACs' bias nodes. KLayout's deck and Magic's full rules find no violation, and LVS matches 338 devices and 24 ports. Summed from the extracted netlist, each comparator's inputs carry 24.5 and 25.6 fF, the preamplifier outputs (tap, tan) 24.5 and 23.9 fF, the gain-stage outputs (gp, gn) 13.0 and 11.5 fF, and `d2` 8.1 fF, against 3, 10, 3 and 0 fF estimated on the schematic. Design failures, section Drawn comparator pair, records what the drawn pair changed in the circuit: shunt feedback on the first inverter, the gain stage at twice the current on half the load, and stronger inverters.

## Building and checking

The tools this project needs are on the machine that runs it: ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD-flow-scripts with its sky130hd platform, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`. On commit 7723f65 `signoff/frontend.toml` ends SIGNOFF FAIL on one row, path A's untrimmed offset over its trim range, `signoff/crossings.toml` ends SIGNOFF OPEN on the allpass gain at DC at two hot crossings, and `signoff/slicer_pair.toml` ends SIGNOFF OPEN on its comparator delay row, which signoff cannot hold to extracted netlists while the bias generator in its bench stays a schematic (a `tool:` row of `signoff/pending`). The front end is not complete.

| Command | What it does |
|---|---|
| `make` | builds the calibration logic's d_cosim library, the pair's layout and its merged extraction from source |
| `make layout` | draws the comparator pair into `build/layout/slicer_pair.gds` |
| `make extracted` | extracts the pair and merges its parallel fingers into `build/extracted/slicer_pair.spice` |
| `make layout-picture` | draws `doc/slicer_pair.png` from the GDS |
| `make check` | the whole CI: the project's own tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make channel` | runs the whole channel at tt and plots it into `doc/channel.png` |
| `make model-burst` | calibration and a 20,000-bit random burst through the real-number model, into `doc/model_burst.txt` |
| `make op-point` | every figure of the operating points of the allpass (at the four corners) and the comparators (at the crossings, where the pair is a schematic), 10 mismatch samples at each, into `doc/op_point.txt` |
| `make crossings` | the benches that no row of `signoff/crossings.toml` judges, once at each crossing, into `doc/crossings.txt` |
| `make channel-mismatch` | the whole channel on 20 mismatch samples at ss_hot and at ss_cold, with the pair extracted, into `doc/channel_mismatch.txt` |
| `make drift` | calibration at one temperature end with the codes held at the other, into `doc/drift_run.txt` |

`.ci/run` installs what CI needs and calls `make check`, which runs the configurations side by side. On a clean clone of commit 7723f65 beside the shared documents, with HOME empty, on eight cores, the whole of `.ci/run` took 19 minutes 19 seconds and ended with `signoff/frontend.toml` at SIGNOFF FAIL (offset_yield_a), and `signoff/crossings.toml` and `signoff/slicer_pair.toml` at SIGNOFF OPEN. The merged extraction simulates faster than the schematic did, which took the run down from 29 minutes 36 seconds on commit 541e01e.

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
| `doc/` | design review, design failures, recorded runs |
| `tests/` | tests of the measurement code, test inputs (`cases/`) and planted faults (`faults/`) |
