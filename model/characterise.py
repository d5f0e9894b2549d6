#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import allpass_delay as allpass  # noqa: E402
import delay_trim  # noqa: E402
from pulses import BadWaveform  # noqa: E402

MODEL = [ROOT / "model/model_delay.sv", ROOT / "model/allpass_model.sv"]
GM_HZ = 1e6
NODE_HZ = 10e6
POLE_HZ = 50e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURES = ("g_1", "g_21", "g_12", "g_sum", "gain_in", "gain_bp", "phase_in", "y1_re", "y1_im", "y2_re", "y2_im")
CELLS = ("xg1", "xg21", "xg12", "xsin", "xsbp1", "xsbp2")


class MeasureError(Exception):
    pass


def allpass_body(netlist_text):
    match = re.search(r"(?ims)^\.subckt\s+allpass\s.*?\n(.*?)^\.ends", netlist_text)
    if not match:
        raise MeasureError("the netlist holds no allpass subcircuit")
    lines = {}
    for line in match[1].splitlines():
        line = re.sub(r"\s*=\s*", "=", line.split("$")[0].strip())
        if line and line[0] not in "*+.":
            lines[line.split()[0].lower()] = line
    return lines


def cell_sizes(body, name):
    """The parameters of one gm cell instance, as written after the subcircuit name."""
    if name not in body:
        raise MeasureError(f"the allpass has no instance {name}")
    words = body[name].split()
    if "gm_cell" not in [word.lower() for word in words]:
        raise MeasureError(f"{name} is not a gm_cell")
    return " ".join(word for word in words if "=" in word)


def copy_lines(body, pattern, nodes, tag, own):
    """Instance lines of the allpass whose names match, with their nodes renamed for a replica.

    A gm cell input that is not one of the replica's own nodes goes to the common mode that its node holds in the
    allpass, vcm for the switched input and vcm_ap for the integrator nodes. Both are quiet in differential mode,
    so no signal returns to the replica through another cell."""
    copied = []
    for name, line in body.items():
        if not re.fullmatch(pattern, name):
            continue
        words = line.split()
        if name.startswith("x"):
            last = max(index for index, word in enumerate(words) if "=" not in word)
            span = range(1, last)
        else:
            last, span = 0, range(1, 3)
        for index in span:
            word = words[index].lower()
            if words[last].lower() == "gm_cell" and index in (3, 4) and word not in own:
                if word not in OPERATING:
                    raise MeasureError(f"{name} takes {word}, whose common mode the replica does not know")
                words[index] = OPERATING[word]
            else:
                words[index] = nodes.get(word, word if word == "0" else f"{tag}_{word}")
        words[0] = f"{words[0]}_{tag}"
        copied.append(" ".join(words))
    if not copied:
        raise MeasureError(f"no allpass instance matches {pattern}")
    return "\n".join(copied)


BITS = (3, 2, 1, 0)
GLOBAL = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "vcm": "vcm", "vcm_ap": "vcm_ap", "cal": "cal",
          "rate": "rate", "rateb": "rateb", "ib": "ib_ap"} | \
    {f"{name}{bit}": f"{name}{bit}" for name in ("dtrim", "dtrim125_", "dsel") for bit in BITS}
OPERATING = {"ainp": "vcm", "ainn": "vcm", "bpp": "vcm_ap", "bpn": "vcm_ap", "lpp": "vcm_ap", "lpn": "vcm_ap"}


