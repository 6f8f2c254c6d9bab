"""Generated every record in tests/cases: python3 tests/cases/make_cases.py (rewrites them)."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# BITSTREAM RECORDS
PERIOD = 62.5e-9
VDD = 1.2
SKIP = 20
MEASURED = 200
TRAILING = 10


def known_bits():
    """+1 over the skipped cycles, a period-20 pattern of mean exactly 0.3, then -1.

    The pattern ends on -1, so a window shifted by one cycle reads 0.31 instead of 0.3.
    """
    ones = [(i + 1) * 13 // 20 - i * 13 // 20 for i in range(20)]
    pattern = [2 * bit - 1 for bit in reversed(ones)]
    return [1] * SKIP + pattern * (MEASURED // 20) + [-1] * TRAILING


def bitstream_rows(bits, vin_measured=0.15, vref=0.5):
    """CLK starts low, rises at T/2 and falls at T as on the bench; BS changes 1 ns after the rise."""
    count = len(bits)
    rows = [(0.0, 0.0, 0.0, 0.10, vref)]
    level = 0.0
    for cycle, bit in enumerate(bits):
        start = cycle * PERIOD
        vin = 0.10 if cycle < SKIP // 2 else vin_measured if cycle < count - TRAILING else 0.25
        new = VDD if bit > 0 else 0.0
        for offset, clock, output in ((0.5 * PERIOD, 0.0, level), (0.5 * PERIOD + 0.1e-9, VDD, level),
                                      (0.5 * PERIOD + 1.0e-9, VDD, level), (0.5 * PERIOD + 1.2e-9, VDD, new),
                                      (PERIOD, VDD, new), (PERIOD + 0.1e-9, 0.0, new)):
            rows.append((start + offset, clock, output, vin, vref))
        level = new
    return rows


def write_bitstream(folder, rows, names=("time", "v(clk)", "v(bs)", "vin", "vref")):
    path = HERE / folder
    path.mkdir(exist_ok=True)
    lines = [" ".join(names)]
    lines += [f"{row[0]:.7e} " + " ".join(f"{value:.6g}" for value in row[1:]) for row in rows]
    (path / "bitstream.dat").write_text("\n".join(lines) + "\n")
    return path / "bitstream.dat"


# SETTLING RECORDS
EDGE = 100e-9
EXPECTED = 0.296
INITIAL = 0.05


def settle_time_grid(end):
    return np.unique(np.concatenate((np.arange(0, EDGE, 5e-9), np.arange(EDGE, EDGE + 60e-9, 0.1e-9),
                                     np.arange(EDGE + 60e-9, end + 1e-12, 2e-9))))


def exponential(time, tau, step, initial=INITIAL):
    after = np.clip(time - EDGE, 0, None)
    return initial + step * (1 - np.exp(-after / tau))


def write_settle(folder, time, output, notes=None):
    path = HERE / folder
    path.mkdir(exist_ok=True)
    lines = ["time vout"] + [f"{t:.7e} {v:.7e}" for t, v in zip(time, output)]
    (path / "settle.dat").write_text("\n".join(lines) + "\n")
    if notes is None:
        notes = f"edge_ns = {EDGE * 1e9:g}\nexpected_v = {EXPECTED:g}\n"
    (path / "settle.txt").write_text(notes)
    return path


# PER-CORNER VALUES OF A SIGN-OFF RUN
CORNER_SPEC = """\
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_hot"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 35
unit = "dB"

[[spec]]
name = "settle"
figure = "settle.settle_ns"
max = 25
unit = "ns"

[[spec]]
name = "coef"
figure = "coefficients.a1"
min = 0.24
max = 0.26

[[spec]]
name = "coef_past"
figure = "coefficients.b2"
min = 0.24
max = 0.26

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 20
statistic = "3sigma"

