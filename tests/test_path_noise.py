import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "path_noise.sp"
CASE = ROOT / "tests" / "cases" / "path_noise_known.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def run(tmp_path, case=None):
    bench = BENCH.read_text()
    injections = [line for line in bench.splitlines() if re.match(r"^i[ab][pn] ", line)]
    assert len(injections) == 4, "the bench has not four test currents"
    control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", bench)
    assert control, "no control block in the bench"
    deck = tmp_path / "known.sp"
    deck.write_text((case or CASE.read_text()) + "\n" + "\n".join(injections) + "\n" + control[0] + ".end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    log = done.stdout + done.stderr
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", log)}
    return found, log


def expected(gm=1e-3, rload=20e3, cload=80e-15, rsource=5e3, gout_a=0.1e-3, gout_b=0.025e-3, rout=10e3, cout=20e-15):
    four_kt = 4 * BOLTZMANN * KELVIN
    load = rload * 1e9 / (rload + 1e9)
    gain = gm * load
    corner = 1 / (2 * math.pi * load * cload)
    band = corner * (math.atan(10e9 / corner) - math.atan(1e3 / corner))
    loads = 2 * BOLTZMANN * KELVIN / cload / gain**2

    # at d2 the input-referred white noise passes both poles, and d2's own load adds its noise over the gain
    output_corner = 1 / (2 * math.pi * rout * cout)

    def both_poles(f):
        scale = (corner * output_corner) ** 2 / (output_corner ** 2 - corner ** 2)
        return scale * (math.atan(f / corner) / corner - math.atan(f / output_corner) / output_corner)

    through = both_poles(10e9) - both_poles(1e3)
    own = four_kt * rout * output_corner * (math.atan(10e9 / output_corner) - math.atan(1e3 / output_corner))
    white = 2 * four_kt * load / gain**2
    return {"gain": gain, "bandwidth_mhz": corner / 1e6,
            "a_mv": math.sqrt(loads) * 1e3,
            "b_mv": math.sqrt(4 * BOLTZMANN * KELVIN * rsource * band + loads) * 1e3,
            "gain_a_out": gain * gout_a * rout, "gain_b_out": gain * gout_b * rout,
            "a_out_mv": math.sqrt(white * through + own / (gain * gout_a * rout) ** 2) * 1e3,
            "b_out_mv": math.sqrt((white + four_kt * rsource) * through + own / (gain * gout_b * rout) ** 2) * 1e3}


def test_known_paths(tmp_path):
    found, log = run(tmp_path)
    answer = expected()
    assert "Error" not in log
    assert found["gain_a_dc"] == pytest.approx(answer["gain"], rel=1e-3)
    assert found["gain_b_dc"] == pytest.approx(answer["gain"], rel=1e-3)
    assert found["bandwidth_a_mhz"] == pytest.approx(answer["bandwidth_mhz"], rel=0.01)
    assert found["path_a_noise_mv"] == pytest.approx(answer["a_mv"], rel=0.02)
    assert found["path_b_noise_mv"] == pytest.approx(answer["b_mv"], rel=0.02)
    assert found["gain_a_out_dc"] == pytest.approx(answer["gain_a_out"], rel=1e-3)
    assert found["gain_b_out_dc"] == pytest.approx(answer["gain_b_out"], rel=1e-3)
    assert found["path_a_noise_out_mv"] == pytest.approx(answer["a_out_mv"], rel=0.02)
    assert found["path_b_noise_out_mv"] == pytest.approx(answer["b_out_mv"], rel=0.02)


def test_output_stages_in_both_orders(tmp_path):
    case = CASE.read_text()
    assert ".param gout_a=0.1m gout_b=0.025m " in case
    found, _ = run(tmp_path, case.replace(".param gout_a=0.1m gout_b=0.025m ", ".param gout_a=0.025m gout_b=0.1m "))
    answer = expected(gout_a=0.025e-3, gout_b=0.1e-3)
    assert found["path_a_noise_out_mv"] == pytest.approx(answer["a_out_mv"], rel=0.02)
    assert found["path_b_noise_out_mv"] == pytest.approx(answer["b_out_mv"], rel=0.02)


def test_source_noise_reaches_path_b_alone(tmp_path):
    found, _ = run(tmp_path, CASE.read_text().replace("rsource=5k", "rsource=20k"))
    answer = expected(rsource=20e3)
    assert found["path_b_noise_mv"] == pytest.approx(answer["b_mv"], rel=0.02)
    assert found["path_a_noise_mv"] == pytest.approx(answer["a_mv"], rel=0.02)
    assert found["path_b_noise_out_mv"] == pytest.approx(answer["b_out_mv"], rel=0.02)
    assert found["path_a_noise_out_mv"] == pytest.approx(answer["a_out_mv"], rel=0.02)


def test_higher_gain_lowers_the_input_noise(tmp_path):
    found, _ = run(tmp_path, CASE.read_text().replace("gm=1m", "gm=2m"))
    answer = expected(gm=2e-3)
    assert found["gain_a_dc"] == pytest.approx(answer["gain"], rel=1e-3)
    assert found["path_a_noise_mv"] == pytest.approx(answer["a_mv"], rel=0.02)
    assert found["path_a_noise_out_mv"] == pytest.approx(answer["a_out_mv"], rel=0.02)


def test_silent_resistors_fail(tmp_path):
    found, log = run(tmp_path, CASE.read_text().replace("rbody a b {r}", "rbody a b {r} noisy=0"))
    assert "Error: path b shows no noise" in log and "Error: path a shows no noise" in log
    assert "Error: path b shows no noise at d2" in log and "Error: path a shows no noise at d2" in log
    assert "path_a_noise_out_mv" not in found and "path_b_noise_out_mv" not in found


def test_a_missing_output_node_fails(tmp_path):
    case = CASE.read_text()
    assert "gd2 0 d2 gp gn" in case
    found, log = run(tmp_path, case.replace(" d2 ", " d3 "))
    assert "path_a_noise_out_mv" not in found and "path_b_noise_out_mv" not in found
    assert re.search(r"(?i)error", log)


def test_quiet_poly_loads_fail(tmp_path):
    # the allpass's poly resistor stays in place but carries next to no noise; a plain resistor takes its place
    case = CASE.read_text()
    assert "xr1 out 0 res r={rsource}" in case
    case = case.replace("xr1 out 0 res r={rsource}", "xr1 out 0 res r=1t\nrxr1 out 0 {rsource}")
    _, log = run(tmp_path, case)
    assert "Error: the poly resistors make no noise" in log


def test_a_missing_input_source_fails(tmp_path):
    found, log = run(tmp_path, CASE.read_text().replace("vsp src_p 0 dc 0 ac 1", "vother src_p 0 dc 0 ac 1"))
    assert "path_b_noise_mv" not in found or re.search(r"(?i)error", log)


def joined(text):
    """Lines of a netlist with continuations joined and spacing made single."""
    out = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [" ".join(line.split()) for line in out]


def test_bench_wires_the_blocks_as_the_frontend_does():
    # the bench repeats the front end's blocks at its top level so that the drawn pair's inner nets
    # are one level down; its lines must be the subcircuit's with the ports tied as the bench ties them
    body = joined((ROOT / "cells" / "frontend.spice").read_text())
    start = next(i for i, line in enumerate(body) if line.startswith(".subckt frontend"))
    end = body.index(".ends frontend")
    ties = {"vss": "0", "rate": "low", "dtrim3": "low", "dtrim2": "high", "dtrim1": "low", "dtrim0": "low",
            "dtrim125_3": "low", "dtrim125_2": "high", "dtrim125_1": "low", "dtrim125_0": "low",
            "trim_a5": "high", "trim_b5": "high",
            **{f"trim_{path}{bit}": "low" for path in "ab" for bit in range(5)}}
    bench = set(joined(BENCH.read_text()))
    lines = [" ".join(ties.get(word, word) for word in line.split()) for line in body[start + 1:end]]
    assert len(lines) == 12
    missing = [line for line in lines if line not in bench]
    assert not missing, f"the bench no longer wires the front end's blocks as cells/frontend.spice: {missing}"
