import re
import sys
from collections import defaultdict

SOURCES = ["bgp", "bgn"]
TARGETS = ["t1p", "t1n", "sum1p", "sum1n"]
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def farads(text):
    match = NUMBER.match(text)
    unit = match.group(2).lower() if match else None
    if unit not in SCALE:
        sys.exit(f"coupling: cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALE[unit]


def statements(path):
    joined = []
    with open(path) as netlist:
        for line in netlist:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                joined.append(line)
    return joined


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: coupling.py NETLIST")
    try:
        lines = statements(sys.argv[1])
    except OSError as error:
        sys.exit(f"coupling: {error}")

    nets = set()
    pairs = defaultdict(float)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words[0][0] in "Xx":
            nets.update(w for w in words[1:] if "=" not in w)
        elif words[0][0] in "Cc" and len(words) >= 4:
            a, b = words[1], words[2]
            nets.update((a, b))
            pairs[frozenset((a, b))] += farads(words[3])

    missing = [net for net in SOURCES + TARGETS if net not in nets]
    if missing:
        sys.exit(f"coupling: {sys.argv[1]} has no net {', '.join(missing)}")

    for source in SOURCES:
        for target in TARGETS:
            value = pairs.get(frozenset((source, target)), 0.0) * 1e15
            print(f"c_{source}_{target}_ff = {value:.4f}")


if __name__ == "__main__":
    main()
