"""Plots the channel's mean transition pulse against input amplitude and common mode at each corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import input_window  # noqa: E402
from plot_common import PlotError, SIZE, caption, save  # noqa: E402

AXES = ("amplitude", "common_mode")


def curves(folder, corners, sweeps):
    """{corner: {axis: [(x, mean pulse in ns, pulse errors)]}}; a run without a mean pulse is an error, since a
    curve must not close over a missing point."""
    runs = input_window.collect(folder, corners, sweeps)
    found = {}
    for corner in corners:
        found[corner] = {}
        for axis in AXES:
            points = []
            for x, run in input_window.curve(runs, corner, axis):
                if "failed" in run:
                    raise PlotError(f"{corner}, {axis} {x:g}: {run['failed']}")
                if not input_window.finite(run.get("pulse_width_ns")):
                    raise PlotError(f"{corner}, {axis} {x:g}: no mean pulse")
                points.append((x, run["pulse_width_ns"], int(run["pulse_errors"])))
            if len(points) < 2:
                raise PlotError(f"{corner}: {len(points)} point(s) against {axis}, too few for a curve")
            found[corner][axis] = points
    return found


def draw(found, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for index, (corner, by_axis) in enumerate(found.items()):
        color = f"C{index}"
        for axis, name in zip(axes, AXES):
            xs, means, _ = zip(*by_axis[name])
            axis.plot(xs, means, color=color, linewidth=1, marker="o", markersize=3, label=corner)
            bad = [(x, mean) for x, mean, count in by_axis[name] if count]
            if bad:
                axis.plot(*zip(*bad), linestyle="none", marker="x", markersize=7, color=color)
        reference = [mean for x, mean, _ in by_axis["amplitude"] if abs(x - input_window.REFERENCE_MV) < 1e-6]
        if reference:
            band = input_window.MOVE_LIMIT_PS * 1e-3
            axes[0].hlines([reference[0] - band, reference[0] + band], *input_window.MOVE_RANGE_MV, colors=color,
                           linestyles=":", linewidth=0.8)
    axes[0].set_xlabel("input amplitude (mV peak-to-peak differential)", fontsize=8)
    axes[1].set_xlabel("input common mode (V)", fontsize=8)
    axes[0].set_ylabel("mean transition pulse (ns)", fontsize=8)
    axes[0].set_title("at 1.2 V common mode", fontsize=9)
    axes[1].set_title("at 400 mV", fontsize=9)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[1].legend(fontsize=7)
    figure.suptitle("Mean transition pulse over the input window", fontsize=10)
    caption(figure, f"dotted: {input_window.MOVE_LIMIT_PS:g} ps either side of the 400 mV value; x: pulse errors; "
                    "PRBS7, 400 ps edges; comparator pair extracted; make input-window")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, target)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="mean transition pulse over the input window")
    parser.add_argument("target", help="the PNG to write")
    parser.add_argument("folder", help="the folder of make input-window's runs")
    parser.add_argument("corners", help="the corners, with commas between them")
    parser.add_argument("--sweep", action="append", required=True, help="as for input_window.py")
    options = parser.parse_args(arguments)
    corners = [corner for corner in options.corners.split(",") if corner]
    try:
        sweeps = [input_window.parse_sweep(text) for text in options.sweep]
    except input_window.WindowError as error:
        raise PlotError(str(error)) from error
    draw(curves(options.folder, corners, sweeps), options.target)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plot_window: {error}")
