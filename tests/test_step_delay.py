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


def deck_time(word):
    word = word.strip("{}")
    return float(re.sub(r"n$", "e-9", word))


STEP_AT = deck_time(re.search(r"^vsp sp 0 pwl\(0 \S+ (\S+) ", DECK, re.M).group(1))
RAMP = deck_time(re.search(r"^\.param in_ramp=(\S+)$", DECK, re.M).group(1))
STOP = deck_time(re.search(r"^\s*tran \S+ (\S+)$", DECK, re.M).group(1))


def record(nominal, sense, delay, gain=0.95, bump=0.0, tail=0.0, drift=0.0, step=0.01, follows=True,
           stop=None, start=None, nodes=(), input_drift=0.0):
    """The deck's input for one step from rest, and an output that is it delayed by delay ns.

    A bump of the given share of the step, in the step's direction, rises and falls within 0.1 to
    0.7 ns after the input's crossing, as the allpass's feedthrough does. After its edge the output
    lands tail away from its settled level, as a slow common-mode loop leaves it. drift moves the
    output by that share of the step over the record, rest included. An output that does not follow
    stays at its first level, with the bump. Each node is a (low, high) pair of levels.
    """
    stop = STOP if stop is None else stop
    start = STEP_AT if start is None else start
    times = np.arange(0, stop / NS + step / 2, step) * NS
    half = nominal * 1e-3 / 2
    low, high = (-half, half) if sense > 0 else (half, -half)
    corners = [0, start, start + RAMP]
    vin = np.interp(times, corners, [low, low, high]) + input_drift * 2 * half * times / stop
    shifted = np.interp(times, [t + delay * NS for t in corners], [low, low, high])
    landed = np.clip((times - start - delay * NS) / (2 * NS), 0, 1)
    if follows:
        vout = gain * shifted * (1 + tail * landed)
    else:
        vout = gain * low * np.ones_like(times)
    cross = start + RAMP / 2
    vout += bump * 2 * half * gain * sense * np.clip(1 - np.abs(times - cross - 0.4 * NS) / (0.3 * NS), 0, None)
    vout += drift * 2 * half * times / stop
    vectors = [vin, vout] + [np.interp(times, corners, list(node)[:1] * 2 + list(node)[1:]) for node in nodes]
    return times.tolist(), [vector.tolist() for vector in vectors]


def records(delays, **options):
    return {(nominal, name): record(nominal, sense, delays[nominal][index], **options)
            for nominal in bench.AMPLITUDES_MV for index, (name, sense) in enumerate(bench.SENSES)}


UNEQUAL = {200: (2.10, 2.00), 400: (1.90, 1.96), 800: (1.80, 1.70)}


def test_unequal_delays_with_feedthrough():
    times, (vin, vout) = record(200, 1, 2.10, bump=0.8)
    cross = STEP_AT + RAMP / 2
    assert [sense for _, sense in bench.crossings(times, vout, cross, cross + 1.5 * NS)] == [1, -1]
    figures = bench.measure(records(UNEQUAL, bump=0.8))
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
    figures = bench.measure(records(delays, bump=0.8))
    assert figures["crossing_spread_ns"] == pytest.approx(spread, abs=0.003)
    slowest = max(delays, key=lambda amplitude: sum(delays[amplitude]))
    assert max(figures[f"delay_{amplitude}mv_ns"] for amplitude in delays) == pytest.approx(
        sum(delays[slowest]) / 2, abs=0.002)


def test_equal_delays_give_no_spread():
    figures = bench.measure(records({amplitude: (2.0, 2.0) for amplitude in bench.AMPLITUDES_MV}, bump=0.8))
    assert figures["crossing_spread_ns"] == pytest.approx(0, abs=0.002)
    assert figures["delay_400mv_ns"] == pytest.approx(2.0, abs=0.002)


def test_gain_to_one_percent():
    for gain in (0.85, 1.05):
        figures = bench.measure(records(UNEQUAL, gain=gain, bump=0.8))
        for amplitude in bench.AMPLITUDES_MV:
            assert figures[f"gain_{amplitude}mv"] == pytest.approx(gain, rel=0.01)


