import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import input_window  # noqa: E402
import plot_window  # noqa: E402
from plot_common import PlotError  # noqa: E402

SWEEPS = ["corners --at in_swing=0.05,0.2 --at in_cm=1.05,1.35", "runs --at pattern=1",
          "amplitude --at in_swing=0.075,0.1,0.125,0.15", "common_mode --at in_cm=1.05,1.35"]
CORNERS = ["tt", "ss_hot"]
# mean pulse (ns) of the amplitude sweep, a corner each; tt moves 80 ps at 600 mV, ss_hot 30 ps at 300 mV
MEANS = {"tt": {0.075: 1.80, 0.1: 1.83, 0.125: 1.85, 0.15: 1.91}, "ss_hot": {0.075: 1.93, 0.1: 1.90, 0.125: 1.89,
                                                                              0.15: 1.88}}


def write_run(folder, mean=1.83, errors=0, spread=0.015, code=6, post=None, log=None):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post if post is not None else
                                     f"pulse_errors = {errors}\ntransitions = 64\npulses = 64\n"
                                     f"pulse_width_ns = {mean}\npulse_spread_ns = {spread}\n")
    (folder / "run.log").write_text(log if log is not None else
                                    f"Circuit: channel\ndtrim_code = {code:.10e}\ntrim_pulse_ns = 1.831\n")


def window_runs(root, skip=(), **changes):
    """Folders as signoff names them: CORNER_PARAMETER_VALUE, parameters in alphabetical order, floats."""
    for corner in CORNERS:
        for swing in (0.05, 0.2):
            for cm in (1.05, 1.35):
                write_run(root / "corners" / "spec" / "channel" / f"{corner}_in_cm_{cm}_in_swing_{swing}",
                          mean=1.7 + swing, errors=3 if cm == 1.35 else 0)
        write_run(root / "runs" / "spec" / "channel" / f"{corner}_pattern_1.0", mean=1.84)
        for swing, mean in MEANS[corner].items():
            name = f"{corner}_in_swing_{swing}"
            if name not in skip:
                write_run(root / "amplitude" / "spec" / "channel" / name, **({"mean": mean} | changes.get(name, {})))
        for cm, mean in ((1.05, 1.75), (1.35, 2.05)):
            write_run(root / "common_mode" / "spec" / "channel" / f"{corner}_in_cm_{cm}", mean=mean, errors=int(cm > 1.3))
    return root


def sweeps():
    return [input_window.parse_sweep(text) for text in SWEEPS]


def row(runs, sweep, corner, **parameters):
    matches = [run for name, where, given, run in runs if name == sweep and where == corner
               and all(input_window.same(given[key], value) for key, value in parameters.items())]
    assert len(matches) == 1
    return matches[0]


# sweeps and folder names

def test_sweep_as_signoff_takes_it():
    assert input_window.parse_sweep(SWEEPS[0]) == ("corners", {"in_swing": [0.05, 0.2], "in_cm": [1.05, 1.35]})
    assert input_window.parse_sweep("runs --at pattern=1") == ("runs", {"pattern": [1.0]})
    assert len(input_window.combinations({"in_swing": [0.05, 0.2], "in_cm": [1.05, 1.35]})) == 4


@pytest.mark.parametrize("text", ["", "--at in_cm=1.2", "cm --at", "cm in_cm=1.2", "cm --at vdd=1.8",
                                  "cm --at in_cm=1.2,x", "cm --at in_cm=nan", "cm --at in_cm=", "cm --at in_cm=1 --at in_cm=2", "cm"])
def test_garbled_sweep_fails(text):
    with pytest.raises(input_window.WindowError):
        input_window.parse_sweep(text)


