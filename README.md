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

Every analog block is hand-written SPICE on the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 (`cells/`). The calibration logic is synthesisable SystemVerilog (`rtl/`) that runs inside ngspice through d_cosim and Verilator. The comparator pair is not drawn yet, so every figure below is from schematic transistors.

## Results

Every figure below comes from one `make check` (`signoff run signoff/frontend.toml`) on a clean clone of commit 7c70d28, on schematic transistors with estimated wire loads, at the four corners of the specification (tt: 1.8 V, 27 C; ss_hot: 1.62 V, 85 C, resistors and capacitors high; ff_cold: 1.98 V, -20 C, low; ss_cold: 1.62 V, -20 C, high). The worst value over the corners is given. Mismatch rows use 10 fixed-seed samples at each corner. No figure comes from an extracted layout yet, so the rows that the specification judges on extracted transistors (offset after calibration, comparator delay) are met on the schematic only.

| Row | Limit | Worst figure | At | Bench |
|---|---|---|---|---|
| Delay at DC, after trim | 1.6 to 2.4 ns | 2.102 ns (1.977 to 2.102) | ss_hot | `allpass_delay` |
| Delay at 125 MHz over delay at DC | 0.85 to 1.15 | 1.076 (1.022 to 1.076) | ss_hot | `allpass_delay` |
| Magnitude ripple, DC to 125 MHz | at most 1.5 dB | 0.70 dB | ss_hot | `allpass_delay` |
| Offset after calibration, worse path, 10 samples | at most 1.5 mV | 0.61 mV | ss_hot | `slicer_cal` |
| Offset before trim, worse path, 10 samples (reported) | none | 25.0 mV | | `slicer_cal` |
| Trim range, smaller side | at least 20 mV | 28.6 mV | ss_cold | `slicer_trim` |
| Hysteresis | at most 0.5 mV | 0.18 mV | ss_cold | `slicer_trim` |
| Comparator delay, 10 mV overdrive through 50 ohm | at most 1.5 ns | 1.33 ns | ss_hot | `slicer_delay` |
| Input noise, an estimate from .noise (stretch) | below 0.5 mV | 0.46 mV | ss_hot | `slicer_noise` |
| Total power with data running | at most 10 mW | 6.38 mW | tt | `channel` |
| Pulse errors over a PRBS7 burst after calibration | 0 | 0 at every corner | | `channel` |
| Phase margin, every feedback loop | at least 45 degrees | 57.0 degrees | ss_cold | `loop_stability` |
| Reference current after 10 ns and 100 us supply ramps | at least 5 uA | 13.9 uA | ss_cold | `bias_startup` |
| Model against transistors, delay at DC | at most 5% | 2.6% | ss_cold | `model` |
| Calibration logic, bench failures | 0 | 0 | | `sar_bench` |
| Calibration logic, unknown outputs after reset | 0 | 0 | | `sar_reset` |
| Calibration logic, route violations | 0 | 0 | | `sar_flow` |
| Calibration logic, setup and hold slack at slow and fast Liberty, 5% derate | at least 0 | 13.45 and 0.75 ns (slow), 15.01 and 0.09 ns (fast) | | `sar_flow` |

The channel bench trims the delay at each corner as production test would (the corner's process at 27 C and 1.8 V) and gives these transition pulses over the 127-bit burst, each within 1.4 to 2.1 ns and within 0.2 ns of the burst's median:

| Corner | Delay trim code | Mean pulse width | Spread | Power |
|---|---|---|---|---|
| tt | 7 | 1.812 ns | 8 ps | 6.38 mW |
| ss_hot | 2 | 1.898 ns | 15 ps | 5.24 mW |
| ff_cold | 15 | 1.747 ns | 5 ps | 7.93 mW |
| ss_cold | 2 | 1.738 ns | 43 ps | 4.35 mW |

The real-number model carries what CI cannot: over 20,000 random bits at tt it gives a mean pulse of 1.734 ns with a spread of 6 ps and no pulse error (`make model-burst`, model figures, in `doc/model_burst.txt`). `doc/channel.png` shows the start of the burst at tt on the schematic (`make channel`).

What is not built yet, and every figure not yet met, stands in `signoff/pending`, which CI prints. The largest open part is the layout of the comparator pair.

## Building and checking

The tools this project needs are on the machine that runs it: ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD-flow-scripts with its sky130hd platform, the sky130A PDK under `PDK_ROOT`, and `signoff`, the sign-off command. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`. Today `signoff/frontend.toml` ends `SIGNOFF PASS` because every row that it holds is met on the schematic. The parts that it cannot judge yet, above all the drawn and extracted comparator pair, are listed in `signoff/pending`, so the front end is not complete.

| Command | What it does |
|---|---|
| `make` | builds the calibration logic's d_cosim library from source |
| `make check` | the whole CI: the project's own tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make channel` | runs the whole channel at tt and plots it into `doc/channel.png` |
| `make model-burst` | calibration and a 20,000-bit random burst through the real-number model, into `doc/model_burst.txt` |
| `make op-point` | operating points of the allpass and the comparators at ss_hot and ss_cold, into `doc/op_point.txt` |

`.ci/run` installs what CI needs and calls `make check`.

## Contents

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `frontend.spice` joins them with their wire loads |
| `benches/` | ngspice testbenches and the measurement scripts they run |
| `rtl/` | `cal_sar`, the calibration search, and its d_cosim wrapper |
| `verif/` | the logic's self-checking bench and reset test, in Icarus |
| `model/` | the real-number model of the channel |
| `flow/` | the logic through the stock OpenROAD flow, and its slack at slow and fast Liberty |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, recorded runs |
| `tests/` | tests of the measurement code, test inputs (`cases/`) and planted faults (`faults/`) |
