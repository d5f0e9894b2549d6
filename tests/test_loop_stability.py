import cmath
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop_stability.sp"
CIRCUIT = ROOT / "tests" / "cases" / "loop_known.sp"

# element values of tests/cases/loop_known.sp: g, r1, c1, a2, ro, ry, cy
LOOPS = {
    "fast": (1e-3, 100e3, 10e-12, 1.0, 10e3, 10e3, 1e-12),
    "slow": (1e-3, 1e6, 10e-12, 1.0, 10e3, 10e3, 10e-12),
}


def loop_gain(values, frequency):
    g, r1, c1, a2, ro, ry, cy = values
    s = 2j * math.pi * frequency
    return g * r1 * a2 / (1 + s * r1 * c1) * ry / (ry + ro + s * ro * ry * cy)


def expected(values):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(values, middle)) > 1:
            low = middle
        else:
            high = middle
    margin = 180 + math.degrees(cmath.phase(loop_gain(values, low)))
    dc_gain = 20 * math.log10(abs(loop_gain(values, 0.1)))
    return margin, low / 1e6, dc_gain


def control_block():
    text = BENCH.read_text()
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.S | re.M)
    assert match, "no control block in the bench"
    return match.group(1)


def run(tmp_path, tags):
    control = control_block()
    entries = {
        "tags": " ".join(tags),
        "paths": " ".join("x" + tag for tag in tags),
        "xnets": " ".join("x" for _ in tags),
        "ynets": " ".join("y" for _ in tags),
    }
    for name, value in entries.items():
        control, found = re.subn(rf"^set {name} = \(.*\)$", f"set {name} = ( {value} )", control, flags=re.M)
        assert found == 1, f"the bench sets no {name} list"
    control, found = re.subn(r"^set count = \d+$", f"set count = {len(tags)}", control, flags=re.M)
    assert found == 1, "the bench sets no loop count"
    control, found = re.subn(r"^set codes = \(.*\)$", "set codes = ( 0 )", control, flags=re.M)
    assert found == 1, "the bench sets no trim codes"
    deck = tmp_path / "loop.sp"
    deck.write_text(CIRCUIT.read_text() + "\n.control\n" + control + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return result.stdout + result.stderr


def figures(output, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)", output, re.M)]


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_known_loops_in_both_orders(tmp_path, order):
    output = run(tmp_path, order)
    margins = figures(output, "phase_margin_deg")
    assert len(margins) == 2, output
    for tag, margin in zip(order, margins):
        want_margin, want_ugf, want_gain = expected(LOOPS[tag])
        assert margin == pytest.approx(want_margin, abs=0.5)
        assert figures(output, f"ugf_{tag}_mhz") == [pytest.approx(want_ugf, rel=0.01)]
        assert figures(output, f"dc_gain_{tag}_db") == [pytest.approx(want_gain, abs=0.1)]


def test_answers_differ():
    # the two loops must be told apart, or the ordering test proves nothing
    assert expected(LOOPS["fast"])[0] - expected(LOOPS["slow"])[0] > 20


def test_loop_below_unity_prints_no_margin(tmp_path):
    output = run(tmp_path, ["fast", "weak"])
    assert len(figures(output, "phase_margin_deg")) == 1
    assert not figures(output, "ugf_weak_mhz")
    assert re.search(r"error", output, re.I)


def test_positive_feedback_reads_no_margin(tmp_path):
    output = run(tmp_path, ["positive"])
    margins = figures(output, "phase_margin_deg")
    assert len(margins) == 1
    assert margins[0] <= 0


def test_missing_probe_fails(tmp_path):
    output = run(tmp_path, ["absent"])
    assert not figures(output, "phase_margin_deg")
    assert re.search(r"error", output, re.I)
