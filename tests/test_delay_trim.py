import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import delay_trim  # noqa: E402

VDD = 1.8
NS = 1e-9
STEP_NS = 0.01
FAST, SLOW = delay_trim.RATES[0], delay_trim.RATES[1]


def transitions(first_rising=True, line=FAST):
    """(time, +1 rising or -1 falling) of the repeating 11110000 over the whole search."""
    found = []
    time = line.first_edge_ns
    sense = 1 if first_rising else -1
    while time < line.search_ns:
        found.append((time, sense))
        time += line.half_period_ns
        sense = -sense
    return found


def wave(width, first_rising=True, delay=1.0, skip=(), extra=(), line=FAST):
    """Input difference and xor output; width(code, sense) gives each pulse in ns."""
    edges = transitions(first_rising, line)
    highs = []
    for time, sense in edges:
        code = int(time // line.code_window_ns)
        if round(time, 3) not in skip:
            highs.append((time + delay, time + delay + width(code, sense)))
    highs += list(extra)
    times, pulse, difference = [], [], []
    count = int(line.search_ns / STEP_NS) + 1
    edge = 0
    level = -0.2 if first_rising else 0.2
    for index in range(count):
        now = index * STEP_NS
        while edge < len(edges) and edges[edge][0] <= now:
            level = 0.2 * edges[edge][1]
            edge += 1
        times.append(now * NS)
        difference.append(level)
        pulse.append(VDD if any(begin <= now < end for begin, end in highs) else 0.0)
    return times, pulse, difference


def linear(code, sense):
    return 1.4 + 0.05 * code + (0.06 if sense > 0 else -0.06)


def slow_linear(code, sense):
    return 2.8 + 0.1 * code + (0.06 if sense > 0 else -0.06)


def test_the_rates_time_the_search_in_proportion():
    assert FAST.unit_interval_ns == 4.0 and SLOW.unit_interval_ns == 8.0
    assert (FAST.first_edge_ns, FAST.half_period_ns, FAST.code_window_ns, FAST.search_ns) == (8, 16, 32, 512)
    assert (SLOW.first_edge_ns, SLOW.half_period_ns, SLOW.code_window_ns, SLOW.search_ns) == (16, 32, 64, 1024)
    assert SLOW.target_pulse_ns == pytest.approx(2 * FAST.target_pulse_ns, rel=0.05)


def test_known_train_at_125_mbps_gives_each_code():
    found = delay_trim.code_pulses(*wave(slow_linear, line=SLOW), VDD, SLOW)
    assert sorted(found) == list(range(16))
    for code, value in found.items():
        assert delay_trim.mean_pulse(value) == pytest.approx(2.8 + 0.1 * code, abs=0.02)
    assert delay_trim.nearest_code(found, 3.5) == 7


def test_a_search_read_at_the_wrong_rate_differs_or_fails(tmp_path):
    times, pulse, difference = wave(slow_linear, line=SLOW)
    assert delay_trim.code_pulses(times, pulse, difference, VDD, FAST) != \
        delay_trim.code_pulses(times, pulse, difference, VDD, SLOW)
    short = write(tmp_path / "fast.txt", *wave(linear))
    with pytest.raises(delay_trim.BadWaveform):
        delay_trim.read_trim_wave(short, SLOW)


@pytest.mark.parametrize("text", ["0", "1", "1.0", "0.0"])
def test_rate_levels_read(text):
    assert delay_trim.line_rate(text) == int(float(text))


@pytest.mark.parametrize("text", ["", "2", "0.5", "high", None, "-1"])
def test_garbled_rate_fails(text):
    with pytest.raises(delay_trim.BadWaveform):
        delay_trim.line_rate(text)


def test_known_train_gives_each_code_and_edge():
    found = delay_trim.code_pulses(*wave(linear), VDD)
    assert sorted(found) == list(range(16))
    for code, (rise, fall) in found.items():
        assert rise == pytest.approx(linear(code, 1), abs=0.02)
        assert fall == pytest.approx(linear(code, -1), abs=0.02)
        assert delay_trim.mean_pulse(found[code]) == pytest.approx(1.4 + 0.05 * code, abs=0.02)


def test_nearest_code_of_a_known_train():
    found = delay_trim.code_pulses(*wave(linear), VDD)
    assert delay_trim.nearest_code(found, 1.75) == 7
    assert delay_trim.nearest_code(found, 1.62) == 4
    assert delay_trim.nearest_code(found, 3.0) == 15
    assert delay_trim.nearest_code(found, 0.5) == 0


def test_swapped_edges_keep_their_own_means():
    # the pattern starts falling, so each window holds a falling transition, then a rising one
    found = delay_trim.code_pulses(*wave(linear, first_rising=False), VDD)
    assert sorted(found) == list(range(16))
    for code, (rise, fall) in found.items():
        assert rise == pytest.approx(linear(code, 1), abs=0.02)
        assert fall == pytest.approx(linear(code, -1), abs=0.02)


@pytest.mark.parametrize("first_rising", [True, False])
def test_rising_and_falling_weigh_equally(first_rising):
    def skewed(code, sense):
        return 2.0 if sense > 0 else 1.4
    found = delay_trim.code_pulses(*wave(skewed, first_rising=first_rising), VDD)
    assert all(value == pytest.approx((2.0, 1.4), abs=0.02) for value in found.values())
    assert all(delay_trim.mean_pulse(value) == pytest.approx(1.7, abs=0.02) for value in found.values())


def test_a_missing_pulse_leaves_its_code_out():
    missing = FAST.first_edge_ns + 7 * FAST.code_window_ns + FAST.half_period_ns
    found = delay_trim.code_pulses(*wave(linear, skip=(round(missing, 3),)), VDD)
    assert 7 not in found
    assert sorted(found) == [code for code in range(16) if code != 7]
    assert delay_trim.nearest_code(found, 1.75) in (6, 8)


def test_an_extra_pulse_leaves_its_code_out():
    time = FAST.first_edge_ns + 3 * FAST.code_window_ns + FAST.half_period_ns
    found = delay_trim.code_pulses(*wave(linear, extra=[(time + 4.0, time + 4.5)]), VDD)
    assert 3 not in found and len(found) == 15


def test_no_clean_code_fails():
    times, pulse, difference = wave(linear)
    with pytest.raises(delay_trim.BadWaveform):
        delay_trim.nearest_code(delay_trim.code_pulses(times, [0.0] * len(pulse), difference, VDD), FAST.target_pulse_ns)


def test_tie_goes_to_the_lower_code_in_either_order():
    assert delay_trim.nearest_code({4: (1.5, 1.5), 5: (2.0, 2.0)}, 1.75) == 4
    assert delay_trim.nearest_code({4: (2.0, 2.0), 5: (1.5, 1.5)}, 1.75) == 4
    assert delay_trim.nearest_code({4: (1.5, 1.5), 5: (1.9, 1.9)}, 1.75) == 5
    assert delay_trim.nearest_code({4: (1.9, 1.9), 5: (1.5, 1.5)}, 1.75) == 4


def write(path, times, pulse, difference):
    path.write_text("".join(f"{t:.6e} {p:.4f} {t:.6e} {d:.4f}\n" for t, p, d in zip(times, pulse, difference)))
    return path


def test_script_hands_back_the_code(tmp_path):
    wave_file = write(tmp_path / "trim.txt", *wave(lambda code, sense: FAST.target_pulse_ns - 0.6 + 0.1 * code))
    out = tmp_path / "code.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches/delay_trim.py"), str(wave_file), str(out), "1.8", "0"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.startswith("*ng_script\n.control\n")
    assert "let dtrim_code = 6\n" in text