def test_folder_names():
    names = ["in_cm", "in_swing"]
    assert input_window.folder_parameters("tt_in_cm_1.05_in_swing_0.2", "tt", names) == {"in_cm": 1.05, "in_swing": 0.2}
    assert input_window.folder_parameters("ss_hot_in_ramp_6.25e-11", "ss_hot", ["in_ramp"]) == {"in_ramp": 6.25e-11}
    assert input_window.folder_parameters("ss_hot_in_cm_1.05", "ss", names) is None
    assert input_window.folder_parameters("tt_in_cm_x", "tt", names) is None
    assert input_window.folder_parameters("tt_vdd_1.8", "tt", names) is None
    assert input_window.folder_parameters("tt", "tt", ["pattern"]) == {}


# runs and their figures

def test_known_runs(tmp_path):
    runs = input_window.collect(window_runs(tmp_path), CORNERS, sweeps())
    assert len(runs) == 2 * (4 + 1 + 4 + 2)
    assert not [run for *_, run in runs if "failed" in run]
    corner = row(runs, "corners", "ss_hot", in_swing=0.2, in_cm=1.35)
    assert corner == {"pulse_errors": 3, "transitions": 64, "pulse_width_ns": pytest.approx(1.9),
                      "pulse_spread_ns": 0.015, "dtrim_code": 6}
    assert row(runs, "runs", "tt", pattern=1)["pulse_width_ns"] == 1.84
    nominal = [given for name, _, given, _ in runs if name == "amplitude"][1]
    assert nominal == {"in_cm": 1.2, "in_swing": 0.1, "in_ramp": 5e-10, "pattern": 0}


def test_amplitude_move_known(tmp_path):
    runs = input_window.collect(window_runs(tmp_path), CORNERS, sweeps())
    tt = input_window.curve(runs, "tt", "amplitude")
    assert [x for x, _ in tt] == pytest.approx([300, 400, 500, 600])
    assert input_window.largest_move(tt) == (pytest.approx(80.0), "")
    assert input_window.largest_move(input_window.curve(runs, "ss_hot", "amplitude")) == (pytest.approx(30.0), "")
    common_mode = input_window.curve(runs, "tt", "common_mode")
    assert [(x, run["pulse_width_ns"]) for x, run in common_mode] == [(1.05, 1.75), (1.2, 1.83), (1.35, 2.05)]
    text = input_window.report(tmp_path, CORNERS, sweeps())
    assert "| tt | 1.8000 | 1.8300 | 1.8500 | 1.9100 | 80.0 | no |" in text
    assert "| ss_hot | 1.9300 | 1.9000 | 1.8900 | 1.8800 | 30.0 | yes |" in text


@pytest.mark.parametrize("damage, reason", [
    ("folder", "no run folder"),
    ("post", "no post.log"),
    ("log", "no run.log"),
    ("garbled", "pulse_errors is x"),
    ("nan", "pulse_errors is nan"),
    ("code", "dtrim_code not printed"),
])
def test_missing_or_garbled_run_is_failed_never_zero(tmp_path, damage, reason):
    window_runs(tmp_path, skip=("tt_in_swing_0.15",) if damage == "folder" else ())
    folder = tmp_path / "amplitude" / "spec" / "channel" / "tt_in_swing_0.15"
    if damage in ("post", "log"):
        (folder / f"{'post' if damage == 'post' else 'run'}.log").unlink()
    if damage in ("garbled", "nan"):
        (folder / "post.log").write_text(f"pulse_errors = {'x' if damage == 'garbled' else 'nan'}\ntransitions = 64\n")
    if damage == "code":
        (folder / "run.log").write_text("Circuit: channel\nError: the trim search failed\n")
    runs = input_window.collect(tmp_path, CORNERS, sweeps())
    assert row(runs, "amplitude", "tt", in_swing=0.15) == {"failed": reason}
    move, why = input_window.largest_move(input_window.curve(runs, "tt", "amplitude"))
    assert move is None and "600" in why
    text = input_window.report(tmp_path, CORNERS, sweeps())
    assert f"| amplitude | 600 | 1.2 | 400 | PRBS7 | tt | failed: {reason} |" in text
    assert "| tt | 1.8000 | 1.8300 | 1.8500 | failed | failed:" in text
    assert "1 without a result" in text


