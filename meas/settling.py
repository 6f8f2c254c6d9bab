import argparse
import sys

import numpy as np

from meas.records import RecordError, locate, read_table, read_values, run, window_mean

BAND = 0.005  # of the step
STEP_TOLERANCE = 0.05  # settled step against expected_v
HOLD = 300e-9  # s of record needed after the edge


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="meas.settling")
    parser.add_argument("--record", default="settle.dat")
    parser.add_argument("--notes", default="settle.txt")
    options = parser.parse_args(argv)

    notes = read_values(locate(options.notes), ["edge_ns", "expected_v"])
    table = read_table(locate(options.record), ["vout"])
    time, output = table["time"], table["vout"]
    edge = notes["edge_ns"] * 1e-9
    expected = notes["expected_v"]
    if expected == 0:
        raise RecordError("expected_v is zero")

    # RECORD LENGTH
    if not time[0] < edge < time[-1]:
        raise RecordError(f"edge at {edge * 1e9:g} ns lies outside the record")
    if time[-1] - edge < HOLD - 1e-12:
        raise RecordError(f"truncated: record ends {(time[-1] - edge) * 1e9:.1f} ns after the edge, "
                          f"{HOLD * 1e9:.0f} ns needed")

    # STEP
    # The final value is averaged over the last tenth of the record after the edge, so that a long
    # stretch before the edge can never pull the window into the settling itself.
    before = np.searchsorted(time, edge, side="right") - 1
    initial = float(output[before])
    final = window_mean(time, output, time[-1] - 0.1 * (time[-1] - edge), time[-1])
    step = final - initial
    ratio = step / expected
    if abs(ratio) < STEP_TOLERANCE:
        raise RecordError(f"flat output: step {step:.3g} V against expected {expected:.4g} V")
    if ratio < 0:
        raise RecordError(f"reversed step: {step:.4g} V against expected {expected:.4g} V")
    if abs(ratio - 1) > STEP_TOLERANCE:
        raise RecordError(f"step {step:.4g} V against expected {expected:.4g} V ({ratio:.3f} of it)")

    # LAST EXIT FROM THE BAND
    after = np.flatnonzero(time > edge)
    t = np.concatenate(([edge], time[after]))
    v = np.concatenate(([initial], output[after]))
    band = BAND * abs(step)
    error = v - final
    outside = np.flatnonzero(np.abs(error) > band)
    last = outside[-1]
    if last == len(v) - 1:
        raise RecordError("output is outside the 0.5 % band at the end of the record")
    side = np.sign(error[last])
    fraction = (side * error[last] - band) / (side * error[last] - side * error[last + 1])
    settle = t[last] + fraction * (t[last + 1] - t[last]) - edge

    return {"settle_ns": settle * 1e9, "step_v": step, "final_v": final}


def main(argv=None):
    return run("meas.settling", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
