import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pulses  # noqa: E402

VDD = 1.8
NS = 1e-9
FAST = pulses.PulseWindow(unit_interval_ns=4.0, width_min_ns=1.4, width_max_ns=2.1, spread_ns=0.2, burst_start_ns=0.0)
SLOW = pulses.PulseWindow(unit_interval_ns=8.0, width_min_ns=2.8, width_max_ns=4.2, spread_ns=0.4, burst_start_ns=0.0)


def waveform(transitions, widths, delay=1.0, step=0.01, length=60.0, invert=False):
    """Input difference changing sign at each transition, and an xor pulse of the given width after it."""
    times = [i * step * NS for i in range(int(length / step) + 1)]
    inputs, outputs = [], []
    for time in times:
        passed = sum(time >= t * NS for t in transitions)
        inputs.append(0.2 * (-1) ** (passed + 1))
        high = any(t + delay <= time / NS < t + delay + w for t, w in zip(transitions, widths))
        outputs.append((0.0 if high else VDD) if invert else (VDD if high else 0.0))
    return times, outputs, inputs


TRANSITIONS = [10.0, 18.0, 22.0, 34.0, 42.0]


def test_clean_burst_has_no_errors_and_its_width():
    figures = pulses.judge(*waveform(TRANSITIONS, [1.76] * 5), VDD, FAST)
    assert figures["pulse_errors"] == 0
    assert figures["transitions"] == 5
    assert figures["pulse_width_ns"] == pytest.approx(1.76, abs=0.02)


def test_width_is_not_halved_or_doubled():
    figures = pulses.judge(*waveform(TRANSITIONS, [1.6] * 5), VDD, FAST)
    assert figures["pulse_width_ns"] == pytest.approx(1.6, abs=0.02)
    assert pulses.judge(*waveform(TRANSITIONS, [0.8] * 5), VDD, FAST)["pulse_errors"] == 5
    assert pulses.judge(*waveform(TRANSITIONS, [3.2] * 5), VDD, FAST)["pulse_errors"] == 5


def test_missing_pulse_counts():
    times, outputs, inputs = waveform(TRANSITIONS, [1.76, 0.0, 1.76, 1.76, 1.76])
    assert pulses.judge(times, outputs, inputs, VDD, FAST)["pulse_errors"] == 1


def test_extra_pulse_without_transition_counts():
    times, outputs, inputs = waveform(TRANSITIONS + [], [1.76] * 5)
    outputs = [VDD if 50.0 <= t / NS < 51.7 else v for t, v in zip(times, outputs)]
    assert pulses.judge(times, outputs, inputs, VDD, FAST)["pulse_errors"] == 1


def test_runt_and_wide_pulse_count_in_either_order():
    assert pulses.judge(*waveform(TRANSITIONS, [1.76, 0.5, 1.76, 2.6, 1.76]), VDD, FAST)["pulse_errors"] == 2
    assert pulses.judge(*waveform(TRANSITIONS, [1.76, 2.6, 1.76, 0.5, 1.76]), VDD, FAST)["pulse_errors"] == 2


def test_spread_from_median_counts():
    figures = pulses.judge(*waveform(TRANSITIONS, [1.76, 1.76, 2.05, 1.76, 1.76]), VDD, FAST)
    assert figures["pulse_errors"] == 1
    assert figures["pulse_spread_ns"] == pytest.approx(0.29, abs=0.02)


def test_inverted_output_is_not_read_as_clean():
    assert pulses.judge(*waveform(TRANSITIONS, [1.76] * 5, invert=True), VDD, FAST)["pulse_errors"] > 0


def test_late_pulse_belongs_to_no_transition():
    assert pulses.judge(*waveform(TRANSITIONS, [1.76] * 5, delay=3.0), VDD, FAST)["pulse_errors"] == 10


def test_input_that_never_changes_fails():
    times, outputs, inputs = waveform(TRANSITIONS, [1.76] * 5)
    with pytest.raises(pulses.BadWaveform):
        pulses.judge(times, outputs, [0.2] * len(inputs), VDD, FAST)


# widths and delays that pass at one line rate and fail at the other

SLOW_TRANSITIONS = [10.0, 26.0, 34.0, 58.0, 74.0]


