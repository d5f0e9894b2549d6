import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import plot_allpass  # noqa: E402
import plot_channel  # noqa: E402
import plot_delay  # noqa: E402
import plot_offset  # noqa: E402
import plot_trim  # noqa: E402
from plot_common import PlotError, last_parameter, printed  # noqa: E402


def test_readers_import_no_matplotlib():
    code = ("import sys; sys.path.insert(0, 'doc/plots'); "
            "import plot_allpass, plot_channel, plot_delay, plot_offset, plot_trim; "
            "assert 'matplotlib' not in sys.modules")
    subprocess.run([sys.executable, "-c", code], cwd=ROOT, check=True)


# printed figures and deck parameters

def test_printed_figures_in_order():
    text = "trip_a = 1.5\nnoise\n  trip_b = -2.0e-01\ntrip_ab = 7\n"
    assert printed(text, "trip_[ab]", "log") == [("trip_a", 1.5), ("trip_b", -0.2)]


@pytest.mark.parametrize("value", ["failed", "nan", "1.0.0", ""])
def test_printed_figure_not_a_number_fails(value):
    with pytest.raises(PlotError):
        printed(f"trip_a = {value}\n", "trip_a", "log")


def test_last_parameter_wins():
    deck = ".param overdrive=0.002\n.param cm=1.2 step=0 overdrive=0.01\n.param half_overdrive=9\n.param overdrive=0.005\n"
    assert last_parameter(deck, "overdrive", "deck") == 0.005
    with pytest.raises(PlotError):
        last_parameter(".param cm=1.2\n", "overdrive", "deck")


# trim sweep: reader

def trip_log(path, codes, offset_a=0.5, step_a=1.0, offset_b=-0.3, step_b=2.0):
    lines = []
    for code in codes:
        lines += [f"trip_a_mv_code_{code} = {offset_a + (code - 32) * step_a:.10e}",
                  f"trip_b_mv_code_{code} = {offset_b + (code - 32) * step_b:.10e}"]
    path.write_text("\n".join(["Circuit: slicer pair", *lines, "Note: done"]) + "\n")
    return path


def test_trim_reader_known_lines(tmp_path):
    logs = [trip_log(tmp_path / "high.log", range(32, 64)), trip_log(tmp_path / "low.log", range(32))]
    trips = plot_trim.read_trips(logs)
    assert trips["a"][[0, 32, 63]] == pytest.approx([-31.5, 0.5, 31.5])
    assert trips["b"][[0, 32, 63]] == pytest.approx([-64.3, -0.3, 61.7])
    step_a, error_a = plot_trim.steps(trips["a"])
    step_b, error_b = plot_trim.steps(trips["b"])
    assert (step_a, step_b) == (pytest.approx(1.0), pytest.approx(2.0))
    assert np.max(np.abs(error_a)) < 1e-9 and np.max(np.abs(error_b)) < 1e-9


def test_trim_reader_missing_code_fails(tmp_path):
    with pytest.raises(PlotError, match="codes \\[17\\]"):
        plot_trim.read_trips([trip_log(tmp_path / "run.log", [code for code in range(64) if code != 17])])


def test_trim_reader_missing_group_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_trim.read_trips([trip_log(tmp_path / "run.log", range(48)), tmp_path / "absent.log"])


def test_trim_reader_repeated_code_fails(tmp_path):
    logs = [trip_log(tmp_path / "one.log", range(64)), trip_log(tmp_path / "two.log", [5])]
    with pytest.raises(PlotError, match="twice"):
        plot_trim.read_trips(logs)


def test_trim_reader_garbled_value_fails(tmp_path):
    log = trip_log(tmp_path / "run.log", range(64))
    log.write_text(log.read_text().replace("trip_b_mv_code_9 = ", "trip_b_mv_code_9 = x"))
    with pytest.raises(PlotError, match="trip_b_mv_code_9"):
        plot_trim.read_trips([log])


# trim sweep and slicer_delay decks on the known-answer comparator pair

