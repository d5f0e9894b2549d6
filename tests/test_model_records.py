import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
from characterise import MeasureError  # noqa: E402

PARAMS = {"g1": 0.84e-3, "gq": 0.77e-3, "g12": 0.37e-3, "g21": 0.40e-3, "g2": 4e-6, "c1": 286e-15, "c2": 144e-15,
          "gain_in": 1.01, "gain_bp": 2.02, "tau_out": 320e-12}


def params_text(values):
    return "".join(f"+{name}={value:.9e}\n" for name, value in values.items())


def test_gain_at_dc_of_the_node_equations():
    lossless = PARAMS | {"g2": 0.0}
    assert records.gain_dc(lossless) == pytest.approx(1.01, rel=1e-12)
    d0 = 0.77e-3 * 4e-6 + 0.37e-3 * 0.40e-3
    assert records.gain_dc(PARAMS) == pytest.approx((1.01 * d0 - 2.02 * 0.84e-3 * 4e-6) / d0, rel=1e-12)
    assert records.gain_dc(PARAMS) < records.gain_dc(lossless)
    with pytest.raises(MeasureError):
        records.gain_dc(PARAMS | {"g12": 0.0, "g2": 0.0})


def test_offset_at_the_pins_and_the_residual_after_trim():
    # a trip point of +5 mV at code 32 needs five codes down on a 1 mV step, and the half step centres it
    offset = records.at_pins(5.0, 1.0, 1.0)
    assert offset == pytest.approx(-4.5)
    assert records.residual_mv(offset, 1.0, 32, 1.0) == pytest.approx(5.0)
    assert records.residual_mv(offset, 1.0, 27, 1.0) == pytest.approx(0.0)
    assert records.residual_mv(offset, 1.0, 28, 1.0) == pytest.approx(1.0)

    # path b through an allpass gain of 0.5: the pins see half the input
    offset_b = records.at_pins(-8.0, 2.0, 0.5)
    assert offset_b == pytest.approx(5.0)
    assert records.residual_mv(offset_b, 2.0, 32, 0.5) == pytest.approx(-8.0)
    assert records.residual_mv(offset_b, 2.0, 30, 0.5) == pytest.approx(-16.0)


def test_read_powerups_in_order_and_refuse_gaps_and_garble():
    text = ("powerup 1 offset_a_mv = -6.9804 offset_b_mv = -13.2790 trim_a = 24 trim_b = 25\n"
            "powerup 2 offset_a_mv = 0.5 offset_b_mv = 5.3969 trim_a = 31 trim_b = 34\nvotes = 145\n")
    rows, votes = records.read_powerups(text, 2)
    assert rows == [(-6.9804, -13.279, 24, 25), (0.5, 5.3969, 31, 34)] and votes == 145
    for bad, count in ((text, 3), (text.replace("powerup 2", "powerup 3"), 2), (text.replace("= 0.5", "= x"), 2),
                       (text.replace("votes = 145\n", ""), 2), ("", 1)):
        with pytest.raises(MeasureError):
            records.read_powerups(bad, count)


def test_distribution_and_histogram_in_both_orders():
    values = [0.1, -2.0, 1.0, 1.6, -0.3]
    for order in (values, values[::-1]):
        found = records.distribution(order)
        assert found["mean"] == pytest.approx(0.08)
        assert found["sigma"] == pytest.approx(math.sqrt(sum((v - 0.08) ** 2 for v in values) / 4))
        assert found["median"] == pytest.approx(1.0)
        assert found["max"] == pytest.approx(2.0)
        assert found["p99"] == pytest.approx(2.0)
        assert found["above"] == 2 and found["count"] == 5
        assert records.histogram(order) == [1, 1, 0, 0, 1, 0, 2]
    with pytest.raises(MeasureError):
        records.distribution([1.0])


def sample_logs(folder, corner, values):
    for number, (a, b) in enumerate(values, 1):
        run = folder / "offset_trip" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_a_mv = {a:.6e}\nrange_a_mv = 30\noffset_b_mv = {b:.6e}\n")