@pytest.mark.parametrize("tail", [-0.1, 0.1])
def test_gain_is_read_at_rest_not_after_the_step(tail):
    figures = bench.measure(records(UNEQUAL, gain=0.85, tail=tail))
    assert figures["gain_800mv"] == pytest.approx(0.85, rel=0.002)


@pytest.mark.parametrize("drift, input_drift", [(0.01, 0.0), (-0.01, 0.0), (0.0, 0.01)])
def test_a_step_not_from_rest_fails(drift, input_drift):
    steps = records(UNEQUAL)
    steps[400, "fall"] = record(400, -1, 1.96, drift=drift, input_drift=input_drift)
    with pytest.raises(bench.BadStep, match="400 mV fall.*not at rest"):
        bench.measure(steps)


def test_a_short_rest_fails():
    steps = records(UNEQUAL)
    steps[200, "rise"] = record(200, 1, 2.10, start=bench.GAP_NS * NS + 0.5 * NS)
    with pytest.raises(bench.BadStep, match="200 mV rise.*rest before"):
        bench.measure(steps)


@pytest.mark.parametrize("bump", [0.0, 0.8])
def test_inverted_output_fails(bump):
    steps = records(UNEQUAL, bump=bump)
    steps = {key: (times, [vin, [-value for value in vout]]) for key, (times, (vin, vout)) in steps.items()}
    with pytest.raises(bench.BadStep, match="does not follow"):
        bench.measure(steps)


@pytest.mark.parametrize("peaks", [(0.15, 0.25), (0.25, 0.15)])
def test_node_peaks_over_both_steps(peaks):
    steps = {}
    for nominal in bench.AMPLITUDES_MV:
        for (name, sense), peak in zip(bench.SENSES, peaks):
            scale = peak * nominal / 200
            steps[nominal, name] = record(nominal, sense, 2.0, nodes=[(-scale, 0.5 * scale)])
    figures = bench.measure(steps, ("bp",))
    assert figures["bp_peak_200mv_mv"] == pytest.approx(250, abs=0.5)
    assert figures["bp_peak_400mv_mv"] == pytest.approx(500, abs=0.5)
    assert figures["bp_peak_800mv_mv"] == pytest.approx(1000, abs=0.5)


def test_records_swapped_fail():
    steps = records(UNEQUAL)
    steps[800, "rise"], steps[800, "fall"] = steps[800, "fall"], steps[800, "rise"]
    with pytest.raises(bench.BadStep, match="800 mV rise: the input steps the other way"):
        bench.measure(steps)


def test_input_that_crosses_twice_fails():
    steps = records(UNEQUAL)
    times, (vin, vout) = steps[400, "rise"]
    vin = [-value if time > STOP - 1 * NS else value for time, value in zip(times, vin)]
    steps[400, "rise"] = (times, [vin, vout])
    with pytest.raises(bench.BadStep, match="crosses zero 2 times"):
        bench.measure(steps)


def test_missing_record_fails():
    steps = records(UNEQUAL)
    del steps[800, "fall"]
    with pytest.raises(bench.BadStep, match="no record of the 800 mV fall"):
        bench.measure(steps)


def test_wrong_amplitude_fails():
    steps = records(UNEQUAL)
    for name, sense in bench.SENSES:
        times, (vin, vout) = record(400, sense, 2.0)
        steps[800, name] = (times, [vin, vout])
    with pytest.raises(bench.BadStep, match="800 mV step is 400 mV"):
        bench.measure(steps)


@pytest.mark.parametrize("bump", [0.0, 0.8])
def test_output_that_never_follows_fails(bump):
    with pytest.raises(bench.BadStep, match="does not follow"):
        bench.measure(records(UNEQUAL, bump=bump, follows=False))


@pytest.mark.parametrize("bump", [0.0, 0.8])
def test_output_later_than_the_search_fails(bump):
    late = {**UNEQUAL, 400: (bench.SEARCH_NS + 1, 1.96)}
    with pytest.raises(bench.BadStep, match="400 mV"):
        bench.measure(records(late, bump=bump))