[[spec]]
name = "unmeasured"
figure = "missing.figure"
max = 1
"""

# The lowest gain and the highest settling time sit at ss_cold, and the opposite extremes at ff_hot.
# coef is nearest its min at ss_cold; coef_past lies furthest past its max at ss_hot.
CORNER_VALUES = [
    ("gain", "tt", "43.1", "dB", "schematic"),
    ("gain", "ss_cold", "41.2", "dB", "schematic"),
    ("gain", "ss_hot", "42.7", "dB", "schematic"),
    ("gain", "ff_hot", "44.0", "dB", "schematic"),
    ("settle", "tt", "16.2", "ns", "schematic"),
    ("settle", "ss_cold", "21.5", "ns", "schematic"),
    ("settle", "ss_hot", "20.2", "ns", "schematic"),
    ("settle", "ff_hot", "12.4", "ns", "schematic"),
    ("coef", "tt", "0.2477", "", "configured"),
    ("coef", "ss_cold", "0.2405", "", "configured"),
    ("coef", "ss_hot", "0.2591", "", "configured"),
    ("coef", "ff_hot", "0.2472", "", "configured"),
    ("coef_past", "tt", "0.2395", "", "configured"),
    ("coef_past", "ss_hot", "0.2612", "", "configured"),
    ("offset", "tt, 3sigma of 20 samples", "-2.13", "mV", "configured"),
    ("offset", "tt, 3sigma of 20 samples", "1.66", "mV", "configured"),
]


def values_lines(rows):
    header = "row,where,value,unit,netlist"
    return [header] + [",".join(f'"{field}"' if "," in field else field for field in row) for row in rows]


def write_values(folder, lines):
    path = HERE / folder / "spec"
    path.mkdir(parents=True, exist_ok=True)
    (path / "values.csv").write_text("".join(line + "\n" for line in lines))


# MODEL BLOCK FITS
# One p2 window from 100 to 130 ns: stage 1 settles a 0.25 V step linearly with tau = 1.5 ns, stage 2
# slews a 0.2 V step at 0.05 V/ns until 0.05 V x 3 ns is left, which then decays with tau = 3 ns.
MODEL_START = 100e-9
MODEL_END = 130e-9


def model_settle_rows():
    time = np.concatenate((np.arange(0, MODEL_START, 1e-9), np.arange(MODEL_START, MODEL_END + 1e-13, 0.05e-9)))
    elapsed = np.clip(time - MODEL_START, 0, None) * 1e9
    x1 = 0.1 + 0.25 * (1 - np.exp(-elapsed / 1.5))
    slewing = 0.2 / 0.05 - 3.0
    x2 = np.where(elapsed < slewing, -0.1 + 0.05 * elapsed,
                  0.1 - 0.05 * 3.0 * np.exp(-(elapsed - slewing) / 3.0))
    return time, x1, x2


def write_model_settle(folder, time, x1, x2):
    path = HERE / folder
    path.mkdir(exist_ok=True)
    lines = ["time x1_v x2_v"] + [f"{t:.7e} {a:.8f} {b:.8f}" for t, a, b in zip(time, x1, x2)]
    (path / "settle.dat").write_text("\n".join(lines) + "\n")


def write_model_noise(folder, frequency, density):
    path = HERE / folder
    path.mkdir(exist_ok=True)
    lines = ["frequency inoise_spectrum"] + [f"{f:.6e} {d:.6e}" for f, d in zip(frequency, density)]
    (path / "ota1_noise.dat").write_text("\n".join(lines) + "\n")


def main():
    # BITSTREAM
    bits = known_bits()
    rows = bitstream_rows(bits)
    write_bitstream("bitstream_known", rows)
    write_bitstream("bitstream_inverted", bitstream_rows([-bit for bit in bits]))
    write_bitstream("bitstream_truncated", rows[:1 + 6 * 150])

    path = write_bitstream("bitstream_garbled", rows)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "#####")
    path.write_text("\n".join(lines) + "\n")

    # a run stopped while writing leaves half a row
    path = write_bitstream("bitstream_cut", rows)
    path.write_text(path.read_text()[:-40])
    write_bitstream("bitstream_no_vref", [row[:4] for row in rows], names=("time", "v(clk)", "v(bs)", "vin"))

    # SETTLING
    time = settle_time_grid(EDGE + 400e-9)
    write_settle("settle_tau5", time, exponential(time, 5e-9, EXPECTED))
    write_settle("settle_tau3", time, exponential(time, 3e-9, EXPECTED))
    write_settle("settle_falling", time, exponential(time, 5e-9, -EXPECTED, initial=0.35),
                 notes=f"edge_ns = {EDGE * 1e9:g}\nexpected_v = {-EXPECTED:g}\n")
    write_settle("settle_reversed", time, exponential(time, 5e-9, -EXPECTED))
    write_settle("settle_flat", time, np.full(len(time), INITIAL))
    write_settle("settle_half", time, exponential(time, 5e-9, EXPECTED / 2))

    glitch = exponential(time, 3e-9, EXPECTED) + np.interp(time - EDGE, [40e-9, 40.5e-9, 41e-9], [0, 0.01, 0])
    write_settle("settle_glitch", time, glitch)

    short = settle_time_grid(EDGE + 250e-9)
    write_settle("settle_truncated", short, exponential(short, 5e-9, EXPECTED))

    path = write_settle("settle_garbled", time, exponential(time, 5e-9, EXPECTED))
    lines = (path / "settle.dat").read_text().splitlines()
    lines[300] = lines[300].split()[0] + " nan"
    (path / "settle.dat").write_text("\n".join(lines) + "\n")

    write_settle("settle_bad_notes", time, exponential(time, 5e-9, EXPECTED),
                 notes=f"edge_ns = {EDGE * 1e9:g}\nexpected_v =\n")

    # MODEL BLOCK FITS
    time, x1, x2 = model_settle_rows()
    write_model_settle("model_settle_known", time, x1, x2)
    write_model_settle("model_settle_flat", time, np.full(len(time), 0.1), x2)
    frequency = 10 ** np.arange(0, 8.01, 0.1)
    write_model_noise("model_noise_known", frequency, np.sqrt(4e-17 + 3e-11 / frequency))
    write_model_noise("model_noise_cut", frequency[:30], np.sqrt(4e-17 + 3e-11 / frequency[:30]))

    # CORNERS
    (HERE / "corners.toml").write_text(CORNER_SPEC)
    lines = values_lines(CORNER_VALUES)
    write_values("corners_forward", lines)
    write_values("corners_reversed", lines[:1] + lines[:0:-1])

    garbled = list(lines)
    garbled[6] = garbled[6].replace("21.5", "21.5x")
    write_values("corners_garbled", garbled)
    write_values("corners_cut", lines[:6] + [lines[6].rsplit(",", 1)[0]] + lines[7:])
    write_values("corners_header_only", lines[:1])
    write_values("corners_empty", [])
    write_values("corners_unit", [line.replace(",ns,", ",us,") for line in lines])
    write_values("corners_unknown_row", lines + ["gian,tt,43.1,dB,schematic"])
    write_values("corners_twice", lines + ["gain,ss_cold,45.0,dB,schematic"])


if __name__ == "__main__":
    main()
