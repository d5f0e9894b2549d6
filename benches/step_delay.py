"""Zero-crossing delay and large-signal gain of the allpass from allpass_step's steps."""

import math
import os
import sys
from pathlib import Path

# the bench's steps, each up and then down, in this order (differential peak-to-peak)
AMPLITUDES_MV = (200, 400, 800)
# each level is read this long after the input's crossing, averaged over a window of 2 ns
SETTLE_NS = 12.0
WINDOW_NS = 2.0
# the output's crossing of each step lies within this time of the input's
SEARCH_NS = 6.0
# an amplitude at the pins within this share of its nominal value
AMPLITUDE_TOLERANCE = 0.15


class BadStep(Exception):
    pass


def read_columns(path, count):
    """Time and count vectors from an ngspice wrdata file, which repeats the time before each vector."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadStep(f"no waveform: {error}") from error
    times, vectors = [], [[] for _ in range(count)]
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise BadStep(f"{path}:{number}: expected {2 * count} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadStep(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadStep(f"{path}:{number}: a value is not finite")
        if times and values[0] <= times[-1]:
            raise BadStep(f"{path}:{number}: time does not rise")
        times.append(values[0])
        for index in range(count):
            vectors[index].append(values[2 * index + 1])
    if len(times) < 3:
        raise BadStep(f"{path}: too few samples")
    return times, vectors


def crossings(times, values, start=-math.inf, stop=math.inf):
    """[(time, +1 rising or -1 falling)] where the waveform passes zero between start and stop."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < 0 <= after or before >= 0 > after:
            time = times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
            if start <= time <= stop:
                found.append((time, 1 if after >= 0 else -1))
    return found


def mean_between(times, values, start, stop):
    picked = [value for time, value in zip(times, values) if start <= time <= stop]
    if not picked:
        raise BadStep(f"no sample between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return sum(picked) / len(picked)


def settled(times, values, after):
    middle = after + SETTLE_NS * 1e-9
    return mean_between(times, values, middle - WINDOW_NS * 0.5e-9, middle + WINDOW_NS * 0.5e-9)


def peak_between(times, values, start, stop):
    return max(abs(value) for time, value in zip(times, values) if start <= time <= stop)


def measure(times, vin, vout, nodes=()):
    """Figures of the six steps: each amplitude's delay, their spread, gains and node peaks."""
    steps = crossings(times, vin)
    if len(steps) != 2 * len(AMPLITUDES_MV):
        raise BadStep(f"the input crosses zero {len(steps)} times, not {2 * len(AMPLITUDES_MV)}")
    figures = {}
    delays = []
    for number, nominal in enumerate(AMPLITUDES_MV):
        (rise, rise_sense), (fall, fall_sense) = steps[2 * number], steps[2 * number + 1]
        if (rise_sense, fall_sense) != (1, -1):
            raise BadStep(f"the {nominal} mV steps are not a rise then a fall")
        amplitude = settled(times, vin, rise) - settled(times, vin, fall)
        if abs(amplitude * 1e3 / nominal - 1) > AMPLITUDE_TOLERANCE:
            raise BadStep(f"the {nominal} mV step is {amplitude * 1e3:.0f} mV at the pins")
        edges = []
        for time, sense in ((rise, 1), (fall, -1)):
            # the feedthrough can cross zero first, so the edge is the last crossing before the output
            # settles, and it must lie within the search, or a late output passes on the feedthrough's crossing
            found = crossings(times, vout, time, time + SETTLE_NS * 1e-9)
            if not found or found[-1][1] != sense or found[-1][0] > time + SEARCH_NS * 1e-9:
                raise BadStep(f"the output does not follow the {nominal} mV step at {time * 1e9:.1f} ns")
            edges.append(found[-1][0] - time)
        gain = (settled(times, vout, rise) - settled(times, vout, fall)) / amplitude
        delay = sum(edges) / 2
        delays.append(delay)
        figures[f"delay_{nominal}mv_ns"] = delay * 1e9
        figures[f"delay_rise_{nominal}mv_ns"] = edges[0] * 1e9
        figures[f"delay_fall_{nominal}mv_ns"] = edges[1] * 1e9
        figures[f"gain_{nominal}mv"] = gain
        for name, values in nodes:
            figures[f"{name}_peak_{nominal}mv_mv"] = peak_between(times, values, rise, fall + SETTLE_NS * 1e-9) * 1e3
    figures["crossing_spread_ns"] = (max(delays) - min(delays)) * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, (vin, vout, bandpass, lowpass) = read_columns(folder / "step.txt", 4)
    figures = measure(times, vin, vout, (("bp", bandpass), ("lp", lowpass)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BadStep, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
