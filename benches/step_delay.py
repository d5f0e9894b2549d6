"""Zero-crossing delay and large-signal gain of the allpass from allpass_step's steps from rest."""

import math
import os
import sys
from pathlib import Path

# the bench's steps (differential peak-to-peak), each up from rest at its low level and down from
# rest at its high level, one record a step
AMPLITUDES_MV = (200, 400, 800)
SENSES = (("rise", 1), ("fall", -1))
# the output's edge is its last crossing within this time of the input's, and the record must reach it
SETTLE_NS = 12.0
# the output's crossing of each step lies within this time of the input's
SEARCH_NS = 6.0
# the levels before a step are read from the record's start to this long before the input's crossing,
# a window at least REST_NS long, over which neither input nor output may move by more than
# REST_TOLERANCE of the step
GAP_NS = 0.5
REST_NS = 1.0
REST_TOLERANCE = 0.0005
# an amplitude at the pins within this share of its nominal value
AMPLITUDE_TOLERANCE = 0.15


class BadStep(Exception):
    pass


def record_name(nominal, sense):
    return f"step_{nominal}_{sense}.txt"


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


def rest_level(times, values, crossing, step, label):
    """Mean of the waveform before the step, which must hold still there."""
    stop = crossing - GAP_NS * 1e-9
    picked = [value for time, value in zip(times, values) if time <= stop]
    if not picked or stop - times[0] < REST_NS * 1e-9:
        raise BadStep(f"{label}: less than {REST_NS:g} ns of rest before the step")
    if max(picked) - min(picked) > REST_TOLERANCE * abs(step):
        raise BadStep(f"{label}: not at rest before the step, it moves {(max(picked) - min(picked)) * 1e3:.3g} mV")
    return sum(picked) / len(picked)


def step_figures(nominal, name, sense, times, vin, vout):
    """Rest levels of the input and output before one step, and the output's delay."""
    label = f"the {nominal} mV {name}"
    found = crossings(times, vin)
    if len(found) != 1:
        raise BadStep(f"{label}: the input crosses zero {len(found)} times, not once")
    time, direction = found[0]
    if direction != sense:
        raise BadStep(f"{label}: the input steps the other way")
    if times[-1] < time + SETTLE_NS * 1e-9:
        raise BadStep(f"{label}: the record ends {(times[-1] - time) * 1e9:.1f} ns after the input's crossing")
    step = nominal * 1e-3
    level_in = rest_level(times, vin, time, step, f"{label}, input")
    level_out = rest_level(times, vout, time, step, f"{label}, output")
    # the feedthrough can cross zero first, so the edge is the last crossing before the output
    # settles, and it must lie within the search, or a late output passes on the feedthrough's crossing
    edges = crossings(times, vout, time, time + SETTLE_NS * 1e-9)
    if not edges or edges[-1][1] != sense or edges[-1][0] > time + SEARCH_NS * 1e-9:
        raise BadStep(f"{label}: the output does not follow the step at {time * 1e9:.1f} ns")
    return level_in, level_out, edges[-1][0] - time


def measure(records, node_names=()):
    """Figures of the six steps from records[(amplitude, sense name)] = (times, [vin, vout, *nodes])."""
    figures = {}
    delays = []
    for nominal in AMPLITUDES_MV:
        levels, edges, peaks = {}, {}, [0.0] * len(node_names)
        for name, sense in SENSES:
            if (nominal, name) not in records:
                raise BadStep(f"no record of the {nominal} mV {name}")
            times, (vin, vout, *nodes) = records[nominal, name]
            if len(nodes) != len(node_names):
                raise BadStep(f"the {nominal} mV {name} has {len(nodes)} node vectors, not {len(node_names)}")
            level_in, level_out, edges[name] = step_figures(nominal, name, sense, times, vin, vout)
            levels[name] = (level_in, level_out)
            peaks = [max(peak, max(abs(value) for value in node)) for peak, node in zip(peaks, nodes)]
        # the rise starts at the low level and the fall at the high one
        amplitude = levels["fall"][0] - levels["rise"][0]
        if abs(amplitude * 1e3 / nominal - 1) > AMPLITUDE_TOLERANCE:
            raise BadStep(f"the {nominal} mV step is {amplitude * 1e3:.0f} mV at the pins")
        gain = (levels["fall"][1] - levels["rise"][1]) / amplitude
        delay = (edges["rise"] + edges["fall"]) / 2
        delays.append(delay)
        figures[f"delay_{nominal}mv_ns"] = delay * 1e9
        figures[f"delay_rise_{nominal}mv_ns"] = edges["rise"] * 1e9
        figures[f"delay_fall_{nominal}mv_ns"] = edges["fall"] * 1e9
        figures[f"gain_{nominal}mv"] = gain
        for name, peak in zip(node_names, peaks):
            figures[f"{name}_peak_{nominal}mv_mv"] = peak * 1e3
    figures["crossing_spread_ns"] = (max(delays) - min(delays)) * 1e9
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    records = {(nominal, name): read_columns(folder / record_name(nominal, name), 4)
               for nominal in AMPLITUDES_MV for name, _ in SENSES}
    figures = measure(records, ("bp", "lp"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BadStep, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