def blocks(body, levels, rate):
    """Gm cells into an ac ground, each integrator node and the summer output as replicas, and their loads.

    The summer replica takes the input through copies of the input switches, loaded by both input cells as drawn,
    so its output pole carries the switches' pole, which both paths of the allpass share. The node replicas carry
    the rate's capacitor copies and damping resistor, switched as the rate pin sets them."""
    size = {name: cell_sizes(body, name) for name in CELLS}
    sink = {"outp": "sinkp", "outn": "sinkn", "vcmfb3": "vcmfbs"}
    bandpass = copy_lines(body, r"xg1|xrq|xg21|xg12|xsbp[12]|cw_bp[pn]|xcm1|[vi]prb_cmfb1|xcc1[pn]|(xc|xs|cw_b)\dbp[pn]|"
                          r"xrd[12]|xqd|(xc|xq)rbp[pn]|cw_rfbp[pn]|(xc|xq|xs)\drbp[pn]|cw_r\dbp[pn]",
                          GLOBAL | sink | {"bpp": "n1p", "bpn": "n1n", "lpp": "sinkp", "lpn": "sinkn", "vcmfb2": "vcmfbs"}, "n1",
                          ("bpp", "bpn"))
    lowpass = copy_lines(body, r"xg12|xg21|cw_lp[pn]|xcm2|[vi]prb_cmfb2|xcc2[pn]|(xc|xs|cw_b)\dlp[pn]|"
                         r"(xc|xq)rlp[pn]?|cw_rflp[pn]|(xc|xq|xs)\drlp[pn]?|cw_r\dlp[pn]",
                         GLOBAL | {"lpp": "n2p", "lpn": "n2n", "bpp": "sinkp", "bpn": "sinkn", "vcmfb1": "vcmfbs"}, "n2",
                         ("lpp", "lpn"))
    summer = copy_lines(body, r"xmi[12]|xms[1-8]|cw_ain[pn]|xg1|xsin|xrl|cw_out[pn]|xcm3|[vi]prb_cmfb3|xcc3[pn]",
                        GLOBAL | {"outp": "sop", "outn": "son", "bpp": "sinkp", "bpn": "sinkn", "vcmfb1": "vcmfbs"},
                        "so", ("ainp", "ainn"))
    select = copy_lines(body, r"xri[12]|xt[fs]\d[np]", GLOBAL, "sel", ())
    codes = "\n".join(f"vdt{bit} dt{bit}_in 0 {level}\nxbdt{bit} dt{bit}_in 0 0 vdd vdd dtrim{bit} sky130_fd_sc_hd__buf_2\n"
                      f"xbds{bit} dt{bit}_in 0 0 vdd vdd dtrim125_{bit} sky130_fd_sc_hd__buf_2"
                      for bit, level in zip(BITS, levels))
    rate_level = "{vdd}" if rate else 0
    return f"""
vvdd vdd 0 {{vdd}}

* input at 1.2 v common mode through 50 ohm a side
vsp sp 0 dc 1.2 ac 0.5
vsn sn 0 dc 1.2 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xbias vdd 0 inp inn vcm ib_ap ib_ca ib_cb vcm_ap bias_gen
xmb ib_ap ib_ap 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input shifted to the integrator common mode
eapp app vcm_ap inp vcm 1
eapn apn vcm_ap inn vcm 1

* gm cells as used, each into an ammeter on an ac ground held at the integrator common mode
xr1 vdd 0 inp inn r1p r1n vcmfbs ib_ap gm_cell {size["xg1"]}
xr21 vdd 0 app apn r21p r21n vcmfbs ib_ap gm_cell {size["xg21"]}
xr12 vdd 0 app apn r12p r12n vcmfbs ib_ap gm_cell {size["xg12"]}
xrs vdd 0 inp inn rsp rsn vcmfbs ib_ap gm_cell {size["xsin"]}
vm1p r1p sinkp 0
vm1n r1n sinkn 0
vm21p r21p sinkp 0
vm21n r21n sinkn 0
vm12p r12p sinkp 0
vm12n r12n sinkn 0
vmsp rsp sinkp 0
vmsn rsn sinkn 0
xcms vdd 0 sinkp sinkn vcm_ap vcmfbs ib_ap cmfb_amp
csinkp sinkp 0 1u
csinkn sinkn 0 1u
* the cross-coupled pairs can give a node a negative differential conductance, and such a node latches
* hundreds of mV apart at dc unless held. an inductor across each pair holds it level at dc and leaves
* the test frequencies alone
lsink sinkp sinkn 1

* bandpass node replica, driven through a blocking capacitor to read its admittance
{bandpass}
ldc1 n1p n1n 1k
cb1p n1p t1p 1n
cb1n n1n t1n 1n
vt1p t1p 0 dc 0 ac 0
vt1n t1n 0 dc 0 ac 0

* lowpass node replica
{lowpass}
ldc2 n2p n2n 1k
cb2p n2p t2p 1n
cb2n n2n t2n 1n
vt2p t2p 0 dc 0 ac 0
vt2n t2n 0 dc 0 ac 0

* summer with the sign that the architecture draws, the bandpass input driven about vcm_ap
xso_bp1 vdd 0 bdn bdp sop son so_vcmfb3 ib_ap gm_cell {size["xsbp1"]}
xso_bp2 vdd 0 bdn bdp sop son so_vcmfb3 ib_ap gm_cell {size["xsbp2"]}
vbdp bdp vcm_ap dc 0 ac 0
vbdn bdn vcm_ap dc 0 ac 0
{summer}

* comparator b on the summer output, comparator a on the input, trims at code 32 and cal low
xsl vdd 0 inp inn sop son vcm cal high low low low low low high low low low low low dnow dlate ib_ca ib_cb slicer_pair
vhigh high_in 0 {{vdd}}
vlow low_in 0 0
xbhigh high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbcal low_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* the rate and the same code on both code inputs, selected as in the allpass
vrate rate_in 0 {rate_level}
xbrate rate_in 0 0 vdd vdd rate sky130_fd_sc_hd__buf_2
{codes}
{select}

xxor dnow dlate 0 0 vdd vdd edge sky130_fd_sc_hd__xor2_1
cw_dnow dnow 0 20f
cw_dlate dlate 0 20f

* estimated wire loads as in the front end
cw_inp inp 0 30f
cw_inn inn 0 30f
cw_sop sop 0 20f
cw_son son 0 20f
cw_vcm vcm 0 40f
cw_vcm_ap vcm_ap 0 20f
cw_ib_ap ib_ap 0 20f
cw_ib_ca ib_ca 0 20f
cw_ib_cb ib_cb 0 20f
"""


