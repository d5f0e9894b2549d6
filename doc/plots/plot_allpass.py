"""Allpass group delay and magnitude at each corner, at the delay trim code that allpass_delay chose."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import allpass_delay  # noqa: E402
from plot_common import PlotError, SIZE, caption, printed, read_text, save  # noqa: E402

SHOWN_HZ = (1e6, 500e6)


def chosen_code(folder):
    """The dtrim code that the bench printed in its corner folder's command.log."""
    found = printed(read_text(Path(folder) / "command.log"), "dtrim_code", folder)
    if len(found) != 1:
        raise PlotError(f"{folder}: dtrim_code printed {len(found)} times, not once")
    code = found[0][1]
    if code != int(code) or not 0 <= code <= 15:
        raise PlotError(f"{folder}: dtrim_code = {code:g} is no code of the bank")
    return int(code)


def corner_curves(folder):
    """Frequency (Hz), group delay (ns) and magnitude (dB) of the chosen code's response, and the code."""
    code = chosen_code(folder)
    try:
        freq, response = allpass_delay.read_response(Path(folder) / f"allpass_corner_{code}.txt")
        delay_ns = allpass_delay.group_delay(freq, response) * 1e9
    except allpass_delay.MeasureError as error:
        raise PlotError(str(error)) from error
    if freq[0] > SHOWN_HZ[0] or freq[-1] < SHOWN_HZ[1]:
        raise PlotError(f"{folder}: the sweep does not cover {SHOWN_HZ[0]:g} to {SHOWN_HZ[1]:g} Hz")
    return freq, delay_ns, 20 * np.log10(np.abs(response)), code


def draw(curves, target, rate=0):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (delay_axis, gain_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner, (freq, delay_ns, magnitude_db, code) in curves.items():
        keep = (freq >= SHOWN_HZ[0]) & (freq <= SHOWN_HZ[1])
        label = f"{corner}, dtrim {code}"
        delay_axis.semilogx(freq[keep], delay_ns[keep], linewidth=1, label=label)
        gain_axis.semilogx(freq[keep], magnitude_db[keep], linewidth=1, label=label)
    mark_hz = allpass_delay.RATIO_HZ[rate]
    for axis in (delay_axis, gain_axis):
        axis.axvline(mark_hz, color="0.5", linewidth=0.8, linestyle="--")
        axis.grid(True, which="both", linewidth=0.3)
    delay_axis.text(mark_hz * 1.05, 0.97, f"{mark_hz / 1e6:g} MHz", transform=delay_axis.get_xaxis_transform(), fontsize=7,
                    va="top")
    delay_axis.set_ylabel("group delay (ns)")
    gain_axis.set_ylabel("magnitude (dB)")
    gain_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_xlim(*SHOWN_HZ)
    delay_axis.legend(fontsize=7, ncol=2)
    figure.suptitle(f"Allpass response at {(250, 125)[rate]} Mb/s at that rate's production-test trim code", fontsize=10)
    caption(figure, "allpass schematic, comparator pair extracted; signoff sim allpass_delay, differential output over input")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, target)


def main(arguments):
    if len(arguments) < 4 or arguments[2] not in ("0", "1"):
        raise PlotError("usage: plot_allpass.py BENCH_FOLDER TARGET.png RATE CORNER ..., with RATE 0 or 1")
    folder, target, rate, corners = Path(arguments[0]), arguments[1], int(arguments[2]), arguments[3:]
    draw({corner: corner_curves(folder / corner) for corner in corners}, target, rate)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plot_allpass: {error}")
