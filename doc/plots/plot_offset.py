"""Offset before and after calibration over slicer_cal's mismatch samples, from signoff's spec/values.csv."""

import csv
import math
import sys

from plot_common import PlotError, SIZE, caption, save

ROWS = ("offset_untrimmed", "offset_trimmed")
COLUMNS = ("row", "where", "value")
PATHS = ("A", "B")
LIMIT_MV = 1.5


def read_offsets(path):
    """{where: {row: (path A, path B) in mV}} for every run that gave both rows. slicer_cal prints path A
    before path B, and signoff keeps that order within a run."""
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise PlotError(f"can't read {path}: {error}") from error
    if not table or any(column not in table[0] for column in COLUMNS):
        raise PlotError(f"{path}: no rows, or a header without {', '.join(COLUMNS)}")
    found = {}
    for line, entry in enumerate(table, 2):
        if entry["row"] not in ROWS:
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}, line {line}: value {entry['value']!r} is not a number") from error
        if not math.isfinite(value) or value < 0:
            raise PlotError(f"{path}, line {line}: offset {value:g} mV")
        found.setdefault(entry["where"], {row: [] for row in ROWS})[entry["row"]].append(value)
    if not found:
        raise PlotError(f"{path}: no row {' or '.join(ROWS)}")
    for where, rows in found.items():
        for row, values in rows.items():
            if len(values) != len(PATHS):
                raise PlotError(f"{path}: {row} at {where} has {len(values)} values, not one a path")
    return {where: {row: tuple(values) for row, values in rows.items()} for where, rows in found.items()}


def corner_of(where):
    """'ss_hot sample 3' is corner ss_hot."""
    return where.split()[0]


def draw(offsets, target, source):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=SIZE)
    corners = list(dict.fromkeys(corner_of(where) for where in offsets))
    for colour, corner in enumerate(corners):
        runs = [rows for where, rows in offsets.items() if corner_of(where) == corner]
        for index, (path, marker) in enumerate(zip(PATHS, "o^")):
            axis.scatter([rows[ROWS[0]][index] for rows in runs], [rows[ROWS[1]][index] for rows in runs], s=18,
                         marker=marker, color=f"C{colour}", label=f"{corner}, path {path}")
    axis.axhline(LIMIT_MV, color="C3", linewidth=1, linestyle="--")
    axis.text(0.99, LIMIT_MV, f"limit {LIMIT_MV:g} mV", transform=axis.get_yaxis_transform(), ha="right", va="bottom", fontsize=7)
    greatest = max(value for rows in offsets.values() for value in rows[ROWS[1]])
    axis.set_ylim(0, max(LIMIT_MV * 1.25, greatest * 1.1))
    axis.set_xlim(left=0)
    axis.set_xlabel("offset before calibration (mV, magnitude)")
    axis.set_ylabel("offset after calibration (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle(f"Comparator offset referred to the input, before and after calibration, {len(offsets)} mismatch samples",
                    fontsize=10)
    caption(figure, f"extracted pair, allpass schematic, fixed-seed mismatch samples of slicer_cal; {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, target)


def main(arguments):
    if len(arguments) != 2:
        raise PlotError("usage: plot_offset.py VALUES.csv TARGET.png")
    draw(read_offsets(arguments[0]), arguments[1], arguments[0])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plot_offset: {error}")
