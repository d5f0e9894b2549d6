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
    figures = pulses.judge(*waveform(TRANSITIONS, [1.76] * 5), VDD)
    assert figures["pulse_errors"] == 0
    assert figures["transitions"] == 5
    assert figures["pulse_width_ns"] == pytest.approx(1.76, abs=0.02)


def test_width_is_not_halved_or_doubled():
    figures = pulses.judge(*waveform(TRANSITIONS, [1.6] * 5), VDD)
    assert figures["pulse_width_ns"] == pytest.approx(1.6, abs=0.02)
    assert pulses.judge(*waveform(TRANSITIONS, [0.8] * 5), VDD)["pulse_errors"] == 5
    assert pulses.judge(*waveform(TRANSITIONS, [3.2] * 5), VDD)["pulse_errors"] == 5


def test_missing_pulse_counts():
    times, outputs, inputs = waveform(TRANSITIONS, [1.76, 0.0, 1.76, 1.76, 1.76])
    assert pulses.judge(times, outputs, inputs, VDD)["pulse_errors"] == 1


def test_extra_pulse_without_transition_counts():
    times, outputs, inputs = waveform(TRANSITIONS + [], [1.76] * 5)
    outputs = [VDD if 50.0 <= t / NS < 51.7 else v for t, v in zip(times, outputs)]
    assert pulses.judge(times, outputs, inputs, VDD)["pulse_errors"] == 1


def test_runt_and_wide_pulse_count_in_either_order():
    assert pulses.judge(*waveform(TRANSITIONS, [1.76, 0.5, 1.76, 2.6, 1.76]), VDD)["pulse_errors"] == 2
    assert pulses.judge(*waveform(TRANSITIONS, [1.76, 2.6, 1.76, 0.5, 1.76]), VDD)["pulse_errors"] == 2


def test_spread_from_median_counts():
    figures = pulses.judge(*waveform(TRANSITIONS, [1.76, 1.76, 2.05, 1.76, 1.76]), VDD)
    assert figures["pulse_errors"] == 1
    assert figures["pulse_spread_ns"] == pytest.approx(0.29, abs=0.02)


def test_inverted_output_is_not_read_as_clean():
    assert pulses.judge(*waveform(TRANSITIONS, [1.76] * 5, invert=True), VDD)["pulse_errors"] > 0


def test_late_pulse_belongs_to_no_transition():
    assert pulses.judge(*waveform(TRANSITIONS, [1.76] * 5, delay=3.0), VDD)["pulse_errors"] == 10


def test_input_that_never_changes_fails():
    times, outputs, inputs = waveform(TRANSITIONS, [1.76] * 5)
    with pytest.raises(pulses.BadWaveform):
        pulses.judge(times, outputs, [0.2] * len(inputs), VDD)


def run_script(folder, text, vdd="1.8"):
    (folder / "pulses.txt").write_text(text)
    script = Path(__file__).resolve().parents[1] / "benches" / "pulses.py"
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    times, outputs, inputs = waveform(TRANSITIONS, [1.76] * 5)
    text = "\n".join(f"{t:.6e} {o:.4f} {t:.6e} {i:.4f}" for t, o, i in zip(times, outputs, inputs))
    done = run_script(tmp_path, text)
    assert done.returncode == 0
    assert "pulse_errors = 0" in done.stdout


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
    text = prbs.source("vsig_p", "src_p runs_p", prbs.points([0, 1, 1, 0], 1e-6, 1), "(1-pattern)")
    values = {"in_cm": 1.2, "in_swing": 0.1, "in_ramp": 0.5e-9, "pattern": 0}
    corners = [[evaluate(term, values) for term in re.findall(r"\{([^}]*)\}", line)]
               for line in text.splitlines()[1:-1]]
    assert corners == [pytest.approx(pair) for pair in ([0.0, 1.1], [1004e-9, 1.1], [1004.5e-9, 1.3], [1012e-9, 1.3],
                                                        [1012.5e-9, 1.1])]
    negative = prbs.source("vsig_n", "src_n runs_n", prbs.points([0, 1], 0.0, -1), "(1-pattern)")
    assert "dc {(1-pattern)*(in_cm+in_swing)}" in negative
    assert negative.splitlines()[3].endswith("{(1-pattern)*(in_cm-in_swing)}")
    delayed = prbs.source("vruns_p", "runs_p 0", prbs.points([1], 0.0, 1), "pattern", "1-pattern")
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
NOMINAL = {"in_cm": 1.2, "in_swing": 0.1, "in_ramp": 0.5e-9}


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


