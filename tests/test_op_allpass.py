import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "op_allpass.sp"
CIRCUIT = ROOT / "tests" / "cases" / "op_known.sp"

# answers of tests/cases/op_known.sp
CM_ERROR_MV = {"a": 30.0, "b": 40.0}
NODES = {"a": ("xap.ap", "xap.an"), "b": ("xap.bp", "xap.bn")}
MARGIN_MV = {"xap.xnsat": 700.0, "xap.xntri": -200.0, "xap.xpsat": 700.0, "xap.xptri": -200.0}
# 20 uA into the diode, 2.25 uA through xpsat and 1.25 uA through xptri, all from 1.8 V
SUPPLY_MW = 1.8 * (20 + 2.25 + 1.25) * 1e-3


def control_block():
    match = re.search(r"^\.control\n(.*?)^\.endc", BENCH.read_text(), re.S | re.M)
    assert match, "no control block in the bench"
    return match.group(1)


def run(tmp_path, pairs, nmos, pmos, circuit=None, plus=None, minus=None):
    entries = {
        "pairs": " ".join(pairs),
        "plus": " ".join(plus or [NODES[pair][0] for pair in pairs]),
        "minus": " ".join(minus or [NODES[pair][1] for pair in pairs]),
        "nmos": " ".join(nmos),
        "pmos": " ".join(pmos),
    }
    control = control_block()
    for name, value in entries.items():
        control, found = re.subn(rf"^set {name} = \(.*?\)\s*$", f"set {name} = ( {value} )", control, count=1,
                                 flags=re.M | re.S)
        assert found == 1, f"the bench sets no {name} list"
    deck = tmp_path / "op.sp"
    deck.write_text((circuit or CIRCUIT.read_text()) + "\n.control\n" + control + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return result.stdout + result.stderr


def figures(output, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)", output, re.M)]


def labelled(output, label, name):
    """Each value printed under name, with the echo line just above it."""
    found = re.findall(rf"^{label} (\S+)\n{name} = (\S+)", output, re.M)
    return [(key, float(value)) for key, value in found]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_common_mode_error_of_each_pair_in_both_orders(tmp_path, order):
    output = run(tmp_path, order, ["xap.xnsat"], ["xap.xpsat"])
    assert labelled(output, "node pair", "cm_error_mv") == [(pair, pytest.approx(CM_ERROR_MV[pair], abs=1e-6))
                                                           for pair in order]


@pytest.mark.parametrize("reverse", [False, True])
def test_margins_follow_their_devices_in_both_orders(tmp_path, reverse):
    nmos, pmos = ["xap.xnsat", "xap.xntri"], ["xap.xpsat", "xap.xptri"]
    if reverse:
        nmos, pmos = nmos[::-1], pmos[::-1]
    output = run(tmp_path, ["a"], nmos, pmos)
    assert labelled(output, "device", "margin_mv") == [(device, pytest.approx(MARGIN_MV[device], abs=0.01))
                                                      for device in nmos + pmos]


def test_offset_sign_and_supply(tmp_path):
    output = run(tmp_path, ["a"], ["xap.xnsat"], ["xap.xpsat"])
    assert figures(output, "offset_out_mv") == [pytest.approx(1.0, abs=1e-6)]
    assert figures(output, "supply_mw") == [pytest.approx(SUPPLY_MW, rel=1e-3)]
    swapped = CIRCUIT.read_text().replace("vdlyp dlyp 0 1.2005", "vdlyp dlyp 0 1.1995").replace(
        "vdlyn dlyn 0 1.1995", "vdlyn dlyn 0 1.2005")
    output = run(tmp_path, ["a"], ["xap.xnsat"], ["xap.xpsat"], circuit=swapped)
    assert figures(output, "offset_out_mv") == [pytest.approx(-1.0, abs=1e-6)]


def test_missing_device_fails(tmp_path):
    output = run(tmp_path, ["a"], ["xap.xnsat", "xap.absent"], ["xap.xpsat"])
    assert re.search(r"error", output, re.I)
    assert [device for device, _ in labelled(output, "device", "margin_mv")] != ["xap.xnsat", "xap.absent", "xap.xpsat"]


def test_missing_node_fails(tmp_path):
    output = run(tmp_path, ["a", "b"], ["xap.xnsat"], ["xap.xpsat"], plus=["xap.ap"], minus=["xap.an"])
    assert re.search(r"error", output, re.I)
    assert len(figures(output, "cm_error_mv")) < 2
