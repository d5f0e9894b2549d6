import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import step_delay as bench  # noqa: E402

NS = 1e-9
DECK = (ROOT / "benches" / "allpass_step.sp").read_text()


def deck_value(text, params):
    text = text.strip("{}")
    text = re.sub(r"(\d)n\b", r"\1e-9", text)
    text = re.sub(r"(\d)p\b", r"\1e-12", text)
    return eval(text, {}, params)


def deck_source(name):
    """Corner times and levels of one of the deck's pwl sources."""
    params = {}
    for line in re.findall(r"^\.param (.*)$", DECK, re.M):
        for name_value in line.split():
            key, value = name_value.split("=")
            params[key] = deck_value(value, params)
    text = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)$", DECK, re.M | re.S).group(1)
    words = text.replace("\n+", " ").split()
    values = [deck_value(word, params) for word in words]
    return values[0::2], values[1::2], params["in_cm"]


def deck_input():
    times, positive, cm = deck_source("vsp")
    negative_times, negative, _ = deck_source("vsn")
    assert negative_times == times
    assert all(p + n == pytest.approx(2 * cm) for p, n in zip(positive, negative))
    return times, [p - n for p, n in zip(positive, negative)]


STOP = deck_value(re.search(r"^tran \S+ (\S+)$", DECK, re.M).group(1), {})
CORNERS, LEVELS = deck_input()


def edges():
    """Start of each fast step of the deck's input: (time, sense), two for each amplitude."""
    found = []
    for index in range(1, len(CORNERS)):
        before, after = LEVELS[index - 1], LEVELS[index]
        if before * after < 0:
            found.append((CORNERS[index - 1], 1 if after > 0 else -1))
    return found


