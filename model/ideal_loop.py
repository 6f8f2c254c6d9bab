import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# runs as python3 model/ideal_loop.py as well as with -m from the project root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.spectrum import analyse  # noqa: E402

# LOOP COEFFICIENTS
A1 = 0.25  # Cs1 / Ci1
B2 = 0.5  # Cs2 / Ci2
C2 = 0.25  # Cd2 / Ci2
G = 0.0013  # Cg / Ci1, resonator, below the SQNR optimum to narrow the dead band
G_BEFORE = 0.0016
BETA1 = 0.75  # Ci1 / (Ci1 + Cs1 + Cp1)
BETA2 = 0.55  # Ci2 / (Ci2 + Cs2 + Cd2 + Cp2)

# RUN LENGTHS
OSR = 64
POINTS = 2 ** 17
SKIPPED = 4096  # samples dropped before every analysis
TONE_BINS = (53, 101, 149, 199, 251, 307)  # odd, so coherent and not repeating; band edge is bin 1024
TONE_AMPLITUDE = 0.5  # -6 dBFS
DC_INPUTS = (0.0, 0.3, -0.5, 0.8)
DC_STEPS = 16384
SMALL_INPUTS = (0.0001, 0.0002, 0.0003, 0.0004, 0.0005, 0.0006, 0.0008, 0.001, 0.0015, 0.002)
SMALL_STEPS = 2 ** 20
DITHERS = (0.02, 0.05, 0.1)  # FS peak at the quantizer input
DEAD_BAND_INPUTS = (0.0001, 0.00015, 0.0002, 0.0003, 0.0004, 0.0005)
DEAD_BAND_STEPS = 2 ** 18
SEED = 20261225

# Sampled kT/C of both Cs1 plates in both phases, 4kT/Cs1 at 85 C, referred to FS = 0.5 V
SAMPLING_NOISE = np.sqrt(4 * 1.380649e-23 * 358.15 / 1e-12) / 0.5


# Differential volts per FS at the integrator outputs (x1 peaks at 0.68 FS, 0.34 V, at -6 dBFS)
VOLTS_PER_FS = 0.5


@dataclass(frozen=True)
class Gain:
    """OTA gain against its differential output v, from the idle gain near zero to the gain over the swing.

        1/A(v) = 1/A_swing - (1/A_swing - 1/A_idle) sech^2(v / (2 w))

    A weak-inversion positive-feedback pair gives the sech^2 shape, with w = n kT/q.
    """
    idle_db: float
    swing_db: float | None = None  # None for a gain flat over the swing
    width: float = 0.036  # V

    def __str__(self):
        return f"{self.idle_db:g} dB" if self.swing_db is None else f"{self.idle_db:g}/{self.swing_db:g} dB"


def leakage(inverse_gain, beta):
    """Pole and charge-transfer scale of a parasitic-insensitive SC integrator with OTA gain A.

    Charge conservation at the summing node, held at -vout/A, gives
        x[n+1] = p x[n] + s (Cs/Ci) in[n],  p = (1 + 1/A) / (1 + 1/(A beta)),  s = 1 / (1 + 1/(A beta)),
    with beta = Ci / (Ci + sum of the capacitors on the summing node), so 1 - p is close to (1/beta - 1)/A.
    """
    return (1 + inverse_gain) / (1 + inverse_gain / beta), 1 / (1 + inverse_gain / beta)