def test_wide_pulses_are_clean_at_125_mbps_only():
    train = waveform(SLOW_TRANSITIONS, [3.5] * 5, length=90.0)
    slow = pulses.judge(*train, VDD, SLOW)
    assert slow["pulse_errors"] == 0 and slow["transitions"] == 5
    assert slow["pulse_width_ns"] == pytest.approx(3.5, abs=0.02)
    assert slow["unit_interval_ns"] == 8.0
    assert pulses.judge(*train, VDD, FAST)["pulse_errors"] == 5


def test_narrow_pulses_are_clean_at_250_mbps_only():
    train = waveform(SLOW_TRANSITIONS, [1.76] * 5, length=90.0)
    assert pulses.judge(*train, VDD, FAST)["pulse_errors"] == 0
    assert pulses.judge(*train, VDD, SLOW)["pulse_errors"] == 5


def test_late_start_belongs_to_its_transition_at_125_mbps_only():
    # 3 ns after the transition: within 0.6 of 8 ns, beyond 0.6 of 4 ns
    slow = pulses.judge(*waveform(SLOW_TRANSITIONS, [3.5] * 5, delay=3.0, length=90.0), VDD, SLOW)
    assert slow["pulse_errors"] == 0
    fast = pulses.judge(*waveform(SLOW_TRANSITIONS, [1.76] * 5, delay=3.0, length=90.0), VDD, FAST)
    assert fast["pulse_errors"] == 10


def test_spread_from_median_scales_with_the_rate():
    # 0.3 ns from the median: inside 0.4 ns at 125 Mb/s, outside 0.2 ns at 250 Mb/s
    assert pulses.judge(*waveform(SLOW_TRANSITIONS, [3.5, 3.5, 3.8, 3.5, 3.5], length=90.0), VDD, SLOW)[
        "pulse_errors"] == 0
    assert pulses.judge(*waveform(SLOW_TRANSITIONS, [3.5, 3.5, 3.2, 3.5, 3.5], length=90.0), VDD, SLOW)[
        "pulse_errors"] == 0
    assert pulses.judge(*waveform(SLOW_TRANSITIONS, [1.6, 1.6, 1.9, 1.6, 1.6], length=90.0), VDD, FAST)[
        "pulse_errors"] == 1
    assert pulses.judge(*waveform(SLOW_TRANSITIONS, [3.5, 3.5, 4.0, 3.5, 3.5], length=90.0), VDD, SLOW)[
        "pulse_errors"] == 1


def test_only_the_burst_from_its_start_is_judged():
    # a first burst of runt pulses, then a clean one from 40 ns
    transitions = [10.0, 14.0, 22.0, 42.0, 50.0, 54.0]
    train = waveform(transitions, [0.5, 0.5, 0.5, 1.76, 1.76, 1.76])
    later = pulses.PulseWindow(**(vars(FAST) | {"burst_start_ns": 40.0}))
    figures = pulses.judge(*train, VDD, later)
    assert figures["pulse_errors"] == 0 and figures["transitions"] == 3 and figures["pulses"] == 3
    # from time zero the runts count, and they pull the median away from the clean pulses
    assert pulses.judge(*train, VDD, FAST)["pulse_errors"] == 6


def test_a_stray_pulse_after_the_start_counts():
    transitions = [42.0, 50.0, 54.0]
    times, outputs, inputs = waveform(transitions, [1.76] * 3)
    outputs = [VDD if 39.0 <= t / NS < 40.5 else v for t, v in zip(times, outputs)]
    later = pulses.PulseWindow(**(vars(FAST) | {"burst_start_ns": 30.0}))
    assert pulses.judge(times, outputs, inputs, VDD, later)["pulse_errors"] == 1


WINDOW_TEXT = "unit_interval_ns = 8\nwidth_min_ns = 2.8\nwidth_max_ns = 4.2\nspread_ns = 0.4\nburst_start_ns = 1000\n"


def test_window_file_is_read(tmp_path):
    path = tmp_path / pulses.WINDOW_FILE
    path.write_text(WINDOW_TEXT)
    assert pulses.read_window(path) == pulses.PulseWindow(8.0, 2.8, 4.2, 0.4, 1000.0)
    assert pulses.read_window(path).start_window_ns == pytest.approx(4.8)
    # ngspice's own number format
    path.write_text(WINDOW_TEXT.replace("= 8\n", "= 8.0000000000e+00\n"))
    assert pulses.read_window(path).unit_interval_ns == 8.0