@pytest.mark.parametrize("pattern", [0, 1])
def test_includes_in_series_give_the_chosen_burst(pattern):
    import prbs
    values = NOMINAL | {"pattern": pattern}
    found = sources((INCLUDES / "channel_stimulus.inc").read_text(), values)
    found |= sources((INCLUDES / "channel_runs.inc").read_text(), values)
    assert set(found) == {"vsig_p", "vsig_n", "vruns_p", "vruns_n"}
    expected = prbs.runs() if pattern else prbs.prbs7()
    for index, bit in enumerate([0] + expected + [0]):
        # idle zero, the burst mid-bit, and idle again
        time = (1000 + (index - 1) * 4 + 2) * 1e-9 if index else 500e-9
        positive = sum(level(*found[name], time) for name in ("vsig_p", "vruns_p"))
        negative = sum(level(*found[name], time) for name in ("vsig_n", "vruns_n"))
        assert positive - negative == pytest.approx(0.2 if bit else -0.2, abs=1e-9), index
        assert (positive + negative) / 2 == pytest.approx(1.2, abs=1e-9), index
    # the idle one of the pair is zero and sets no corner inside the deck's 1530 ns
    idle = ("vruns_p", "vruns_n") if not pattern else ("vsig_p", "vsig_n")
    for name in idle:
        corners, delay = found[name]
        assert all(volts == 0 for _, volts in corners)
    if not pattern:
        assert all(time + found["vruns_p"][1] > 1530e-9 for time, _ in found["vruns_p"][0])


def test_runs_edges_known_times():
    values = NOMINAL | {"pattern": 1}
    corners, delay = sources((INCLUDES / "channel_runs.inc").read_text(), values)["vruns_p"]
    assert delay == 0
    # rises at 1000 ns, falls after 30 bits, rises after one
    assert corners[1:7] == [pytest.approx(pair) for pair in ((1000e-9, 1.1), (1000.5e-9, 1.3), (1120e-9, 1.3),
                                                              (1120.5e-9, 1.1), (1124e-9, 1.1), (1124.5e-9, 1.3))]
    assert corners[-1][0] < 1530e-9


def run_prbs(*arguments):
    script = INCLUDES / "prbs.py"
    return subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True)


def test_committed_includes_are_the_generator_output():
    assert run_prbs().stdout == (INCLUDES / "channel_stimulus.inc").read_text()
    assert run_prbs("--runs").stdout == (INCLUDES / "channel_runs.inc").read_text()
    first = (INCLUDES / "channel_runs.inc").read_text().splitlines()[0]
    assert first.startswith("* generated by benches/prbs.py --runs 1000:")


@pytest.mark.parametrize("arguments", [["abc"], ["-5"], ["nan"], ["--run-length", "30"], ["1000", "2000"]])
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
    figures = pulses.judge(times, outputs, inputs, VDD)
    assert figures["pulse_errors"] == 0 and figures["transitions"] == 22
    assert figures["pulse_width_ns"] == pytest.approx(1.8, abs=0.06)
    assert pulses.judge(*waveform(transitions, [3.6] * 22, step=0.05, length=540.0), VDD)["pulse_errors"] == 22


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(pulses.BadWaveform):
        pulses.read_wrdata(tmp_path / "absent.txt")


def test_a_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0\n1e-9 nan 1e-9 0.1\n2e-9 0 2e-9 0.1\n")
    with pytest.raises(pulses.BadWaveform):
        pulses.read_wrdata(path)
