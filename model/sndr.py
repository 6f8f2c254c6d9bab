import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.records import RecordError  # noqa: E402
from meas.spectrum import analyse  # noqa: E402
from model import blocks, run  # noqa: E402

OSR = 64
# DC inputs of the dead-band scan, FS, on both sides of zero
DEAD_BAND_INPUTS = (0.00005, 0.0001, 0.00015, 0.0002, 0.0003, 0.0004, 0.0005, 0.0007, 0.001)
DEAD_BAND_CYCLES = 2 ** 18


def tone(amplitude=0.5, bin_=run.TONE_BIN, points=run.POINTS):
    return {"amplitude": amplitude, "tone_bin": float(bin_), "points": float(points), "dc": 0.0,
            "seed": run.SEED}


def spectrum_figures(bits, bin_=run.TONE_BIN):
    return analyse(bits[run.SKIP:run.SKIP + run.POINTS], OSR, "hann", bin_)


def dead_band(runner, folder, params):
    """Largest scanned DC input whose bitstream mean stays below half of it, either sign, and the lowest
    input of the scan when none does.

    The comparator's mismatch offset moves the loop's zero by (g/a1) x offset without widening
    the dead band, so the scan holds the systematic offset alone.
    """
    settings = dict(params, cmp_mismatch_v=0.0, amplitude=0.0, tone_bin=1.0, points=float(run.POINTS),
                    seed=run.SEED)
    worst = DEAD_BAND_INPUTS[0]
    means = {}
    for level in DEAD_BAND_INPUTS:
        for sign in (1, -1):
            bits, _ = run.record(runner, folder, f"dc_{sign * level:+.5f}", dict(settings, dc=sign * level),
                                 run.SKIP + DEAD_BAND_CYCLES)
            mean = float(np.mean(bits[run.SKIP:]))
            means[sign * level] = mean
            if sign * mean < level / 2:
                worst = max(worst, level)
    return worst, means


def write_params(path, params):
    with open(path, "w") as output:
        for name, value in params.items():
            output.write(f"{name} = {value!r}\n")


def publish_params(folder, params, heading):
    """Write the parameters into the run folder and print each, so the report shows what fed the model."""
    write_params(folder / "params.txt", params)
    print(f"# {heading}; OTA1 noise is an estimate from .noise")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")


def bench(mode):
    place = blocks.corner()
    folder = place["dir"]
    params = blocks.measure(mode, place)
    publish_params(folder, params, f"model parameters at {place['name']}, {mode} mode")

    runner = run.build(folder / "verilator_model", "verilator")
    bits, peaks = run.record(runner, folder, "tone", dict(params, **tone()))
    figures = spectrum_figures(bits)
    for name, value in peaks.items():
        print(f"{name} = {value:.4f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"signal_dbfs = {figures['signal_dbfs']:.2f}")

    width, means = dead_band(runner, folder, params)
    for level, mean in means.items():
        print(f"# dead band scan: DC {level:+.5f} FS, mean {mean:+.6f} FS")
    print(f"deadband_fs = {width:.5f}")

    # Icarus runs one record once, at the typical corner in fast mode; the bitstreams must match bit for bit.
    # The record is 2^16 points, which Icarus runs in about 15 s.
    if place["name"] == "tt" and mode == "fast":
        compare = dict(params, **tone(bin_=run.COMPARE_BIN, points=run.COMPARE_POINTS))
        cycles = run.SKIP + run.COMPARE_POINTS
        icarus = run.build(folder / "icarus_model", "icarus")
        ours, _ = run.record(runner, folder, "compare_verilator", compare, cycles)
        other, _ = run.record(icarus, folder, "compare_icarus", compare, cycles)
        print(f"sim_diff_bits = {int(np.sum(other != ours))}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.sndr")
    parser.add_argument("mode", choices=sorted(blocks.MODES))
    options = parser.parse_args(argv)
    try:
        return bench(options.mode)
    except (blocks.BlockError, run.ModelError, RecordError) as error:
        print(f"model.sndr: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