def waveform(delays, gain=0.95, bump=0.0, step=0.01, follows=True, stop=None):
    """The deck's input, and an output that is it delayed by delays[amplitude] = (rise, fall) in ns.

    A bump of the given share of the step, in the step's direction, rises and falls within
    0.1 to 0.7 ns after each input crossing, as the allpass's feedthrough does. An output that
    does not follow stays at its first level, with the bumps.
    """
    stop = STOP if stop is None else stop
    times = np.arange(0, stop / NS + step / 2, step) * NS
    vin = np.interp(times, CORNERS, LEVELS)
    shifted = list(CORNERS)
    bumps = np.zeros_like(times)
    for number, (start, sense) in enumerate(edges()):
        rise, fall = delays[bench.AMPLITUDES_MV[number // 2]]
        index = CORNERS.index(start)
        for point in (index, index + 1):
            shifted[point] += (rise if sense > 0 else fall) * NS
        cross = 0.5 * (CORNERS[index] + CORNERS[index + 1])
        height = bump * abs(LEVELS[index + 1] - LEVELS[index]) * gain * sense
        bumps += height * np.clip(1 - np.abs(times - cross - 0.4 * NS) / (0.3 * NS), 0, None)
    if follows:
        vout = gain * np.interp(times, shifted, LEVELS) + bumps
    else:
        vout = gain * LEVELS[0] + bumps
    return times.tolist(), vin.tolist(), vout.tolist()


UNEQUAL = {200: (2.10, 2.00), 400: (1.90, 1.96), 800: (1.80, 1.70)}


def test_unequal_delays_with_feedthrough():
    times, vin, vout = waveform(UNEQUAL, bump=0.8)
    first = edges()[0][0]
    assert [sense for _, sense in bench.crossings(times, vout, first, first + 1.5 * NS)] == [1, -1]
    figures = bench.measure(times, vin, vout)
    for amplitude, (rise, fall) in UNEQUAL.items():
        assert figures[f"delay_rise_{amplitude}mv_ns"] == pytest.approx(rise, abs=0.002)
        assert figures[f"delay_fall_{amplitude}mv_ns"] == pytest.approx(fall, abs=0.002)
        assert figures[f"delay_{amplitude}mv_ns"] == pytest.approx((rise + fall) / 2, abs=0.002)
        assert figures[f"gain_{amplitude}mv"] == pytest.approx(0.95, rel=0.01)
    assert figures["crossing_spread_ns"] == pytest.approx(2.05 - 1.75, abs=0.003)


@pytest.mark.parametrize("delays, spread", [
    ({200: (1.70, 1.80), 400: (1.90, 1.96), 800: (2.10, 2.00)}, 0.30),
    ({200: (1.90, 1.96), 400: (2.25, 2.15), 800: (1.70, 1.80)}, 0.45),
    ({200: (2.25, 2.15), 400: (1.70, 1.80), 800: (1.90, 1.96)}, 0.45),
])
def test_spread_whichever_amplitude_is_slowest(delays, spread):
    figures = bench.measure(*waveform(delays, bump=0.8))
    assert figures["crossing_spread_ns"] == pytest.approx(spread, abs=0.003)
    slowest = max(delays, key=lambda amplitude: sum(delays[amplitude]))
    assert max(figures[f"delay_{amplitude}mv_ns"] for amplitude in delays) == pytest.approx(
        sum(delays[slowest]) / 2, abs=0.002)


def test_equal_delays_give_no_spread():
    figures = bench.measure(*waveform({amplitude: (2.0, 2.0) for amplitude in bench.AMPLITUDES_MV}, bump=0.8))
    assert figures["crossing_spread_ns"] == pytest.approx(0, abs=0.002)
    assert figures["delay_400mv_ns"] == pytest.approx(2.0, abs=0.002)


def test_gain_to_one_percent():
    for gain in (0.85, 1.05):
        figures = bench.measure(*waveform(UNEQUAL, gain=gain, bump=0.8))
        for amplitude in bench.AMPLITUDES_MV:
            assert figures[f"gain_{amplitude}mv"] == pytest.approx(gain, rel=0.01)


@pytest.mark.parametrize("bump", [0.0, 0.8])
def test_inverted_output_fails(bump):
    times, vin, vout = waveform(UNEQUAL, bump=bump)
    with pytest.raises(bench.BadStep, match="does not follow"):
        bench.measure(times, vin, [-value for value in vout])


def test_node_peaks():
    times, vin, vout = waveform(UNEQUAL)
    last = edges()[4][0] - 1 * NS
    node = [0.15 * value / 0.1 * (1 if time < last else -1) for time, value in zip(times, vin)]
    figures = bench.measure(times, vin, vout, (("bp", node),))
    assert figures["bp_peak_200mv_mv"] == pytest.approx(150, abs=0.5)
    assert figures["bp_peak_400mv_mv"] == pytest.approx(300, abs=0.5)
    assert figures["bp_peak_800mv_mv"] == pytest.approx(600, abs=0.5)


def test_steps_that_fall_first_fail():
    times, vin, vout = waveform(UNEQUAL)
    with pytest.raises(bench.BadStep, match="not a rise then a fall"):
        bench.measure(times, [-value for value in vin], [-value for value in vout])


def test_too_few_steps_fail():
    times, vin, vout = waveform(UNEQUAL, stop=edges()[4][0])
    with pytest.raises(bench.BadStep, match="crosses zero 4 times"):
        bench.measure(times, vin, vout)


def test_wrong_amplitude_fails():
    times, vin, vout = waveform(UNEQUAL)
    last = edges()[4][0] - 1 * NS
    vin = [value / 2 if time > last else value for time, value in zip(times, vin)]
    with pytest.raises(bench.BadStep, match="800 mV"):
        bench.measure(times, vin, vout)


@pytest.mark.parametrize("bump", [0.0, 0.8])
def test_output_that_never_follows_fails(bump):
    times, vin, vout = waveform(UNEQUAL, bump=bump, follows=False)
    with pytest.raises(bench.BadStep, match="does not follow"):
        bench.measure(times, vin, vout)


@pytest.mark.parametrize("bump", [0.0, 0.8])
def test_output_later_than_the_search_fails(bump):
    late = {**UNEQUAL, 400: (bench.SEARCH_NS + 1, 1.96)}
    with pytest.raises(bench.BadStep, match="400 mV"):
        bench.measure(*waveform(late, bump=bump))


def write(path, times, *vectors):
    rows = [" ".join(f"{time:.9e} {vector[index]:.9e}" for vector in vectors) for index, time in enumerate(times)]
    path.write_text("\n".join(rows) + "\n")
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_delay.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_script_prints_every_figure(tmp_path):
    times, vin, vout = waveform(UNEQUAL, bump=0.8, step=0.02)
    write(tmp_path / "step.txt", times, vin, vout, vin, vin)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert float(printed["crossing_spread_ns"]) == pytest.approx(0.30, abs=0.003)
    assert float(printed["delay_fall_800mv_ns"]) == pytest.approx(1.70, abs=0.002)
    assert float(printed["gain_400mv"]) == pytest.approx(0.95, rel=0.01)
    assert float(printed["lp_peak_800mv_mv"]) == pytest.approx(400, abs=0.5)
    assert len(printed) == 1 + 3 * (4 + 2)


def good_rows(count=4):
    return [" ".join(f"{k * 1e-10:e} 0.1" for _ in range(count)) for k in range(10)]


@pytest.mark.parametrize("rows", [
    good_rows()[:5] + ["1e-9 0.1 1e-9 abc 1e-9 0.1 1e-9 0.1"] + good_rows()[6:],
    good_rows()[:5] + ["Error: timestep too small"] + good_rows()[6:],
    good_rows(3),
    good_rows()[:5] + [good_rows()[5] + " 0.1"] + good_rows()[6:],
    good_rows()[:5] + ["5e-10 nan 5e-10 0.1 5e-10 0.1 5e-10 0.1"] + good_rows()[6:],
    good_rows()[:5] + ["5e-10 0.1 5e-10 inf 5e-10 0.1 5e-10 0.1"] + good_rows()[6:],
    good_rows()[:5] + good_rows()[3:4] + good_rows()[6:],
    good_rows()[:2],
])
def test_bad_file_fails(tmp_path, rows):
    path = tmp_path / "step.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BadStep):
        bench.read_columns(path, 4)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert " = " not in done.stdout


def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.BadStep, match="no waveform"):
        bench.read_columns(tmp_path / "step.txt", 4)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_columns_are_read_in_order(tmp_path):
    times = [k * 1e-10 for k in range(5)]
    columns = [[float(k + 10 * v) for k in range(5)] for v in range(4)]
    read_times, vectors = bench.read_columns(write(tmp_path / "step.txt", times, *columns), 4)
    assert read_times == pytest.approx(times)
    assert vectors == [pytest.approx(column) for column in columns]
    assert all(math.isfinite(value) for vector in vectors for value in vector)
