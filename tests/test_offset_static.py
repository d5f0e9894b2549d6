import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
import offset_static  # noqa: E402
from allpass_delay import MeasureError  # noqa: E402

FOUND = {"a": 40, "b": 20}


def static_run(tmp_path, found=FOUND, held=None, offset_a=-3.3e-3, offset_b=9.7e-3, step_b=0.9e-3):
    """The static deck on blocks whose paths trip at offset + (code - 32) times a step, 0.5 mV on path a."""
    header = tmp_path / "header.spice"
    header.write_text(f".temp 27\n.param vdd=1.8\n.param offset_a={offset_a} step_a=0.5e-3 offset_b={offset_b} step_b={step_b}\n")
    deck = tmp_path / "static.sp"
    deck.write_text(offset_static.static_deck(header, CASES / "static_known.sp", CASES / "kit_stubs.sp", held or found))
    return offset_static.measure_static(deck, found)


def static_log(**changes):
    values = {}
    for state, codes, trips in (("held", FOUND, (7e-4, -1.1e-3)), ("untrimmed", {"a": 32, "b": 32}, (-3.3e-3, 9.7e-3))):
        for path, trip in zip("ab", trips):
            values.update({f"code_{path}_{state}": codes[path], f"near_{path}_{state}": trip * 1.0025,
                           f"last_{path}_{state}": trip * 1.0025, f"trip_{path}_{state}": trip})
    values.update(changes)
    return "".join(f"{name}  =  {value:e}\n" for name, value in values.items() if value is not None)


def test_known_trips_read_back_by_path_and_sign(tmp_path):
    trips = static_run(tmp_path)
    assert trips["a", "held"] == pytest.approx(0.7, abs=0.003)
    assert trips["b", "held"] == pytest.approx(-1.1, abs=0.003)
    assert trips["a", "untrimmed"] == pytest.approx(-3.3, abs=0.003)
    assert trips["b", "untrimmed"] == pytest.approx(9.7, abs=0.003)


def test_trip_outside_the_sweep_fails(tmp_path):
    # held at 8 mV + 4 mV, beyond the sweep of 8 mV either side
    with pytest.raises(MeasureError, match="path a at code 40: no crossing"):
        static_run(tmp_path, offset_a=8e-3)


def test_untrimmed_trip_outside_the_sweep_fails(tmp_path):
    # held at code 2 on a 2.5 mV step, path b trips at zero and untrimmed at 75 mV, beyond the sweep of 70 mV
    with pytest.raises(MeasureError, match="path b at code 32: no crossing"):
        static_run(tmp_path, found={"a": 40, "b": 2}, offset_b=75e-3, step_b=2.5e-3)


def test_held_code_other_than_found_fails(tmp_path):
    with pytest.raises(MeasureError, match="code 41 held, not 40"):
        static_run(tmp_path, held={"a": 41, "b": 20})
    with pytest.raises(MeasureError, match="path b: code 33 held, not 32"):
        offset_static.static_trips(static_log(code_b_untrimmed=33), FOUND)


def test_missing_or_repeated_figure_fails():
    assert offset_static.static_trips(static_log(), FOUND)["b", "held"] == pytest.approx(-1.1)
    with pytest.raises(MeasureError, match="trip_b_held is printed 0 times"):
        offset_static.static_trips(static_log(trip_b_held=None), FOUND)
    with pytest.raises(MeasureError, match="no crossing"):
        offset_static.static_trips(static_log(near_a_untrimmed=None) + " meas dc near_a_untrimmed when v(dnow)=0.9 rise=1 failed!\n",
                                   FOUND)
    with pytest.raises(MeasureError, match="trip_a_untrimmed is printed 2 times"):
        offset_static.static_trips(static_log() + "trip_a_untrimmed = 1e-3\n", FOUND)
    with pytest.raises(MeasureError, match="printed 0 times"):
        drift.figures("trim_a_code = 31\n", drift.CALIBRATE)


def test_second_crossing_fails():
    with pytest.raises(MeasureError, match="more than once"):
        offset_static.static_trips(static_log(last_a_held=1.5e-3), FOUND)


def test_found_code_must_be_whole():
    assert offset_static.found_codes({"trim_a_code": 31.0, "trim_b_code": 40.02}) == {"a": 31, "b": 40}
    with pytest.raises(MeasureError, match="path b"):
        offset_static.found_codes({"trim_a_code": 31.0, "trim_b_code": 40.5})


def test_static_deck_draws_in_the_order_of_slicer_cal(tmp_path):
    paths = (tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "k.spice")
    static = offset_static.static_deck(*paths, {"a": 17, "b": 45})
    assert ".param code_a=17 code_b=45" in static and "code_a=32" not in static

    def instances(text):
        body = text[text.index(".ends frontend"):]
        return re.findall(r"(?im)^(x\S+)\s", body)

    assert instances(static) == instances(drift.deck("slicer_cal.sp", *paths))
    assert instances(static) == instances(drift.deck("slicer_hold.sp", *paths))


def test_figures_printed_per_path(monkeypatch, capsys, tmp_path):
    calibration = {"trim_a_code": 31.0, "trim_b_code": 40.0, "a_up": 2e-3, "a_down": 1e-3, "b_up": -3e-3, "b_down": -4e-3,
                   "a_up_cal": 0.5e-3, "a_down_cal": 0.3e-3, "b_up_cal": -0.2e-3, "b_down_cal": -0.6e-3}
    trips = {("a", "held"): 0.45, ("b", "held"): -1.2, ("a", "untrimmed"): 1.6, ("b", "untrimmed"): -3.4}
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n")):
        monkeypatch.setenv(name, str(value))
    (tmp_path / "n").write_text("")
    monkeypatch.setattr(offset_static, "kit_cells", lambda text, names: "")
    monkeypatch.setattr(offset_static, "simulate", lambda folder, name, text, names: calibration)
    monkeypatch.setattr(offset_static, "measure_static", lambda path, codes: trips)
    offset_static.main()
    out = capsys.readouterr().out
    assert re.findall(r"(?m)^offset_after_mv = (\S+)$", out) == ["0.4500", "1.2000"]
    figures = drift.figures(out, ("code_a", "code_b", "offset_b_static_mv", "untrimmed_a_static_mv", "offset_b_ramp_mv",
                                  "untrimmed_b_ramp_mv"))
    assert figures == {"code_a": 31, "code_b": 40, "offset_b_static_mv": -1.2, "untrimmed_a_static_mv": 1.6,
                       "offset_b_ramp_mv": pytest.approx(-0.4), "untrimmed_b_ramp_mv": pytest.approx(-3.5)}


def test_failed_bench_exits_with_a_message(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "absent.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/offset_static.py")], capture_output=True, text=True,
                          env=env, cwd=ROOT)
    assert done.returncode != 0
    assert done.stderr.startswith("offset_static: ") and not done.stdout
