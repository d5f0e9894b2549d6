"""Comparator delay against overdrive, from the runs of slicer_delay swept over its overdrive."""

import sys
from pathlib import Path

from plot_common import PlotError, SIZE, caption, last_parameter, printed, read_text, save

EDGES = ("path_a_rise_ns", "path_a_fall_ns", "path_b_rise_ns", "path_b_fall_ns")


def read_run(folder):
    """Overdrive (mV) and {edge: delay in ns} of one run folder."""
    deck_path, log_path = Path(folder) / "run.sp", Path(folder) / "run.log"
    deck = read_text(deck_path)
    overdrive_mv = last_parameter(deck, "overdrive", deck_path) * 1e3
    if not overdrive_mv > 0:
        raise PlotError(f"{deck_path}: overdrive {overdrive_mv:g} mV")
    delays = {}
    for name, value in printed(read_text(log_path), "|".join(EDGES), log_path):
        if name in delays:
            raise PlotError(f"{log_path}: {name} is printed twice")
        if not value > 0:
            raise PlotError(f"{log_path}: {name} = {value:g}")
        delays[name] = value
    if missing := [name for name in EDGES if name not in delays]:
        raise PlotError(f"{log_path}: no {', '.join(missing)}")
    return overdrive_mv, delays


def read_sweep(folder, corners):
    """{corner: {edge: [(overdrive mV, delay ns)] in rising overdrive}} from the run folders that signoff
    names CORNER_overdrive_VALUE."""
    sweep = {}
    for corner in corners:
        runs = sorted(Path(folder).glob(f"{corner}_overdrive_*"))
        if not runs:
            raise PlotError(f"{folder}: no run at {corner}")
        points = {edge: [] for edge in EDGES}
        for run in runs:
            overdrive_mv, delays = read_run(run)
            if any(overdrive_mv == seen for seen, _ in points[EDGES[0]]):
                raise PlotError(f"{run}: {corner} at {overdrive_mv:g} mV appears twice")
            for edge in EDGES:
                points[edge].append((overdrive_mv, delays[edge]))
        sweep[corner] = {edge: sorted(values) for edge, values in points.items()}
    return sweep


def draw(sweep, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=SIZE)
    styles = {"path_a_rise_ns": ("C0", "-"), "path_a_fall_ns": ("C0", "--"),
              "path_b_rise_ns": ("C1", "-"), "path_b_fall_ns": ("C1", "--")}
    markers = "os^vDx"
    for marker, (corner, points) in zip(markers, sweep.items()):
        for edge in EDGES:
            colour, line = styles[edge]
            path, direction = edge.split("_")[1:3]
            overdrive, delay = zip(*points[edge])
            axis.semilogx(overdrive, delay, marker=marker, markersize=3.5, color=colour, linestyle=line, linewidth=0.9,
                          label=f"{corner}, path {path.upper()}, {'rising' if direction == 'rise' else 'falling'}")
    ticks = sorted({overdrive for points in sweep.values() for overdrive, _ in points[EDGES[0]]})
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("delay (ns)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle("Comparator delay against overdrive, each step from 100 mV of the other sign", fontsize=10)
    caption(figure, "extracted pair, 50 ohm source, input crossing to output at half supply; signoff sim slicer_overdrive (slicer_delay.sp) --at overdrive")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, target)


def main(arguments):
    if len(arguments) < 3:
        raise PlotError("usage: plot_delay.py BENCH_FOLDER TARGET.png CORNER ...")
    draw(read_sweep(arguments[0], arguments[2:]), arguments[1])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plot_delay: {error}")
