#!/usr/bin/env python3
"""Table of the drift run from the logs of its samples, with every failed run listed."""

import re
import sys
from pathlib import Path

LIMIT_MV = 1.5
# untrimmed trip points of one sample at one temperature, from the two decks, must agree this well
SAME_SAMPLE_MV = 0.05
PATHS = "ab"
ENDS = ("cold", "hot")
OTHER = {"cold": "hot", "hot": "cold"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DriftError(Exception):
    pass


def names():
    found = []
    for path in PATHS:
        for end in ENDS:
            found += [f"code_{path}_{end}", f"offset_{path}_{end}_mv", f"offset_{path}_{end}_at_{OTHER[end]}_mv",
                      f"untrimmed_{path}_{end}_mv", f"untrimmed_{path}_{end}_held_mv"]
    return found


def parse(text):
    """Every figure of one sample's log; each must be printed exactly once."""
    found = {}
    for name in names():
        values = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", text)
        if len(values) != 1:
            raise DriftError(f"{name} is printed {len(values)} times, not once")
        found[name] = float(values[0])
    return found


def check(figures):
    """(worst held residual of each path, worst disagreement of the untrimmed trip points)."""
    worst = {path: max(abs(figures[f"offset_{path}_{end}_at_{OTHER[end]}_mv"]) for end in ENDS) for path in PATHS}
    same = max(abs(figures[f"untrimmed_{path}_{end}_mv"] - figures[f"untrimmed_{path}_{end}_held_mv"])
               for path in PATHS for end in ENDS)
    return worst, same


def run_name(folder):
    match = re.fullmatch(r"(\w+?)_sample_(\d+)", folder.name)
    if not match:
        raise DriftError(f"{folder.name} is not a sample's folder")
    return match[1], int(match[2])


def table(folder):
    runs = sorted((run_name(path), path) for path in Path(folder).iterdir() if path.is_dir())
    if not runs:
        raise DriftError(f"no sample runs in {folder}")
    rows, failures = [], []
    beyond = 0
    worst_all = {path: 0.0 for path in PATHS}
    for (corner, sample), path in runs:
        try:
            figures = parse((path / "command.log").read_text())
        except (DriftError, OSError) as error:
            failures.append(f"{corner} sample {sample}: no figures ({error})")
            continue
        worst, same = check(figures)
        if same > SAME_SAMPLE_MV:
            failures.append(f"{corner} sample {sample}: untrimmed trip points differ by {same:.3f} mV between the decks, "
                            "so the held codes met another mismatch draw")
        for key in PATHS:
            worst_all[key] = max(worst_all[key], worst[key])
            beyond += sum(abs(figures[f"offset_{key}_{end}_at_{OTHER[end]}_mv"]) > LIMIT_MV for end in ENDS)
        cells = [f"{corner:8s}", f"{sample:6d}"]
        for key in PATHS:
            cells.append(f"{figures[f'code_{key}_cold']:4.0f} {figures[f'code_{key}_hot']:4.0f}")
        for key in PATHS:
            cells += [f"{figures[f'offset_{key}_cold_mv']:+7.3f}", f"{figures[f'offset_{key}_cold_at_hot_mv']:+7.3f}",
                      f"{figures[f'offset_{key}_hot_mv']:+7.3f}", f"{figures[f'offset_{key}_hot_at_cold_mv']:+7.3f}"]
        cells.append(f"{same:6.3f}")
        rows.append("  ".join(cells))

    lines = ["corner    sample  code a    code b    "
             "a -20 C  a at 85   a 85 C   a at -20 b -20 C  b at 85   b 85 C   b at -20 same",
             "                  -20  85   -20  85   own      -20 codes own      85 codes own      -20 codes own      85 codes mV"]
    lines += rows
    lines.append("")
    lines.append(f"Worst residual with the codes of the other end: path a {worst_all['a']:.3f} mV, "
                 f"path b {worst_all['b']:.3f} mV, against the specification's {LIMIT_MV} mV after calibration.")
    lines.append(f"Residuals beyond {LIMIT_MV} mV: {beyond} of {2 * len(PATHS) * len(rows)}.")
    if failures:
        lines.append("Failed runs:")
        lines += [f"  {failure}" for failure in failures]
    else:
        lines.append("Failed runs: none.")
    return "\n".join(lines) + "\n", bool(failures) or beyond > 0


def main(folder):
    text, failed = table(folder)
    sys.stdout.write(text)
    return failed


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise DriftError("usage: drift_table.py RUNS")
        main(sys.argv[1])
    except (DriftError, OSError) as error:
        print(f"drift_table: {error}", file=sys.stderr)
        sys.exit(1)
