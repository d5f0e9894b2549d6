"""Plots the channel bench's burst: input and allpass output, both decisions and the transition pulses."""

import sys

import numpy as np

from plot_common import PlotError, SIZE, caption, save

# wrdata channel.txt v(inp,inn) v(dnow) v(dlate) v(pulse) v(xfe.dly_p,xfe.dly_n), a time column before each
TRACES = ("input", "dnow", "dlate", "pulse", "delayed")


def read(path):
    """{'time': ns, trace: volts} from channel.txt; every time column must agree."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(TRACES):
        raise PlotError(f"{path}: {data.shape[1]} columns, not {2 * len(TRACES)}")
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: too few rows or a value that is not finite")
    times = data[:, 0::2]
    if np.any(times != times[:, :1]) or np.any(np.diff(times[:, 0]) <= 0):
        raise PlotError(f"{path}: the time columns disagree or do not rise")
    return {"time": times[:, 0] * 1e9} | {name: data[:, 2 * index + 1] for index, name in enumerate(TRACES)}


def window(columns, start_ns, stop_ns):
    keep = (columns["time"] >= start_ns) & (columns["time"] <= stop_ns)
    if not keep.any():
        raise PlotError(f"no sample between {start_ns:g} and {stop_ns:g} ns")
    return {name: values[keep] for name, values in columns.items()}


def draw(columns, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=SIZE)
    time = columns["time"]
    axes[0].plot(time, columns["input"], linewidth=0.8, label="input")
    axes[0].plot(time, columns["delayed"], linewidth=0.8, label="allpass output")
    axes[0].legend(fontsize=6, loc="upper left")
    axes[0].set_ylabel("diff. (V)", fontsize=8)
    for axis, name in zip(axes[1:], ("dnow", "dlate", "pulse")):
        axis.plot(time, columns[name], linewidth=0.8, color="C2")
        axis.set_ylabel(f"{'xor' if name == 'pulse' else name} (V)", fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    axes[-1].set_xlim(time[0], time[-1])
    figure.suptitle("Channel burst after calibration", fontsize=10)
    caption(figure, "comparator pair extracted, allpass and bias generator schematic, tt; signoff sim channel")
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.3)
    save(figure, target)


def main(arguments, start_ns=1010.0, stop_ns=1090.0):
    if len(arguments) != 2:
        raise PlotError("usage: plot_channel.py CHANNEL.txt TARGET.png")
    draw(window(read(arguments[0]), start_ns, stop_ns), arguments[1])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plot_channel: {error}")