# OTA GAINS OF THE CIRCUIT
# OTA1: lowest step gain over +-0.5 V (ota1_gain bench). OTA2: gain within 5 mV of zero output and at 0.25 to
# 0.35 V (ota2_gain bench). Both on the schematic with clocks and CMFB running. w = n kT/q with n = 1.4.
WIDTH = {"tt": 0.0362, "ss_cold": 0.0305, "ss_hot": 0.0432, "ff_hot": 0.0432}
CIRCUIT = {
    "tt fast": (Gain(42.6), Gain(49.9, 41.1, WIDTH["tt"])),
    "ss_cold fast": (Gain(43.7), Gain(49.0, 41.0, WIDTH["ss_cold"])),
    "ss_hot fast": (Gain(41.2), Gain(46.5, 39.9, WIDTH["ss_hot"])),
    "ff_hot fast": (Gain(41.9), Gain(50.4, 41.2, WIDTH["ff_hot"])),
    "tt slow": (Gain(44.0), Gain(50.2, 42.7, WIDTH["tt"])),
    "ss_cold slow": (Gain(45.0), Gain(49.9, 42.8, WIDTH["ss_cold"])),
    "ss_hot slow": (Gain(42.6), Gain(47.1, 41.4, WIDTH["ss_hot"])),
    "ff_hot slow": (Gain(43.6), Gain(50.7, 42.5, WIDTH["ff_hot"])),
}
# OTA2 without its positive-feedback pair, flat at its swing gain
CIRCUIT_BEFORE = {"tt fast": (Gain(42.6), Gain(41.1)), "ss_hot fast": (Gain(41.2), Gain(39.9))}


def gain_table(gains):
    """1/A_idle, 1/A_swing and w of each column's OTA; an ideal integrator has 1/A = 0."""
    idle = np.array([0.0 if gain is None else 10 ** (-gain.idle_db / 20) for gain in gains])
    swing = np.array([0.0 if gain is None else 10 ** (-(gain.swing_db or gain.idle_db) / 20) for gain in gains])
    width = np.array([1.0 if gain is None else gain.width for gain in gains])
    return idle, swing, width


def inverse_gain(table, x):
    """1/A(v) of each column at its output x in FS."""
    idle, swing, width = table
    return swing - (swing - idle) / np.cosh(VOLTS_PER_FS * x / (2 * width)) ** 2


@dataclass(frozen=True)
class Loop:
    resonator: float = G
    gain1: Gain | None = None  # OTA1; None for an ideal integrator
    gain2: Gain | None = None  # OTA2
    dither: float = 0.0  # peak of uniform dither at the quantizer input, FS
    input_noise: float = 0.0  # rms of white noise added to the input, FS


def flat(gain_db):
    """Both OTAs at one gain, flat over the swing."""
    return {"gain1": Gain(gain_db), "gain2": Gain(gain_db)}


def simulate(loops, inputs, steps, seed=SEED):
    """Run every loop variant side by side; inputs is (steps, columns) or (columns,) for DC.

    Returns the bitstream (steps, columns) and the peak |x1|, |x2| of each column.
    """
    columns = len(loops)
    gains1 = gain_table([loop.gain1 for loop in loops])
    gains2 = gain_table([loop.gain2 for loop in loops])
    constant_gain = all(gain is None or gain.swing_db is None
                        for loop in loops for gain in (loop.gain1, loop.gain2))
    pole1, scale1 = leakage(inverse_gain(gains1, np.zeros(columns)), BETA1)
    pole2, scale2 = leakage(inverse_gain(gains2, np.zeros(columns)), BETA2)
    resonator = np.array([loop.resonator for loop in loops])
    dither = np.array([loop.dither for loop in loops])
    input_noise = np.array([loop.input_noise for loop in loops])
    inputs = np.asarray(inputs, dtype=float)
    constant = inputs.ndim == 1

    rng = np.random.default_rng(seed)
    dithered = bool(np.any(dither))
    noisy = bool(np.any(input_noise))

    x1 = np.zeros(columns)
    x2 = np.zeros(columns)
    peak1 = np.zeros(columns)
    peak2 = np.zeros(columns)
    bits = np.empty((steps, columns), dtype=np.int8)
    for n in range(steps):
        if n % 4096 == 0:
            if dithered:
                quantizer_noise = rng.uniform(-1, 1, size=(4096, columns)) * dither
            if noisy:
                sampling_noise = rng.standard_normal(size=(4096, columns)) * input_noise
        level = x2 + quantizer_noise[n % 4096] if dithered else x2
        v = np.where(level >= 0, 1.0, -1.0)
        u = inputs if constant else inputs[n]
        if noisy:
            u = u + sampling_noise[n % 4096]
        if not constant_gain:
            pole1, scale1 = leakage(inverse_gain(gains1, x1), BETA1)
            pole2, scale2 = leakage(inverse_gain(gains2, x2), BETA2)
        x1, x2 = (pole1 * x1 + scale1 * (A1 * (u - v) - resonator * x2),
                  pole2 * x2 + scale2 * (B2 * x1 - C2 * v))
        np.maximum(peak1, np.abs(x1), out=peak1)
        np.maximum(peak2, np.abs(x2), out=peak2)
        bits[n] = v
    return bits, peak1, peak2


