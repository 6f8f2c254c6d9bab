import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ota1", "ota2", "cmfb", "comparator", "clockgen", "bias", "dacdrv", "int1", "int2")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
BOLTZMANN = 1.380649e-23
MODES = {"fast": {"tclk": 62.5e-9, "fast": 1}, "slow": {"tclk": 500e-9, "fast": 0}}


class BlockError(Exception):
    pass


def corner():
    """The corner that signoff sets for a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {' '.join(missing)} unset")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def inline(path, seen=()):
    """Deck text with project includes expanded and the listed cells' own copies dropped."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = (ROOT / match.group(1)).resolve()
        if target in seen or not target.is_file():
            raise BlockError(f"{path.name}: cannot include {match.group(1)}")
        text = inline(target, seen + (target,))
        if target.parent == ROOT / "ip":
            text = re.sub(rf"(?ims)^\.subckt\s+({'|'.join(CELLS)})\s.*?^\.ends\b[^\n]*\n?", "", text)
        lines.extend(text.splitlines())
    return "\n".join(lines) + "\n"


def deck(name, place, params=None):
    """Write benches/NAME.sp for this corner, with .param values replaced, and return its path."""
    text = inline(ROOT / "benches" / f"{name}.sp")
    title, body = text.split("\n", 1)
    for key, value in (params or {}).items():
        body, count = re.subn(rf"(^\.param\b.*?\b{key}=)\S+", rf"\g<1>{value:g}", body, flags=re.MULTILINE)
        if count != 1:
            raise BlockError(f"{name}: no single .param {key}")
    header = f".include {place['header']}\n.include {place['netlist']}\n"
    path = place["dir"] / f"{name}.sp"
    path.write_text(f"{title}\n{header}{body}")
    return path


def simulate(name, place, params=None, expect=()):
    """Run one block deck in ngspice and return its printed figures and log lines."""
    path = deck(name, place, params)
    log = path.with_suffix(".log")
    begun = time.time()
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=place["dir"], stdout=output,
                                stderr=subprocess.STDOUT).returncode
    lines = log.read_text(errors="replace").splitlines()
    print(f"# {name}: {time.time() - begun:.0f} s", flush=True)
    if status != 0:
        raise BlockError(f"{name}: ngspice exit {status}, see {log}")
    errors = [line for line in lines if re.match(r"^\s*Error\b", line, re.IGNORECASE)
              or "simulation(s) aborted" in line or "Timestep too small" in line]
    if errors:
        raise BlockError(f"{name}: {errors[0].strip()}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [key for key in expect if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise BlockError(f"{name}: no figure {' '.join(missing)} in {log}")
    return figures, lines


# OTA1 GAIN AGAINST SWING
def gain_fit(lines):
    """Fit 1/A1 against the differential output (V) as a fourth-order polynomial over the staircase steps."""
    points = []
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0] == "gain1_at":
            points.append((float(fields[1]), float(fields[2])))
    points = [(mid, gain) for mid, gain in points if abs(mid) <= 0.6]
    if len(points) < 5:
        raise BlockError(f"OTA1 staircase gave {len(points)} steps inside +-0.6 V, at least 5 needed")
    mids, gains = np.array(points).T
    if np.any(gains <= 1):
        raise BlockError("OTA1 staircase gave a gain at or below 1")
    # a staircase with coarser steps than a1 (a slipped Ci1) leaves too few points for the quartic
    degree = 4 if len(points) >= 8 else 2
    coefficients = np.zeros(5)
    coefficients[:degree + 1] = np.polyfit(mids, 1 / gains, degree)[::-1]
    return coefficients, points


# SETTLING AND SLEW
def settling_fit(path, start_ns, end_ns):
    """Time constant (ns) and slew rate (V/ns) of each integrator's step in one p2.

    The time constant is read on the exponential tail, between 10 % and 1 % of the step left; the slew
    rate is the steepest slope in the step's direction.
    """
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BlockError(f"unreadable waveform {path}: {error}")
    time = data[:, 0] * 1e9
    inside = (time >= start_ns) & (time <= end_ns)
    if np.count_nonzero(inside) < 50:
        raise BlockError(f"{path}: {np.count_nonzero(inside)} points in the settling window")
    fits = {}
    for stage, column in ((1, 1), (2, 2)):
        t, x = time[inside], data[inside, column]
        step = x[-1] - x[0]
        if abs(step) < 0.05:
            raise BlockError(f"stage {stage} steps {step:.3f} V, too small for a settling fit")
        left = np.abs((x - x[-1]) / step)
        crossings = {}
        for level in (0.1, 0.01):
            above = np.flatnonzero(left > level)
            if len(above) == 0 or above[-1] + 1 >= len(t):
                raise BlockError(f"stage {stage} never settles below {level:g} of its step")
            k = above[-1]
            fraction = (left[k] - level) / (left[k] - left[k + 1])
            crossings[level] = t[k] + fraction * (t[k + 1] - t[k])
        tau = (crossings[0.01] - crossings[0.1]) / np.log(10)
        slope = np.diff(x) / np.diff(t) * np.sign(step)
        if not tau > 0:
            raise BlockError(f"stage {stage}: time constant {tau:.3g} ns")
        fits[stage] = (float(tau), float(np.max(slope)), float(step))
    return fits