def run_deck(tmp_path, bench, params):
    """The deck with the known-answer pair and kit stand-ins, and params after its own, as signoff
    appends them."""
    lines = []
    for line in (ROOT / "benches" / bench).read_text().splitlines():
        shared = re.match(r"(?i)^\.include\s+(\S+\.inc)\s*$", line)
        lines += (ROOT / "benches" / shared[1]).read_text().splitlines() if shared else [line]
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    head = [f".include {CASES / 'kit_stubs.sp'}", f".include {CASES / 'slicer_known.sp'}"]
    tail = [f".param {name}={value}" for name, value in params.items()]
    path = tmp_path / "run.sp"
    path.write_text("\n".join(lines[:1] + head + lines[1:end] + tail + lines[end:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return result.stdout + result.stderr


KNOWN_PAIR = {"vdd": 1.8, "offset_a": 0.002, "low_a": 0.030, "high_a": 0.033, "offset_b": -0.003, "low_b": 0.064,
              "high_b": 0.060, "delay_a_rise": 1e-9, "delay_a_fall": 1e-9, "delay_b_rise": 1e-9, "delay_b_fall": 1e-9,
              "dead_b": 0}


def known_trip_mv(code, offset, low, high):
    return 1e3 * (offset + (code - 32) * (high / 31 if code > 31 else low / 32))


def test_trim_sweep_every_code(tmp_path):
    output = run_deck(tmp_path, "trim_sweep.sp", KNOWN_PAIR)
    log = tmp_path / "run.log"
    log.write_text(output)
    trips = plot_trim.read_trips([log])
    for code in range(64):
        assert trips["a"][code] == pytest.approx(known_trip_mv(code, 0.002, 0.030, 0.033), abs=0.02), code
        assert trips["b"][code] == pytest.approx(known_trip_mv(code, -0.003, 0.064, 0.060), abs=0.02), code


def test_trim_sweep_group_stops_at_the_last_code(tmp_path):
    output = run_deck(tmp_path, "trim_sweep.sp", KNOWN_PAIR | {"first_code": 60, "codes": 16})
    names = re.findall(r"^(trip_[ab]_mv_code_\d+) = ", output, re.M)
    assert names == [f"trip_{path}_mv_code_{code}" for code in range(60, 64) for path in "ab"]


def test_trim_sweep_trip_outside_the_ramp_fails(tmp_path):
    output = run_deck(tmp_path, "trim_sweep.sp", KNOWN_PAIR | {"offset_a": 0.012, "first_code": 30, "codes": 2})
    assert not re.search(r"^trip_a_mv_code", output, re.M)
    assert len(re.findall(r"^trip_b_mv_code_\d+ = ", output, re.M)) == 2
    assert re.search(r"error", output, re.I)


def test_trim_sweep_dead_path_fails(tmp_path):
    output = run_deck(tmp_path, "trim_sweep.sp", KNOWN_PAIR | {"dead_b": 1, "first_code": 40, "codes": 2})
    assert not re.search(r"^trip_b_mv_code", output, re.M)
    assert re.search(r"error", output, re.I)


DELAY_PAIR = KNOWN_PAIR | {"delay_a_rise": 1.3e-9, "delay_a_fall": 1.1e-9, "delay_b_rise": 0.9e-9, "delay_b_fall": 1.0e-9,
                           "low_a": 0.030, "high_a": 0.030, "low_b": 0.060, "high_b": 0.060}


def measured(output, name):
    return [float(value) for value in re.findall(rf"^{name}\s+=\s+(\S+)", output, re.M)]


@pytest.mark.parametrize("overdrive", [None, 0.002, 0.1])
def test_slicer_delay_overdrive_sets_the_step(tmp_path, overdrive):
    params = DELAY_PAIR | ({"overdrive": overdrive} if overdrive else {})
    output = run_deck(tmp_path, "slicer_delay.sp", params)
    step = overdrive or 0.01
    # the input crosses its trip point 100/(100 + overdrive) of the way up a 0.5 ns step
    assert measured(output, "in_a_r") == [pytest.approx(10e-9 + 0.5e-9 * 0.1 / (0.1 + step), abs=2e-12)]
    assert measured(output, "in_b_f") == [pytest.approx(30e-9 + 0.5e-9 * 0.1 / (0.1 + step), abs=2e-12)]
    assert measured(output, "path_a_rise_ns") == [pytest.approx(1.4, abs=0.02)]
    assert measured(output, "path_b_fall_ns") == [pytest.approx(1.1, abs=0.02)]


# comparator delay: reader

EDGE_VALUES = {"path_a_rise_ns": 1.3, "path_a_fall_ns": 1.1, "path_b_rise_ns": 0.9, "path_b_fall_ns": 1.0}


def delay_run(folder, overdrive, scale=1.0, drop=None, text=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n.param overdrive={overdrive}\n"
                                   ".param cm=1.2 ramp=1 step=0 overdrive=0.01\n"
                                   f".param signoff_spare0=0\n.param overdrive={overdrive}\n.end\n")
    lines = [f"delay_ns = {value * scale}" for value in EDGE_VALUES.values()]
    lines += [f"{name} = {value * scale:.10e}" for name, value in EDGE_VALUES.items() if name != drop]
    (folder / "run.log").write_text(text if text is not None else "\n".join(lines) + "\n")


def test_delay_reader_known_sweep(tmp_path):
    delay_run(tmp_path / "tt_overdrive_0.02", 0.02, scale=0.8)
    delay_run(tmp_path / "tt_overdrive_0.002", 0.002, scale=1.5)
    delay_run(tmp_path / "ss_cold_overdrive_0.01", 0.01, scale=2.0)
    sweep = plot_delay.read_sweep(tmp_path, ["tt", "ss_cold"])
    assert list(sweep) == ["tt", "ss_cold"]
    assert sweep["tt"]["path_a_rise_ns"] == [(pytest.approx(2.0), pytest.approx(1.95)), (pytest.approx(20.0), pytest.approx(1.04))]
    assert sweep["tt"]["path_b_fall_ns"] == [(pytest.approx(2.0), pytest.approx(1.5)), (pytest.approx(20.0), pytest.approx(0.8))]
    assert sweep["ss_cold"]["path_a_fall_ns"] == [(pytest.approx(10.0), pytest.approx(2.2))]
    assert sweep["ss_cold"]["path_b_rise_ns"] == [(pytest.approx(10.0), pytest.approx(1.8))]


def test_delay_reader_missing_edge_fails(tmp_path):
    delay_run(tmp_path / "tt_overdrive_0.01", 0.01, drop="path_b_fall_ns")
    with pytest.raises(PlotError, match="path_b_fall_ns"):
        plot_delay.read_sweep(tmp_path, ["tt"])


def test_delay_reader_garbled_log_fails(tmp_path):
    delay_run(tmp_path / "tt_overdrive_0.01", 0.01, text="path_a_rise_ns = 1.2e-09x\n")
    with pytest.raises(PlotError):
        plot_delay.read_sweep(tmp_path, ["tt"])


def test_delay_reader_missing_corner_fails(tmp_path):
    delay_run(tmp_path / "tt_overdrive_0.01", 0.01)
    with pytest.raises(PlotError, match="ss_cold"):
        plot_delay.read_sweep(tmp_path, ["tt", "ss_cold"])


def test_delay_reader_missing_log_fails(tmp_path):
    delay_run(tmp_path / "tt_overdrive_0.01", 0.01)
    (tmp_path / "tt_overdrive_0.01" / "run.log").unlink()
    with pytest.raises(PlotError):
        plot_delay.read_sweep(tmp_path, ["tt"])


# allpass response: reader

def second_order_allpass(freq, delay_s, gain=1.0):
    w0, q = 2 * math.sqrt(3) / delay_s, 1 / math.sqrt(3)
    s = 2j * np.pi * freq
    return gain * (s**2 - s * w0 / q + w0**2) / (s**2 + s * w0 / q + w0**2)


def write_response(path, freq, response):
    path.write_text("\n".join(f" {f:.8e}  {h.real:.8e} {h.imag:.8e} " for f, h in zip(freq, response)) + "\n")


def allpass_corner(folder, code=5, log=None, stop=1e9):
    folder.mkdir(parents=True)
    freq = np.logspace(5, math.log10(stop), 401)
    write_response(folder / f"allpass_corner_{code}.txt", freq, second_order_allpass(freq, 2e-9, gain=0.5))
    write_response(folder / f"allpass_corner_{code - 1}.txt", freq, second_order_allpass(freq, 3e-9))
    (folder / "command.log").write_text(log if log is not None else f"pulse_code4_ns = 1.7\ndtrim_code = {code}\ndelay_dc_ns = 2\n")


def test_allpass_reader_takes_the_chosen_code(tmp_path):
    allpass_corner(tmp_path / "tt")
    freq, delay_ns, magnitude_db, code = plot_allpass.corner_curves(tmp_path / "tt")
    assert code == 5
    assert np.interp(1e6, freq, delay_ns) == pytest.approx(2.0, rel=2e-3)
    omega = 2 * np.pi * 125e6
    w0, a = 2 * math.sqrt(3) / 2e-9, 6 / 2e-9
    expected_ns = 2 * a * (w0**2 + omega**2) / ((w0**2 - omega**2) ** 2 + (a * omega) ** 2) * 1e9
    assert np.interp(np.log(125e6), np.log(freq), delay_ns) == pytest.approx(expected_ns, rel=5e-3)
    assert np.max(np.abs(magnitude_db - 20 * math.log10(0.5))) < 1e-6


def test_allpass_reader_without_code_fails(tmp_path):
    allpass_corner(tmp_path / "tt", log="delay_dc_ns = 2\n")
    with pytest.raises(PlotError, match="dtrim_code"):
        plot_allpass.corner_curves(tmp_path / "tt")


def test_allpass_reader_code_outside_the_bank_fails(tmp_path):
    allpass_corner(tmp_path / "tt", log="dtrim_code = 16\n")
    with pytest.raises(PlotError):
        plot_allpass.corner_curves(tmp_path / "tt")


def test_allpass_reader_missing_response_fails(tmp_path):
    allpass_corner(tmp_path / "tt")
    (tmp_path / "tt" / "allpass_corner_5.txt").unlink()
    with pytest.raises(PlotError):
        plot_allpass.corner_curves(tmp_path / "tt")


def test_allpass_reader_garbled_response_fails(tmp_path):
    allpass_corner(tmp_path / "tt")
    path = tmp_path / "tt" / "allpass_corner_5.txt"
    path.write_text(path.read_text().replace("e+06", "e+0x", 1))
    with pytest.raises(PlotError):
        plot_allpass.corner_curves(tmp_path / "tt")


def test_allpass_reader_short_sweep_fails(tmp_path):
    allpass_corner(tmp_path / "tt", stop=2e8)
    with pytest.raises(PlotError, match="cover"):
        plot_allpass.corner_curves(tmp_path / "tt")



@pytest.mark.parametrize("rate", ["0", "1"])
def test_allpass_plot_is_drawn_at_either_rate(tmp_path, rate):
    allpass_corner(tmp_path / "runs" / "tt")
    target = tmp_path / f"response_{rate}.png"
    plot_allpass.main([str(tmp_path / "runs"), str(target), rate, "tt"])
    assert target.stat().st_size > 1000


@pytest.mark.parametrize("rate", ["", "2", "tt"])
def test_allpass_plot_without_a_rate_fails(tmp_path, rate):
    allpass_corner(tmp_path / "runs" / "tt")
    arguments = [str(tmp_path / "runs"), str(tmp_path / "response.png"), rate, "tt"]
    with pytest.raises(PlotError, match="RATE"):
        plot_allpass.main([word for word in arguments if word])


# channel burst: reader

def channel_file(path, columns=10, time_shift=0.0):
    time = np.arange(0, 200e-9, 0.1e-9)
    traces = [0.2 * np.sign(np.sin(time * 1e8)), np.full_like(time, 1.8), np.zeros_like(time), np.full_like(time, 0.9),
              -0.1 * np.ones_like(time)]
    data = np.column_stack([part for trace in traces for part in (time, trace)])
    data[:, 8] += time_shift
    np.savetxt(path, data[:, :columns], fmt="%.10e")
    return path


def test_channel_reader_known_columns(tmp_path):
    columns = plot_channel.read(channel_file(tmp_path / "channel.txt"))
    assert columns["time"][[0, -1]] == pytest.approx([0.0, 199.9])
    assert columns["dnow"][0] == 1.8 and columns["dlate"][0] == 0.0 and columns["pulse"][0] == 0.9
    assert columns["delayed"][0] == -0.1 and set(np.round(columns["input"], 6)) <= {-0.2, 0.0, 0.2}
    part = plot_channel.window(columns, 50.0, 130.0)
    assert part["time"][0] == pytest.approx(50.0) and part["time"][-1] == pytest.approx(130.0)


def test_channel_reader_without_delayed_column_fails(tmp_path):
    with pytest.raises(PlotError, match="columns"):
        plot_channel.read(channel_file(tmp_path / "channel.txt", columns=8))


def test_channel_reader_garbled_file_fails(tmp_path):
    path = channel_file(tmp_path / "channel.txt")
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError):
        plot_channel.read(path)


def test_channel_reader_disagreeing_time_fails(tmp_path):
    with pytest.raises(PlotError, match="time"):
        plot_channel.read(channel_file(tmp_path / "channel.txt", time_shift=1e-12))


def test_channel_reader_missing_file_and_empty_window_fail(tmp_path):
    with pytest.raises(PlotError):
        plot_channel.read(tmp_path / "absent.txt")
    with pytest.raises(PlotError):
        plot_channel.window(plot_channel.read(channel_file(tmp_path / "channel.txt")), 500.0, 580.0)


# offset before and after calibration: reader

VALUES = """row,where,value,unit,netlist
power,tt,6.8,mW,schematic
offset_trimmed,tt sample 1,0.25,mV,schematic
offset_trimmed,tt sample 1,0.75,mV,schematic
offset_untrimmed,tt sample 1,4.0,mV,schematic
offset_untrimmed,tt sample 1,12.0,mV,schematic
offset_trimmed,ss_hot sample 2,1.25,mV,schematic
offset_trimmed,ss_hot sample 2,0.5,mV,schematic
offset_untrimmed,ss_hot sample 2,20.0,mV,schematic
offset_untrimmed,ss_hot sample 2,2.0,mV,schematic
"""


def test_offset_reader_known_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    offsets = plot_offset.read_offsets(path)
    assert offsets == {"tt sample 1": {"offset_untrimmed": (4.0, 12.0), "offset_trimmed": (0.25, 0.75)},
                       "ss_hot sample 2": {"offset_untrimmed": (20.0, 2.0), "offset_trimmed": (1.25, 0.5)}}
    assert [plot_offset.corner_of(where) for where in offsets] == ["tt", "ss_hot"]


def test_offset_reader_one_path_missing_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("offset_trimmed,ss_hot sample 2,0.5,mV,schematic\n", ""))
    with pytest.raises(PlotError, match="ss_hot sample 2"):
        plot_offset.read_offsets(path)


def test_offset_reader_row_missing_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in VALUES.splitlines() if "offset_untrimmed,tt" not in line) + "\n")
    with pytest.raises(PlotError, match="offset_untrimmed at tt sample 1"):
        plot_offset.read_offsets(path)


@pytest.mark.parametrize("text", [
    VALUES.replace("0.75", "nan"),
    VALUES.replace("0.75", "x"),
    VALUES.replace("row,where,value", "row,place,value"),
    "row,where,value,unit,netlist\npower,tt,6.8,mW,schematic\n",
    "",
])
def test_offset_reader_garbled_or_empty_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(PlotError):
        plot_offset.read_offsets(path)


def test_offset_reader_missing_file_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_offset.read_offsets(tmp_path / "values.csv")
