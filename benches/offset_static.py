#!/usr/bin/env python3
"""Offset after calibration from each path's static trip point, with the codes that slicer_cal found held."""

import os
import re
import sys
from pathlib import Path

from allpass_delay import MeasureError, kit_cells, run
from drift import CALIBRATE, KIT_CELLS, deck, figures, offset_mv, simulate

PATHS = "ab"
UNTRIMMED = 32
# the coarse sweep's first and last crossings are one reading unless the output crosses vdd/2 again
SAME_CROSSING_V = 1e-6


def found_codes(calibration):
    """The whole codes that the calibration left on both paths."""
    codes = {}
    for path in PATHS:
        value = calibration[f"trim_{path}_code"]
        if abs(value - round(value)) > 0.1 or not 0 <= round(value) <= 63:
            raise MeasureError(f"path {path}: the calibration left code {value:g}, not a whole code")
        codes[path] = round(value)
    return codes


def static_deck(header, netlist, kit, codes):
    params = f".param code_a={codes['a']} code_b={codes['b']}"
    return deck("offset_static.sp", header, netlist, kit, params)


def failed(log, name):
    return re.search(rf"(?im)^\s*meas\s+dc\s+{name}\s.*failed", log)


def static_trips(log, codes):
    """Signed static trip point of each path in mV, at the held codes and untrimmed, from the deck's log. The coarse
    sweep's first and last crossings (near, last) bracket the trip, which the fine sweep reads."""
    trips = {}
    for state, want in (("held", codes), ("untrimmed", dict.fromkeys(PATHS, UNTRIMMED))):
        for path in PATHS:
            names = {kind: f"{kind}_{path}_{state}" for kind in ("code", "near", "last", "trip")}
            where = f"path {path} at code {want[path]}"
            if failed(log, names["near"]) or failed(log, names["last"]):
                raise MeasureError(f"{where}: no crossing of vdd/2 within the sweep")
            if failed(log, names["trip"]):
                raise MeasureError(f"{where}: the fine sweep missed the crossing that the coarse one found")
            found = figures(log, names.values())
            if round(found[names["code"]]) != want[path]:
                raise MeasureError(f"path {path}: code {found[names['code']]:g} held, not {want[path]}")
            if abs(found[names["near"]] - found[names["last"]]) > SAME_CROSSING_V:
                raise MeasureError(f"{where}: crosses vdd/2 more than once in the sweep")
            trips[path, state] = found[names["trip"]] * 1e3
    return trips


def measure_static(path, codes):
    """Trip points from the static deck at path; a failed run names the trip that it missed, where it missed one."""
    try:
        run(path)
    except MeasureError:
        static_trips(path.with_suffix(".log").read_text(), codes)
        raise
    return static_trips(path.with_suffix(".log").read_text(), codes)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    kit = folder / "offset_static_kit_cells.spice"
    kit.write_text(kit_cells(netlist.read_text(), KIT_CELLS))

    calibration = simulate(folder, "calibrate", deck("slicer_cal.sp", header, netlist, kit), CALIBRATE)
    codes = found_codes(calibration)

    held = folder / "static.sp"
    held.write_text(static_deck(header, netlist, kit, codes))
    trips = measure_static(held, codes)

    for path in PATHS:
        print(f"offset_after_mv = {abs(trips[path, 'held']):.4f}")
    for path in PATHS:
        print(f"code_{path} = {codes[path]}")
        print(f"offset_{path}_static_mv = {trips[path, 'held']:.4f}")
        print(f"untrimmed_{path}_static_mv = {trips[path, 'untrimmed']:.4f}")
        print(f"offset_{path}_ramp_mv = {offset_mv(calibration[f'{path}_up_cal'], calibration[f'{path}_down_cal']):.4f}")
        print(f"untrimmed_{path}_ramp_mv = {offset_mv(calibration[f'{path}_up'], calibration[f'{path}_down']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"offset_static: {error}", file=sys.stderr)
        sys.exit(1)