@pytest.mark.parametrize("text", [
    "",
    WINDOW_TEXT.replace("spread_ns = 0.4\n", ""),
    WINDOW_TEXT.replace("= 4.2", "= 4,2"),
    WINDOW_TEXT.replace("= 4.2", "= nan"),
    WINDOW_TEXT.replace("width_max_ns", "width_top_ns"),
    WINDOW_TEXT + "spread_ns = 0.4\n",
    WINDOW_TEXT.replace("spread_ns = 0.4", "spread_ns 0.4"),
    WINDOW_TEXT.replace("width_min_ns = 2.8", "width_min_ns = 4.5"),
    WINDOW_TEXT.replace("width_max_ns = 4.2", "width_max_ns = 9"),
    WINDOW_TEXT.replace("spread_ns = 0.4", "spread_ns = -0.4"),
    WINDOW_TEXT.replace("burst_start_ns = 1000", "burst_start_ns = -1"),
])
def test_garbled_window_fails(tmp_path, text):
    path = tmp_path / pulses.WINDOW_FILE
    path.write_text(text)
    with pytest.raises(pulses.BadWaveform):
        pulses.read_window(path)


def test_missing_window_fails(tmp_path):
    with pytest.raises(pulses.BadWaveform):
        pulses.read_window(tmp_path / pulses.WINDOW_FILE)


def run_script(folder, text, vdd="1.8", window=WINDOW_TEXT.replace("= 8", "= 4").replace("2.8", "1.4")
               .replace("4.2", "2.1").replace("0.4", "0.2").replace("= 1000", "= 0")):
    (folder / "pulses.txt").write_text(text)
    if window is not None:
        (folder / pulses.WINDOW_FILE).write_text(window)
    script = Path(__file__).resolve().parents[1] / "benches" / "pulses.py"
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)


def wrdata(times, outputs, inputs):
    return "\n".join(f"{t:.6e} {o:.4f} {t:.6e} {i:.4f}" for t, o, i in zip(times, outputs, inputs))


def test_script_prints_figures(tmp_path):
    done = run_script(tmp_path, wrdata(*waveform(TRANSITIONS, [1.76] * 5)))
    assert done.returncode == 0, done.stderr
    assert "pulse_errors = 0" in done.stdout
    assert "unit_interval_ns = 4" in done.stdout


def test_script_judges_with_the_window_the_deck_wrote(tmp_path):
    train = wrdata(*waveform(SLOW_TRANSITIONS, [3.5] * 5, length=90.0))
    slow = WINDOW_TEXT.replace("= 1000", "= 0")
    assert "pulse_errors = 0" in run_script(tmp_path, train, window=slow).stdout
    assert "pulse_errors = 5" in run_script(tmp_path, train).stdout


def test_script_fails_on_garbled_missing_or_short_input(tmp_path):
    assert run_script(tmp_path, "0 1 0 x\n1 2 1 3\n2 3 2 4\n").returncode != 0
    assert run_script(tmp_path, "0 1 0\n").returncode != 0
    assert run_script(tmp_path, "").returncode != 0
    assert run_script(tmp_path, "0 0 0 -0.2\n1e-9 0 1e-9 0.2\n2e-9 0 2e-9 0.2\n", vdd=None).returncode != 0
    (tmp_path / "pulses.txt").unlink()
    script = Path(__file__).resolve().parents[1] / "benches" / "pulses.py"
    done = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_script_fails_without_or_with_a_garbled_window(tmp_path):
    train = wrdata(*waveform(TRANSITIONS, [1.76] * 5))
    (tmp_path / pulses.WINDOW_FILE).unlink(missing_ok=True)
    done = run_script(tmp_path, train, window=None)
    assert done.returncode != 0 and "pulse_errors" not in done.stdout
    done = run_script(tmp_path, train, window="unit_interval_ns = four\n")
    assert done.returncode != 0 and "pulse_errors" not in done.stdout


