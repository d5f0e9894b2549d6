"""Tables of the channel over the input window, from the runs of make input-window."""

import argparse
import math
import re
import shlex
import sys
from pathlib import Path

# the deck's nominal input: 400 mV peak-to-peak at 1.2 V, 400 ps edges, prbs7
NOMINAL = {"in_cm": 1.2, "in_swing": 0.1, "in_ramp": 5e-10, "pattern": 0.0}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MOVE_RANGE_MV = (300.0, 600.0)
REFERENCE_MV = 400.0
MOVE_LIMIT_PS = 75.0


class WindowError(Exception):
    pass


def parse_sweep(text):
    """'NAME --at PARAMETER=VALUES ...' as (NAME, {parameter: [values]}), as signoff sim takes them."""
    words = shlex.split(text)
    if not words or words[0].startswith("-"):
        raise WindowError(f"sweep without a name: {text!r}")
    name, rest = words[0], words[1:]
    if len(rest) % 2 or any(flag != "--at" for flag in rest[0::2]):
        raise WindowError(f"sweep {name}: expected pairs of --at NAME=VALUES, found {rest}")
    found = {}
    for setting in rest[1::2]:
        parameter, _, values = setting.partition("=")
        if parameter not in NOMINAL or not values or parameter in found:
            raise WindowError(f"sweep {name}: can't read {setting!r}")
        try:
            found[parameter] = [float(value) for value in values.split(",")]
        except ValueError:
            raise WindowError(f"sweep {name}: a value of {setting!r} is not a number") from None
        if not all(map(math.isfinite, found[parameter])):
            raise WindowError(f"sweep {name}: a value of {setting!r} is not finite")
    if not found:
        raise WindowError(f"sweep {name} sets no parameter")
    return name, found


def combinations(values):
    """Every choice of one value for each parameter, in the order given."""
    choices = [{}]
    for parameter, options in values.items():
        choices = [choice | {parameter: value} for choice in choices for value in options]
    return choices


def folder_parameters(name, corner, parameters):
    """The values that signoff's folder name (CORNER_PARAMETER_VALUE...) gives the parameters, or None."""
    if name != corner and not name.startswith(corner + "_"):
        return None
    rest = name[len(corner):]
    alternatives = "|".join(sorted(map(re.escape, parameters), key=len, reverse=True))
    pieces = re.findall(rf"_({alternatives})_([^_]+)", rest) if alternatives else []
    if "".join(f"_{parameter}_{value}" for parameter, value in pieces) != rest:
        return None
    try:
        return {parameter: float(value) for parameter, value in pieces}
    except ValueError:
        return None


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-15)


def find_folder(bench_folder, corner, sweep_values, wanted):
    """The run folder of one choice of the sweep's values at one corner, or None."""
    if not bench_folder.is_dir():
        return None
    for folder in sorted(bench_folder.iterdir()):
        given = folder_parameters(folder.name, corner, list(sweep_values)) if folder.is_dir() else None
        if given is None:
            continue
        # a parameter that the name leaves out must have had one value only
        if all(same(given[name], value) if name in given else len(sweep_values[name]) == 1
               for name, value in wanted.items()):
            return folder
    return None


def figures(path):
    """{name: value} of every 'name = number' line; a later line wins, and words that are no number are kept."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = match[2]
    return found


def finite(value):
    return isinstance(value, float) and math.isfinite(value)


def read_run(folder):
    """The run's figures, with 'failed' naming the reason when the run has no complete result."""
    if folder is None:
        return {"failed": "no run folder"}
    result = {}
    for log, names in (("post.log", ("pulse_errors", "transitions", "pulse_width_ns", "pulse_spread_ns")),
                       ("run.log", ("dtrim_code",))):
        path = folder / log
        if not path.is_file():
            return {"failed": f"no {log}"}
        printed = figures(path)
        for name in names:
            if name in printed:
                result[name] = printed[name]
    for name in ("pulse_errors", "transitions", "dtrim_code"):
        if not finite(result.get(name)):
            return {"failed": f"{name} not printed" if name not in result else f"{name} is {result[name]}"}
    for name in ("pulse_width_ns", "pulse_spread_ns"):
        if name in result and not finite(result[name]):
            return {"failed": f"{name} is {result[name]}"}
    if result["pulse_errors"] < 0 or result["pulse_errors"] != int(result["pulse_errors"]):
        return {"failed": f"pulse_errors is {result['pulse_errors']}"}
    return result


def collect(folder, corners, sweeps):
    """[(sweep, corner, parameters with the nominal filled in, figures)] of every run that the sweeps ask for."""
    runs = []
    for name, values in sweeps:
        bench_folder = Path(folder) / name / "spec" / "channel"
        for corner in corners:
            for wanted in combinations(values):
                run = read_run(find_folder(bench_folder, corner, values, wanted))
                runs.append((name, corner, NOMINAL | wanted, run))
    return runs


def amplitude_mv(parameters):
    return 4e3 * parameters["in_swing"]


def edge_ps(parameters):
    return 0.8e12 * parameters["in_ramp"]


def pattern_name(parameters):
    return {0.0: "PRBS7", 1.0: "runs of 30"}.get(parameters["pattern"], f"pattern {parameters['pattern']:g}")


def number(value, digits):
    return f"{value:.{digits}f}" if finite(value) else "none"


