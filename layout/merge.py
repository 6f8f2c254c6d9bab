"""Merge the parallel fingers of each transistor in a Magic netlist into one instance.

Every other element, and every parasitic capacitor, is kept as Magic wrote it.
Usage: python3 layout/merge.py EXTRACTED.spice MERGED.spice
"""
import re
import sys
from collections import defaultdict

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def lines_of(path):
    """Logical lines, with continuation lines joined."""
    joined = []
    with open(path) as netlist:
        for line in netlist:
            line = line.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
    return joined


def merge(lines):
    head, body, tail = [], [], []
    groups = defaultdict(list)
    order = []
    inside = False
    for line in lines:
        words = line.split()
        if not inside:
            head.append(line)
            inside = bool(words) and words[0].lower() == ".subckt"
            continue
        if words and words[0].lower().startswith(".ends"):
            tail.append(line)
            inside = False
            continue
        if len(words) >= 6 and words[0][0] in "Xx" and words[5].startswith("sg13_"):
            drain, gate, source, bulk, model = words[1:6]
            params = dict(word.split("=", 1) for word in words[6:])
            key = (model, gate, bulk, params.get("l"), tuple(sorted((drain, source))),
                   tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "l", "ng", "as", "ad", "ps", "pd"))))
            if key not in groups:
                order.append(key)
            groups[key].append((drain, source, params))
            continue
        body.append(line)

    devices = []
    for n, key in enumerate(order):
        model, gate, bulk = key[:3]
        fingers = groups[key]
        drain, source = fingers[0][0], fingers[0][1]
        total = {"w": 0.0, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for finger_drain, _, params in fingers:
            swapped = finger_drain != drain
            total["w"] += value(params["w"])
            total["ng"] += int(value(params.get("ng", "1")))
            for own, other in (("as", "ad"), ("ps", "pd")):
                area, twin = value(params.get(own, "0")), value(params.get(other, "0"))
                total[own] += twin if swapped else area
                total[other] += area if swapped else twin
        rest = " ".join(f"{k}={v}" for k, v in key[5])
        devices.append(
            f"XM{n} {drain} {gate} {source} {bulk} {model} w={total['w'] * 1e6:.6g}u l={key[3]} ng={total['ng']}"
            f" as={total['as'] * 1e12:.6g}p ad={total['ad'] * 1e12:.6g}p ps={total['ps'] * 1e6:.6g}u"
            f" pd={total['pd'] * 1e6:.6g}u {rest}".rstrip())
    return head, devices + body, tail


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED.spice MERGED.spice")
    source, target = sys.argv[1:]
    lines = lines_of(source)
    if not lines or "extracted by Magic" not in lines[0]:
        sys.exit(f"merge.py: {source} is not a netlist that signoff extracted with Magic")
    name = lines[0].split()[1].rstrip(",")
    head, body, tail = merge(lines[1:])
    if not tail:
        sys.exit(f"merge.py: {source} has no .ends")
    fingers = sum(1 for line in lines if re.match(r"^X\S* .* sg13_", line))
    merged = sum(1 for line in body if line.startswith("XM"))
    with open(target, "w") as out:
        out.write(f"* {name}, extracted by Magic, fingers merged by layout/merge.py (generated, not committed)\n")
        out.write("\n".join(head + body + tail) + "\n")
    print(f"{name}: {fingers} transistor fingers merged into {merged} instances", file=sys.stderr)


if __name__ == "__main__":
    main()
