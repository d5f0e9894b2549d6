import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "allpass_startup.sp"
CIRCUIT = ROOT / "tests" / "cases" / "startup_known.sp"

# answers of tests/cases/startup_known.sp, in us after each pair's ramp end (10 ns or 100 us)
PAIRS = {
    "bp_fast": ("xapf.bpp", "xapf.bpn", "vcmf", "10e-9", 1.95 - 0.01),
    "lp_fast": ("xapf.lpp", "xapf.lpn", "vcmf", "10e-9", 0.975 - 0.01),
    "out_fast": ("dlypf", "dlynf", "vcmf", "10e-9", 2.925 - 0.01),
    "bp_slow": ("xaps.bpp", "xaps.bpn", "vcms", "100e-6", 0.0),
    "lp_slow": ("xaps.lpp", "xaps.lpn", "vcms", "100e-6", 1.70),
    "out_slow": ("dlyps", "dlyns", "vcms", "100e-6", 0.0),
    "leave": ("leavep", "leaven", "vcmf", "10e-9", None),
    "short": ("shortp", "shortn", "vcmf", "10e-9", None),
    "absent": ("absentp", "absentn", "vcmf", "10e-9", None),
}


def control_block():
    match = re.search(r"^\.control\n(.*?)^\.endc", BENCH.read_text(), re.S | re.M)
    assert match, "no control block in the bench"
    return match.group(1)


def run(tmp_path, pairs):
    entries = {
        "pairs": [pair for pair in pairs],
        "plus": [PAIRS[pair][0] for pair in pairs],
        "minus": [PAIRS[pair][1] for pair in pairs],
        "refs": [PAIRS[pair][2] for pair in pairs],
        "ramp_ends": [PAIRS[pair][3] for pair in pairs],
    }
    control = control_block()
    for name, values in entries.items():
        control, found = re.subn(rf"^set {name} = \(.*?\)\s*$", f"set {name} = ( {' '.join(values)} )", control,
                                 count=1, flags=re.M)
        assert found == 1, f"the bench sets no {name} list"
    deck = tmp_path / "startup.sp"
    deck.write_text(CIRCUIT.read_text() + "\n.control\n" + control + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return result.stdout + result.stderr


def settle_times(output):
    found = re.findall(r"^node pair (\S+)\nsettle_us = (\S+)", output, re.M)
    return [(pair, float(value)) for pair, value in found]


def worst(output):
    return [float(value) for value in re.findall(r"^cm_settle_us = (\S+)", output, re.M)]


def test_settling_times_and_worst(tmp_path):
    pairs = ["bp_fast", "lp_fast", "out_fast", "bp_slow", "lp_slow", "out_slow"]
    output = run(tmp_path, pairs)
    assert settle_times(output) == [(pair, pytest.approx(PAIRS[pair][4], abs=0.01)) for pair in pairs]
    assert worst(output) == [pytest.approx(2.915, abs=0.01)]


@pytest.mark.parametrize("pairs", [["bp_fast", "lp_slow"], ["lp_slow", "bp_fast"]])
def test_worst_in_both_orders(tmp_path, pairs):
    assert worst(run(tmp_path, pairs)) == [pytest.approx(1.94, abs=0.01)]


@pytest.mark.parametrize("pair", ["leave", "short", "absent"])
def test_unsettled_or_missing_pair_fails(tmp_path, pair):
    output = run(tmp_path, ["bp_fast", pair])
    assert re.search(r"error", output, re.I)
    assert worst(output) == []
