import sys
from collections import defaultdict

from merge import lines_of, value

SOURCES = ["bgp", "bgn"]
TARGETS = ["t1p", "t1n", "sum1p", "sum1n"]


def farads(text):
    try:
        return value(text)
    except ValueError:
        sys.exit(f"coupling: cannot read the capacitance {text!r}")


def statements(path):
    lines = (line.split("$")[0].rstrip() for line in lines_of(path))
    return [line for line in lines if line and not line.startswith("*")]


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