def test_spread_of_the_samples(tmp_path):
    values = [(float(n), -2.0 * n) for n in range(1, 12)]
    sample_logs(tmp_path, "tt", values)
    found = records.spread(tmp_path, "tt")
    assert found["a"][0] == pytest.approx(6.0) and found["b"][0] == pytest.approx(-12.0)
    assert found["a"][1] == pytest.approx(math.sqrt(11.0)) and found["b"][1] == pytest.approx(2 * math.sqrt(11.0))
    assert found["a"][2] == 11
    with pytest.raises(MeasureError):
        records.spread(tmp_path, "ss_hot")
    (tmp_path / "offset_trip/tt_sample_3/run.log").write_text("offset_a_mv = 1\n")
    with pytest.raises(MeasureError):
        records.spread(tmp_path, "tt")


def test_read_params_needs_all_ten(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text(params_text(PARAMS))
    assert records.read_params(path) == pytest.approx(PARAMS)
    for text in (params_text({k: v for k, v in PARAMS.items() if k != "c2"}), params_text(PARAMS) + "+c2=1e-13\n",
                 params_text(PARAMS).replace("+g1=", "+g1=x")):
        path.write_text(text)
        with pytest.raises(MeasureError):
            records.read_params(path)


def model_runs(folder, corner, by_rate, names=("0.0", "1.0")):
    for name, params in zip(names, by_rate):
        run = folder / "model" / f"{corner}_rate_{name}"
        run.mkdir(parents=True)
        (run / "model_params.txt").write_text(params_text(params))


def block_logs(folder, corner, noise="path_b_noise_mv = 1.01\npath_a_noise_mv = 0.38\n"):
    for bench, text in (("slicer_delay", "delay_ns = 0.8\ndelay_ns = 1.0\ndelay_ns = 0.7\ndelay_ns = 0.9\n"),
                        ("slicer_trim", "step_mv = 0.99\nstep_mv = 2.01\n"), ("path_noise", noise)):
        (folder / bench / corner).mkdir(parents=True)
        (folder / bench / corner / "run.log").write_text(text)


def test_rate_runs_one_folder_a_rate(tmp_path):
    model_runs(tmp_path, "tt", [PARAMS, PARAMS])
    model_runs(tmp_path, "ss_hot", [PARAMS, PARAMS], names=("0", "1"))
    found = records.rate_runs(tmp_path, "tt")
    assert found == {0: tmp_path / "model/tt_rate_0.0", 1: tmp_path / "model/tt_rate_1.0"}
    assert records.rate_runs(tmp_path, "ss_hot")[1] == tmp_path / "model/ss_hot_rate_1"
    with pytest.raises(MeasureError):
        records.rate_runs(tmp_path, "ss_cold")
    (tmp_path / "model/tt_rate_1").mkdir()
    with pytest.raises(MeasureError):
        records.rate_runs(tmp_path, "tt")


@pytest.mark.parametrize("names", [("0.0",), ("1.0",), ("0.0", "2.0"), ("0.0", "x"), ("0.0", "")])
def test_rate_runs_refuse_a_missing_or_garbled_rate(tmp_path, names):
    model_runs(tmp_path, "tt", [PARAMS] * len(names), names=names)
    with pytest.raises(MeasureError):
        records.rate_runs(tmp_path, "tt")


def test_corner_inputs_from_the_block_logs(tmp_path):
    # at 125 Mb/s both nodes carry twice the capacitance and the damping 30% more
    fast = PARAMS | {"g2": 0.0}
    slow = PARAMS | {"c1": 2 * PARAMS["c1"], "c2": 2 * PARAMS["c2"], "gq": 1.3 * PARAMS["gq"]}
    model_runs(tmp_path / "rates", "tt", [fast, slow])
    block_logs(tmp_path / "blocks", "tt")
    found = records.corner_inputs(tmp_path / "blocks", tmp_path / "rates", "tt", 0)
    assert found["noise"] == {"a": 0.38, "b": 1.01}
    assert found["gain"]["b"] == pytest.approx(1.01) and found["gain"]["a"] == 1.0
    assert (found["comparators"]["step_a_mv"], found["comparators"]["step_b_mv"]) == (0.99, 2.01)
    assert found["params"] == pytest.approx(fast)
    found = records.corner_inputs(tmp_path / "blocks", tmp_path / "rates", "tt", 1)
    assert found["params"]["c1"] == pytest.approx(572e-15) and found["params"]["gq"] == pytest.approx(1.001e-3)
    assert found["gain"]["b"] == pytest.approx(records.gain_dc(slow)) and found["gain"]["b"] < 1.0
    (tmp_path / "blocks/path_noise/tt/run.log").write_text("path_a_noise_mv = 0.38\n")
    with pytest.raises(MeasureError):
        records.corner_inputs(tmp_path / "blocks", tmp_path / "rates", "tt", 0)


def test_burst_case_at_each_rate_draws_the_same_power_up():
    inputs = {"params": PARAMS, "gain": {"a": 1.0, "b": 0.9}, "noise": {"a": 0.4, "b": 1.0},
              "comparators": {"delay_rise_a_ns": 0.8, "delay_fall_a_ns": 0.8, "delay_rise_b_ns": 0.7,
                              "delay_fall_b_ns": 0.7, "step_a_mv": 1.0, "step_b_mv": 2.0}}
    mismatch = {"a": (1.0, 5.0, 30), "b": (-2.0, 10.0, 30)}
    low, trips_low = records.burst_case("b.vvp", inputs, mismatch, 2, 3, 0)
    high, trips_high = records.burst_case("b.vvp", inputs | {"params": PARAMS | {"c1": 1e-12}}, mismatch, 2, 3, 1)
    assert trips_low == trips_high
    assert "+rate=0" in low and "+rate=1" in high and "+rate=1" not in low
    assert "+c1=1.000000000e-12" in high and "+c1=2.860000000e-13" in low
    assert [arg for arg in low if not arg.startswith(("+rate=", "+c1="))] == \
        [arg for arg in high if not arg.startswith(("+rate=", "+c1="))]


U = 0.35e-3


def textbook(delay_ns):
    """Node parameters of the ideal allpass whose DC delay 2 sqrt(3)/w0 is delay_ns."""
    c = U * delay_ns * 1e-9 / (2 * math.sqrt(3))
    return {"g1": math.sqrt(3) * U, "gq": math.sqrt(3) * U, "g12": U, "g21": U, "g2": 0.0, "c1": c, "c2": c,
            "gain_in": 1.0, "gain_bp": 2.0, "tau_out": 0.0}


def test_burst_record_at_both_rates(tmp_path, monkeypatch):
    # an ideal 2.0 ns allpass at 250 Mb/s and 4.0 ns at 125 Mb/s, one short burst each: 1.76 and 3.51 ns after
    # a 400 ps edge, less the 0.1 ns by which comparator b is faster, none in error; the 4.0 ns allpass in the
    # 250 Mb/s rows, or its window, would give errors
    binary = tmp_path / "model_burst.vvp"
    sources = ["model/model_burst.sv", "model/channel_model.sv", "model/comparator_model.sv", "model/allpass_model.sv",
               "rtl/cal_sar.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / name) for name in sources)], check=True)
    model_runs(tmp_path / "rates", "tt", [textbook(2.0), textbook(4.0)])
    block_logs(tmp_path / "blocks", "tt", noise="path_a_noise_mv = 0.05\npath_b_noise_mv = 0.05\n")
    sample_logs(tmp_path / "mismatch", "tt", [(float(n), -float(n)) for n in range(1, 12)])
    monkeypatch.setattr(records, "CORNERS", ("tt",))
    monkeypatch.setattr(records, "BURSTS", 1)
    monkeypatch.setattr(records, "BITS", 200)
    text = records.burst(binary, tmp_path / "blocks", tmp_path / "rates", tmp_path / "mismatch")

    totals = re.findall(r"(?m)^\| (250|125) Mb/s \| tt \| 200 \| (\d+) \| (\d+) \| ([\d.]+) \|", text)
    assert [(rate, int(errors)) for rate, _, errors, _ in totals] == [("250", 0), ("125", 0)]
    assert float(totals[0][3]) == pytest.approx(1.66, abs=0.03)
    assert float(totals[1][3]) == pytest.approx(3.41, abs=0.03)
    assert int(totals[0][1]) == int(totals[1][1]) > 50
    assert len(re.findall(r"(?m)^\| (250|125) Mb/s \| tt \| 1 \|", text)) == 2


def test_burst_record_needs_the_model_at_both_rates(tmp_path, monkeypatch):
    model_runs(tmp_path / "rates", "tt", [textbook(2.0)])
    block_logs(tmp_path / "blocks", "tt")
    sample_logs(tmp_path / "mismatch", "tt", [(float(n), -float(n)) for n in range(1, 12)])
    monkeypatch.setattr(records, "CORNERS", ("tt",))
    with pytest.raises(MeasureError, match="no model run at tt and rate 1"):
        records.burst(tmp_path / "absent.vvp", tmp_path / "blocks", tmp_path / "rates", tmp_path / "mismatch")


def test_pooled_bursts():
    runs = [{"pulses": 100, "pulse_width_mean_ns": 1.80, "pulse_width_sigma_ps": 0.0, "pulse_width_min_ns": 1.80,
             "pulse_width_max_ns": 1.80},
            {"pulses": 100, "pulse_width_mean_ns": 1.90, "pulse_width_sigma_ps": 0.0, "pulse_width_min_ns": 1.90,
             "pulse_width_max_ns": 1.90}]
    for order in (runs, runs[::-1]):
        found = records.pooled(order)
        assert found["pulses"] == 200 and found["mean"] == pytest.approx(1.85)
        assert found["sigma_ps"] == pytest.approx(1e3 * 0.05 * math.sqrt(200 / 199))
        assert (found["min"], found["max"]) == (1.80, 1.90)


@pytest.fixture(scope="module")
def calibration_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("cal") / "model_cal.vvp"
    sources = ["model/model_cal.sv", "model/comparator_model.sv", "rtl/cal_sar.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / name) for name in sources)], check=True)
    return binary


def calibrate(binary, noise_mv, count=40):
    plusargs = {"mean_a_mv": 3.0, "sigma_a_mv": 8.0, "mean_b_mv": -4.0, "sigma_b_mv": 15.0, "step_a_mv": 1.0,
                "step_b_mv": 2.0, "noise_a_mv": noise_mv, "noise_b_mv": 2 * noise_mv, "delay_a_ns": 0.9,
                "delay_b_ns": 0.9, "powerups": count}
    done = subprocess.run(["vvp", "-n", str(binary), *(f"+{name}={value}" for name, value in plusargs.items())],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-300:]
    return records.read_powerups(done.stdout, count)


def test_quiet_calibration_leaves_half_a_step(calibration_binary):
    rows, votes = calibrate(calibration_binary, 0.0)
    # the model runs the logic's own vote count
    assert votes == int(re.search(r"parameter int VOTES = (\d+)", (ROOT / "rtl" / "cal_sar.sv").read_text())[1])
    for offset_a, offset_b, trim_a, trim_b in rows:
        assert abs(records.residual_mv(offset_a, 1.0, trim_a, 1.0)) <= 0.5 + 1e-3
        assert abs(records.residual_mv(offset_b, 2.0, trim_b, 1.0)) <= 1.0 + 1e-3


def test_noisy_calibration_moves_the_codes(calibration_binary):
    # with noise far above a step the votes still centre the code, but some codes move
    quiet, _ = calibrate(calibration_binary, 0.0, 20)
    noisy, _ = calibrate(calibration_binary, 3.0, 20)
    assert [row[:2] for row in quiet] == [row[:2] for row in noisy]
    assert [row[2:] for row in quiet] != [row[2:] for row in noisy]
    assert all(abs(records.residual_mv(row[0], 1.0, row[2], 1.0)) < 3.0 for row in noisy)
