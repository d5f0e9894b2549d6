import math
import re
import subprocess
import sys
from pathlib import Path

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


def test_stimulus_follows_its_parameters():
    import prbs
    text = prbs.source("vsig_p", "src_p", prbs.points([0, 1, 1, 0], 1e-6, 1))
    values = {"in_cm": 1.2, "in_swing": 0.1, "in_ramp": 0.5e-9}
    corners = [[eval(term, {}, values) for term in re.findall(r"\{([^}]*)\}", line)]
               for line in text.splitlines()[1:-1]]
    assert corners == [pytest.approx(pair) for pair in ([0.0, 1.1], [1004e-9, 1.1], [1004.5e-9, 1.3], [1012e-9, 1.3],
                                                        [1012.5e-9, 1.1])]
    negative = prbs.source("vsig_n", "src_n", prbs.points([0, 1], 0.0, -1))
    assert "dc {in_cm+in_swing}" in negative and negative.splitlines()[3].endswith("{in_cm-in_swing}")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(pulses.BadWaveform):
        pulses.read_wrdata(tmp_path / "absent.txt")


def test_a_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0\n1e-9 nan 1e-9 0.1\n2e-9 0 2e-9 0.1\n")
    with pytest.raises(pulses.BadWaveform):
        pulses.read_wrdata(path)
