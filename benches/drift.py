#!/usr/bin/env python3
"""Calibration drift: trim at one end of the temperature range, hold the codes, measure at the other."""

import os
import re
import sys
from pathlib import Path

from allpass_delay import MeasureError, kit_cells, run

ROOT = Path(__file__).resolve().parents[1]
COLD, HOT = -20, 85
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_1")
CALIBRATE = ("a_up", "a_down", "b_up", "b_down", "a_up_cal", "a_down_cal", "b_up_cal", "b_down_cal",
             "trim_a_code", "trim_b_code")
HOLD = ("a_up", "a_down", "b_up", "b_down", "a_up_held", "a_down_held", "b_up_held", "b_down_held",
        "trim_a_code", "trim_b_code")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log, names):
    """Each named figure of an ngspice log, which must be printed exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", log)
        if len(values) != 1:
            raise MeasureError(f"{name} is printed {len(values)} times, not once")
        found[name] = float(values[0])
    return found


def offset_mv(up, down):
    """Signed trip point of a path from its rising and falling trips, in mV."""
    return (up + down) / 2 * 1e3


def header_at(text, temp):
    if len(re.findall(r"(?im)^\.temp\s", text)) != 1:
        raise MeasureError("the header sets .temp not exactly once")
    return re.sub(r"(?im)^\.temp\s.*$", f".temp {temp}", text)


def frontend():
    """The front end's own subcircuit; its blocks come from the netlist under test."""
    return "\n".join(line for line in (ROOT / "cells/frontend.spice").read_text().splitlines()
                     if not re.match(r"(?i)^\.include\s", line))


def deck(bench, header, netlist, kit, params=""):
    """A bench deck with its includes resolved, after the corner's header and the netlist under test."""
    title, _, body = (ROOT / "benches" / bench).read_text().partition("\n")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit}"']
    for line in body.splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if not match:
            lines.append(line)
        elif match[1].endswith("frontend.spice"):
            lines.append(frontend())
        else:
            lines.append((ROOT / "benches" / match[1]).read_text().replace("$ROOT", str(ROOT)))
        if params and re.match(r"(?i)^\.param\s+code_a\s*=", line):
            lines[-1] = params
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, names):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run(path)
    return figures(path.with_suffix(".log").read_text(), names)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    kit = folder / "drift_kit_cells.spice"
    kit.write_text(kit_cells(netlist.read_text(), KIT_CELLS))

    calibrated = {}
    for label, temp in (("cold", COLD), ("hot", HOT)):
        corner = folder / f"header_{label}.spice"
        corner.write_text(header_at(header, temp))
        calibrated[label] = simulate(folder, f"calibrate_{label}", deck("slicer_cal.sp", corner, netlist, kit), CALIBRATE)

    # the codes of one end applied at the other
    for source, target in (("cold", "hot"), ("hot", "cold")):
        codes = calibrated[source]
        params = f".param code_a={codes['trim_a_code']:.0f} code_b={codes['trim_b_code']:.0f}"
        corner = folder / f"header_{target}.spice"
        held = simulate(folder, f"hold_{source}_at_{target}", deck("slicer_hold.sp", corner, netlist, kit, params), HOLD)
        for path in "ab":
            if round(held[f"trim_{path}_code"]) != round(codes[f"trim_{path}_code"]):
                raise MeasureError(f"path {path}: code {held[f'trim_{path}_code']:g} applied, not {codes[f'trim_{path}_code']:g}")

        # the same sample must carry the same mismatch in both decks
        own = calibrated[target]
        for path in "ab":
            print(f"untrimmed_{path}_{target}_mv = {offset_mv(own[f'{path}_up'], own[f'{path}_down']):.4f}")
            print(f"untrimmed_{path}_{target}_held_mv = {offset_mv(held[f'{path}_up'], held[f'{path}_down']):.4f}")
        for path in "ab":
            print(f"code_{path}_{source} = {codes[f'trim_{path}_code']:.0f}")
            print(f"offset_{path}_{source}_mv = {offset_mv(codes[f'{path}_up_cal'], codes[f'{path}_down_cal']):.4f}")
            print(f"offset_{path}_{source}_at_{target}_mv = "
                  f"{offset_mv(held[f'{path}_up_held'], held[f'{path}_down_held']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