def dead_band(loops):
    """Largest DC input of DEAD_BAND_INPUTS whose bitstream mean stays below half of it; 0 if none."""
    columns = [loop for loop in loops for _ in DEAD_BAND_INPUTS]
    inputs = np.array(DEAD_BAND_INPUTS * len(loops))
    bits, _, _ = simulate(columns, inputs, SKIPPED + DEAD_BAND_STEPS)
    means = np.mean(bits[SKIPPED:], axis=0).reshape(len(loops), len(DEAD_BAND_INPUTS))
    return [max((u for u, mean in zip(DEAD_BAND_INPUTS, row) if mean < u / 2), default=0.0) for row in means]


def tone_sqnr(loops):
    """SQNR of every tone of TONE_BINS at -6 dBFS, one row per loop."""
    columns = [loop for loop in loops for _ in TONE_BINS]
    bits, _, _ = simulate(columns, tone_inputs(len(loops)), SKIPPED + POINTS)
    return np.array([[analyse(bits[SKIPPED:, index * len(TONE_BINS) + k], OSR, "hann", signal_bin=tone)["sndr_db"]
                      for k, tone in enumerate(TONE_BINS)] for index in range(len(loops))])


def tone_inputs(count):
    n = np.arange(-SKIPPED, POINTS)[:, None]
    bins = np.array(TONE_BINS * count)[None, :]
    return TONE_AMPLITUDE * np.sin(2 * np.pi * bins * n / POINTS)


def shaped_dither(steps, columns, peak=0.04):
    """Binary random sequence through (1 - z^-1)^2, which leaves about 6e-4 of its power in band."""
    rng = np.random.default_rng(SEED + 1)
    level = peak * np.where(rng.random((steps + 2, columns)) < 0.5, 1.0, -1.0)
    return level[2:] - 2 * level[1:-1] + level[:-2]


