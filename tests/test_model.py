import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise as bench  # noqa: E402

UNIT_G = 0.35e-3


def textbook(delay_ns):
    """Node parameters of the ideal allpass whose DC delay 2 sqrt(3)/w0 is delay_ns."""
    w0 = 2 * math.sqrt(3) / (delay_ns * 1e-9)
    c = UNIT_G / w0
    return {"g1": math.sqrt(3) * UNIT_G, "gq": math.sqrt(3) * UNIT_G, "g12": UNIT_G, "g21": UNIT_G, "g2": 0.0,
            "c1": c, "c2": c, "gain_in": 1.0, "gain_bp": 2.0, "tau_out": 0.0}


DRAWN = {"g1": 0.84e-3, "gq": 0.77e-3, "g12": 0.37e-3, "g21": 0.40e-3, "g2": 4e-6, "c1": 286e-15, "c2": 144e-15,
         "gain_in": 1.01, "gain_bp": 2.02, "tau_out": 320e-12}


def measured(**changes):
    values = {"g_1": 0.84e-3, "g_21": 0.40e-3, "g_12": 0.37e-3, "g_sum": 0.56e-3, "gain_in": 1.0,
              "gain_bp": 2.0, "phase_in": -math.atan(2 * math.pi * bench.POLE_HZ * 300e-12),
              "y1_re": 0.77e-3, "y1_im": 2 * math.pi * bench.NODE_HZ * 280e-15,
              "y2_re": 4e-6, "y2_im": 2 * math.pi * bench.NODE_HZ * 140e-15}
    return values | changes


def log_of(values):
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items()) + "\n"


@pytest.mark.parametrize("delay_ns, rate", [(2.0, 0), (3.1, 0), (4.0, 1), (6.2, 1)])
def test_model_delay_is_two_root_three_over_w0(tmp_path, delay_ns, rate):
    assert bench.run_model(tmp_path, textbook(delay_ns), rate) == pytest.approx(delay_ns, rel=1e-3)
    assert bench.delay_dc(textbook(delay_ns)) * 1e9 == pytest.approx(delay_ns, rel=1e-9)


def test_model_at_125m_reads_the_capacitance_that_the_rate_doubles(tmp_path):
    # both integrator nodes at twice their capacitance: twice the delay, read at either rate's record length
    doubled = textbook(2.0) | {"c1": 2 * textbook(2.0)["c1"], "c2": 2 * textbook(2.0)["c2"]}
    assert bench.run_model(tmp_path, doubled, 1) == pytest.approx(4.0, rel=1e-3)
    assert bench.run_model(tmp_path, textbook(2.0), 1) == pytest.approx(2.0, rel=1e-3)


def test_model_follows_its_node_equations(tmp_path):
    # unequal capacitances, a lossy lowpass node and an output pole, against the closed form
    expected = bench.delay_dc(DRAWN) * 1e9
    assert bench.run_model(tmp_path, DRAWN, 0) == pytest.approx(expected, rel=2e-3)
    swapped = DRAWN | {"c1": DRAWN["c2"], "c2": DRAWN["c1"]}
    assert bench.run_model(tmp_path, swapped, 0) == pytest.approx(bench.delay_dc(swapped) * 1e9, rel=2e-3)
    assert abs(bench.delay_dc(swapped) - bench.delay_dc(DRAWN)) > 0.1e-9


@pytest.mark.parametrize("delay_ns", [2.0, 3.1])
def test_a_scaled_bandpass_node_with_its_summer_weight_keeps_the_delay(tmp_path, delay_ns):
    scaled = textbook(delay_ns) | {"g1": 2 / 3 * math.sqrt(3) * UNIT_G, "gain_bp": 3.0}
    assert bench.delay_dc(scaled) * 1e9 == pytest.approx(delay_ns, rel=1e-9)
    assert bench.run_model(tmp_path, scaled, 0) == pytest.approx(delay_ns, rel=1e-3)


def test_summer_weight_and_output_pole_move_the_delay():
    base = bench.delay_dc(textbook(2.0))
    assert bench.delay_dc(textbook(2.0) | {"gain_bp": 4.0}) == pytest.approx(2 * base, rel=1e-9)
    assert bench.delay_dc(textbook(2.0) | {"tau_out": 300e-12}) == pytest.approx(base + 300e-12, rel=1e-9)