def test_prbs7_is_maximal_length():
    import prbs
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[i:i + 7] != [0] * 7 for i in range(127))
    assert math.isclose(prbs.RAMP * 0.8, 0.4e-9)


def evaluate(term, values):
    return eval(term, {}, values)


def test_stimulus_follows_its_parameters():
    import prbs
    text = prbs.source("vsig_p", "src_p runs_p", prbs.points([0, 1, 1, 0], 1), "(1-pattern)")
    values = {"in_cm": 1.2, "in_swing": 0.1, "in_ramp": 0.5e-9, "pattern": 0, "burst_start": 1e-6,
              "unit_interval": 4e-9}
    corners = [[evaluate(term, values) for term in re.findall(r"\{([^}]*)\}", line)]
               for line in text.splitlines()[1:-1]]
    assert corners == [pytest.approx(pair) for pair in ([0.0, 1.1], [1004e-9, 1.1], [1004.5e-9, 1.3], [1012e-9, 1.3],
                                                        [1012.5e-9, 1.1])]
    # the bit times follow the unit interval and the start, the edges do not
    values |= {"burst_start": 2e-6, "unit_interval": 8e-9}
    corners = [[evaluate(term, values) for term in re.findall(r"\{([^}]*)\}", line)]
               for line in text.splitlines()[1:-1]]
    assert corners == [pytest.approx(pair) for pair in ([0.0, 1.1], [2008e-9, 1.1], [2008.5e-9, 1.3], [2024e-9, 1.3],
                                                        [2024.5e-9, 1.1])]
    negative = prbs.source("vsig_n", "src_n runs_n", prbs.points([0, 1], -1), "(1-pattern)")
    assert "dc {(1-pattern)*(in_cm+in_swing)}" in negative
    assert negative.splitlines()[3].endswith("{(1-pattern)*(in_cm-in_swing)}")
    delayed = prbs.source("vruns_p", "runs_p 0", prbs.points([1], 1), "pattern", "1-pattern")
    assert delayed.splitlines()[-1] == "+ ) td={1-pattern}"


def test_runs_pattern_has_runs_of_thirty_of_both_signs():
    import prbs
    bits = prbs.runs()
    assert len(bits) == 127 and bits[0] == 1
    lengths = [(bit, len(list(group))) for bit, group in itertools.groupby(bits)]
    assert max(length for _, length in lengths) == 30
    assert {(1, 30), (0, 30)} <= set(lengths)
    # every run of 30 is followed by a single bit
    assert all(lengths[index + 1][1] == 1 for index, (_, length) in enumerate(lengths[:-1]) if length == 30)
    assert len(lengths) == len(prbs.RUN_LENGTHS) == 21


INCLUDES = Path(__file__).resolve().parents[1] / "benches"
NOMINAL = {"in_cm": 1.2, "in_swing": 0.1, "in_ramp": 0.5e-9, "burst_start": 1e-6}


def sources(text, values):
    """{name: (corners [(time, volts)], delay)} of every PWL source of an include, its expressions evaluated."""
    found = {}
    for block in re.findall(r"^(v\w+) .*? pwl\(\n(.*?)^\+ \)(?: td=\{([^}]*)\})?$", text, re.M | re.S):
        name, body, delay = block
        corners = [tuple(evaluate(term, values) for term in re.findall(r"\{([^}]*)\}", line))
                   for line in body.splitlines()]
        found[name] = (corners, evaluate(delay, values) if delay else 0.0)
    return found


def level(corners, delay, time):
    times = [corner[0] + delay for corner in corners]
    if time <= times[0]:
        return corners[0][1]
    if time >= times[-1]:
        return corners[-1][1]
    return float(np.interp(time, times, [corner[1] for corner in corners]))