def square_dither(steps, columns, peak=0.05, period=8):
    """Square wave at fs/8, which the sinc3 decimator by 16 nulls with all its harmonics."""
    n = np.arange(steps)[:, None]
    return np.repeat(peak * np.where(n % period < period // 2, 1.0, -1.0), columns, axis=1)


def describe(loop):
    resonator = f"g = {loop.resonator:g}" if loop.resonator else "g = 0"
    if loop.gain1 is None and loop.gain2 is None:
        gain = "ideal"
    elif loop.gain1 == loop.gain2:
        gain = f"A = {loop.gain1}"
    else:
        gain = f"A1 = {loop.gain1}, A2 = {loop.gain2}"
    dither = f", dither +-{loop.dither:g} FS" if loop.dither else ""
    noise = f", input noise {loop.input_noise:.2g} FS rms" if loop.input_noise else ""
    return f"{resonator}, {gain}{dither}{noise}"


def main():
    started = time.time()

    # CAPACITORS
    # Stage 2 is scaled down by 4 from stage 1 because its noise is shaped by the first integrator.
    cs1 = 1.0
    ci1 = cs1 / A1
    cs2 = cs1 / 4
    ci2 = cs2 / B2
    print("Capacitors from Cs1 = 1 pF (Cs2 = Cs1/4)")
    print(f"  Ci1 = {ci1:.3f} pF  Cg = {G * ci1 * 1e3:.2f} fF  Cs2 = {cs2:.3f} pF  "
          f"Ci2 = {ci2:.3f} pF  Cd2 = {C2 * ci2:.3f} pF")
    print()

    print("Leaky integrator: x[n+1] = p x[n] + s (Cs/Ci) in[n], p = (1 + 1/A)/(1 + 1/(A beta)), "
          f"s = 1/(1 + 1/(A beta)), beta1 = {BETA1}, beta2 = {BETA2}")
    for gain_db in (40, 35):
        pole1, scale1 = leakage(10 ** (-gain_db / 20), BETA1)
        pole2, scale2 = leakage(10 ** (-gain_db / 20), BETA2)
        print(f"  A = {gain_db} dB: p1 = {pole1:.5f}  s1 = {scale1:.5f}  p2 = {pole2:.5f}  s2 = {scale2:.5f}")
    print()

    # TONES AT -6 DBFS
    # g = -G is the resonator capacitor with its two connections swapped
    variants = [Loop(resonator=0.0), Loop(), Loop(**flat(40)), Loop(**flat(35)),
                Loop(resonator=0.0, **flat(40)), Loop(resonator=-G, **flat(40))]
    variants += [Loop(**flat(40), dither=peak) for peak in DITHERS]
    variants.append(Loop(**flat(40), input_noise=SAMPLING_NOISE))
    loops = [variant for variant in variants for _ in TONE_BINS]
    bits, peak1, peak2 = simulate(loops, tone_inputs(len(variants)), SKIPPED + POINTS)
    print(f"Tone at -6 dBFS, {POINTS} points, OSR {OSR}, Hann, SQNR mean of bins {TONE_BINS}")
    print(f"  {'loop':48s} {'max|x1|':>8s} {'max|x2|':>8s} {'SQNR dB':>8s} {'min':>6s} {'max':>6s}")
    for index, variant in enumerate(variants):
        columns = range(index * len(TONE_BINS), (index + 1) * len(TONE_BINS))
        sqnr = [analyse(bits[SKIPPED:, column], OSR, "hann", signal_bin=TONE_BINS[k])["sndr_db"]
                for k, column in enumerate(columns)]
        print(f"  {describe(variant):48s} {max(peak1[columns]):8.3f} {max(peak2[columns]):8.3f} "
              f"{np.mean(sqnr):8.2f} {min(sqnr):6.2f} {max(sqnr):6.2f}")
    print()

    # DC INPUTS
    variants = [Loop(resonator=0.0), Loop(), Loop(**flat(40)), Loop(**flat(35))]
    loops = [variant for variant in variants for _ in DC_INPUTS]
    inputs = np.array(DC_INPUTS * len(variants))
    bits, peak1, peak2 = simulate(loops, inputs, DC_STEPS)
    print(f"DC inputs, {DC_STEPS} steps from reset: max|x1| / max|x2|, and the error of the "
          "mean over cycles 20 to 219")
    print(f"  {'loop':48s} " + " ".join(f"{u:>+18.1f}" for u in DC_INPUTS))
    for index, variant in enumerate(variants):
        cells = []
        for k, u in enumerate(DC_INPUTS):
            column = index * len(DC_INPUTS) + k
            error = np.mean(bits[20:220, column]) - u
            cells.append(f"{peak1[column]:5.3f}/{peak2[column]:5.3f} {error:+7.4f}")
        print(f"  {describe(variant):48s} " + " ".join(f"{cell:>18s}" for cell in cells))
    print()

    # SMALL DC INPUTS
    variants = ([Loop(), Loop(**flat(40)), Loop(**flat(35)), Loop(resonator=0.0, **flat(40))]
                + [Loop(**flat(40), dither=peak) for peak in DITHERS]
                + [Loop(**flat(40), input_noise=SAMPLING_NOISE)])
    loops = [variant for variant in variants for _ in SMALL_INPUTS]
    inputs = np.array(SMALL_INPUTS * len(variants))
    bits, _, _ = simulate(loops, inputs, SKIPPED + SMALL_STEPS)
    means = np.mean(bits[SKIPPED:], axis=0)
    print(f"Small DC inputs, bitstream mean over {SMALL_STEPS} steps after {SKIPPED}")
    for index, variant in enumerate(variants):
        print(f"  {describe(variant)}")
        print(f"    {'input':>8s} {'mean':>10s} {'error':>10s}")
        for k, u in enumerate(SMALL_INPUTS):
            mean = means[index * len(SMALL_INPUTS) + k]
            print(f"    {u:8.4f} {mean:10.6f} {mean - u:+10.6f}")
    print()

    # DITHER IN THE INPUT
    # Neither of these reaches the quantizer as a random level, so neither breaks the period-2 cycle.
    shapes = {"second-order shaped binary dither +-0.04 FS": shaped_dither,
              "square wave at fs/8, +-0.05 FS": square_dither}
    print(f"Dither added to the input, g = {G:g}, A = 40 dB: SQNR at -6 dBFS, and the bitstream mean "
          f"over {SMALL_STEPS} steps for small DC inputs")
    for name, shape in shapes.items():
        steps = SKIPPED + POINTS
        columns = len(TONE_BINS)
        bits, _, _ = simulate([Loop(**flat(40))] * columns, tone_inputs(1) + shape(steps, columns), steps)
        sqnr = [analyse(bits[SKIPPED:, k], OSR, "hann", signal_bin=TONE_BINS[k])["sndr_db"]
                for k in range(columns)]
        inputs = np.array(SMALL_INPUTS[:4])
        steps = SKIPPED + SMALL_STEPS
        bits, _, _ = simulate([Loop(**flat(40))] * len(inputs),
                              inputs[None, :] + shape(steps, len(inputs)), steps)
        means = " ".join(f"{u:g}: {mean:.6f}" for u, mean in zip(inputs, np.mean(bits[SKIPPED:], axis=0)))
        print(f"  {name:46s} SQNR {np.mean(sqnr):6.2f} dB   {means}")
    print()

    # DEAD BAND WITH THE CIRCUIT'S GAINS
    # The dead band and the first SQNR carry sampled kT/C, as the circuit has it; the second SQNR is
    # quantization alone, which the SNDR budget takes.
    cases = [(G_BEFORE, f"{name}, OTA2 flat", gains) for name, gains in CIRCUIT_BEFORE.items()]
    cases += [(G, f"{name}, OTA2 flat", gains) for name, gains in CIRCUIT_BEFORE.items()]
    cases += [(G, name, gains) for name, gains in CIRCUIT.items()]
    noisy = [Loop(resonator=g, gain1=gain1, gain2=gain2, input_noise=SAMPLING_NOISE)
             for g, _, (gain1, gain2) in cases]
    quiet = [Loop(resonator=g, gain1=gain1, gain2=gain2) for g, _, (gain1, gain2) in cases]
    bands = dead_band(noisy)
    sqnr = tone_sqnr(noisy + quiet)
    print(f"Dead band (largest input of {DEAD_BAND_INPUTS} whose mean over {DEAD_BAND_STEPS} steps stays below "
          "half of it) and mean SQNR at -6 dBFS")
    print(f"  {'g':>7s} {'case':22s} {'A1 dB':>6s} {'A2 idle/swing dB':>17s} {'dead band':>10s} "
          f"{'SQNR kT/C':>10s} {'SQNR':>6s}")
    for index, ((g, name, (gain1, gain2)), band) in enumerate(zip(cases, bands)):
        print(f"  {g:7.4f} {name:22s} {str(gain1)[:-3]:>6s} {str(gain2)[:-3]:>17s} {band:10.5f} "
              f"{np.mean(sqnr[index]):10.2f} {np.mean(sqnr[len(cases) + index]):6.2f}")
    print()
    print(f"run time {time.time() - started:.1f} s, seed {SEED}")


if __name__ == "__main__":
    main()