def control():
    """Three drives in turn: the input, the summer's bandpass input, then both node test sources."""
    def half(ammeter):
        return f"real({ammeter}#branch/((v(inp) - v(inn))/2))"

    return [
        f"ac lin 1 {GM_HZ:g} {GM_HZ:g}",
        f"let g_1 = {half('vm1p')}", f"let g_21 = {half('vm21p')}",
        f"let g_12 = {half('vm12p')}", f"let g_sum = {half('vmsp')}",
        "let gain_in = real((v(sop) - v(son))/(v(inp) - v(inn)))",
        "print g_1 g_21 g_12 g_sum gain_in",
        f"ac lin 1 {POLE_HZ:g} {POLE_HZ:g}",
        "let phase_in = cph((v(sop) - v(son))/(v(inp) - v(inn)))",
        "print phase_in",
        "alter vsp ac = 0", "alter vsn ac = 0",
        "alter vbdp ac = 0.5", "alter vbdn ac = 0.5", "alter vbdn acphase = 180",
        f"ac lin 1 {GM_HZ:g} {GM_HZ:g}",
        "let gain_bp = -real((v(sop) - v(son))/(v(bdp) - v(bdn)))",
        "print gain_bp",
        "alter vbdp ac = 0", "alter vbdn ac = 0",
        "alter vt1p ac = 0.5", "alter vt1n ac = 0.5", "alter vt1n acphase = 180",
        "alter vt2p ac = 0.5", "alter vt2n ac = 0.5", "alter vt2n acphase = 180",
        f"ac lin 1 {NODE_HZ:g} {NODE_HZ:g}",
        "let y1 = -vt1p#branch/v(n1p)", "let y2 = -vt2p#branch/v(n2p)",
        "let y1_re = real(y1)", "let y1_im = imag(y1)", "let y2_re = real(y2)", "let y2_im = imag(y2)",
        "print y1_re y1_im y2_re y2_im",
    ]


