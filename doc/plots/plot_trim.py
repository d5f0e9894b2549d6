"""Each comparator's trip point against its trim code, from the run logs of trim_sweep."""

import sys

import numpy as np

from plot_common import PlotError, SIZE, caption, printed, read_text, save

CODES = 64
PATHS = ("a", "b")


def read_trips(logs):
    """{path: trip point in mV at codes 0 to 63} from the logs of every group of codes, each code once."""
    trips = {path: {} for path in PATHS}
    for log in logs:
        for name, value in printed(read_text(log), r"trip_[ab]_mv_code_\d+", log):
            path, code = name[5], int(name.rsplit("_", 1)[1])
            if code >= CODES:
                raise PlotError(f"{log}: {name} is beyond the last code")
            if code in trips[path]:
                raise PlotError(f"{log}: {name} is printed twice")
            trips[path][code] = value
    for path in PATHS:
        missing = sorted(set(range(CODES)) - set(trips[path]))
        if missing:
            raise PlotError(f"path {path} has no trip point at codes {missing[:8]}{' ...' * (len(missing) > 8)}")
    return {path: np.array([trips[path][code] for code in range(CODES)]) for path in PATHS}


def steps(trip_mv):
    """Mean step over the codes (mV) and each step's difference from it, in steps."""
    differences = np.diff(trip_mv)
    mean = (trip_mv[-1] - trip_mv[0]) / (CODES - 1)
    return mean, differences / mean - 1


def draw(trips, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (trip_axis, step_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=(3, 1.3))
    codes = np.arange(CODES)
    for path, colour in zip(PATHS, ("C0", "C1")):
        mean, error = steps(trips[path])
        trip_axis.plot(codes, trips[path], ".-", color=colour, markersize=3, linewidth=0.8,
                       label=f"path {path.upper()}, mean step {mean:.3f} mV")
        step_axis.plot(codes[1:], error, ".-", color=colour, markersize=3, linewidth=0.8)
    trip_axis.set_ylabel("trip point (mV)")
    trip_axis.legend(fontsize=7)
    step_axis.set_ylabel("DNL (steps)")
    step_axis.set_xlabel("trim code")
    step_axis.set_xlim(0, CODES - 1)
    for axis in (trip_axis, step_axis):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Comparator trip point against trim code, referred to the input", fontsize=10)
    caption(figure, "extracted pair, tt, cal low, 50 ohm source; signoff sim trim_sweep")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, target)


def main(arguments):
    if len(arguments) < 2:
        raise PlotError("usage: plot_trim.py TARGET.png RUN_LOG ...")
    draw(read_trips(arguments[1:]), arguments[0])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plot_trim: {error}")
