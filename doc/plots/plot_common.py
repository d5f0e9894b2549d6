"""Readers shared by the datasheet's plot scripts."""

import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
SIZE = (7, 4)
DPI = 100


class PlotError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error}") from error


def printed(text, pattern, source):
    """Every line 'name = number' whose name matches pattern, as (name, value) in order. A value that is
    no finite number is an error, since a failed measure prints 'failed' or nan."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or not re.fullmatch(pattern, match[1]):
            continue
        if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
            raise PlotError(f"{source}: {match[1]} is not a number: {match[2]}")
        found.append((match[1], float(match[2])))
    return found


def last_parameter(deck, name, source):
    """The value that ngspice uses, the last .param that sets name."""
    values = re.findall(rf"(?im)^\.param\b.*?\s{re.escape(name)}\s*=\s*({NUMBER})(?=\s|$)", deck)
    if not values:
        raise PlotError(f"{source}: no .param sets {name}")
    return float(values[-1])


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, target):
    figure.savefig(target, dpi=DPI)