def read_measures(log):
    """Every measure exactly once, as a finite number."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", log):
        if name in MEASURES:
            if name in found:
                raise MeasureError(f"{name} was printed twice")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{name} = {text} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{name} = {text} is not finite")
            found[name] = value
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise MeasureError("the block run printed no " + ", ".join(missing))
    return found


def parameters(measured):
    """Model parameters in siemens, farads and seconds from the block figures.

    tau_out is the summer's output pole and the input switches' pole in one, since both lie in either path."""
    omega = 2 * math.pi * NODE_HZ
    result = {
        "g1": measured["g_1"], "gq": measured["y1_re"], "g12": measured["g_12"], "g21": measured["g_21"],
        "g2": measured["y2_re"], "c1": measured["y1_im"] / omega, "c2": measured["y2_im"] / omega,
        "gain_in": measured["gain_in"], "gain_bp": measured["gain_bp"],
        "tau_out": -math.tan(measured["phase_in"]) / (2 * math.pi * POLE_HZ),
    }
    for name in ("g1", "gq", "g12", "g21", "c1", "c2", "gain_in", "gain_bp"):
        if not result[name] > 0:
            raise MeasureError(f"{name} = {result[name]:g} is not positive")
    if not 0 <= result["tau_out"] < 1e-9:
        raise MeasureError(f"the output and input poles give {result['tau_out']:g} s")
    return result


def natural(params):
    """w0 and q of the biquad, w0^2 = g12 g21/(c1 c2) and w0/q = gq/c1."""
    w0 = math.sqrt(params["g12"] * params["g21"] / (params["c1"] * params["c2"]))
    return w0, w0 * params["c1"] / params["gq"]


def delay_dc(params):
    """Group delay at DC of the node equations in closed form, d1/d0 - n1/n0 plus the output pole."""
    g1, gq, g12, g21, g2 = (params[name] for name in ("g1", "gq", "g12", "g21", "g2"))
    c1, c2, a_in, a_bp = (params[name] for name in ("c1", "c2", "gain_in", "gain_bp"))
    d0, d1 = gq * g2 + g12 * g21, c1 * g2 + gq * c2
    n0, n1 = a_in * d0 - a_bp * g1 * g2, a_in * d1 - a_bp * g1 * c2
    return d1 / d0 - n1 / n0 + params["tau_out"]


def run_model(folder, params, rate):
    """The SV model's DC delay in ns at one line rate."""
    binary = folder / "model_delay.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[:200]}")
    plusargs = [f"+{name}={value:.9e}" for name, value in params.items()] + [f"+rate={rate}"]
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / "model_delay.log").write_text(done.stdout + done.stderr)
    return model_figure(done.returncode, done.stdout + done.stderr, rate)


def model_figure(returncode, output, rate):
    found = re.findall(rf"(?m)^model_delay_dc_ns = ({NUMBER})\s*$", output)
    if returncode != 0 or len(found) != 1:
        raise MeasureError(f"the model gave no delay (exit {returncode}): {output.strip()[:200]}")
    if re.findall(r"(?m)^model_rate = (\d+)\s*$", output) != [str(rate)]:
        raise MeasureError(f"the model did not run at rate {rate}")
    return float(found[0])


def error_pct(model_ns, transistor_ns):
    if transistor_ns == 0:
        raise MeasureError("the transistor delay is zero")
    return 100 * abs(model_ns - transistor_ns) / abs(transistor_ns)


def write_parameters(path, params):
    path.write_text("".join(f"+{name}={value:.9e}\n" for name, value in params.items()))


def printed(text, name):
    """Every value printed under one name, in order."""
    values = [float(value) for value in re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", text)]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name} is not finite")
    return values


def comparator_figures(delay_log, trim_log):
    """Delays and trim steps of both comparators from the slicer_delay and slicer_trim logs at one corner."""
    delays, steps = printed(delay_log, "delay_ns"), printed(trim_log, "step_mv")
    if len(delays) != 4 or len(steps) != 2:
        raise MeasureError(f"expected 4 delays and 2 steps, found {len(delays)} and {len(steps)}")
    if not all(value > 0 for value in delays + steps):
        raise MeasureError("a comparator delay or trim step is not positive")
    return {"delay_rise_a_ns": delays[0], "delay_fall_a_ns": delays[1], "delay_rise_b_ns": delays[2],
            "delay_fall_b_ns": delays[3], "step_a_mv": steps[0], "step_b_mv": steps[1]}


BURST = ("rate", "trim_a", "trim_b", "transitions", "pulses", "pulse_errors", "pulse_width_mean_ns",
         "pulse_width_median_ns", "pulse_width_sigma_ps", "pulse_width_min_ns", "pulse_width_max_ns",
         "pulse_width_spread_ps")


def burst_figures(returncode, output):
    found = {}
    for name in BURST:
        values = printed(output, name)
        if returncode != 0 or len(values) != 1:
            raise MeasureError(f"the burst gave no {name} (exit {returncode}): {output.strip()[-200:]}")
        found[name] = values[0]
    return found


def rate_value(text):
    """The rate pin's level, 0 or 1, from its text; anything else fails."""
    try:
        return delay_trim.line_rate(text)
    except BadWaveform as error:
        raise MeasureError(str(error)) from None


def line_rate(environment):
    """The rate pin's level that the run is at, 0 when the run names none."""
    return rate_value(environment.get("SIGNOFF_RATE", "0"))


