#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import delay_trim
from pulses import BadWaveform

# the delay and the frequency of the ratio and ripple rows at each level of the rate pin: 250 Mb/s
# and 125 Mb/s, the latter's rows scaled in time
TARGET_NS = {0: 2.0, 1: 4.0}
RATIO_HZ = {0: 125e6, 1: 62.5e6}
SWEEP = "dec 100 1e5 1e9"
TRIM_TEMP = 27
TRIM_VDD = 1.8
CODES = range(16)
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_1")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|too (few|many) parameters", re.I | re.M)


class MeasureError(Exception):
    pass


def read_response(path):
    """Frequency and complex transfer from an ngspice wrdata file of one complex vector."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no ac output in {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise MeasureError(f"{path}, line {number}: not a number: {line.strip()[:60]}") from error
        if len(values) != 3:
            raise MeasureError(f"{path}, line {number}: {len(values)} columns, not frequency, real and imaginary")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} points, too few for a group delay")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    freq, response = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{path}: frequencies do not rise")
    if np.any(np.abs(response) == 0):
        raise MeasureError(f"{path}: the response is zero at some frequency")
    return freq, response


def unwrapped_phase(response):
    """Phase in radians, continuous over the sweep. A step near pi between points means the sweep is too coarse."""
    phase = np.unwrap(np.angle(response))
    if np.any(np.abs(np.diff(phase)) > np.pi / 2):
        raise MeasureError("the phase moves by more than pi/2 between points; use a finer sweep")
    return phase


def group_delay(freq, response):
    """-dphi/domega in seconds at every point of the sweep."""
    omega = 2 * np.pi * freq
    return -np.gradient(unwrapped_phase(response), omega)


def at_frequency(freq, values, where):
    """Linear interpolation in log frequency."""
    if not freq[0] <= where <= freq[-1]:
        raise MeasureError(f"{where:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log(where), np.log(freq), values))


def delay_at_dc(freq, response):
    """The group delay over the first interval of the sweep, which must start well below the poles."""
    phase = unwrapped_phase(response)
    return -(phase[1] - phase[0]) / (2 * np.pi * (freq[1] - freq[0]))


def figures(freq, response, rate=0):
    """Delay at DC in ns, its ratio at the rate's frequency (125 MHz at 250 Mb/s, 62.5 MHz at 125 Mb/s),
    and the magnitude ripple in dB up to that frequency."""
    delay_dc = delay_at_dc(freq, response)
    if not delay_dc > 0:
        raise MeasureError(f"the group delay at DC is {delay_dc:g} s")
    top = RATIO_HZ[rate]
    ratio = at_frequency(freq, group_delay(freq, response), top) / delay_dc
    magnitude = 20 * np.log10(np.abs(response))
    band = magnitude[freq <= top]
    band = np.append(band, at_frequency(freq, magnitude, top))
    return {"delay_dc_ns": delay_dc * 1e9, ("delay_ratio_125m", "delay_ratio_62m5")[rate]: ratio,
            "flatness_db": float(band.max() - band.min()), "gain_dc": float(response[0].real)}


def nearest_code(delays_ns, target_ns=TARGET_NS[0]):
    """The code whose delay lies nearest the target; the lower code on a tie."""
    if not delays_ns:
        raise MeasureError("no trim code was measured")
    return min(sorted(delays_ns), key=lambda code: abs(delays_ns[code] - target_ns))


def kit_cells(netlist_text, names=KIT_CELLS):
    """The kit's logic cells that the bench uses and the cells' netlist lacks."""
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    found = []
    for name in names:
        if re.search(rf"(?im)^\.subckt\s+{name}\s", netlist_text):
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", library)
        if not match:
            raise MeasureError(f"the kit has no {name}")
        found.append(match[0])
    return "\n\n".join(found) + "\n"


AC_INPUT = ("dc 1.2 ac 0.5", "dc 1.2 ac 0.5 180")


def pattern_input(line):
    """Repeating 11110000 at the line rate, 400 mV peak-to-peak differential with 400 ps edges (500 ps ramps)."""
    first, half = line.first_edge_ns, line.half_period_ns
    timing = f"{first}n 0.5n 0.5n {half - 0.5}n {2 * half}n"
    return f"pulse(1.1 1.3 {timing})", f"pulse(1.3 1.1 {timing})"


def counting_dtrim(vdd, line):
    """dtrim sources that step through the codes once, one code window each, changing two unit
    intervals before an edge."""
    window = line.code_window_ns
    return [f"pulse(0 {vdd} {window * 2**bit}n 0.2n 0.2n {window * 2**bit - 0.2}n {window * 2**(bit + 1)}n)"
            for bit in (3, 2, 1, 0)]


def circuit(levels, rate, inputs=AC_INPUT):
    """Bias generator, allpass and slicer pair as in the front end, driven through 50 ohm; the code on
    both code inputs of the allpass, of which the rate pin selects one."""
    sources = f"vrate rate_in 0 {'{vdd}' if rate else 0}\nxbrate rate_in 0 0 vdd vdd rate sky130_fd_sc_hd__buf_2\n"
    sources += "\n".join(f"vdt{bit} dt{bit}_in 0 {level}\nxbdt{bit} dt{bit}_in 0 0 vdd vdd dtrim{bit} sky130_fd_sc_hd__buf_2"
                        for bit, level in zip((3, 2, 1, 0), levels))
    return f"""
vvdd vdd 0 {{vdd}}

* input at 1.2 v common mode through 50 ohm a side
vsp sp 0 {inputs[0]}
vsn sn 0 {inputs[1]}
rsp sp inp 50
rsn sn inn 50

xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
xap vdd 0 inp inn dlyp dlyn vcm vcm_ap cal rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim3 dtrim2 dtrim1 dtrim0 ib_ap allpass
xsl vdd 0 inp inn dlyp dlyn vcm cal high low low low low low high low low low low low dnow dlate ib_ca ib_cb slicer_pair

* logic levels through kit buffers: cal low, both comparator trims at code 32
vhigh high_in 0 {{vdd}}
vlow low_in 0 0
xbhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbcal low_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
{sources}

* decisions into the recovery xor and its wire, the xor loaded as in the channel bench
xxor dnow dlate 0 0 vdd vdd edge sky130_fd_sc_hd__xor2_1
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f
xload edge 0 0 vdd vdd edge_b sky130_fd_sc_hd__inv_1
cw_edge edge 0 10f

* estimated wire loads as in the front end
cw_inp inp 0 30f
cw_inn inn 0 30f
cw_dlyp dlyp 0 20f
cw_dlyn dlyn 0 20f
cw_vcm vcm 0 40f
cw_vcm_ap vcm_ap 0 20f
cw_ib_ap ib_ap 0 20f
cw_ib_ca ib_ca 0 20f
cw_ib_cb ib_cb 0 20f
"""


def code_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0 for bit in (3, 2, 1, 0)]


def deck(title, header, netlist, cells, body, control, save="v(inp) v(inn) v(dlyp) v(dlyn)"):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{cells}"', body,
                      ".control", f"save {save}", *control, ".endc", ".end", ""])


def run(deck_path):
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=deck_path.parent)
    log = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise MeasureError(f"ngspice failed on {deck_path.name}: " + (found[0] if found else f"exit {done.returncode}"))


def trim_header(text):
    """The corner's header moved to the test floor's temperature and supply."""
    if not re.search(r"(?im)^\.temp\s", text) or not re.search(r"(?im)^\.param\s+vdd\s*=", text):
        raise MeasureError("the header sets no .temp or no vdd")
    text = re.sub(r"(?im)^\.temp\s.*$", f".temp {TRIM_TEMP}", text)
    return re.sub(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={TRIM_VDD}", text)


def header_vdd(text):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text)
    if len(found) != 1:
        raise MeasureError("the header sets vdd not exactly once as a number")
    return float(found[0])


def mismatch_sample(text):
    """Whether the corner's header draws device mismatch, from the kit's MC_MM_SWITCH."""
    found = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*([01])\s*$", text)
    if len(found) != 1:
        raise MeasureError("the header sets MC_MM_SWITCH not exactly once as 0 or 1")
    return found[0] == "1"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    rate = delay_trim.line_rate(os.environ.get("SIGNOFF_RATE", "0"))
    line = delay_trim.RATES[rate]
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cells = folder / "allpass_kit_cells.spice"
    cells.write_text(kit_cells(netlist.read_text()))

    # trim search at the corner's process, 27 C and 1.8 V, as at production test: the mean transition
    # pulse of each code on a repeating 11110000, comparators untrimmed at code 32
    floor = folder / "allpass_trim_header.spice"
    floor.write_text(trim_header(header.read_text()))
    wave = folder / "allpass_trim_wave.txt"
    control = [f"tran {delay_trim.STEP_NS:g}n {line.search_ns:g}n", f"wrdata {wave} v(edge) v(inp,inn)"]
    search = folder / "allpass_trim.sp"
    body = circuit(counting_dtrim(TRIM_VDD, line), rate, pattern_input(line))
    search.write_text(deck("allpass trim search", floor, netlist, cells, body, control, save="v(edge) v(inp) v(inn)"))
    run(search)
    pulses = delay_trim.code_pulses(*delay_trim.read_trim_wave(wave, line), TRIM_VDD, line)
    code = delay_trim.nearest_code(pulses, line.target_pulse_ns)

    # every code at the corner, the chosen one judged; a mismatch sample needs only its own code
    vdd = header_vdd(header.read_text())
    codes = [code] if mismatch_sample(header.read_text()) else list(CODES)
    control = []
    for number in codes:
        control += [f"alter vdt{bit} dc = {level}" for bit, level in zip((3, 2, 1, 0), code_levels(number, vdd))]
        control += [f"ac {SWEEP}", "let h = (v(dlyp) - v(dlyn))/(v(inp) - v(inn))",
                    f"wrdata {folder}/allpass_corner_{number}.txt h"]
    corner = folder / "allpass_corner.sp"
    corner.write_text(deck("allpass delay at the corner", header, netlist, cells, circuit(code_levels(0, vdd), rate), control))
    run(corner)
    responses = {number: figures(*read_response(folder / f"allpass_corner_{number}.txt"), rate) for number in codes}
    result = responses[code]

    print(f"dtrim_code = {code}")
    print(f"trim_pulse_ns = {delay_trim.mean_pulse(pulses[code]):.6g}")
    for number in CODES:
        if number in pulses:
            print(f"pulse_code{number}_ns = {delay_trim.mean_pulse(pulses[number]):.6g}")
        else:
            print(f"trim code {number}: a transition had no single pulse, left out of the search")
    if len(codes) == len(CODES):
        for number in CODES:
            print(f"delay_code{number}_ns = {responses[number]['delay_dc_ns']:.6g}")
        delays = {number: responses[number]["delay_dc_ns"] for number in CODES}
        print(f"delay_nearest_code = {nearest_code(delays, TARGET_NS[rate])}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BadWaveform, KeyError, OSError) as error:
        print(f"allpass_delay: {error}", file=sys.stderr)
        sys.exit(1)