# OTA1 NOISE
def noise_fit(path):
    """Thermal density and flicker coefficient of OTA1's input-referred noise, S = S_th + K / f (V^2/Hz)."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BlockError(f"unreadable noise spectrum {path}: {error}")
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 20:
        raise BlockError(f"noise spectrum {path} too short")
    frequency, density = data[:, 0], data[:, 1] ** 2
    thermal_band = (frequency >= 2e6) & (frequency <= 8e6)
    flicker_band = (frequency >= 10) & (frequency <= 1e3)
    if not thermal_band.any() or not flicker_band.any():
        raise BlockError(f"noise spectrum {path} misses 10 Hz to 8 MHz")
    thermal = float(np.median(density[thermal_band]))
    flicker = float(np.median((density[flicker_band] - thermal) * frequency[flicker_band]))
    return thermal, max(flicker, 0.0)


def measure(mode, place):
    """Simulate every block that the model takes at this corner and mode; return the model's parameters."""
    setting = MODES[mode]
    integrators, lines = simulate("model_integrators", place, setting,
                                  ("a1", "g", "b2", "c2", "fs_v", "p2_ns", "settle_start_ns",
                                   "settle_end_ns"))
    inverse_gain1, _ = gain_fit(lines)
    settling = settling_fit(place["dir"] / "settle.dat", integrators["settle_start_ns"],
                            integrators["settle_end_ns"])
    ota2, _ = simulate("ota2_gain", place, {"only": 1 - setting["fast"]}, (f"idle_{mode}_db", f"swing_{mode}_db"))
    simulate("model_ota1_noise", place, {"fast": setting["fast"]}, ("noise_points",))
    thermal, flicker = noise_fit(place["dir"] / "ota1_noise.dat")
    switch, _ = simulate("model_switch", place, None, ("cs1_pf",) + tuple(f"ron_vin_{k}" for k in range(5)))
    offset, _ = simulate("comparator_offset", place, None, ("offset_mv",))
    comparator, _ = simulate("comparator_noise", place, None, ("noise_uv",))

    fs_v = integrators["fs_v"]
    kelvin = place["temp"] + 273.15
    params = {
        "fs_hz": 1 / setting["tclk"],
        "full_scale_v": fs_v,
        "a1": integrators["a1"],
        "g": integrators["g"],
        "b2": integrators["b2"],
        "c2": integrators["c2"],
        "beta1": 0.75,
        "beta2": 0.55,
        "p2_ns": integrators["p2_ns"],
        "tau1_ns": settling[1][0],
        "slew1_v_ns": settling[1][1],
        "tau2_ns": settling[2][0],
        "slew2_v_ns": settling[2][1],
        "ota2_idle_db": ota2[f"idle_{mode}_db"],
        "ota2_swing_db": ota2[f"swing_{mode}_db"],
        "ota2_width_v": 1.4 * BOLTZMANN * kelvin / 1.602176634e-19,
        "cs1_pf": switch["cs1_pf"],
        "temp_k": kelvin,
        "ota1_thermal_estimate_v2_hz": thermal,
        "ota1_flicker_estimate_v2": flicker,
        "ota1_noise_gain": (1 / 0.75 - 1) / 0.25,
        "cmp_offset_v": offset["offset_mv"] * 1e-3,
        "cmp_mismatch_v": 0.05,
        "cmp_noise_v": comparator["noise_uv"] * 1e-6,
    }
    for k, value in enumerate(inverse_gain1):
        params[f"ota1_inv_gain_{k}"] = float(value)
    for k in range(5):
        params[f"ron_vin_{k}"] = switch[f"ron_vin_{k}"]
    return params