def trim_code(delays_ns, rate):
    """The code whose delay at DC lies nearest the rate's own delay."""
    return allpass.nearest_code(delays_ns, allpass.TARGET_NS[rate])


def main():
    rate = line_rate(os.environ)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    netlist_text = netlist.read_text()
    cells = folder / "model_kit_cells.spice"
    cells.write_text(allpass.kit_cells(netlist_text))

    # delay trim as at production test
    floor = folder / "model_trim_header.spice"
    floor.write_text(allpass.trim_header(header.read_text()))
    steps = []
    for code in allpass.CODES:
        steps += [f"alter vdt{bit} dc = {level}" for bit, level in zip((3, 2, 1, 0), allpass.code_levels(code, allpass.TRIM_VDD))]
        steps += [f"ac {allpass.SWEEP}", "let h = (v(dlyp) - v(dlyn))/(v(inp) - v(inn))", f"wrdata {folder}/model_trim_{code}.txt h"]
    search = folder / "model_trim.sp"
    search.write_text(allpass.deck("allpass trim search", floor, netlist, cells,
                                   allpass.circuit(allpass.code_levels(0, allpass.TRIM_VDD), rate), steps))
    allpass.run(search)
    trims = {code: allpass.delay_at_dc(*allpass.read_response(folder / f"model_trim_{code}.txt")) * 1e9
             for code in allpass.CODES}
    code = trim_code(trims, rate)
    levels = ["{vdd}" if level else 0 for level in allpass.code_levels(code, 1)]

    # transistors at the corner, and the blocks at the corner, side by side
    whole = folder / "model_transistor.sp"
    whole.write_text(allpass.deck("allpass delay at the corner", header, netlist, cells, allpass.circuit(levels, rate),
                                  [f"ac {allpass.SWEEP}", "let h = (v(dlyp) - v(dlyn))/(v(inp) - v(inn))",
                                   f"wrdata {folder}/model_transistor.txt h"]))
    parts = folder / "model_blocks.sp"
    parts.write_text("\n".join(["model blocks at the corner", f'.include "{header}"', f'.include "{netlist}"',
                                f'.include "{cells}"', blocks(allpass_body(netlist_text), levels, rate),
                                ".control", "save all", *control(), ".endc", ".end", ""]))
    runs = [subprocess.Popen(["ngspice", "-b", str(deck)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             cwd=folder) for deck in (whole, parts)]
    for deck, process in zip((whole, parts), runs):
        log = process.communicate()[0]
        deck.with_suffix(".log").write_text(log)
        found = allpass.ERRORS.search(log)
        if process.returncode != 0 or found:
            raise MeasureError(f"ngspice failed on {deck.name}: " + (found[0] if found else f"exit {process.returncode}"))
    # an advance is a figure here, not a failure, so that a wrong sign in the summer fails the row
    transistor_ns = allpass.delay_at_dc(*allpass.read_response(folder / "model_transistor.txt")) * 1e9
    measured = read_measures(parts.with_suffix(".log").read_text())

    params = parameters(measured)
    write_parameters(folder / "model_params.txt", params)
    model_ns = run_model(folder, params, rate)
    w0, q = natural(params)

    print(f"model_delay_dc_ns = {model_ns:.6g}")
    print(f"transistor_delay_dc_ns = {transistor_ns:.6g}")
    print(f"delay_error_pct = {error_pct(model_ns, transistor_ns):.4g}")
    print(f"dtrim_code = {code}")
    print(f"formula_delay_dc_ns = {delay_dc(params) * 1e9:.6g}")
    for name in ("g_1", "g_21", "g_12", "g_sum"):
        print(f"{name}_ms = {measured[name] * 1e3:.6g}")
    print(f"g_damp_ms = {params['gq'] * 1e3:.6g}")
    print(f"g_lowpass_loss_us = {measured['y2_re'] * 1e6:.6g}")
    print(f"c1_ff = {params['c1'] * 1e15:.6g}")
    print(f"c2_ff = {params['c2'] * 1e15:.6g}")
    print(f"gain_in = {params['gain_in']:.6g}")
    print(f"gain_bp = {params['gain_bp']:.6g}")
    print(f"tau_out_ps = {params['tau_out'] * 1e12:.6g}")
    print(f"w0 = {w0:.6g}")
    print(f"q = {q:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, allpass.MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
