import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import bitstream  # noqa: E402
from meas.records import RecordError  # noqa: E402
from model import blocks, run  # noqa: E402
from model.sndr import publish_params  # noqa: E402

INPUTS = (0.0, 0.3, -0.5)
START = 20
CYCLES = 200


def transistor_runs(place):
    """Start the three whole-modulator records side by side, one ngspice process each."""
    processes = []
    for level in INPUTS:
        folder = place["dir"] / f"main_fast_{level:+.1f}"
        folder.mkdir(exist_ok=True)
        deck = blocks.deck("main_fast", dict(place, dir=folder), {"uin": level})
        # Only the bitstream is read here, so the records run at reltol 1e-3, which gave the same 220 bits as
        # main_fast's 3e-4 at tt (DC -0.5 FS) in two thirds of the CPU time.
        text = deck.read_text()
        if text.count("option reltol=3e-4\n") != 1:
            raise blocks.BlockError("main_fast deck: no single 'option reltol=3e-4' line")
        deck.write_text(text.replace("option reltol=3e-4\n", "option reltol=1e-3\n"))
        log = open(folder / "main_fast.log", "w")
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        processes.append((level, folder, process, log))
    return processes


def bench():
    place = blocks.corner()
    folder = place["dir"]
    processes = transistor_runs(place)
    try:
        params = blocks.measure("fast", place)
    finally:
        for _, _, process, log in processes:
            process.wait()
            log.close()
    publish_params(folder, params, "model parameters, fast mode")

    runner = run.build(folder / "verilator_model", "verilator")
    worst = 0.0
    for level, run_folder, process, _ in processes:
        if process.returncode != 0:
            raise blocks.BlockError(f"main_fast at {level:+.1f} FS: ngspice exit {process.returncode}")
        measured = bitstream.measure(["--record", str(run_folder / "bitstream.dat"), "--input", str(level),
                                      "--skip", str(START), "--cycles", str(CYCLES)])
        settings = dict(params, amplitude=0.0, tone_bin=1.0, points=float(run.POINTS), seed=run.SEED,
                        dc=measured["input_fs"])
        bits, _ = run.record(runner, folder, f"dc_{level:+.1f}", settings, START + CYCLES)
        model_mean = float(np.mean(bits[START:]))
        difference = abs(model_mean - measured["mean_fs"])
        worst = max(worst, difference)
        tag = f"{level:+.1f}".replace("+", "p").replace("-", "m").replace(".", "")
        print(f"transistor_mean_{tag} = {measured['mean_fs']:.4f}")
        print(f"model_mean_{tag} = {model_mean:.4f}")
    print(f"mean_diff_fs = {worst:.4f}")
    return 0


def main():
    try:
        return bench()
    except (blocks.BlockError, run.ModelError, RecordError) as error:
        print(f"model.agree: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
