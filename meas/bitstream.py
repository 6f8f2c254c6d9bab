import argparse
import os
import sys

import numpy as np

from meas.records import RecordError, locate, read_table, run, window_mean

INPUT_TOLERANCE = 0.005  # FS, bench input against --input
MINIMUM_SWING = 0.2  # V, CLK low to high


def falling_edges(time, clock):
    """Times where the clock falls through half its swing, with 10 % hysteresis against ringing."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < MINIMUM_SWING:
        raise RecordError(f"CLK swings {high - low:.3g} V, it does not toggle")
    threshold = 0.5 * (low + high)
    margin = 0.1 * (high - low)

    state = np.full(len(clock), np.nan)
    state[clock > threshold + margin] = 1.0
    state[clock < threshold - margin] = 0.0
    known = np.flatnonzero(~np.isnan(state))
    levels = state[known]
    falls = known[1:][(levels[:-1] == 1.0) & (levels[1:] == 0.0)]

    edges = []
    for index in falls:
        above = index - 1
        while clock[above] < threshold:
            above -= 1
        below = above + 1
        fraction = (clock[above] - threshold) / (clock[above] - clock[below])
        edges.append(time[above] + fraction * (time[below] - time[above]))
    return np.array(edges)


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="meas.bitstream")
    parser.add_argument("--record", default="bitstream.dat")
    parser.add_argument("--skip", type=int, default=20)
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--input", type=float, help="DC input the bench is meant to apply, FS")
    options = parser.parse_args(argv)

    # A sweep with signoff sim --at uin=... moves the bench input, and the expected input with it.
    if "SIGNOFF_UIN" in os.environ:
        options.input = float(os.environ["SIGNOFF_UIN"])
    if options.skip < 0 or options.cycles < 2:
        raise RecordError("needs --skip >= 0 and --cycles >= 2")

    table = read_table(locate(options.record), ["clk", "bs", "vin", "vref"])
    time, clock, bits = table["time"], table["clk"], table["bs"]

    # SAMPLING EDGES
    edges = falling_edges(time, clock)
    available = len(edges) - options.skip
    if available < options.cycles:
        raise RecordError(f"truncated: {max(available, 0)} CLK falls after the first {options.skip}, "
                          f"{options.cycles} needed")
    periods = np.diff(edges)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > 0.1 * period):
        raise RecordError("CLK falls are not periodic")
    measured = edges[options.skip:options.skip + options.cycles]

    # BITS
    # A stuck-low BS has no high level of its own, so the CLK high level stands in.
    high = max(float(np.max(bits)), 0.0)
    if high < 0.5 * float(np.max(clock)):
        high = float(np.max(clock))
    samples = np.interp(measured, time, bits)
    undecided = np.abs(samples - 0.5 * high) < 0.3 * high
    if np.any(undecided):
        first = measured[np.argmax(undecided)]
        raise RecordError(f"BS undecided at the CLK fall at {first * 1e9:.1f} ns "
                          f"({int(np.sum(undecided))} of {options.cycles} samples)")
    signs = np.where(samples > 0.5 * high, 1.0, -1.0)

    # INPUT
    start = edges[options.skip - 1] if options.skip > 0 else measured[0] - period
    start = max(start, float(time[0]))
    stop = float(measured[-1])
    reference = window_mean(time, table["vref"], start, stop)
    if reference < 0.05:
        raise RecordError(f"mean reference {reference:.4g} V, missing or reversed")
    input_fs = window_mean(time, table["vin"], start, stop) / reference
    if options.input is not None and abs(input_fs - options.input) > INPUT_TOLERANCE:
        raise RecordError(f"bench input is {input_fs:.4f} FS, expected {options.input:g} FS")

    mean_fs = float(np.mean(signs))
    return {
        "mean_fs": mean_fs,
        "input_fs": input_fs,
        "mean_error_fs": abs(mean_fs - input_fs),
        "cycles": options.cycles,
    }


def main(argv=None):
    return run("meas.bitstream", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
