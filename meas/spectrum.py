import argparse
import sys

import numpy as np

from meas.records import RecordError, locate, read_columns, run, vector_key

# Main-lobe half-width in bins. A tone is counted over one more bin each side. Hann needs a coherent
# tone, because its sidelobes carry a non-coherent one into the band at about -43 dBc.
LOBE = {"hann": 2, "blackman-harris": 4}


def window(name, length):
    n = np.arange(length)
    phase = 2 * np.pi * n / length
    if name == "hann":
        return 0.5 - 0.5 * np.cos(phase)
    if name == "blackman-harris":
        return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
                - 0.01168 * np.cos(3 * phase))
    raise ValueError(f"unknown window {name}")


def power_spectrum(samples, window_name="hann"):
    """One-sided spectrum scaled so that bins sum to power: a sine of amplitude A sums to A^2/2."""
    samples = np.asarray(samples, dtype=float)
    weights = window(window_name, len(samples))
    spectrum = np.abs(np.fft.rfft(samples * weights)) ** 2
    return 2 * spectrum / (len(samples) * np.sum(weights ** 2))


def analyse(samples, osr, window_name="hann", signal_bin=None):
    """SNDR and SFDR in the band up to fs/(2 osr); bins are counted in units of fs/N."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise RecordError(f"{len(samples)} samples is too short for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise RecordError("non-finite samples")
    power = power_spectrum(samples, window_name)
    spread = LOBE[window_name] + 1
    band = int(np.floor(len(samples) / (2 * osr)))
    if band <= 3 * spread:
        raise RecordError(f"band of {band} bins is too narrow for {window_name} at OSR {osr}")

    # SIGNAL
    in_band = np.zeros(len(power), dtype=bool)
    in_band[spread + 1:band + 1] = True
    if signal_bin is None:
        signal_bin = int(np.flatnonzero(in_band)[np.argmax(power[in_band])])
    elif not in_band[signal_bin]:
        raise RecordError(f"signal bin {signal_bin} lies outside the band")
    signal_group = np.zeros(len(power), dtype=bool)
    signal_group[max(signal_bin - spread, 0):signal_bin + spread + 1] = True
    signal = float(np.sum(power[signal_group]))

    # NOISE AND SPURS
    rest = in_band & ~signal_group
    noise = float(np.sum(power[rest]))
    if noise <= 0 or signal <= 0:
        raise RecordError("no noise or no signal in band")
    spur_bin = int(np.flatnonzero(rest)[np.argmax(power[rest])])
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "sfdr_db": 10 * np.log10(np.max(power[signal_group]) / power[spur_bin]),
        "signal_dbfs": 10 * np.log10(signal / 0.5),
        "signal_bin": signal_bin,
        "spur_bin": spur_bin,
    }


def measure(argv=None):
    parser = argparse.ArgumentParser(prog="meas.spectrum")
    parser.add_argument("record", help="table of samples, one a row, optional header of names")
    parser.add_argument("--column", help="column name or 1-based number (default: the last)")
    parser.add_argument("--osr", type=float, default=64)
    parser.add_argument("--window", choices=sorted(LOBE), default="hann")
    parser.add_argument("--skip", type=int, default=0, help="leading samples dropped")
    parser.add_argument("--points", type=int, help="samples analysed after the skip (default: all)")
    parser.add_argument("--bin", type=int, help="signal bin (default: the largest in band)")
    options = parser.parse_args(argv)

    header, keys, data = read_columns(locate(options.record), header_required=False)
    if options.column is None:
        column = len(header) - 1
    elif options.column.isdigit() and 1 <= int(options.column) <= len(header):
        column = int(options.column) - 1
    elif vector_key(options.column) in keys:
        column = keys.index(vector_key(options.column))
    else:
        raise RecordError(f"no column {options.column} (has {' '.join(header)})")

    samples = data[options.skip:, column]
    if options.points is not None:
        if len(samples) < options.points:
            raise RecordError(f"truncated: {len(samples)} samples after the skip, {options.points} needed")
        samples = samples[:options.points]
    figures = analyse(samples, options.osr, options.window, options.bin)
    figures["points"] = len(samples)
    return figures


def main(argv=None):
    return run("meas.spectrum", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
