# ==========================================================================
# extraction.py  parallel devices of an extracted netlist merged
# ==========================================================================

"""Magic's extraction writes every gate of a drawn array as a device of its
own, so a 32-unit source becomes 32 transistors that ngspice evaluates one
by one. Devices on the same four nets with the same model, width and length
are written here as one instance with m and mult equal to their count, as
the schematic writes them: m scales the current and mult the kit's mismatch.
Their drain and source areas and perimeters are averaged, so the junctions
add up to the drawn ones. Dummies with all four terminals on one net are
dropped. Every capacitor and every other line is kept as it is.

Run as ``python3 -m flucap.extraction IN.spice OUT.spice``.
"""

import re
import sys
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")
PARAMETER = re.compile(r"^([a-z_][a-z0-9_]*)=(\S+)$", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ExtractionError(ValueError):
    pass


def spice_number(text):
    """A SPICE number, with its scale suffix (Magic writes 1.17026k)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def parse_device(line):
    """Name, nets, model and parameters of one X line."""
    words = line.split()
    count = next((i for i, word in enumerate(words) if "=" in word), len(words))
    positional = words[:count]
    if len(positional) < 3:
        raise ExtractionError(f"unreadable device line: {line}")
    params = {}
    for word in words[count:]:
        match = PARAMETER.match(word)
        if not match:
            raise ExtractionError(f"unreadable parameter {word!r} in: {line}")
        key = match.group(1).lower()
        try:
            params[key] = spice_number(match.group(2))
        except ValueError:
            raise ExtractionError(f"{key} is not a number in: {line}") from None
    return positional[0], positional[1:-1], positional[-1], params


def is_mos(model):
    return re.search(r"__[np]fet_", model) is not None


def merge(text):
    """The netlist text with parallel transistors merged."""
    out, groups, order = [], {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            raise ExtractionError(f"line {number}: continuation lines are not read")
        if not line[:1].upper() == "X":
            out.append(("line", line))
            continue
        name, nets, model, params = parse_device(line)
        if not is_mos(model):
            out.append(("line", line))
            continue
        if len(nets) != 4:
            raise ExtractionError(f"line {number}: {model} with {len(nets)} nets")
        if "m" in params or "mult" in params:
            raise ExtractionError(f"line {number}: device already multiplied")
        missing = [key for key in ("w", "l", *JUNCTION) if key not in params]
        if missing:
            raise ExtractionError(f"line {number}: no {', '.join(missing)}")
        drain, gate, source, body = nets
        if len({drain, gate, source, body}) == 1:
            continue
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        others = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        key = (model.lower(), drain, gate, source, body, others)
        if key not in groups:
            groups[key] = {"name": name, "model": model, "nets": (drain, gate, source, body),
                           "params": params, "sums": dict.fromkeys(JUNCTION, 0.0), "count": 0}
            order.append(key)
            out.append(("group", key))
        group = groups[key]
        group["count"] += 1
        for item in JUNCTION:
            group["sums"][item] += params[item]

    lines = []
    for kind, item in out:
        if kind == "line":
            lines.append(item)
            continue
        group = groups[item]
        count = group["count"]
        words = [group["name"], *group["nets"], group["model"]]
        words += [f"{k}={group['sums'][k] / count:.6g}" for k in JUNCTION]
        words += [f"{k}={v:.6g}" for k, v in group["params"].items() if k not in JUNCTION]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m flucap.extraction IN.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        merged = merge(source.read_text())
    except (OSError, ExtractionError) as error:
        raise SystemExit(f"extraction: {source}: {error}")
    if ".subckt" not in merged.lower():
        raise SystemExit(f"extraction: {source}: no subcircuit")
    target.write_text(f"* {source.name} with parallel devices merged by flucap/extraction.py\n" + merged)
    before = sum(1 for line in source.read_text().splitlines() if line[:1].upper() == "X")
    after = sum(1 for line in merged.splitlines() if line[:1].upper() == "X")
    print(f"{target}: {before} devices written as {after}")


if __name__ == "__main__":
    main(sys.argv)
