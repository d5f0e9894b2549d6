"""Transition pulses of the channel bench: one pulse for each data transition, of the right width."""

import math
import os
import statistics
import sys
from pathlib import Path

UNIT_INTERVAL_NS = 4.0
# a pulse starts within this much of its input transition (comparator a and the xor gate)
START_WINDOW_NS = 0.6 * UNIT_INTERVAL_NS
# 0.88 of the 1.6 to 2.4 ns delay limits, the width of an ideal allpass's transition pulse
MIN_WIDTH_NS = 1.4
MAX_WIDTH_NS = 2.1
# largest distance of one pulse from the burst's median width
SPREAD_NS = 0.2


class BadWaveform(Exception):
    pass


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


def judge(times, pulse_volts, input_volts, vdd):
    transitions = [time for time, _ in crossings(times, input_volts, 0.0)]
    if not transitions:
        raise BadWaveform("the input never changes sign, so there is no burst to judge")
    start = transitions[0] - UNIT_INTERVAL_NS * 1e-9
    found = [(begin, width) for begin, width in pulses_of(times, pulse_volts, vdd / 2) if begin >= start]

    owner = {}
    orphans = 0
    for begin, width in found:
        index = max((i for i, time in enumerate(transitions) if time <= begin), default=None)
        if index is None or begin - transitions[index] > START_WINDOW_NS * 1e-9:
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
        if not MIN_WIDTH_NS <= width <= MAX_WIDTH_NS or abs(mine[0] - median) * 1e9 > SPREAD_NS:
            errors += 1

    figures = {"pulse_errors": errors, "transitions": len(transitions), "pulses": len(found)}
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
    figures = judge(*read_wrdata(folder / "pulses.txt"), float(vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BadWaveform, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