def test_model_fails_without_a_plusarg(tmp_path):
    binary = tmp_path / "model_delay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, bench.MODEL)], check=True)
    plusargs = [f"+{name}={value:.9e}" for name, value in textbook(2.0).items()]
    for given in ([*plusargs[:6], *plusargs[7:], "+rate=0"], plusargs, [*plusargs, "+rate=2"], [*plusargs, "+rate=x"],
                  [*plusargs, "+rate="], [*plusargs, "+rate=1.0"]):
        done = subprocess.run(["vvp", "-n", str(binary), *given], capture_output=True, text=True)
        assert done.returncode != 0
        with pytest.raises(bench.MeasureError):
            bench.model_figure(done.returncode, done.stdout + done.stderr, 0)


def test_model_figure_needs_one_clean_line_at_its_rate():
    good = "model_delay_dc_ns = 2.000011\nmodel_gain_dc = 1.0\nmodel_rate = 1\n"
    assert bench.model_figure(0, good, 1) == pytest.approx(2.000011)
    for returncode, output, rate in [(0, "", 0), (1, "model_delay_dc_ns = 2.0\nmodel_rate = 0\n", 0),
                                     (0, "model_delay_dc_ns = 2.0x\nmodel_rate = 0\n", 0),
                                     (0, "model_delay_dc_ns = 2.0\nmodel_delay_dc_ns = 2.1\nmodel_rate = 0\n", 0),
                                     (0, "model_delay_dc_ns = 2.0\n", 0), (0, good, 0),
                                     (0, good + "model_rate = 1\n", 1)]:
        with pytest.raises(bench.MeasureError):
            bench.model_figure(returncode, output, rate)


def test_line_rate_from_the_run_and_its_default():
    assert bench.line_rate({}) == 0
    assert bench.line_rate({"SIGNOFF_RATE": "1"}) == 1
    assert bench.line_rate({"SIGNOFF_RATE": "1.0"}) == 1
    assert bench.line_rate({"SIGNOFF_RATE": "0.0"}) == 0
    for text in ("2", "0.5", "-1", "x", "", "high"):
        with pytest.raises(bench.MeasureError):
            bench.line_rate({"SIGNOFF_RATE": text})


def test_trim_code_aims_at_the_rate_own_delay():
    # a bank of 0.1 ns steps from 1.5 ns at 250 Mb/s, and the same bank at twice the capacitance
    low = {code: 1.5 + 0.1 * code for code in range(16)}
    high = {code: 2 * delay for code, delay in low.items()}
    assert bench.trim_code(low, 0) == 5
    assert bench.trim_code(high, 1) == 5
    assert bench.trim_code(high, 0) == 0
    assert bench.trim_code(low, 1) == 15


def test_parameters_from_known_block_figures():
    params = bench.parameters(measured())
    assert params["g1"] == pytest.approx(0.84e-3)
    assert params["c1"] == pytest.approx(280e-15, rel=1e-9)
    assert params["c2"] == pytest.approx(140e-15, rel=1e-9)
    assert params["tau_out"] == pytest.approx(300e-12, rel=1e-9)
    assert params["gq"] == pytest.approx(0.77e-3)
    assert params["g12"] == pytest.approx(0.37e-3) and params["g21"] == pytest.approx(0.40e-3)
    w0, q = bench.natural(params)
    assert w0 == pytest.approx(math.sqrt(0.37e-3 * 0.40e-3 / (280e-15 * 140e-15)), rel=1e-9)
    assert q == pytest.approx(w0 * 280e-15 / 0.77e-3, rel=1e-9)


def test_natural_frequency_in_both_orders_of_the_capacitances():
    one = bench.natural(textbook(2.0) | {"c1": 300e-15, "c2": 100e-15})
    other = bench.natural(textbook(2.0) | {"c1": 100e-15, "c2": 300e-15})
    assert one[0] == pytest.approx(other[0], rel=1e-12)
    assert one[1] == pytest.approx(3 * other[1], rel=1e-12)


def test_parameters_refuse_a_wrong_sign():
    for changes in ({"y2_im": -1e-6}, {"gain_bp": -2.0}, {"g_12": 0.0}, {"phase_in": 0.3}):
        with pytest.raises(bench.MeasureError):
            bench.parameters(measured(**changes))


def test_read_measures_good_missing_garbled_and_twice():
    values = measured()
    assert set(values) == set(bench.MEASURES)
    assert bench.read_measures("noise line\n" + log_of(values)) == pytest.approx(values)
    missing = dict(values)
    del missing["y2_im"]
    for text in (log_of(missing), log_of(values).replace("y1_re = ", "y1_re = nan"),
                 log_of(values).replace("y1_re = ", "y1_re = x"), log_of(values) + "g_1 = 1e-3\n", ""):
        with pytest.raises(bench.MeasureError):
            bench.read_measures(text)


