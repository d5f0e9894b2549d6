import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import allpass_delay as bench  # noqa: E402

FREQ = np.logspace(5, 9, 401)


def write(path, freq, response):
    rows = [f" {f:.8e}  {h.real:.8e} {h.imag:.8e} " for f, h in zip(freq, response)]
    path.write_text("\n".join(rows) + "\n")
    return path


def allpass(freq, w0, q=1 / math.sqrt(3)):
    s = 2j * np.pi * freq
    return (s**2 - s * w0 / q + w0**2) / (s**2 + s * w0 / q + w0**2)


def allpass_delay(omega, w0, q=1 / math.sqrt(3)):
    a = w0 / q
    return 2 * a * (w0**2 + omega**2) / ((w0**2 - omega**2) ** 2 + (a * omega) ** 2)


def test_ideal_allpass_delay_and_ratio(tmp_path):
    w0 = 2 * math.sqrt(3) / 2e-9
    freq, response = bench.read_response(write(tmp_path / "h.txt", FREQ, allpass(FREQ, w0)))
    found = bench.figures(freq, response)
    expected_ratio = allpass_delay(2 * np.pi * 125e6, w0) / allpass_delay(0, w0)
    assert found["delay_dc_ns"] == pytest.approx(2.0, rel=2e-3)
    assert found["delay_ratio_125m"] == pytest.approx(expected_ratio, rel=2e-3)
    assert 0.9 < expected_ratio < 1.0
    assert found["flatness_db"] < 1e-6
    assert found["gain_dc"] == pytest.approx(1.0, abs=1e-6)


def test_half_the_pole_frequency_doubles_the_delay(tmp_path):
    w0 = 2 * math.sqrt(3) / 2e-9 / 2
    found = bench.figures(*bench.read_response(write(tmp_path / "h.txt", FREQ, allpass(FREQ, w0))))
    assert found["delay_dc_ns"] == pytest.approx(4.0, rel=2e-3)


def test_at_125_mbps_the_ratio_and_ripple_are_read_at_62_5_mhz(tmp_path):
    w0 = 2 * math.sqrt(3) / 4e-9
    freq, response = bench.read_response(write(tmp_path / "h.txt", FREQ, allpass(FREQ, w0)))
    slow = bench.figures(freq, response, 1)
    assert slow["delay_dc_ns"] == pytest.approx(4.0, rel=2e-3)
    assert "delay_ratio_125m" not in slow
    expected = allpass_delay(2 * np.pi * 62.5e6, w0) / allpass_delay(0, w0)
    assert slow["delay_ratio_62m5"] == pytest.approx(expected, rel=2e-3)
    # the same filter read at the 250 Mb/s frequency is a long way down its delay curve
    assert bench.figures(freq, response, 0)["delay_ratio_125m"] < expected - 0.1


def test_ripple_band_follows_the_rate(tmp_path):
    # a lowpass pole at 100 MHz: 0.36 dB down at 62.5 MHz and 0.93 dB at 125 MHz
    response = 1 / (1 + 1j * FREQ / 100e6)
    freq, measured = bench.read_response(write(tmp_path / "h.txt", FREQ, response))
    assert bench.figures(freq, measured, 1)["flatness_db"] == pytest.approx(10 * math.log10(1 + 0.625**2), rel=1e-2)
    assert bench.figures(freq, measured, 0)["flatness_db"] == pytest.approx(10 * math.log10(1 + 1.25**2), rel=1e-2)


def test_pure_delay_unwraps_over_many_turns(tmp_path):
    delay = 2.5e-9
    response = 0.8 * np.exp(-2j * np.pi * FREQ * delay)
    freq, measured = bench.read_response(write(tmp_path / "h.txt", FREQ, response))
    assert np.allclose(bench.group_delay(freq, measured), delay, rtol=1e-3)
    found = bench.figures(freq, measured)
    assert found["delay_dc_ns"] == pytest.approx(2.5, rel=1e-3)
    assert found["delay_ratio_125m"] == pytest.approx(1.0, abs=1e-3)
    assert found["gain_dc"] == pytest.approx(0.8, rel=1e-3)


def test_an_advance_is_not_a_delay(tmp_path):
    response = np.exp(2j * np.pi * FREQ * 2e-9)
    with pytest.raises(bench.MeasureError):
        bench.figures(*bench.read_response(write(tmp_path / "h.txt", FREQ, response)))


def test_ripple_inside_the_band_counts_and_outside_does_not(tmp_path):
    # 1 +/- 0.1 with a peak at 0.1 MHz and troughs at 0.56 and 17.8 MHz, all on the sweep's points
    magnitude = 1 + 0.1 * np.cos(2 * np.pi * np.log10(FREQ / 1e5) / 1.5)
    magnitude = np.where(FREQ > 200e6, 0.3, magnitude)
    response = magnitude * np.exp(-2j * np.pi * FREQ * 2e-9)
    found = bench.figures(*bench.read_response(write(tmp_path / "h.txt", FREQ, response)))
    assert found["flatness_db"] == pytest.approx(20 * math.log10(1.1 / 0.9), rel=1e-3)


