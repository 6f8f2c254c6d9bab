import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.records import RecordError, read_values  # noqa: E402
from meas.spectrum import power_spectrum  # noqa: E402
from model import blocks, run  # noqa: E402
from model.sndr import spectrum_figures, tone, write_params  # noqa: E402

LEVELS = np.arange(-80, 1, 2)  # dBFS
DROP = 6  # dB below the peak SNDR that marks overload


def dynamic_range(levels, sndr):
    """Level span from 0 dBFS down to the input whose SNDR extrapolates to 0 dB, from the levels at or below
    -40 dBFS, where SNDR follows the input dB for dB."""
    low = levels <= -40
    if np.count_nonzero(low) < 3:
        raise RecordError("too few levels at or below -40 dBFS for the dynamic range")
    return float(-np.mean(levels[low] - sndr[low]))


def overload(levels, sndr):
    """Level above the peak where SNDR has fallen DROP dB below the peak; 0 dBFS if it never does."""
    peak = int(np.argmax(sndr))
    for k in range(peak + 1, len(levels)):
        if sndr[k] < sndr[peak] - DROP:
            fraction = (sndr[k - 1] - (sndr[peak] - DROP)) / (sndr[k - 1] - sndr[k])
            return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))
    return 0.0


def sweep(run_folder, out, mode, corner):
    params = read_values(run_folder / "params.txt", ())
    out.mkdir(parents=True, exist_ok=True)
    write_params(out / "params.txt", params)
    runner = run.build(out / "verilator_model", "verilator")

    # -6 DBFS TONE
    bits, _ = run.record(runner, out, "tone", dict(params, **tone()))
    figures = spectrum_figures(bits)
    power = power_spectrum(bits[run.SKIP:run.SKIP + run.POINTS], "hann")
    frequency = np.arange(len(power)) * params["fs_hz"] / run.POINTS
    with open(out / "spectrum.txt", "w") as output:
        output.write("frequency_hz power_dbfs\n")
        for f, p in zip(frequency, power):
            output.write(f"{f:.6g} {10 * np.log10(max(p, 1e-30) / 0.5):.3f}\n")

    # SNDR AGAINST LEVEL
    rows = []
    for level in LEVELS:
        bits, _ = run.record(runner, out, f"level_{level:+d}", dict(params, **tone(10 ** (level / 20))))
        result = spectrum_figures(bits)
        rows.append((level, result["sndr_db"], result["sfdr_db"]))
    levels, sndr, sfdr = (np.array(column) for column in zip(*rows))
    with open(out / "levels.txt", "w") as output:
        output.write("level_dbfs sndr_db sfdr_db\n")
        for row in rows:
            output.write(f"{row[0]:d} {row[1]:.2f} {row[2]:.2f}\n")

    # The peak counts the -6 dBFS record too (amplitude 0.5, -6.02 dBFS), which the 2 dB grid misses.
    peak = int(np.argmax(sndr))
    peak_sndr, peak_level = float(sndr[peak]), float(levels[peak])
    if figures["sndr_db"] > peak_sndr:
        peak_sndr, peak_level = figures["sndr_db"], 20 * np.log10(0.5)
    summary = {
        "sndr_db": f"{figures['sndr_db']:.2f}",
        "sfdr_db": f"{figures['sfdr_db']:.2f}",
        "peak_sndr_db": f"{peak_sndr:.2f}",
        "peak_level_dbfs": f"{peak_level:.1f}",
        "dynamic_range_db": f"{dynamic_range(levels, sndr):.1f}",
        "overload_dbfs": f"{overload(levels, sndr):.1f}",
        "corner": corner,
        "view": "extracted",  # OTA1 in the block decks that fed the model
        "run": f"signoff sim sndr_{mode} --corner {corner}, then model.sweep",
    }
    with open(out / "sndr.txt", "w") as output:
        for name, value in summary.items():
            output.write(f"{name} = {value}\n")
    for name, value in summary.items():
        print(f"{name} = {value}")
    print(f"# SNDR against level in {out / 'levels.txt'}, spectrum in {out / 'spectrum.txt'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.sweep")
    parser.add_argument("run_folder", type=Path, help="run folder of an sndr bench, holding params.txt")
    parser.add_argument("out", type=Path)
    parser.add_argument("--mode", choices=sorted(blocks.MODES), required=True)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    try:
        sweep(options.run_folder, options.out, options.mode, options.corner)
    except (blocks.BlockError, run.ModelError, RecordError, OSError) as error:
        print(f"model.sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
