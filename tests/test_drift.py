import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
import drift_table  # noqa: E402


def sample_log(held_a_hot=0.9, held_a_cold=-0.4, held_b_hot=0.3, held_b_cold=1.1, untrimmed_shift=0.0):
    values = {
        "code_a_cold": 30, "code_a_hot": 31, "code_b_cold": 40, "code_b_hot": 38,
        "offset_a_cold_mv": 0.2, "offset_a_hot_mv": -0.3, "offset_b_cold_mv": 0.4, "offset_b_hot_mv": -0.1,
        "offset_a_cold_at_hot_mv": held_a_hot, "offset_a_hot_at_cold_mv": held_a_cold,
        "offset_b_cold_at_hot_mv": held_b_hot, "offset_b_hot_at_cold_mv": held_b_cold,
    }
    for path in "ab":
        for end in ("cold", "hot"):
            values[f"untrimmed_{path}_{end}_mv"] = 5.0
            values[f"untrimmed_{path}_{end}_held_mv"] = 5.0 + untrimmed_shift
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def runs(tmp_path, logs):
    for name, text in logs.items():
        (tmp_path / name).mkdir()
        if text is not None:
            (tmp_path / name / "command.log").write_text(text)
    return tmp_path


def test_worst_residual_in_either_order():
    worst, same = drift_table.check(drift_table.parse(sample_log(0.9, -1.2, 0.3, 0.2)))
    assert worst == {"a": pytest.approx(1.2), "b": pytest.approx(0.3)}
    worst, _ = drift_table.check(drift_table.parse(sample_log(-1.2, 0.9, 0.2, -0.3)))
    assert worst == {"a": pytest.approx(1.2), "b": pytest.approx(0.3)}
    assert same == pytest.approx(0.0)


def test_table_counts_residuals_beyond_the_limit(tmp_path):
    text, failed = drift_table.table(runs(tmp_path, {
        "tt_sample_1": sample_log(),
        "tt_sample_2": sample_log(held_b_cold=-1.7),
        "ss_cold_sample_1": sample_log(held_a_hot=1.6),
    }))
    assert failed
    assert "Residuals beyond 1.5 mV: 2 of 12." in text
    assert "path a 1.600 mV, path b 1.700 mV" in text
    assert text.count("\ntt ") == 2 and text.count("\nss_cold ") == 1


def test_clean_table_passes(tmp_path):
    text, failed = drift_table.table(runs(tmp_path, {"tt_sample_1": sample_log(), "tt_sample_2": sample_log()}))
    assert not failed
    assert "Residuals beyond 1.5 mV: 0 of 8." in text and "Failed runs: none." in text


def test_another_mismatch_draw_is_a_failure(tmp_path):
    text, failed = drift_table.table(runs(tmp_path, {"tt_sample_1": sample_log(untrimmed_shift=0.4)}))
    assert failed and "another mismatch draw" in text


def test_missing_or_garbled_run_is_listed_as_failed(tmp_path):
    garbled = sample_log().replace("code_b_hot = 38", "code_b_hot = x")
    text, failed = drift_table.table(runs(tmp_path, {
        "tt_sample_1": sample_log(), "tt_sample_2": None, "tt_sample_3": garbled,
        "tt_sample_4": sample_log() + "code_a_cold = 31\n",
    }))
    assert failed
    assert "tt sample 2: no figures" in text and "tt sample 3: no figures" in text and "tt sample 4: no figures" in text
    assert "0 of 4." in text


def test_no_runs_fail(tmp_path):
    with pytest.raises(drift_table.DriftError):
        drift_table.table(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches/drift_table.py"), str(tmp_path / "absent")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_figures_of_a_log():
    log = "a_up                =  8.709521e-03\nb_up = -1.5e-3\noffset = 2\n"
    assert drift.figures(log, ("a_up", "b_up")) == {"a_up": pytest.approx(8.709521e-3), "b_up": pytest.approx(-1.5e-3)}
    with pytest.raises(drift.MeasureError):
        drift.figures(log, ("a_down",))
    with pytest.raises(drift.MeasureError):
        drift.figures(log + "a_up = 1\n", ("a_up",))
    with pytest.raises(drift.MeasureError):
        drift.figures("a_up = x\n", ("a_up",))


def test_offset_keeps_its_sign_and_unit():
    assert drift.offset_mv(0.004, 0.002) == pytest.approx(3.0)
    assert drift.offset_mv(-0.004, -0.002) == pytest.approx(-3.0)


def test_header_moves_temperature_only():
    moved = drift.header_at(".option seed=3\n.temp 27\n.param vdd=1.62\n", -20)
    assert ".temp -20" in moved and ".option seed=3" in moved and ".param vdd=1.62" in moved
    with pytest.raises(drift.MeasureError):
        drift.header_at(".param vdd=1.8\n", 85)


def test_hold_deck_takes_the_codes(tmp_path):
    text = drift.deck("slicer_hold.sp", tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "k.spice",
                      ".param code_a=17 code_b=45")
    assert ".param code_a=17 code_b=45" in text and "code_a=32" not in text
    assert ".subckt frontend" in text and ".include ../cells" not in text
    assert text.index("xbcal ") < text.index("xfe ")
