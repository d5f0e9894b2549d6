import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUBS = CASES / "kit_stubs.sp"


def deck(bench, includes, params):
    lines = []
    for line in (ROOT / "benches" / bench).read_text().splitlines():
        shared = re.match(r"(?i)^\.include\s+(\S+\.inc)\s*$", line)
        if shared:
            lines += (ROOT / "benches" / shared[1]).read_text().splitlines()
        elif line.strip() != ".include ../cells/frontend.spice":
            lines.append(line)
    head = [f".include {path}" for path in includes]
    head += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines[:1] + head + lines[1:]) + "\n"


def run(tmp_path, bench, includes, params):
    path = tmp_path / "run.sp"
    path.write_text(deck(bench, includes, params))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return result.stdout + result.stderr


def figures(output, name):
    return [float(value) for value in re.findall(rf"^{name}\s+=\s+(\S+)", output, re.M)]


def trip(tmp_path, **values):
    params = {
        "vdd": 1.8, "offset_a": 0.007, "low_a": 0.030, "high_a": 0.035, "delay_a": 1e-9,
        "offset_b": -0.012, "low_b": 0.062, "high_b": 0.055, "delay_b": 4e-9, "stuck_a": 0,
    }
    params.update(values)
    return run(tmp_path, "offset_trip.sp", [STUBS, CASES / "frontend_known.sp"], params)


def test_offset_trip_known_paths(tmp_path):
    output = trip(tmp_path)
    assert figures(output, "offset_a_mv") == [pytest.approx(7.0, abs=0.1)]
    assert figures(output, "range_a_mv") == [pytest.approx(30.0, abs=0.3)]
    assert figures(output, "offset_ratio_a") == [pytest.approx(7.0 / 30.0, abs=0.005)]
    assert figures(output, "offset_b_mv") == [pytest.approx(-12.0, abs=0.1)]
    assert figures(output, "range_b_mv") == [pytest.approx(55.0, abs=0.3)]
    assert figures(output, "offset_ratio_b") == [pytest.approx(-12.0 / 55.0, abs=0.005)]


def test_offset_trip_smaller_side_in_both_orders(tmp_path):
    output = trip(tmp_path, low_a=0.035, high_a=0.030, low_b=0.055, high_b=0.062)
    assert figures(output, "range_a_mv") == [pytest.approx(30.0, abs=0.3)]
    assert figures(output, "range_b_mv") == [pytest.approx(55.0, abs=0.3)]


def test_offset_trip_wrong_way_dac_gives_no_range(tmp_path):
    output = trip(tmp_path, low_b=-0.030, high_b=-0.030)
    assert not figures(output, "offset_ratio_b")
    assert figures(output, "offset_ratio_a")
    assert re.search(r"error", output, re.I)


def test_offset_trip_offset_outside_the_ramp_fails(tmp_path):
    output = trip(tmp_path, offset_a=0.070)
    assert not figures(output, "offset_ratio_a")
    assert re.search(r"error", output, re.I)


def test_offset_trip_stuck_output_fails(tmp_path):
    output = trip(tmp_path, stuck_a=1)
    assert not figures(output, "offset_a_mv")
    assert not figures(output, "offset_ratio_a")
    assert re.search(r"error", output, re.I)


# the model's outputs take 0.2 ns to swing, so each path reads half of that beyond its buffer delay
HALF_EDGE = 0.1


def delay(tmp_path, **values):
    params = {
        "vdd": 1.8, "delay_a_rise": 1.3e-9, "delay_a_fall": 1.1e-9,
        "delay_b_rise": 0.9e-9, "delay_b_fall": 1.0e-9, "dead_b": 0,
        "offset_a": 0.002, "low_a": 0.030, "high_a": 0.030, "offset_b": -0.003, "low_b": 0.060, "high_b": 0.060,
    }
    params.update(values)
    return run(tmp_path, "slicer_delay.sp", [STUBS, CASES / "slicer_known.sp"], params)


def test_slicer_delay_known_edges_and_skew(tmp_path):
    output = delay(tmp_path)
    assert figures(output, "path_a_rise_ns") == [pytest.approx(1.3 + HALF_EDGE, abs=0.02)]
    assert figures(output, "path_a_fall_ns") == [pytest.approx(1.1 + HALF_EDGE, abs=0.02)]
    assert figures(output, "path_b_rise_ns") == [pytest.approx(0.9 + HALF_EDGE, abs=0.02)]
    assert figures(output, "path_b_fall_ns") == [pytest.approx(1.0 + HALF_EDGE, abs=0.02)]
    assert figures(output, "skew_rise_ns") == [pytest.approx(0.4, abs=0.02)]
    assert figures(output, "skew_fall_ns") == [pytest.approx(0.1, abs=0.02)]
    assert sorted(figures(output, "skew_ns")) == [pytest.approx(0.1, abs=0.02), pytest.approx(0.4, abs=0.02)]
    assert sorted(figures(output, "delay_ns"))[-1] == pytest.approx(1.3 + HALF_EDGE, abs=0.02)