def test_error_pct_both_ways_and_an_advance():
    assert bench.error_pct(2.1, 2.0) == pytest.approx(5.0)
    assert bench.error_pct(1.9, 2.0) == pytest.approx(5.0)
    assert bench.error_pct(1.4, -0.6) == pytest.approx(100 * 2.0 / 0.6)
    with pytest.raises(bench.MeasureError):
        bench.error_pct(2.0, 0.0)


NETLIST = """
.subckt allpass vdd vss inp inn outp outn vcm vcm_ap cal rate dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim125_3 dtrim125_2 dtrim125_1 dtrim125_0 ib
xg1 vdd vss ainp ainn bpp bpn vcmfb1 ib gm_cell slices=14 lres=19.3 $ input
xrq bpp bpn vss sky130_fd_pr__res_high_po w = 1.41 l=5.9 $ damping
xg21 vdd vss lpn lpp bpp bpn vcmfb1 ib gm_cell slices=6 lres=21.9 $ feedback
xsbp1 vdd vss bpn bpp outp outn vcmfb3 ib gm_cell slices=6
xcm1 vdd vss bpp bpn vcm_ap vcmfb1x ib cmfb_amp wout=2
cw_bpp bpp vss 8f
xstray vdd vss outp outn bpp bpn vcmfb1 ib gm_cell
.ends allpass
"""
BANDPASS = {"bpp": "n1p", "bpn": "n1n", "outp": "sp", "outn": "sn"}


def test_replica_lines_keep_sizes_and_hold_the_far_inputs_at_their_common_mode():
    body = bench.allpass_body(NETLIST)
    assert bench.cell_sizes(body, "xg21") == "slices=6 lres=21.9"
    lines = bench.copy_lines(body, r"xg1|xrq|xg21|xsbp1|xcm1|cw_bp[pn]", bench.GLOBAL | BANDPASS, "n1", ("bpp", "bpn"))
    assert lines.splitlines() == [
        "xg1_n1 vdd 0 vcm vcm n1p n1n n1_vcmfb1 ib_ap gm_cell slices=14 lres=19.3",
        "xrq_n1 n1p n1n 0 sky130_fd_pr__res_high_po w=1.41 l=5.9",
        "xg21_n1 vdd 0 vcm_ap vcm_ap n1p n1n n1_vcmfb1 ib_ap gm_cell slices=6 lres=21.9",
        "xsbp1_n1 vdd 0 n1n n1p sp sn n1_vcmfb3 ib_ap gm_cell slices=6",
        "xcm1_n1 vdd 0 n1p n1n vcm_ap n1_vcmfb1x ib_ap cmfb_amp wout=2",
        "cw_bpp_n1 n1p 0 8f",
    ]


def test_replica_lines_refuse_what_they_cannot_copy():
    body = bench.allpass_body(NETLIST)
    for name in ("xg12", "xrq", "xcm1"):
        with pytest.raises(bench.MeasureError):
            bench.cell_sizes(body, name)
    with pytest.raises(bench.MeasureError):
        bench.copy_lines(body, r"xstray", bench.GLOBAL | BANDPASS, "n1", ("bpp", "bpn"))
    with pytest.raises(bench.MeasureError):
        bench.copy_lines(body, r"xgq", bench.GLOBAL | BANDPASS, "n1", ("bpp", "bpn"))
    with pytest.raises(bench.MeasureError):
        bench.allpass_body("* no allpass here\n")


def nodes(text):
    """How often each node of a deck's element lines is used."""
    count = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0] == "x":
            names = words[1:max(index for index, word in enumerate(words) if "=" not in word)]
        else:
            names = words[1:3]
        for name in names:
            count[name] = count.get(name, 0) + 1
    return count