def test_script_at_125_mbps_aims_at_its_own_target(tmp_path):
    wave_file = write(tmp_path / "trim.txt", *wave(lambda code, sense: SLOW.target_pulse_ns - 0.9 + 0.2 * code,
                                                    line=SLOW))
    out = tmp_path / "code.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches/delay_trim.py"), str(wave_file), str(out), "1.8", "1"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "let dtrim_code = 4\n" in out.read_text()
    short = subprocess.run([sys.executable, str(ROOT / "benches/delay_trim.py"), str(wave_file), str(tmp_path / "f.sp"),
                            "1.8", "0"], capture_output=True, text=True)
    assert short.returncode != 0 or "let dtrim_code = 4\n" not in (tmp_path / "f.sp").read_text()


@pytest.mark.parametrize("arguments", [["1.8"], ["1.8", "2"], ["1.8", "x"]])
def test_script_without_a_good_rate_fails(tmp_path, arguments):
    wave_file = write(tmp_path / "trim.txt", *wave(linear))
    done = subprocess.run([sys.executable, str(ROOT / "benches/delay_trim.py"), str(wave_file), str(tmp_path / "o.sp"),
                           *arguments], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "o.sp").exists()


@pytest.mark.parametrize("text", [
    "",
    "0 0 0\n1e-9 0 1e-9\n2e-9 0 2e-9\n",
    "0 0 0 0.2\n1e-9 x 1e-9 0.2\n2e-9 0 2e-9 0.2\n",
    "0 0 0 nan\n1e-9 0 1e-9 0.2\n2e-9 0 2e-9 0.2\n",
    "0 0 0 -0.2\n2e-9 0 2e-9 0.2\n1e-9 0 1e-9 0.2\n",
    "0 0 0 -0.2\n1e-9 0 1e-9 0.2\n3e-7 0 3e-7 0.2\n",
])
def test_garbled_or_short_waveform_fails(tmp_path, text):
    path = tmp_path / "trim.txt"
    path.write_text(text)
    with pytest.raises(delay_trim.BadWaveform):
        delay_trim.read_trim_wave(path)
    done = subprocess.run([sys.executable, str(ROOT / "benches/delay_trim.py"), str(path), str(tmp_path / "o.sp"), "1.8", "0"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "o.sp").exists()


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(delay_trim.BadWaveform):
        delay_trim.read_trim_wave(tmp_path / "absent.txt")