def test_slicer_delay_skew_sign_follows_the_slower_path(tmp_path):
    output = delay(tmp_path, delay_a_rise=0.8e-9, delay_a_fall=0.7e-9, delay_b_rise=1.3e-9, delay_b_fall=1.4e-9)
    assert figures(output, "skew_rise_ns") == [pytest.approx(-0.5, abs=0.02)]
    assert figures(output, "skew_fall_ns") == [pytest.approx(-0.7, abs=0.02)]
    assert sorted(figures(output, "skew_ns")) == [pytest.approx(0.5, abs=0.02), pytest.approx(0.7, abs=0.02)]
    assert sorted(figures(output, "delay_ns"))[-1] == pytest.approx(1.4 + HALF_EDGE, abs=0.02)


def test_slicer_delay_dead_path_gives_no_skew(tmp_path):
    output = delay(tmp_path, dead_b=1)
    assert len(figures(output, "delay_ns")) == 2
    assert not figures(output, "skew_ns")
    assert not figures(output, "path_b_rise_ns")
    assert re.search(r"error", output, re.I)


def trim(tmp_path, **values):
    # a 10 ns delay on a 20 mV/us ramp reads as 0.4 mV of hysteresis, and the output edge adds 0.1 ns
    params = {
        "vdd": 1.8, "delay_a_rise": 10e-9, "delay_a_fall": 10e-9, "delay_b_rise": 5e-9, "delay_b_fall": 5e-9,
        "dead_b": 0, "offset_a": 0.002, "low_a": 0.030, "high_a": 0.033,
        "offset_b": -0.003, "low_b": 0.064, "high_b": 0.060,
    }
    params.update(values)
    return run(tmp_path, "slicer_trim.sp", [STUBS, CASES / "slicer_known.sp"], params)


def test_slicer_trim_known_ranges_and_hysteresis(tmp_path):
    output = trim(tmp_path)
    assert figures(output, "range_mv") == [pytest.approx(value, abs=0.05) for value in (30.0, 33.0, 64.0, 60.0)]
    # the bench's 1 ns time step leaves a few hundredths of a millivolt
    assert figures(output, "hysteresis_mv") == [pytest.approx(0.404, abs=0.04), pytest.approx(0.204, abs=0.04)]
    assert figures(output, "step_mv") == [pytest.approx(63.0 / 63, abs=0.005), pytest.approx(124.0 / 63, abs=0.005)]


def test_slicer_trim_sides_in_both_orders(tmp_path):
    output = trim(tmp_path, low_a=0.033, high_a=0.030, low_b=0.060, high_b=0.064)
    assert figures(output, "range_mv") == [pytest.approx(value, abs=0.05) for value in (33.0, 30.0, 60.0, 64.0)]


def test_slicer_trim_end_code_outside_the_ramp_fails(tmp_path):
    output = trim(tmp_path, high_b=0.100)
    assert len(figures(output, "range_mv")) == 3
    assert len(figures(output, "step_mv")) == 1
    assert re.search(r"error", output, re.I)


@pytest.mark.parametrize("bench", ["offset_trip.sp", "slicer_delay.sp", "slicer_trim.sp", "slicer_noise.sp", "op_slicer.sp", "slicer_cal.sp"])
def test_bench_names_no_kit_path(bench):
    # signoff supplies the models, and a deck must run on a machine with the kit elsewhere
    text = (ROOT / "benches" / bench).read_text()
    assert not re.search(r"^\s*\.(lib|include)\s+/", text, re.M | re.I)


BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def noise(tmp_path, case=None, **values):
    path = tmp_path / "noise_known.sp"
    path.write_text(case or (CASES / "slicer_noise_known.sp").read_text())
    return run(tmp_path, "slicer_noise.sp", [STUBS, path], {"vdd": 1.8, **values})


def noise_expected(gm, gout, divider, source, rload=20e3, cload=0.8e-15, rout=10e3, cout=20e-15):
    """Input noise of a known comparator in mV: white at the gain stage to 1 GHz, and at d2 to 10 GHz over
    both poles plus d2's own load, over the gain at low frequency."""
    four_kt = 4 * BOLTZMANN * KELVIN
    density = four_kt * source + 2 * four_kt / (divider * gm) ** 2 / rload
    gain_pole = 1 / (2 * math.pi * rload * cload)
    output_pole = 1 / (2 * math.pi * rout * cout)

    def both_poles(f):
        scale = (gain_pole * output_pole) ** 2 / (output_pole ** 2 - gain_pole ** 2)
        return scale * (math.atan(f / gain_pole) / gain_pole - math.atan(f / output_pole) / output_pole)

    through = both_poles(10e9) - both_poles(1e3)
    own = output_pole * (math.atan(10e9 / output_pole) - math.atan(1e3 / output_pole))
    gain = divider * gm * rload * gout * rout
    return {"in_mv": math.sqrt(density * (1e9 - 1e3)) * 1e3,
            "out_mv": math.sqrt(density * through + four_kt * rout * own / gain ** 2) * 1e3}