def run_table(runs):
    lines = ["| Sweep | Amplitude (mV pp) | Common mode (V) | Edge 10-90% (ps) | Pattern | Corner | Pulse errors | "
             "Transitions | Mean pulse (ns) | Spread (ns) | Delay trim code |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for sweep, corner, parameters, run in runs:
        condition = (f"| {sweep} | {amplitude_mv(parameters):g} | {parameters['in_cm']:g} | {edge_ps(parameters):g} | "
                     f"{pattern_name(parameters)} | {corner} |")
        if "failed" in run:
            lines.append(f"{condition} failed: {run['failed']} | | | | |")
        else:
            lines.append(f"{condition} {run['pulse_errors']:g} | {run['transitions']:g} | "
                         f"{number(run.get('pulse_width_ns'), 4)} | {number(run.get('pulse_spread_ns'), 4)} | "
                         f"{run['dtrim_code']:g} |")
    return lines


def curve(runs, corner, axis):
    """[(x, run)] at one corner along amplitude (mV) or common mode (V), every other parameter nominal."""
    moved = {"amplitude": "in_swing", "common_mode": "in_cm"}[axis]
    others = [name for name in NOMINAL if name != moved]
    points = {}
    for _, where, parameters, run in runs:
        if where != corner or not all(same(parameters[name], NOMINAL[name]) for name in others):
            continue
        x = amplitude_mv(parameters) if axis == "amplitude" else parameters["in_cm"]
        key = round(x, 9)
        # a condition run twice counts as failed if either run failed
        if key not in points or "failed" in run:
            points[key] = (x, run)
    return sorted(points.values(), key=lambda point: point[0])


def largest_move(points):
    """(largest move in ps of the mean pulse over the amplitude range from its value at the reference, reason);
    the move is None, with a reason, if a run in the range has no mean pulse."""
    inside = [(x, run) for x, run in points if MOVE_RANGE_MV[0] - 1e-6 <= x <= MOVE_RANGE_MV[1] + 1e-6]
    reference = [run for x, run in inside if abs(x - REFERENCE_MV) < 1e-6]
    if not reference:
        return None, f"no run at {REFERENCE_MV:g} mV"
    if len(inside) < 2:
        return None, "no run in the range but the reference"
    for x, run in inside:
        if not finite(run.get("pulse_width_ns")):
            return None, f"no mean pulse at {x:g} mV ({run.get('failed', 'no pulse measured')})"
    base = reference[0]["pulse_width_ns"]
    return max(abs(run["pulse_width_ns"] - base) * 1e3 for _, run in inside), ""


def curve_table(runs, corners, axis):
    xs = sorted({round(x, 9) for corner in corners for x, _ in curve(runs, corner, axis)})
    unit = "mV" if axis == "amplitude" else "V"
    head = "| Corner | " + " | ".join(f"{x:g} {unit}" for x in xs) + " |"
    if axis == "amplitude":
        head += f" Largest move from {REFERENCE_MV:g} mV (ps) | Within {MOVE_LIMIT_PS:g} ps |"
    lines = [head, "|---" * (head.count("|") - 1) + "|"]
    for corner in corners:
        points = {round(x, 9): run for x, run in curve(runs, corner, axis)}
        cells = [number(points[x].get("pulse_width_ns"), 4) if x in points and "failed" not in points[x] else "failed"
                 for x in xs]
        line = f"| {corner} | " + " | ".join(cells) + " |"
        if axis == "amplitude":
            move, reason = largest_move(curve(runs, corner, axis))
            line += f" {move:.1f} | {'yes' if move <= MOVE_LIMIT_PS else 'no'} |" if move is not None else \
                f" failed: {reason} | no |"
        lines.append(line)
    return lines


def report(folder, corners, sweeps):
    runs = collect(folder, corners, sweeps)
    failed = sum("failed" in run for *_, run in runs)
    errors = sum(run.get("pulse_errors", 0) > 0 for *_, run in runs)
    lines = [f"## every run: {len(runs)} runs, {failed} without a result, {errors} with pulse errors", *run_table(runs),
             "", f"## mean pulse (ns) against amplitude at 1.2 V; it may move at most {MOVE_LIMIT_PS:g} ps over "
             f"{MOVE_RANGE_MV[0]:g} to {MOVE_RANGE_MV[1]:g} mV from its value at {REFERENCE_MV:g} mV",
             *curve_table(runs, corners, "amplitude"),
             "", "## mean pulse (ns) against common mode at 400 mV", *curve_table(runs, corners, "common_mode")]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="tables of the channel over the input window")
    parser.add_argument("folder", help="the folder of make input-window's runs, one subfolder a sweep")
    parser.add_argument("corners", help="the corners, with commas between them")
    parser.add_argument("--sweep", action="append", required=True,
                        help="'NAME --at PARAMETER=VALUES ...', the sweep's folder and its signoff sim options")
    options = parser.parse_args(arguments)
    corners = [corner for corner in options.corners.split(",") if corner]
    if not corners:
        parser.error("no corner")
    sweeps = [parse_sweep(text) for text in options.sweep]
    if len({name for name, _ in sweeps}) != len(sweeps):
        parser.error("two sweeps share a name")
    print(report(options.folder, corners, sweeps))


if __name__ == "__main__":
    try:
        main()
    except WindowError as error:
        sys.exit(f"input_window: {error}")
