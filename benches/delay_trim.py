#!/usr/bin/env python3
"""Delay trim as production test measures it: the mean transition pulse of each dtrim code."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from pulses import BadWaveform, crossings, pulses_of, read_wrdata

CODES = 16
# transient step of the search; the targets below hold for this step, and 0.1 ns reads each pulse
# within 3 ps of it
STEP_NS = 0.2
# pulses that differ by less than this count as equally near the target, and the lower code wins
TIE_NS = 1e-4


@dataclass(frozen=True)
class LineRate:
    """The search at one line rate: a repeating 11110000, one period of the pattern a code, with the
    first transition two unit intervals after the code changes; later repeats of the pattern at one
    code agree within 1 ps in simulation at 250 Mb/s."""
    unit_interval_ns: float
    # mean pulse of the typical part at tt, 27 C and 1.8 V, on this pattern, at the code whose ac
    # group delay at dc lies nearest the rate's delay
    target_pulse_ns: float

    @property
    def half_period_ns(self):
        return 4 * self.unit_interval_ns

    @property
    def code_window_ns(self):
        return 2 * self.half_period_ns

    @property
    def first_edge_ns(self):
        return 2 * self.unit_interval_ns

    @property
    def search_ns(self):
        return CODES * self.code_window_ns

    @property
    def start_window_ns(self):
        """A pulse starts within this much of its input transition (comparator a and the xor gate)."""
        return 0.6 * self.unit_interval_ns


# at both rates the code whose ac group delay at dc lies nearest the rate's delay is 5 at tt, 2.013 ns
# at 250 Mb/s and 3.875 ns at 125 Mb/s; measured by allpass_delay on schematic transistors with the pair
# extracted, the xor loaded by an inv_1 and 10 fF as in the channel bench
RATES = {0: LineRate(unit_interval_ns=4.0, target_pulse_ns=1.837),
         1: LineRate(unit_interval_ns=8.0, target_pulse_ns=3.680)}


def line_rate(text):
    """The rate pin's level as a bench gives it, 0 or 1; anything else fails."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BadWaveform(f"the rate is {text!r}, not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise BadWaveform(f"the rate is {text!r}, not 0 or 1")
    return int(value)


def read_trim_wave(path, line=RATES[0]):
    """(time, xor output, input difference) from an ngspice wrdata file of v(pulse) and v(inp,inn)."""
    times, pulse, difference = read_wrdata(path)
    if times[-1] < line.search_ns * 1e-9:
        raise BadWaveform(f"{path}: the waveform ends at {times[-1] * 1e9:.1f} ns, before the last code")
    return times, pulse, difference


def code_pulses(times, pulse, difference, vdd, line=RATES[0]):
    """{code: (mean rising pulse, mean falling pulse)} in ns; a code with a missing or extra pulse is left out."""
    transitions = crossings(times, difference, 0.0)
    found = pulses_of(times, pulse, vdd / 2)
    result = {}
    for code in range(CODES):
        begin = code * line.code_window_ns * 1e-9
        end = begin + line.code_window_ns * 1e-9
        mine = [(time, sense) for time, sense in transitions if begin <= time < end]
        widths = {1: [], -1: []}
        clean = True
        for time, sense in mine:
            limit = time + line.start_window_ns * 1e-9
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


def nearest_code(pulses_ns, target_ns):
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


def main(wave, out, vdd, rate):
    line = RATES[rate]
    found = code_pulses(*read_trim_wave(wave, line), vdd, line)
    code = nearest_code(found, line.target_pulse_ns)
    for number in range(CODES):
        if number in found:
            print(f"pulse_code{number}_ns = {mean_pulse(found[number]):.6g}")
        else:
            print(f"trim code {number}: a transition had no single pulse, left out of the search")
    Path(out).write_text(script(code, mean_pulse(found[code])))


if __name__ == "__main__":
    try:
        if len(sys.argv) != 5:
            raise BadWaveform("usage: delay_trim.py WAVE OUT VDD RATE")
        main(sys.argv[1], sys.argv[2], float(sys.argv[3]), line_rate(sys.argv[4]))
    except (BadWaveform, OSError, ValueError) as error:
        print(f"Error: delay_trim: {error}", file=sys.stderr)
        sys.exit(1)