@pytest.mark.parametrize("unit_interval_ns", [4.0, 8.0])
@pytest.mark.parametrize("pattern", [0, 1])
def test_includes_in_series_give_the_chosen_burst(pattern, unit_interval_ns):
    import prbs
    values = NOMINAL | {"pattern": pattern, "unit_interval": unit_interval_ns * 1e-9}
    found = sources((INCLUDES / "channel_stimulus.inc").read_text(), values)
    found |= sources((INCLUDES / "channel_runs.inc").read_text(), values)
    assert set(found) == {"vsig_p", "vsig_n", "vruns_p", "vruns_n"}
    expected = prbs.runs() if pattern else prbs.prbs7()
    for index, bit in enumerate([0] + expected + [0]):
        # idle zero, the burst mid-bit, and idle again
        time = (1000 + (index - 0.5) * unit_interval_ns) * 1e-9 if index else 500e-9
        positive = sum(level(*found[name], time) for name in ("vsig_p", "vruns_p"))
        negative = sum(level(*found[name], time) for name in ("vsig_n", "vruns_n"))
        assert positive - negative == pytest.approx(0.2 if bit else -0.2, abs=1e-9), index
        assert (positive + negative) / 2 == pytest.approx(1.2, abs=1e-9), index
    # the idle one of the pair is zero and sets no corner inside the deck's run
    idle = ("vruns_p", "vruns_n") if not pattern else ("vsig_p", "vsig_n")
    for name in idle:
        corners, delay = found[name]
        assert all(volts == 0 for _, volts in corners)
    end = (1000 + 127 * unit_interval_ns + 22) * 1e-9
    if not pattern:
        assert all(time + found["vruns_p"][1] > end for time, _ in found["vruns_p"][0])


def test_runs_edges_known_times():
    values = NOMINAL | {"pattern": 1, "unit_interval": 4e-9}
    corners, delay = sources((INCLUDES / "channel_runs.inc").read_text(), values)["vruns_p"]
    assert delay == 0
    # rises at 1000 ns, falls after 30 bits, rises after one
    assert corners[1:7] == [pytest.approx(pair) for pair in ((1000e-9, 1.1), (1000.5e-9, 1.3), (1120e-9, 1.3),
                                                              (1120.5e-9, 1.1), (1124e-9, 1.1), (1124.5e-9, 1.3))]
    assert corners[-1][0] < 1530e-9
    slow = sources((INCLUDES / "channel_runs.inc").read_text(), values | {"unit_interval": 8e-9})["vruns_p"][0]
    assert slow[3:5] == [pytest.approx(pair) for pair in ((1240e-9, 1.3), (1240.5e-9, 1.1))]
    assert slow[-1][0] == pytest.approx(2016.5e-9)


def run_prbs(*arguments):
    script = INCLUDES / "prbs.py"
    return subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True)


def test_committed_includes_are_the_generator_output():
    assert run_prbs().stdout == (INCLUDES / "channel_stimulus.inc").read_text()
    assert run_prbs("--runs").stdout == (INCLUDES / "channel_runs.inc").read_text()
    for name, option in (("channel_stimulus.inc", ""), ("channel_runs.inc", " --runs")):
        first = (INCLUDES / name).read_text().splitlines()[0]
        assert first.startswith(f"* generated by benches/prbs.py{option}, do not edit")


@pytest.mark.parametrize("arguments", [["abc"], ["1000"], ["--run-length", "30"], ["--runs", "2000"]])
def test_generator_refuses_garbled_arguments(arguments):
    done = run_prbs(*arguments)
    assert done.returncode != 0 and not done.stdout


def test_runs_burst_is_judged():
    import prbs
    bits = prbs.runs()
    transitions = [10.0 + 4.0 * index for index, bit in enumerate(bits) if bit != ([0] + bits)[index]]
    transitions.append(10.0 + 4.0 * len(bits))
    assert len(transitions) == 22
    times, outputs, inputs = waveform(transitions, [1.8] * 22, step=0.05, length=540.0)
    figures = pulses.judge(times, outputs, inputs, VDD, FAST)
    assert figures["pulse_errors"] == 0 and figures["transitions"] == 22
    assert figures["pulse_width_ns"] == pytest.approx(1.8, abs=0.06)
    assert pulses.judge(*waveform(transitions, [3.6] * 22, step=0.05, length=540.0), VDD, FAST)["pulse_errors"] == 22


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(pulses.BadWaveform):
        pulses.read_wrdata(tmp_path / "absent.txt")


def test_a_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0\n1e-9 nan 1e-9 0.1\n2e-9 0 2e-9 0.1\n")
    with pytest.raises(pulses.BadWaveform):
        pulses.read_wrdata(path)
