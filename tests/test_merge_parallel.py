import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_parallel  # noqa: E402

KNOWN = (ROOT / "tests" / "cases" / "merge_known.spice").read_text().splitlines()


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] in "XC"}


def fields(device):
    return dict(field.split("=") for field in device[6:])


def test_parallel_fingers_become_one_device_with_the_junction_totals():
    merged = devices(merge_parallel.merge(KNOWN))
    assert set(merged) == {"X0", "X3", "X4", "C0"}
    finger = merged["X0"]
    assert finger[1:6] == ["out", "inp", "t", "vss", "sky130_fd_pr__nfet_01v8"]
    values = fields(finger)
    assert values["m"] == "3"
    # the kit divides the one mismatch draw of an instance by sqrt(mult): three fingers, sqrt(3)
    assert values["mult"] == "3"
    # X1 is drawn with source and drain exchanged, so its as belongs with the others' ad
    assert float(values["ad"]) * 3 == pytest.approx(0.3 + 0.1 + 0.2, rel=1e-5)
    assert float(values["as"]) * 3 == pytest.approx(0.5 + 0.7 + 0.3, rel=1e-5)
    assert float(values["pd"]) * 3 == pytest.approx(2 + 1 + 2, rel=1e-5)
    assert float(values["ps"]) * 3 == pytest.approx(3 + 5 + 2, rel=1e-5)
    assert "m" not in fields(merged["X3"])
    assert "mult" not in fields(merged["X3"])


def test_other_lines_pass_unchanged():
    merged = merge_parallel.merge(KNOWN)
    assert "X4 vdd out vss sky130_fd_pr__res_high_po_0p69 l=2" in merged
    assert "C0 out vss 1.5f" in merged
    assert merged[-1] == ".ends pair"


def test_another_length_is_not_merged():
    lines = [line.replace("l=0.5", "l=1") if line.startswith("X2 ") else line for line in KNOWN]
    merged = devices(merge_parallel.merge(lines))
    assert fields(merged["X0"])["m"] == "2"
    assert fields(merged["X0"])["mult"] == "2"
    assert fields(merged["X2"])["l"] == "1"
    assert "m" not in fields(merged["X2"])


@pytest.mark.parametrize("line", [
    "X9 out inp t vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 w=1 l=0.5",
    "X9 out inp t vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=x w=1 l=0.5",
    "X9 out inp t vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=1 l=0.5 nf",
    "X9 out inp t vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=1 l=0.5 m=2",
    "X9 out inp t vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=1 l=0.5 mult=2",
])
def test_a_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge_parallel.merge(KNOWN[:-1] + [line, KNOWN[-1]])


def test_a_netlist_without_its_end_fails():
    with pytest.raises(ValueError):
        merge_parallel.merge(KNOWN[:-1])
    with pytest.raises(ValueError):
        merge_parallel.merge([line for line in KNOWN if not line.startswith(".subckt")])


def test_a_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
