from pathlib import Path

import numpy as np
import pytest

from model import blocks, run, sweep

CASES = Path(__file__).resolve().parent / "cases"


# BLOCK FITS
def test_settling_fit_reads_tau_and_slew():
    fits = blocks.settling_fit(CASES / "model_settle_known" / "settle.dat", 100.0, 130.0)
    tau1, slew1, step1 = fits[1]
    tau2, slew2, step2 = fits[2]
    assert tau1 == pytest.approx(1.5, rel=0.03)
    assert slew1 == pytest.approx(0.25 / 1.5, rel=0.03)
    assert step1 == pytest.approx(0.25, rel=0.01)
    assert tau2 == pytest.approx(3.0, rel=0.03)
    assert slew2 == pytest.approx(0.05, rel=0.03)


def test_settling_fit_fails_without_a_step():
    with pytest.raises(blocks.BlockError, match="too small"):
        blocks.settling_fit(CASES / "model_settle_flat" / "settle.dat", 100.0, 130.0)


def test_settling_fit_fails_outside_the_record():
    with pytest.raises(blocks.BlockError, match="points in the settling window"):
        blocks.settling_fit(CASES / "model_settle_known" / "settle.dat", 200.0, 230.0)


def test_noise_fit_reads_thermal_and_flicker():
    thermal, flicker = blocks.noise_fit(CASES / "model_noise_known" / "ota1_noise.dat")
    assert thermal == pytest.approx(4e-17, rel=0.05)
    assert flicker == pytest.approx(3e-11, rel=0.05)


def test_noise_fit_fails_on_a_cut_spectrum():
    with pytest.raises(blocks.BlockError):
        blocks.noise_fit(CASES / "model_noise_cut" / "ota1_noise.dat")


def test_noise_fit_fails_on_a_missing_spectrum():
    with pytest.raises(blocks.BlockError, match="unreadable"):
        blocks.noise_fit(CASES / "model_noise_missing" / "ota1_noise.dat")


def test_gain_fit_recovers_a_known_curve():
    mids = np.linspace(-0.5, 0.5, 11)
    inverse = 0.007 + 0.01 * mids ** 2
    lines = [f"gain1_at {mid:.6f} {1 / value:.6f}" for mid, value in zip(mids, inverse)] + ["gain1_points = 11"]
    coefficients, points = blocks.gain_fit(lines)
    assert len(points) == 11
    assert coefficients[0] == pytest.approx(0.007, rel=0.01)
    assert coefficients[2] == pytest.approx(0.01, rel=0.02)


def test_gain_fit_fails_on_too_few_steps():
    with pytest.raises(blocks.BlockError, match="at least 5"):
        blocks.gain_fit(["gain1_at 0.1 140", "gain1_at 0.2 138"])


# SWEEP FIGURES
def test_dynamic_range_and_overload():
    levels = np.arange(-80, 1, 2)
    sndr = np.minimum(levels + 78.0, 72.0)
    sndr[levels > -4] = [60.0, 50.0]
    assert sweep.dynamic_range(levels, sndr) == pytest.approx(78.0)
    # falls from 72 (peak at -6) to 60 at -2 dBFS: 66 dB is crossed half-way
    assert sweep.overload(levels, sndr) == pytest.approx(-3.0)


# MODEL
def test_model_follows_a_dc_input(tmp_path):
    """Quiet loop with ideal gains: the bitstream mean over 4000 cycles is the DC input."""
    runner = run.build(tmp_path, "icarus")
    quiet = {"noise_on": 0, "cmp_mismatch_v": 0.0, "amplitude": 0.0, "ota1_inv_gain_0": 0.0,
             "ota1_inv_gain_2": 0.0, "ota2_idle_db": 120.0, "ota2_swing_db": 120.0}
    for level in (0.3, -0.5):
        bits, peaks = run.record(runner, tmp_path, "dc", dict(quiet, dc=level), 4100)
        assert np.mean(bits[100:]) == pytest.approx(level, abs=0.002)
        assert peaks["peak_x1_fs"] < 1.0
