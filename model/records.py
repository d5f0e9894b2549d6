#!/usr/bin/env python3
"""Calibration and long-burst records of the channel model at each corner, from the block runs of that corner."""

import math
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from characterise import BURST, MeasureError, NUMBER, burst_figures, comparator_figures, printed, rate_value

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
RATES = {0: "250 Mb/s", 1: "125 Mb/s"}
# calibration is recorded at 250 Mb/s alone, the rate of the comparator and noise runs
CALIBRATION_RATE = 0
PARAMS = ("g1", "gq", "g12", "g21", "g2", "c1", "c2", "gain_in", "gain_bp", "tau_out")
LIMIT_MV = 1.5
POWERUPS = 1000
BURSTS = 4
BITS = 25000
MIN_SAMPLES = 10
EDGES_MV = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5)
WORKERS = 4


def read_params(path):
    """The ten allpass parameters that the model bench wrote, by name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\+(\w+)=({NUMBER})", line.strip())
        if not match or match[1] in found:
            raise MeasureError(f"{path}: cannot read '{line.strip()}'")
        found[match[1]] = float(match[2])
    if sorted(found) != sorted(PARAMS):
        raise MeasureError(f"{path} does not hold the ten allpass parameters")
    return found


def gain_dc(params):
    """H(0) of the node equations: (gain_in d0 - gain_bp g1 g2)/d0 with d0 = gq g2 + g12 g21."""
    d0 = params["gq"] * params["g2"] + params["g12"] * params["g21"]
    if not d0 > 0:
        raise MeasureError("the allpass parameters give no DC gain")
    return (params["gain_in"] * d0 - params["gain_bp"] * params["g1"] * params["g2"]) / d0


def rate_runs(model_runs, corner):
    """{rate: folder} of the model bench's runs at one corner, as signoff sim --at rate=0,1 names them."""
    found = {}
    for folder in sorted(Path(model_runs, "model").glob(f"{corner}_rate_*")):
        rate = rate_value(folder.name[len(f"{corner}_rate_"):])
        if rate in found:
            raise MeasureError(f"{model_runs} holds two model runs at {corner} and rate {rate}")
        found[rate] = folder
    missing = [str(rate) for rate in RATES if rate not in found]
    if missing:
        raise MeasureError(f"{model_runs} holds no model run at {corner} and rate " + ", ".join(missing))
    return found


def one(text, name, source):
    values = printed(text, name)
    if len(values) != 1:
        raise MeasureError(f"{source} prints {name} {len(values)} times, not once")
    return values[0]


def corner_inputs(blocks, model_runs, corner, rate):
    """Allpass parameters at the rate, comparator delays and steps, and each path's noise at one corner.

    The comparator and noise runs are those at 250 Mb/s at either rate. The comparators do not depend on the rate,
    and path b's noise is not measured at 125 Mb/s."""
    blocks = Path(blocks)
    params = read_params(rate_runs(model_runs, corner)[rate] / "model_params.txt")
    comparators = comparator_figures((blocks / "slicer_delay" / corner / "run.log").read_text(),
                                     (blocks / "slicer_trim" / corner / "run.log").read_text())
    noise_log = blocks / "path_noise" / corner / "run.log"
    noise = {path: one(noise_log.read_text(), f"path_{path}_noise_mv", noise_log) for path in "ab"}
    if not all(value > 0 for value in noise.values()):
        raise MeasureError(f"{noise_log} gives no noise")
    return {"params": params, "comparators": comparators, "noise": noise, "gain": {"a": 1.0, "b": gain_dc(params)}}


def spread(mismatch, corner):
    """Mean, sigma and count of each path's untrimmed trip point at the input, over the corner's samples."""
    logs = sorted(Path(mismatch).glob(f"offset_trip/{corner}_sample_*/run.log"))
    if len(logs) < MIN_SAMPLES:
        raise MeasureError(f"{mismatch} holds {len(logs)} samples of offset_trip at {corner}, fewer than {MIN_SAMPLES}")
    found = {}
    for path in "ab":
        values = [one(log.read_text(), f"offset_{path}_mv", log) for log in logs]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        found[path] = (mean, sigma, len(values))
    return found


def at_pins(trip_mv, step_mv, gain):
    """The model's offset at the comparator pins for a trip point at the input, untrimmed with the half step in.

    The model trips where gain vin + offset - step (trim - 32 + 0.5) = 0, so at code 32 offset = step/2 - gain trip."""
    return step_mv / 2 - gain * trip_mv


