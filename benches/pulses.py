"""Transition pulses of the channel bench: one pulse for each data transition, of the right width."""

import math
import os
import statistics
import sys
from dataclasses import dataclass, fields
from pathlib import Path

# written by the deck for its burst's line rate
WINDOW_FILE = "pulse_window.txt"


class BadWaveform(Exception):
    pass


@dataclass(frozen=True)
class PulseWindow:
    """The burst's line rate as the deck gives it: its unit interval, the first and last width a
    pulse may have, its largest distance from the burst's median width, all in ns, and the time from
    which the burst is judged."""
    unit_interval_ns: float
    width_min_ns: float
    width_max_ns: float
    spread_ns: float
    burst_start_ns: float

    @property
    def start_window_ns(self):
        """A pulse starts within this much of its input transition (comparator a and the xor gate)."""
        return 0.6 * self.unit_interval_ns


def read_window(path):
    """The deck's pulse window, one 'name = value' line for each field of PulseWindow."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadWaveform(f"no pulse window: {error}") from error
    names = [field.name for field in fields(PulseWindow)]
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = (word.strip() for word in line.partition("="))
        if not equals or name not in names or name in values:
            raise BadWaveform(f"{path}:{number}: expected one of {', '.join(names)} once, as name = value")
        try:
            values[name] = float(value)
        except ValueError:
            raise BadWaveform(f"{path}:{number}: not a number: {value[:60]}") from None
        if not math.isfinite(values[name]):
            raise BadWaveform(f"{path}:{number}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise BadWaveform(f"{path}: {', '.join(missing)} missing")
    window = PulseWindow(**values)
    if not 0 < window.width_min_ns < window.width_max_ns < window.unit_interval_ns:
        raise BadWaveform(f"{path}: the widths {window.width_min_ns} to {window.width_max_ns} ns do not fit a unit "
                          f"interval of {window.unit_interval_ns} ns")
    if window.spread_ns <= 0:
        raise BadWaveform(f"{path}: the spread must be positive, not {window.spread_ns}")
    if window.burst_start_ns < 0:
        raise BadWaveform(f"{path}: the burst starts at {window.burst_start_ns} ns, before time zero")
    return window


def read_wrdata(path):
    """(time, xor output, input difference) columns of an ngspice wrdata file of two vectors."""
    times, pulses, inputs = [], [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadWaveform(f"no waveform: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise BadWaveform(f"{path}:{number}: expected 4 columns, found {len(words)}")
        try:
            time, pulse, _, difference = map(float, words)
        except ValueError:
            raise BadWaveform(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in (time, pulse, difference)):
            raise BadWaveform(f"{path}:{number}: a value is not finite")
        if times and time < times[-1]:
            raise BadWaveform(f"{path}:{number}: time runs backwards")
        times.append(time)
        pulses.append(pulse)
        inputs.append(difference)
    if len(times) < 3:
        raise BadWaveform(f"{path}: too few samples")
    return times, pulses, inputs


def crossings(times, values, level):
    """[(time, +1 rising or -1 falling)] where the waveform passes the level, interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), 1 if after >= 0 else -1))
    return found


def pulses_of(times, values, level):
    """[(start, width)] of every high pulse; one still high at the end has width inf."""
    edges = crossings(times, values, level)
    if values[0] >= level:
        edges.insert(0, (times[0], 1))
    found = []
    for index, (time, sense) in enumerate(edges):
        if sense == 1:
            end = next((other for other, back in edges[index + 1:] if back == -1), math.inf)
            found.append((time, end - time))
    return found


def judge(times, pulse_volts, input_volts, vdd, window):
    transitions = [time for time, _ in crossings(times, input_volts, 0.0) if time >= window.burst_start_ns * 1e-9]
    if not transitions:
        raise BadWaveform("the input never changes sign in the burst, so there is no burst to judge")
    start = max(window.burst_start_ns * 1e-9, transitions[0] - window.unit_interval_ns * 1e-9)
    found = [(begin, width) for begin, width in pulses_of(times, pulse_volts, vdd / 2) if begin >= start]

    owner = {}
    orphans = 0
    for begin, width in found:
        index = max((i for i, time in enumerate(transitions) if time <= begin), default=None)
        if index is None or begin - transitions[index] > window.start_window_ns * 1e-9:
            orphans += 1
        else:
            owner.setdefault(index, []).append(width)

    widths = [widths[0] for widths in owner.values() if len(widths) == 1]
    finite = [width for width in widths if math.isfinite(width)]
    median = statistics.median(finite) if finite else math.nan
    errors = orphans
    for index in range(len(transitions)):
        mine = owner.get(index, [])
        if len(mine) != 1:
            errors += 1
            continue
        width = mine[0] * 1e9
        if not window.width_min_ns <= width <= window.width_max_ns or abs(mine[0] - median) * 1e9 > window.spread_ns:
            errors += 1

    figures = {"pulse_errors": errors, "transitions": len(transitions), "pulses": len(found),
               "unit_interval_ns": window.unit_interval_ns}
    if finite:
        figures |= {
            "pulse_width_ns": statistics.fmean(finite) * 1e9,
            "pulse_width_min_ns": min(finite) * 1e9,
            "pulse_width_max_ns": max(finite) * 1e9,
            "pulse_spread_ns": (max(finite) - min(finite)) * 1e9,
        }
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise BadWaveform("SIGNOFF_VDD is not set")
    window = read_window(folder / WINDOW_FILE)
    figures = judge(*read_wrdata(folder / "pulses.txt"), float(vdd), window)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BadWaveform, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