# path a's input sees the stub bias's two 20 kohm to vcm, a divider of 40/40.1 whose resistors add
# 0.25 ohm to the 100 ohm of the sources; path b's input draws nothing
DIVIDER_A = 40e3 / 40.1e3
SOURCE_A = 100 + 40e3 * (100 / 40e3) ** 2


def test_slicer_noise_known_comparators(tmp_path):
    output = noise(tmp_path)
    a = noise_expected(1e-3, 0.1e-3, DIVIDER_A, SOURCE_A)
    b = noise_expected(2e-3, 0.2e-3, 1, 100)
    assert not re.search(r"error", output, re.I)
    assert figures(output, "noise_in_mv") == [pytest.approx(a["in_mv"], rel=0.02), pytest.approx(b["in_mv"], rel=0.02)]
    assert figures(output, "noise_out_mv") == [pytest.approx(a["out_mv"], rel=0.02), pytest.approx(b["out_mv"], rel=0.02)]


def test_slicer_noise_comparators_in_both_orders(tmp_path):
    output = noise(tmp_path, gm_a="2m", gout_a="0.2m", gm_b="1m", gout_b="0.1m")
    a = noise_expected(2e-3, 0.2e-3, DIVIDER_A, SOURCE_A)
    b = noise_expected(1e-3, 0.1e-3, 1, 100)
    assert figures(output, "noise_out_mv") == [pytest.approx(a["out_mv"], rel=0.02), pytest.approx(b["out_mv"], rel=0.02)]


def test_slicer_noise_output_stage_gain_divides_its_own_noise(tmp_path):
    output = noise(tmp_path, gout_a="0.4m")
    a = noise_expected(1e-3, 0.4e-3, DIVIDER_A, SOURCE_A)
    assert figures(output, "noise_out_mv")[0] == pytest.approx(a["out_mv"], rel=0.02)


def test_slicer_noise_missing_output_node_fails(tmp_path):
    case = (CASES / "slicer_noise_known.sp").read_text()
    assert "gout 0 d2 gp gn" in case
    output = noise(tmp_path, case.replace(" d2 ", " d3 "))
    assert not figures(output, "noise_out_mv")
    assert re.search(r"error", output, re.I)


def test_slicer_noise_silent_output_fails(tmp_path):
    # no gain and no noise at d2 leave no figure, and no zero passes for one
    case = (CASES / "slicer_noise_known.sp").read_text()
    assert "rd2 d2 0 {rout}" in case
    output = noise(tmp_path, case.replace("rd2 d2 0 {rout}", "rd2 d2 0 {rout} noisy=0"), gout_a=0, gout_b=0)
    assert not figures(output, "noise_out_mv")
    assert re.search(r"error: comparator a shows no noise", output, re.I)

def settle(tmp_path, **values):
    params = {"vdd": 1.8, "trip_a": 0.0007, "band_a": 1e-4, "period_a": 2e-9, "q_a": 5,
              "trip_b": -0.0011, "band_b": 0, "period_b": 1e-9, "q_b": 0.5}
    params.update(values)
    return run(tmp_path, "slicer_settle.sp", [STUBS, CASES / "settle_known.sp"], params)


def test_slicer_settle_known_trips_peaking_and_toggling(tmp_path):
    output = settle(tmp_path)
    # the stub bias senses each input through 20 kohm, so the source reads 50 ohm over 20 kohm more
    assert figures(output, "trip_a_mv") == [pytest.approx(0.7 * 1.0025, abs=0.001)]
    assert figures(output, "trip_b_mv") == [pytest.approx(-1.1, abs=0.001)]
    # a lowpass of q 5 peaks 20 log10(5 / sqrt(0.99)) above its gain at dc, one of q 0.5 not at all
    assert figures(output, "peaking_a_db") == [pytest.approx(14.02, abs=0.3)]
    assert figures(output, "peaking_b_db") == [pytest.approx(0.0, abs=0.01)]
    # 40 ns of a 2 ns period is 40 crossings of mid-supply, from either side
    assert figures(output, "transitions_a") == [pytest.approx(40, abs=1)] * 2
    assert figures(output, "transitions_b") == [0, 0]
    assert len(figures(output, "transitions")) == 4


def test_slicer_settle_paths_in_both_orders(tmp_path):
    output = settle(tmp_path, band_a=0, band_b=1e-4, period_b=4e-9, q_a=0.5, q_b=5)
    assert figures(output, "transitions_a") == [0, 0]
    assert figures(output, "transitions_b") == [pytest.approx(20, abs=1)] * 2
    assert figures(output, "peaking_a_db") == [pytest.approx(0.0, abs=0.01)]
    assert figures(output, "peaking_b_db") == [pytest.approx(14.02, abs=0.3)]


def test_slicer_settle_band_narrower_than_the_hold_gives_no_transition(tmp_path):
    output = settle(tmp_path, band_a=2e-5)
    assert figures(output, "transitions_a") == [0, 0]


def test_slicer_settle_trip_outside_the_search_fails(tmp_path):
    output = settle(tmp_path, trip_b=0.06)
    assert not figures(output, "trip_b_mv")
    assert not figures(output, "transitions")
    assert re.search(r"error", output, re.I)