def test_record_that_ends_early_fails():
    steps = records(UNEQUAL)
    steps[200, "fall"] = record(200, -1, 2.0, stop=STEP_AT + RAMP + 0.5 * bench.SETTLE_NS * NS)
    with pytest.raises(bench.BadStep, match="200 mV fall: the record ends"):
        bench.measure(steps)


def test_deck_and_script_agree():
    assert re.search(r"^foreach amplitude (.*)$", DECK, re.M).group(1).split() == [str(a) for a in bench.AMPLITUDES_MV]
    line = re.search(r"^\s*wrdata (\S+) (.*)$", DECK, re.M)
    assert line.group(1).replace("{$amplitude}", "400").replace("{$sense}", "fall") == bench.record_name(400, "fall")
    assert line.group(2).split() == ["v(inp,inn)", "v(dlyp,dlyn)", "v(xap.bpp,xap.bpn)", "v(xap.lpp,xap.lpn)"]
    # each side moves a quarter of the differential peak-to-peak step, upward for the rise
    assert re.search(r"^\s*let from = -\$sign \* \$amplitude / 4000$", DECK, re.M)
    assert re.search(r"if \$sign > 0\n\s*set sense = rise\n", DECK)
    assert STEP_AT + RAMP / 2 - bench.GAP_NS * NS >= bench.REST_NS * NS
    assert STOP >= STEP_AT + RAMP + bench.SETTLE_NS * NS


def write(path, times, *vectors):
    rows = [" ".join(f"{time:.9e} {vector[index]:.9e}" for vector in vectors) for index, time in enumerate(times)]
    path.write_text("\n".join(rows) + "\n")
    return path


def write_records(folder, steps):
    for (nominal, name), (times, vectors) in steps.items():
        write(folder / bench.record_name(nominal, name), times, *vectors)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_delay.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_script_prints_every_figure(tmp_path):
    steps = {key: (times, [vin, vout, vin, [0.5 * value for value in vin]])
             for key, (times, (vin, vout)) in records(UNEQUAL, bump=0.8, step=0.02).items()}
    write_records(tmp_path, steps)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert float(printed["crossing_spread_ns"]) == pytest.approx(0.30, abs=0.003)
    assert float(printed["delay_fall_800mv_ns"]) == pytest.approx(1.70, abs=0.002)
    assert float(printed["gain_400mv"]) == pytest.approx(0.95, rel=0.01)
    assert float(printed["bp_peak_800mv_mv"]) == pytest.approx(400, abs=0.5)
    assert float(printed["lp_peak_800mv_mv"]) == pytest.approx(200, abs=0.5)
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
    steps = {key: (times, [vin, vout, vin, vin]) for key, (times, (vin, vout)) in records(UNEQUAL, step=0.02).items()}
    write_records(tmp_path, steps)
    path = tmp_path / bench.record_name(400, "rise")
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BadStep):
        bench.read_columns(path, 4)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "error" in done.stderr
    assert " = " not in done.stdout


def test_missing_file_fails(tmp_path):
    steps = {key: (times, [vin, vout, vin, vin]) for key, (times, (vin, vout)) in records(UNEQUAL, step=0.02).items()}
    write_records(tmp_path, steps)
    (tmp_path / bench.record_name(800, "fall")).unlink()
    with pytest.raises(bench.BadStep, match="no waveform"):
        bench.read_columns(tmp_path / bench.record_name(800, "fall"), 4)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "step_800_fall" in done.stderr
    assert " = " not in done.stdout


def test_columns_are_read_in_order(tmp_path):
    times = [k * 1e-10 for k in range(5)]
    columns = [[float(k + 10 * v) for k in range(5)] for v in range(4)]
    read_times, vectors = bench.read_columns(write(tmp_path / "step.txt", times, *columns), 4)
    assert read_times == pytest.approx(times)
    assert vectors == [pytest.approx(column) for column in columns]
    assert all(math.isfinite(value) for vector in vectors for value in vector)