@pytest.mark.parametrize("rate, level", [(0, "0"), (1, "{vdd}")])
def test_replicas_of_the_drawn_allpass_leave_no_node_floating(rate, level):
    text = (ROOT / "cells/allpass.spice").read_text()
    deck = bench.blocks(bench.allpass_body(text), [0, "{vdd}", 0, "{vdd}"], rate)
    damping = [line for line in deck.splitlines() if line.startswith("xrq")]
    assert len(damping) == 1 and re.fullmatch(r"xrq_n1 n1p n1n 0 sky130_fd_pr__res_high_po w=\S+ l=\S+", damping[0])
    for start in ("xg1_n1 vdd 0 vcm vcm n1p n1n ", "xg21_n1 vdd 0 vcm_ap vcm_ap n1p n1n ",
                  "xg12_n2 vdd 0 vcm_ap vcm_ap n2p n2n ", "xcm1_n1 vdd 0 n1p n1n vcm_ap ",
                  "xcms vdd 0 sinkp sinkn vcm_ap ", "vbdp bdp vcm_ap ", "vbdn bdn vcm_ap ",
                  "lsink sinkp sinkn ", "ldc1 n1p n1n ", "ldc2 n2p n2n ",
                  "xms2_so inp cal so_ainp vdd ", "xg1_so vdd 0 so_ainp so_ainn sinkp sinkn vcmfbs ",
                  "xsin_so vdd 0 so_ainp so_ainn sop son so_vcmfb3 "):
        assert start in deck
    used = nodes(deck)
    assert used["vcm_ap"] > 10
    single = [name for name, times in used.items() if times < 2 and name.startswith(("n1_", "n2_", "so_"))]
    assert single == []

    # the rate at its level, and every switch of the banks and the rate's copies on the selected code
    assert f"vrate rate_in 0 {level}\n" in deck
    assert "xbds3 dt3_in 0 0 vdd vdd dtrim125_3 " in deck and "xbdt0 dt0_in 0 0 vdd vdd dtrim0 " in deck
    assert "xtf3n_sel dtrim3 rateb dsel3 0 " in deck and "xts0p_sel dtrim125_0 rateb dsel0 vdd " in deck
    local = [name for name in used if name.startswith(("n1_", "n2_", "so_", "sel_")) and
             re.search(r"_(rate|rateb|dsel\d|dtrim\w*)$", name)]
    assert local == []
    # four selector devices, then two switches in each bank of both nodes and in the bandpass node's
    # copy bank, and one in the lowpass node's, whose copies sit across the node pair
    assert used["dsel3"] == 4 + 2 * 3 + 1

    # the rate's damping and capacitor copies on the node replicas, as drawn
    for start in ("xrd1_n1 n1p n1_dmp 0 ", "xqd_n1 n1_dmp rateb n1_dmn vdd ", "xrd2_n1 n1_dmn n1n 0 ",
                  "xcrbpp_n1 n1p n1_rfbpp ", "xqrbpp_n1 n1_rfbpp rate 0 0 ", "xc3rbpn_n1 n1n n1_r3bpn ",
                  "xq3rbpn_n1 n1_r3bpn rate n1_m3bpn 0 ", "xs3rbpn_n1 n1_m3bpn dsel3 0 0 ",
                  "xcrlpp_n2 n2p n2_rflpp ", "xqrlp_n2 n2_rflpp rate n2_rflpn 0 ", "xc0rlpn_n2 n2n n2_r0lpn ",
                  "xs0rlp_n2 n2_m0lpp dsel0 n2_m0lpn 0 "):
        assert start in deck
    assert nodes("x1 a b c sub w=1\nc1 b 0 1f\n") == {"a": 1, "b": 2, "c": 1, "0": 1}


def test_every_measure_is_printed_by_the_block_run():
    printed = [name for line in bench.control() if line.startswith("print ") for name in line.split()[1:]]
    assert sorted(printed) == sorted(bench.MEASURES)


DELAY_LOG = "delay_ns = 0.8\ndelay_ns = 1.0\ndelay_ns = 0.7\ndelay_ns = 0.9\ntrip_a_mv = 1.5\ntrip_b_mv = -0.5\n"
TRIM_LOG = "range_mv = 30\nstep_mv = 0.99\nstep_mv = 1.01\n"


def test_comparator_figures_in_order_and_incomplete():
    found = bench.comparator_figures(DELAY_LOG, TRIM_LOG)
    assert (found["delay_rise_a_ns"], found["delay_fall_a_ns"], found["delay_rise_b_ns"], found["delay_fall_b_ns"]) == \
        (0.8, 1.0, 0.7, 0.9)
    assert (found["step_a_mv"], found["step_b_mv"]) == (0.99, 1.01)
    for delay_log, trim_log in ((DELAY_LOG.replace("delay_ns = 0.9\n", ""), TRIM_LOG), (DELAY_LOG, "step_mv = 1\n"),
                                (DELAY_LOG.replace("0.7", "-0.7"), TRIM_LOG), ("", "")):
        with pytest.raises(bench.MeasureError):
            bench.comparator_figures(delay_log, trim_log)


