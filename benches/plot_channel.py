"""Plots the channel bench's burst: input, both decisions and the transition pulses."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    columns = [[] for _ in range(5)]
    for line in open(path):
        words = line.split()
        if len(words) != 8:
            raise SystemExit(f"{path}: expected 8 columns")
        values = list(map(float, words))
        columns[0].append(values[0] * 1e9)
        for index in range(4):
            columns[index + 1].append(values[2 * index + 1])
    return columns


def main(source, target, start_ns=995.0, stop_ns=1080.0):
    time, difference, now, late, pulse = read(source)
    keep = [i for i, t in enumerate(time) if start_ns <= t <= stop_ns]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 6))
    traces = [(difference, "input (V)"), (now, "dnow (V)"), (late, "dlate (V)"), (pulse, "xor (V)")]
    for axis, (values, label) in zip(axes, traces):
        axis.plot([time[i] for i in keep], [values[i] for i in keep], linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("channel bench, tt, schematic")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