def test_nearest_code_in_both_orders():
    assert bench.nearest_code({0: 1.5, 1: 1.9, 2: 2.2}) == 1
    assert bench.nearest_code({0: 2.2, 1: 1.9, 2: 1.5}) == 1
    assert bench.nearest_code({0: 1.7, 1: 2.05, 2: 2.5}) == 1
    assert bench.nearest_code({0: 2.5, 1: 2.05, 2: 1.7}) == 1
    assert bench.nearest_code({3: 1.98, 4: 2.03}) == 3
    assert bench.nearest_code({3: 2.03, 4: 1.98}) == 4
    assert bench.nearest_code({5: 1.9, 6: 2.1}) == 5


def test_no_code_fails():
    with pytest.raises(bench.MeasureError):
        bench.nearest_code({})


@pytest.mark.parametrize("text", [
    "",
    "frequency h\n",
    "1e5 1.0\n" * 20,
    "1e5 1.0 0.0 7\n" * 20,
    "1e5 nan 0.0\n" * 20,
    "".join(f"{1e5 * (20 - k):e} 1 0\n" for k in range(20)),
    "1e5 1 0\n1e6 1 0\n",
    "1e5 1 0\nError: simulation aborted\n" + "1e6 1 0\n" * 20,
])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "h.txt"
    path.write_text(text)
    with pytest.raises(bench.MeasureError):
        bench.read_response(path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.read_response(tmp_path / "absent.txt")


def test_trim_header_moves_temperature_and_supply():
    text = ".lib x tt\n.temp -20\n.param vdd=1.62\n.param other=3\n"
    moved = bench.trim_header(text)
    assert ".temp 27" in moved and ".param vdd=1.8" in moved and ".param other=3" in moved
    assert "-20" not in moved and "1.62" not in moved
    with pytest.raises(bench.MeasureError):
        bench.trim_header(".param vdd=1.8\n")


def run_with_fake_ngspice(tmp_path, script):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\n" + script)
    (fake / "ngspice").chmod(0o755)
    (tmp_path / "header.spice").write_text(".temp 85\n.param vdd=1.62\n")
    (tmp_path / "cells.spice").write_text(".subckt allpass a b\n.ends\n")
    environment = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    return subprocess.run([sys.executable, str(ROOT / "benches/allpass_delay.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's logic cells")
@pytest.mark.parametrize("script", [
    "exit 1\n",
    "echo 'Error: unknown subckt: allpass'\nexit 0\n",
    "exit 0\n",
    "for f in $(grep -o '[^ ]*\\.txt' \"$1\"); do echo 'garbled' > $f; done\n",
])
def test_a_failed_simulation_exits_nonzero(tmp_path, script):
    done = run_with_fake_ngspice(tmp_path, script)
    assert done.returncode != 0
    assert "delay_dc_ns" not in done.stdout


def pulse_level(spec, time_ns):
    """Value of an ngspice pulse(v1 v2 td tr tf pw per) source at a time, from its text."""
    words = spec[spec.index("(") + 1:spec.index(")")].split()
    low, high, delay, rise, fall, width, period = [float(word.rstrip("n")) for word in words]
    if time_ns < delay:
        return low
    phase = (time_ns - delay) % period
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high - (high - low) * (phase - rise - width) / fall
    return low


@pytest.mark.parametrize("rate", [0, 1])
def test_counting_dtrim_steps_through_every_code_once(rate):
    line = bench.delay_trim.RATES[rate]
    sources = bench.counting_dtrim(1.8, line)
    window = line.code_window_ns
    for code in bench.CODES:
        middle = (code + 0.5) * window
        bits = [pulse_level(spec, middle) > 0.9 for spec in sources]
        assert sum(bit << shift for bit, shift in zip(bits, (3, 2, 1, 0))) == code
        # the code holds from a little after its window opens until it closes
        early = [pulse_level(spec, code * window + 0.3) > 0.9 for spec in sources]
        assert early == bits
    assert line.search_ns == 16 * window


@pytest.mark.parametrize("rate, half", [(0, 16.0), (1, 32.0)])
def test_pattern_input_is_the_stated_pattern(rate, half):
    line = bench.delay_trim.RATES[rate]
    positive, negative = bench.pattern_input(line)
    first = line.first_edge_ns
    assert line.half_period_ns == half
    assert pulse_level(positive, first - 1) == pytest.approx(1.1)
    assert pulse_level(positive, first + 1) == pytest.approx(1.3)
    assert pulse_level(positive, first + half + 1) == pytest.approx(1.1)
    assert pulse_level(negative, first + 1) == pytest.approx(1.1)
    # 500 ps linear ramps give 400 ps from 10 to 90%
    assert pulse_level(positive, first + 0.25) == pytest.approx(1.2)


def test_header_vdd():
    assert bench.header_vdd(".temp 85\n.param vdd=1.62\n") == pytest.approx(1.62)
    with pytest.raises(bench.MeasureError):
        bench.header_vdd(".temp 85\n")
    with pytest.raises(bench.MeasureError):
        bench.header_vdd(".param vdd=1.62\n.param vdd=1.8\n")


def test_mismatch_sample_reads_the_kit_switch():
    assert bench.mismatch_sample("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not bench.mismatch_sample("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")


@pytest.mark.parametrize("text", ["* tt\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n", ".param MC_MM_SWITCH=yes\n"])
def test_mismatch_switch_missing_or_garbled_fails(text):
    with pytest.raises(bench.MeasureError):
        bench.mismatch_sample(text)