def test_missing_reference_fails_the_move(tmp_path):
    runs = input_window.collect(window_runs(tmp_path, skip=("ss_hot_in_swing_0.1",)), CORNERS, sweeps())
    move, why = input_window.largest_move(input_window.curve(runs, "ss_hot", "amplitude"))
    assert move is None and why


def test_pulse_errors_with_no_mean_pulse_is_shown_as_none(tmp_path):
    window_runs(tmp_path)
    folder = tmp_path / "runs" / "spec" / "channel" / "tt_pattern_1.0"
    (folder / "post.log").write_text("pulse_errors = 22\ntransitions = 22\npulses = 0\n")
    text = input_window.report(tmp_path, CORNERS, sweeps())
    assert "| runs | 400 | 1.2 | 400 | runs of 30 | tt | 22 | 22 | none | none | 6 |" in text


def run_script(tmp_path, *sweep_texts):
    arguments = [str(tmp_path), ",".join(CORNERS)]
    for text in sweep_texts:
        arguments += ["--sweep", text]
    return subprocess.run([sys.executable, str(ROOT / "benches" / "input_window.py"), *arguments],
                          capture_output=True, text=True)


def test_script_prints_the_tables(tmp_path):
    done = run_script(window_runs(tmp_path), *SWEEPS)
    assert done.returncode == 0, done.stderr
    assert "## every run: 22 runs, 0 without a result, 6 with pulse errors" in done.stdout


def test_script_refuses_a_garbled_sweep_or_none(tmp_path):
    assert run_script(window_runs(tmp_path), "amplitude --at in_swing=0.1,x").returncode != 0
    assert run_script(tmp_path).returncode != 0
    assert run_script(tmp_path, SWEEPS[1], SWEEPS[1]).returncode != 0


def test_empty_folder_shows_every_run_failed(tmp_path):
    done = run_script(tmp_path, *SWEEPS)
    assert done.returncode == 0
    assert "22 runs, 22 without a result" in done.stdout
    assert "| 0 |" not in done.stdout


# plot: reader

def test_plot_reader_imports_no_matplotlib():
    code = "import sys; sys.path.insert(0, 'doc/plots'); import plot_window; assert 'matplotlib' not in sys.modules"
    subprocess.run([sys.executable, "-c", code], cwd=ROOT, check=True)


def test_plot_reader_known_curves(tmp_path):
    found = plot_window.curves(window_runs(tmp_path), CORNERS, sweeps())
    assert list(found) == CORNERS
    assert found["tt"]["amplitude"] == [(pytest.approx(300), 1.80, 0), (pytest.approx(400), 1.83, 0),
                                        (pytest.approx(500), 1.85, 0), (pytest.approx(600), 1.91, 0)]
    assert found["ss_hot"]["common_mode"] == [(1.05, 1.75, 0), (1.2, 1.90, 0), (1.35, 2.05, 1)]


def test_plot_reader_failed_point_fails(tmp_path):
    window_runs(tmp_path, **{"tt_in_swing_0.125": {"post": "pulse_errors = x\n"}})
    with pytest.raises(PlotError, match="tt, amplitude 500"):
        plot_window.curves(tmp_path, CORNERS, sweeps())


def test_plot_reader_missing_mean_fails(tmp_path):
    window_runs(tmp_path, **{"ss_hot_in_swing_0.075": {"post": "pulse_errors = 64\ntransitions = 64\n"}})
    with pytest.raises(PlotError, match="ss_hot, amplitude 300: no mean pulse"):
        plot_window.curves(tmp_path, CORNERS, sweeps())


def test_plot_reader_missing_corner_fails(tmp_path):
    with pytest.raises(PlotError, match="ss_cold"):
        plot_window.curves(window_runs(tmp_path), CORNERS + ["ss_cold"], sweeps())