def residual_mv(offset_mv, step_mv, trim, gain):
    """Trip point at the input after calibration, with the half step in."""
    return (step_mv * (trim - 32 + 0.5) - offset_mv) / gain


def read_powerups(text, count):
    """(offset_a, offset_b, trim_a, trim_b) of every power-up, numbered 1 to count, and the vote count."""
    rows = re.findall(rf"(?m)^powerup (\d+) offset_a_mv = ({NUMBER}) offset_b_mv = ({NUMBER}) trim_a = (\d+) "
                      rf"trim_b = (\d+)\s*$", text)
    if [int(row[0]) for row in rows] != list(range(1, count + 1)):
        raise MeasureError(f"expected power-ups 1 to {count}, found {len(rows)}")
    votes = re.findall(r"(?m)^votes = (\d+)\s*$", text)
    if len(votes) != 1:
        raise MeasureError("the calibration run printed no vote count")
    return [(float(row[1]), float(row[2]), int(row[3]), int(row[4])) for row in rows], int(votes[0])


def distribution(values):
    """Mean, sigma, median, 99th percentile and greatest of the magnitude, and the count above the limit."""
    if len(values) < 2:
        raise MeasureError("a distribution needs two values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    sizes = sorted(abs(value) for value in values)
    rank = math.ceil(0.99 * len(sizes)) - 1
    return {"mean": mean, "sigma": sigma, "median": sizes[(len(sizes) - 1) // 2], "p99": sizes[rank],
            "max": sizes[-1], "above": sum(size > LIMIT_MV for size in sizes), "count": len(sizes)}


def histogram(values):
    """Counts of the magnitude in the bins below each edge, and above the last."""
    counts, low = [], 0.0
    for edge in EDGES_MV:
        counts.append(sum(low <= abs(value) < edge for value in values))
        low = edge
    counts.append(sum(abs(value) >= low for value in values))
    return counts


def run(command):
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def calibration_case(binary, inputs, mismatch, index):
    comparators, gain, noise = inputs["comparators"], inputs["gain"], inputs["noise"]
    plusargs = {"powerups": POWERUPS, "noise_a_mv": noise["a"], "noise_b_mv": noise["b"],
                "delay_a_ns": comparators["delay_fall_a_ns"], "delay_b_ns": comparators["delay_fall_b_ns"]}
    for path in "ab":
        mean, sigma, _ = mismatch[path]
        step = comparators[f"step_{path}_mv"]
        plusargs |= {f"mean_{path}_mv": at_pins(mean, step, gain[path]), f"sigma_{path}_mv": gain[path] * sigma,
                     f"step_{path}_mv": step}
    command = ["vvp", "-n", str(binary), *(f"+{name}={value:.6g}" for name, value in plusargs.items()),
               f"+seed={index + 1}", f"+noise_seed={index + 11}"]
    return command


def calibration(binary, blocks, model_runs, mismatch_folder):
    inputs = {corner: corner_inputs(blocks, model_runs, corner, CALIBRATION_RATE) for corner in CORNERS}
    mismatch = {corner: spread(mismatch_folder, corner) for corner in CORNERS}
    commands = [calibration_case(binary, inputs[corner], mismatch[corner], index) for index, corner in enumerate(CORNERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        outputs = list(pool.map(run, commands))

    rows, bins, votes_seen = [], [], set()
    for corner, (returncode, output) in zip(CORNERS, outputs):
        if returncode != 0:
            raise MeasureError(f"the calibration run at {corner} failed: {output.strip()[-200:]}")
        powerups, votes = read_powerups(output, POWERUPS)
        votes_seen.add(votes)
        comparators, gain, noise = inputs[corner]["comparators"], inputs[corner]["gain"], inputs[corner]["noise"]
        for column, path in ((0, "a"), (1, "b")):
            step = comparators[f"step_{path}_mv"]
            trims = [row[2 + column] for row in powerups]
            residuals = [residual_mv(row[column], step, trim, gain[path]) for row, trim in zip(powerups, trims)]
            found = distribution(residuals)
            mean, sigma, samples = mismatch[corner][path]
            rows.append(f"| {corner} | {path} | {mean:+.2f} / {sigma:.2f} ({samples}) | {step / gain[path]:.3f} | "
                        f"{noise[path] / gain[path]:.3f} | {min(trims)} to {max(trims)} | {found['mean']:+.3f} | "
                        f"{found['sigma']:.3f} | {found['median']:.3f} | {found['p99']:.3f} | {found['max']:.3f} | "
                        f"{found['above']} of {found['count']} |")
            bins.append(f"| {corner} | {path} | " + " | ".join(str(count) for count in histogram(residuals)) + " |")
    if len(votes_seen) != 1:
        raise MeasureError("the runs used different vote counts")
    votes = votes_seen.pop()
    edges = ["below 0.25"] + [f"{low:g} to {high:g}" for low, high in zip(EDGES_MV, EDGES_MV[1:])] + \
        [f"{EDGES_MV[-1]:g} and above"]
    return "\n".join([
        "# Offset calibration over power-ups, model figures",
        "",
        "Written by `make model-calibration` (model/records.py). These are figures of the real-number model, "
        f"not of transistors, at {RATES[CALIBRATION_RATE]}. At each corner the model's comparators take their delays "
        "from `slicer_delay`, their trim steps from `slicer_trim` and their input noise from `path_noise` (an "
        "estimate from .noise), and path b's figures are referred to the input through the allpass gain at DC of the "
        f"model's parameters from the `model` bench at {RATES[CALIBRATION_RATE]}, all from `signoff sim` of "
        "`signoff/frontend.toml` at that corner with the comparator pair extracted and the allpass and bias generator "
        "as schematics. Each of the "
        f"{POWERUPS} power-ups at a corner draws both paths' untrimmed offsets from a normal distribution with the "
        "mean and sigma of the trip points that `offset_trip` measured on fixed-seed mismatch samples at that corner "
        "(input-referred, the allpass's offset included on path b). `cal_sar` then runs from reset with "
        f"{votes} votes a bit, against comparators whose input noise is drawn afresh every clock period with a "
        "fixed seed. The residual is the trip point at the input after calibration, with the DAC's half step in. "
        "The DAC is an ideal linear one, so the differential error of the drawn DAC at its major transitions is not "
        "in these figures.",
        "",
        "| Corner | Path | Untrimmed mean / sigma, mV (samples) | Step at the input (mV) | Noise at the input "
        "(mV rms) | Codes | Residual mean (mV) | Residual sigma (mV) | Median of magnitude (mV) | 99th percentile "
        "(mV) | Greatest (mV) | Above 1.5 mV |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "The magnitude of the residual, power-ups in each bin (mV):",
        "",
        "| Corner | Path | " + " | ".join(edges) + " |",
        "|---|---|" + "---|" * len(edges),
        *bins,
        ""])


def pooled(runs):
    """Mean, sigma, least and greatest width over several bursts, from each burst's own figures."""
    total = sum(run["pulses"] for run in runs)
    mean = sum(run["pulses"] * run["pulse_width_mean_ns"] for run in runs) / total
    squares = sum((run["pulses"] - 1) * (run["pulse_width_sigma_ps"] / 1e3) ** 2 +
                  run["pulses"] * (run["pulse_width_mean_ns"] - mean) ** 2 for run in runs)
    return {"pulses": total, "mean": mean, "sigma_ps": 1e3 * math.sqrt(squares / (total - 1)),
            "min": min(run["pulse_width_min_ns"] for run in runs), "max": max(run["pulse_width_max_ns"] for run in runs)}


def burst_case(binary, inputs, mismatch, corner_index, number, rate):
    """The burst's command at one rate with offsets drawn for one power-up, and those offsets at the input.

    The draw and the seeds do not depend on the rate, so both rates see the same power-ups."""
    draw = random.Random(100 * (corner_index + 1) + number)
    comparators, gain = inputs["comparators"], inputs["gain"]
    trips = {path: draw.gauss(mismatch[path][0], mismatch[path][1]) for path in "ab"}
    case = comparators | {f"offset_{path}_mv": at_pins(trips[path], comparators[f"step_{path}_mv"], gain[path])
                          for path in "ab"}
    case |= {"noise_a_mv": inputs["noise"]["a"], "noise_b_mv": inputs["noise"]["b"]}
    plusargs = [f"+{name}={value:.9e}" for name, value in inputs["params"].items()] + \
        [f"+{name}={value:.6g}" for name, value in case.items()] + \
        [f"+rate={rate}", f"+bits={BITS}", f"+seed={number}", f"+noise_seed={100 * (corner_index + 1) + number}"]
    return ["vvp", "-n", str(binary), *plusargs], trips


def burst(binary, blocks, model_runs, mismatch_folder):
    inputs = {(rate, corner): corner_inputs(blocks, model_runs, corner, rate) for rate in RATES for corner in CORNERS}
    mismatch = {corner: spread(mismatch_folder, corner) for corner in CORNERS}
    cases = [(rate, corner, number, *burst_case(binary, inputs[rate, corner], mismatch[corner], index, number, rate))
             for rate in RATES for index, corner in enumerate(CORNERS) for number in range(1, BURSTS + 1)]
    with ThreadPoolExecutor(WORKERS) as pool:
        outputs = list(pool.map(run, [case[3] for case in cases]))

    rows, totals, runs = [], [], {key: [] for key in inputs}
    for (rate, corner, number, _, trips), (returncode, output) in zip(cases, outputs):
        found = burst_figures(returncode, output)
        if found["rate"] != rate:
            raise MeasureError(f"the burst at {corner} ran at rate {found['rate']:g}, not {rate}")
        gain, step = inputs[rate, corner]["gain"], inputs[rate, corner]["comparators"]
        residuals = [residual_mv(at_pins(trips[path], step[f"step_{path}_mv"], gain[path]), step[f"step_{path}_mv"],
                                 found[f"trim_{path}"], gain[path]) for path in "ab"]
        runs[rate, corner].append(found)
        rows.append(f"| {RATES[rate]} | {corner} | {number} | {trips['a']:+.2f} / {trips['b']:+.2f} | "
                    f"{found['trim_a']:.0f} / {found['trim_b']:.0f} | {residuals[0]:+.2f} / {residuals[1]:+.2f} | "
                    f"{found['pulses']:.0f} of "
                    f"{found['transitions']:.0f} | {found['pulse_errors']:.0f} | {found['pulse_width_mean_ns']:.4f} | "
                    f"{found['pulse_width_median_ns']:.3f} | {found['pulse_width_sigma_ps']:.2f} | "
                    f"{found['pulse_width_min_ns']:.4f} | {found['pulse_width_max_ns']:.4f} |")
    for rate, corner in runs:
        total = pooled(runs[rate, corner])
        errors = sum(run["pulse_errors"] for run in runs[rate, corner])
        totals.append(f"| {RATES[rate]} | {corner} | {BURSTS * BITS} | {total['pulses']:.0f} | {errors:.0f} | "
                      f"{total['mean']:.4f} | {total['sigma_ps']:.2f} | {total['min']:.4f} | {total['max']:.4f} | "
                      f"{1e3 * (total['max'] - total['min']):.1f} |")
    return "\n".join([
        "# Transition pulses over long random bursts, model figures",
        "",
        "Written by `make model-burst` (model/records.py). These are figures of the real-number channel model, "
        "not of transistors, at both line rates, each row at the rate that it names. At each corner and rate the "
        "allpass model takes the parameters that the `model` bench measured on the allpass's blocks at that rate "
        "(`--at rate=0,1`), and the comparators take their delays from `slicer_delay`, their trim steps from "
        "`slicer_trim` and their input noise from `path_noise`, which run at 250 Mb/s, all from `signoff sim` of "
        "`signoff/frontend.toml` at that corner with the comparator pair extracted. Each corner runs "
        f"{BURSTS} power-ups at each rate, the same draws at both rates. Each draws both paths' untrimmed offsets "
        "from the mean and sigma of the trip points that `offset_trip` measured on fixed-seed mismatch samples at "
        "the corner, calibrates from reset with the input idle, the design's vote count and noisy comparators, then "
        f"sends {BITS} random bits at the rate with 400 ps edges and 400 mV peak-to-peak. The allpass model carries "
        "no offset of its own, so its share of path b's offset sits at comparator b. A pulse error is a missing or "
        "extra pulse, a runt (narrower than 0.5 ns), or a pulse outside 1.4 to 2.1 ns or more than 0.2 ns from its "
        "burst's median, the rule of the channel bench at 250 Mb/s. At 125 Mb/s every one of these times is "
        "doubled (runts below 1.0 ns, pulses within 2.8 to 4.2 ns and 0.4 ns of the median).",
        "",
        "| Rate | Corner | Bits | Pulses | Pulse errors | Mean width (ns) | Sigma (ps) | Narrowest (ns) | "
        "Widest (ns) | Spread (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *totals,
        "",
        "Each power-up:",
        "",
        "| Rate | Corner | Power-up | Untrimmed a / b (mV) | trim_a / trim_b | Residual a / b (mV) | Pulses | "
        "Pulse errors | Mean width (ns) | Median (ns) | Sigma (ps) | Narrowest (ns) | Widest (ns) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        ""])


if __name__ == "__main__":
    try:
        if len(sys.argv) != 6 or sys.argv[1] not in ("calibration", "burst"):
            raise MeasureError("usage: records.py calibration|burst VVP BLOCK_RUNS MODEL_RUNS MISMATCH_RUNS")
        record = calibration if sys.argv[1] == "calibration" else burst
        print(record(*sys.argv[2:]), end="")
    except (MeasureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
