import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "atrivo_model.sv", ROOT / "model" / "model_top.sv"]
SKIP = 1024  # cycles dropped after reset
# 2^18 points reach 61 Hz in fast mode and 7.6 Hz in slow mode, so more of the flicker is counted, and
# read the SNDR within about 0.15 dB from seed to seed, against about 0.4 dB with 2^16 points.
POINTS = 2 ** 18
TONE_BIN = 597  # odd and below a third of the 2048-bin band, so HD3 stays in band: 36.4 kHz fast, 4.6 kHz slow
COMPARE_POINTS = 2 ** 16  # Icarus against Verilator
COMPARE_BIN = 149
SEED = 20261225


class ModelError(Exception):
    pass


def plusargs(params):
    """Each parameter as +name=value, reals in full precision, so both simulators read the same values."""
    arguments = []
    for name, value in params.items():
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ModelError(f"parameter {name} = {value!r} is not a number")
        text = str(int(value)) if isinstance(value, (int, np.integer)) else repr(float(value))
        arguments.append(f"+{name}={text}")
    return arguments


def build(folder, simulator="verilator"):
    """Compile the model in folder and return the command that runs it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{simulator}_build.log"
    if simulator == "verilator":
        command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal",
                   "--top-module", "model_top", "-Mdir", str(folder / "verilator"), "-o", "model"]
        runner = [str(folder / "verilator" / "model")]
    elif simulator == "icarus":
        command = ["iverilog", "-g2012", "-o", str(folder / "model.vvp")]
        runner = ["vvp", "-n", str(folder / "model.vvp")]
    else:
        raise ModelError(f"unknown simulator {simulator}")
    with open(log, "w") as output:
        status = subprocess.run(command + [str(path) for path in SOURCES], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ModelError(f"{simulator} build failed, see {log}")
    return runner


def record(runner, folder, name, params, cycles=SKIP + POINTS):
    """Run the model once and return its bitstream as +1/-1 and the printed peaks."""
    folder = Path(folder).resolve()
    out = folder / f"{name}.txt"
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(runner + plusargs(params) + [f"+cycles={cycles}", f"+out={out}"], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ModelError(f"model run {name} failed, see {log}")
    bits = np.loadtxt(out, dtype=int, ndmin=1)
    if len(bits) != cycles or not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"model run {name}: {len(bits)} bits of {cycles}, or a bit not 0 or 1")
    peaks = {}
    for line in log.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0].startswith("peak_"):
            peaks[fields[0]] = float(fields[2])
    return 2.0 * bits - 1.0, peaks