def test_burst_figures_need_every_line():
    text = "\n".join(f"{name} = 1" for name in bench.BURST)
    assert bench.burst_figures(0, text)["pulses"] == 1
    with pytest.raises(bench.MeasureError):
        bench.burst_figures(0, text.replace("pulse_errors = 1", ""))
    with pytest.raises(bench.MeasureError):
        bench.burst_figures(1, text)


COMPARATORS = {"offset_a_mv": 7.3, "offset_b_mv": -12.6, "step_a_mv": 1.0, "step_b_mv": 1.0, "delay_rise_a_ns": 0.8,
               "delay_fall_a_ns": 0.8, "delay_rise_b_ns": 0.8, "delay_fall_b_ns": 0.8, "noise_a_mv": 0.0,
               "noise_b_mv": 0.0}


@pytest.fixture(scope="module")
def burst_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("burst") / "model_burst.vvp"
    sources = ["model/model_burst.sv", "model/channel_model.sv", "model/comparator_model.sv", "model/allpass_model.sv",
               "rtl/cal_sar.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / name) for name in sources)], check=True)
    return binary


def test_channel_model_calibrates_and_pulses(burst_binary):
    plusargs = [f"+{name}={value:.9e}" for name, value in (textbook(2.0) | COMPARATORS).items()] + ["+rate=0"]
    done = subprocess.run(["vvp", "-n", str(burst_binary), *plusargs, "+bits=200"], capture_output=True, text=True)
    found = bench.burst_figures(done.returncode, done.stdout)
    assert (found["trim_a"], found["trim_b"]) == (39, 19)
    assert found["pulse_errors"] == 0 and found["pulses"] == found["transitions"] > 50
    assert found["rate"] == 0

    # an ideal 2.0 ns allpass gives a zero crossing 1.76 ns after an isolated 400 ps edge
    assert found["pulse_width_mean_ns"] == pytest.approx(1.76, abs=0.03)
    done = subprocess.run(["vvp", "-n", str(burst_binary), *plusargs[1:], "+bits=200"], capture_output=True, text=True)
    assert done.returncode != 0

    # dnow 0.3 ns faster on its falling edge: every falling transition's pulse is 0.3 ns wider, inside 1.4 to
    # 2.1 ns but beyond 0.2 ns of the median, so the median rule alone counts about half the pulses
    skewed = [arg.replace("delay_fall_a_ns=8.0", "delay_fall_a_ns=5.0") for arg in plusargs]
    assert skewed != plusargs
    done = subprocess.run(["vvp", "-n", str(burst_binary), *skewed, "+bits=200"], capture_output=True, text=True)
    found = bench.burst_figures(done.returncode, done.stdout)
    assert found["pulse_width_min_ns"] > 1.4 and found["pulse_width_max_ns"] < 2.1
    assert found["pulse_width_max_ns"] - found["pulse_width_min_ns"] == pytest.approx(0.3, abs=0.02)
    assert 0.4 * found["transitions"] < found["pulse_errors"] < 0.6 * found["transitions"]


def test_channel_model_at_125m(burst_binary):
    # an ideal 4.0 ns allpass at 8 ns a bit: 3.51 ns after the same 400 ps edge, clean only in the window of the
    # rate (2.8 to 4.2 ns), so a window or a bit left at 250 Mb/s's would count every pulse
    plusargs = [f"+{name}={value:.9e}" for name, value in (textbook(4.0) | COMPARATORS).items()]
    done = subprocess.run(["vvp", "-n", str(burst_binary), *plusargs, "+rate=1", "+bits=200"], capture_output=True,
                          text=True)
    found = bench.burst_figures(done.returncode, done.stdout)
    assert found["rate"] == 1 and (found["trim_a"], found["trim_b"]) == (39, 19)
    assert found["pulse_errors"] == 0 and found["pulses"] == found["transitions"] > 50
    assert found["pulse_width_mean_ns"] == pytest.approx(3.51, abs=0.03)


@pytest.mark.parametrize("rate", [None, "2", "x", "", "1.0"])
def test_channel_model_refuses_a_missing_or_garbled_rate(burst_binary, rate):
    plusargs = [f"+{name}={value:.9e}" for name, value in (textbook(2.0) | COMPARATORS).items()]
    given = plusargs + ([] if rate is None else [f"+rate={rate}"])
    done = subprocess.run(["vvp", "-n", str(burst_binary), *given, "+bits=20"], capture_output=True, text=True)
    assert done.returncode != 0
    with pytest.raises(bench.MeasureError):
        bench.burst_figures(done.returncode, done.stdout)
