"""Merge the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger as its own transistor, so the drawn pair simulates about twice as
slowly as its schematic. Fingers of one model, size, gate and body between the same two nets
become one device with m = their count and the mean of their junction areas and perimeters, so
the junction totals stay as extracted. The kit's fet draws its mismatch once an instance and
divides it by sqrt(l*w*mult), and ngspice's m copies that one draw, so the merged device also
gets mult = their count: its threshold then spreads as the mean of that many independent
fingers, as drawn. Resistors, capacitors and every other line pass through.
"""
import re
import sys
from collections import OrderedDict

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("ad", "pd", "as", "ps")


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def transistor(fields):
    """(drain, gate, source, body, model, w, l, areas) of an X line of a fet, or None."""
    if len(fields) < 6 or "fet" not in fields[5]:
        return None
    drain, gate, source, body, model = fields[1:6]
    values = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"{fields[0]}: unparsed field {field}")
        key, value = field.split("=", 1)
        values[key] = value
    for key in ("w", "l") + JUNCTION:
        if key not in values:
            raise ValueError(f"{fields[0]}: no {key}")
    if set(values) - {"w", "l", "m", "mult", *JUNCTION}:
        raise ValueError(f"{fields[0]}: unexpected parameters {sorted(set(values) - {'w', 'l', 'm', 'mult', *JUNCTION})}")
    for key in ("m", "mult"):
        if key in values and number(values[key]) != 1:
            raise ValueError(f"{fields[0]}: already multiplied")
    areas = {key: number(values[key]) for key in JUNCTION}
    return drain, gate, source, body, model, values["w"], values["l"], areas


def merge(lines):
    out = []
    groups = None
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in Magic's flat netlist")
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if groups is not None:
                raise ValueError("nested .subckt")
            groups = OrderedDict()
            out.append(line)
            continue
        if fields and fields[0].lower() == ".ends":
            if groups is None:
                raise ValueError(".ends without .subckt")
            for (ends, gate, body, model, width, length), group in groups.items():
                count = group["count"]
                areas = " ".join(f"{key}={group[key] / count:.6g}" for key in JUNCTION)
                multiple = f" m={count} mult={count}" if count > 1 else ""
                out.append(f"{group['name']} {ends[0]} {gate} {ends[1]} {body} {model} {areas} w={width} l={length}{multiple}")
            groups = None
            out.append(line)
            continue
        if groups is not None and fields and fields[0][0] in "Xx":
            device = transistor(fields)
            if device is not None:
                drain, gate, source, body, model, width, length, areas = device
                ends = tuple(sorted((drain, source)))
                if (drain, source) != ends:
                    areas = {"ad": areas["as"], "pd": areas["ps"], "as": areas["ad"], "ps": areas["pd"]}
                key = (ends, gate, body, model, width, length)
                group = groups.setdefault(key, {"name": fields[0], "count": 0, **{k: 0.0 for k in JUNCTION}})
                group["count"] += 1
                for name in JUNCTION:
                    group[name] += areas[name]
                continue
        out.append(line)
    if groups is not None:
        raise ValueError("no .ends")
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in out):
        raise ValueError("no .subckt")
    return out


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as problem:
        sys.exit(f"merge_parallel: {problem}")
