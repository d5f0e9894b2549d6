#!/usr/bin/env python3
"""Delay trim as production test measures it: the mean transition pulse of each dtrim code."""

import math
import sys
from pathlib import Path

from pulses import BadWaveform, crossings, pulses_of, read_wrdata

CODES = 16
UNIT_INTERVAL_NS = 4.0
# repeating 11110000, so a transition every 16 ns
HALF_PERIOD_NS = 4 * UNIT_INTERVAL_NS
# each code holds for one period of the pattern, a rising and a falling transition, the first 8 ns after
# the code changes; later repeats of the pattern at one code agree within 1 ps in simulation
CODE_WINDOW_NS = 2 * HALF_PERIOD_NS
FIRST_EDGE_NS = 8.0
SEARCH_NS = CODES * CODE_WINDOW_NS
# transient step of the search; the target below holds for this step, and a finer one reads each
# pulse up to 15 ps apart
STEP_NS = 0.1
# a pulse starts within this much of its input transition (comparator a and the xor gate)
START_WINDOW_NS = 0.6 * UNIT_INTERVAL_NS
# mean pulse of the typical part at tt, 27 C and 1.8 V, on this pattern, with dtrim 5, the code whose
# ac group delay at dc lies nearest 2.0 ns (2.033 ns); measured by allpass_delay on schematic transistors
# with the pair extracted (1.82495 ns), the xor loaded by an inv_1 and 10 fF as in the channel bench
TARGET_PULSE_NS = 1.825
# pulses that differ by less than this count as equally near the target, and the lower code wins
TIE_NS = 1e-4


def read_trim_wave(path):
    """(time, xor output, input difference) from an ngspice wrdata file of v(pulse) and v(inp,inn)."""
    times, pulse, difference = read_wrdata(path)
    if times[-1] < SEARCH_NS * 1e-9:
        raise BadWaveform(f"{path}: the waveform ends at {times[-1] * 1e9:.1f} ns, before the last code")
    return times, pulse, difference


def code_pulses(times, pulse, difference, vdd):
    """{code: (mean rising pulse, mean falling pulse)} in ns; a code with a missing or extra pulse is left out."""
    transitions = crossings(times, difference, 0.0)
    found = pulses_of(times, pulse, vdd / 2)
    result = {}
    for code in range(CODES):
        begin = code * CODE_WINDOW_NS * 1e-9
        end = begin + CODE_WINDOW_NS * 1e-9
        mine = [(time, sense) for time, sense in transitions if begin <= time < end]
        widths = {1: [], -1: []}
        clean = True
        for time, sense in mine:
            limit = time + START_WINDOW_NS * 1e-9
            owned = [width for start, width in found if time <= start < limit]
            if len(owned) != 1 or not math.isfinite(owned[0]):
                clean = False
                break
            widths[sense].append(owned[0] * 1e9)
        span = [start for start, _ in found if begin <= start < end]
        if clean and len(span) != len(mine):
            clean = False
        if clean and widths[1] and widths[-1]:
            rise = sum(widths[1]) / len(widths[1])
            fall = sum(widths[-1]) / len(widths[-1])
            result[code] = (rise, fall)
    return result


def mean_pulse(rise_fall):
    rise, fall = rise_fall
    return (rise + fall) / 2


def nearest_code(pulses_ns, target_ns=TARGET_PULSE_NS):
    """The code whose mean pulse lies nearest the target; the lower code on a tie."""
    if not pulses_ns:
        raise BadWaveform("no trim code gave a clean pulse for every transition")
    best = None
    for code in sorted(pulses_ns):
        miss = abs(mean_pulse(pulses_ns[code]) - target_ns)
        if best is None or miss < best[1] - TIE_NS:
            best = (code, miss)
    return best[0]


def script(code, pulse_ns):
    """ngspice control lines that hand the result back to a deck through 'source'."""
    return f"*ng_script\n.control\nlet dtrim_code = {code}\nlet trim_pulse_ns = {pulse_ns:.6g}\n.endc\n"


def main(wave, out, vdd):
    found = code_pulses(*read_trim_wave(wave), vdd)
    code = nearest_code(found)
    for number in range(CODES):
        if number in found:
            print(f"pulse_code{number}_ns = {mean_pulse(found[number]):.6g}")
        else:
            print(f"trim code {number}: a transition had no single pulse, left out of the search")
    Path(out).write_text(script(code, mean_pulse(found[code])))


if __name__ == "__main__":
    try:
        if len(sys.argv) != 4:
            raise BadWaveform("usage: delay_trim.py WAVE OUT VDD")
        main(sys.argv[1], sys.argv[2], float(sys.argv[3]))
    except (BadWaveform, OSError, ValueError) as error:
        print(f"Error: delay_trim: {error}", file=sys.stderr)
        sys.exit(1)
