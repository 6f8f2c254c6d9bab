import numpy as np
import pytest

from meas import spectrum
from meas.records import RecordError

POINTS = 2 ** 16
OSR = 64
BAND = POINTS // (2 * OSR)  # bin of the band edge
TIME = np.arange(POINTS)


def tone(bin, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin * TIME / POINTS + phase)


def test_sine_in_white_noise_reads_its_snr():
    # white noise of variance s^2 puts s^2/OSR into the band
    rng = np.random.default_rng(7)
    amplitude = 0.5
    sigma = np.sqrt(amplitude ** 2 / 2 / 10 ** (60 / 10) * OSR)
    samples = tone(101, amplitude) + sigma * rng.standard_normal(POINTS)
    result = spectrum.analyse(samples, OSR)
    assert result["sndr_db"] == pytest.approx(60, abs=0.5)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert result["signal_bin"] == 101


def test_exact_noise_spread_over_the_whole_band():
    # 40 coherent tones from bin 10 to the band edge stand in for noise of exactly known power,
    # and the large tone at 1.5 times the band edge must not count
    rng = np.random.default_rng(11)
    bins = np.linspace(10, BAND - 1, 40).astype(int)
    bins = bins[np.abs(bins - 101) > 4]
    amplitude = 0.5
    noise_power = amplitude ** 2 / 2 / 10 ** (70 / 10)
    each = np.sqrt(2 * noise_power / len(bins))
    samples = tone(101, amplitude) + tone(3 * BAND // 2 + 17, 0.3)
    for noise_bin in bins:
        samples = samples + tone(noise_bin, each, rng.uniform(0, 2 * np.pi))
    assert spectrum.analyse(samples, OSR)["sndr_db"] == pytest.approx(70, abs=0.01)

    # half the band holds only the tones below BAND/2, twice the band holds the large tone
    lower = np.sum(bins <= BAND // 2)
    half = 70 + 10 * np.log10(len(bins) / lower)
    assert spectrum.analyse(samples, 2 * OSR)["sndr_db"] == pytest.approx(half, abs=0.01)
    assert spectrum.analyse(samples, OSR / 2)["sndr_db"] < 10


def test_harmonic_sets_the_sfdr():
    samples = tone(101, 0.5) + tone(303, 0.5 * 10 ** (-80 / 20)) + tone(250, 0.5 * 10 ** (-90 / 20))
    result = spectrum.analyse(samples, OSR)
    assert result["sfdr_db"] == pytest.approx(80, abs=0.01)
    assert result["spur_bin"] == 303


def test_blackman_harris_reads_a_non_coherent_tone():
    rng = np.random.default_rng(3)
    sigma = np.sqrt(0.5 ** 2 / 2 / 10 ** (55 / 10) * OSR)
    samples = tone(101.37, 0.5) + sigma * rng.standard_normal(POINTS)
    result = spectrum.analyse(samples, OSR, "blackman-harris")
    assert result["sndr_db"] == pytest.approx(55, abs=0.5)


def test_bitstream_file_through_the_command(tmp_path, capsys):
    # first-order loop of a -6 dBFS tone: a +-1 stream whose SNDR is well above a plain 1-bit quantizer
    state, bits = 0.0, []
    for value in tone(101, 0.5):
        bit = 1.0 if state >= 0 else -1.0
        state += value - bit
        bits.append(bit)
    record = tmp_path / "bits.dat"
    record.write_text("bs\n" + "\n".join(f"{bit:g}" for bit in bits) + "\n")
    assert spectrum.main([str(record), "--osr", "64"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["signal_dbfs"]) == pytest.approx(-6.02, abs=0.1)
    assert 40 < float(figures["sndr_db"]) < 60
    assert int(figures["points"]) == POINTS


@pytest.mark.parametrize("text, reason", [
    ("bs\n1\n-1\nx\n", "not a number"),
    ("", "empty record"),
    ("bs\n" + "1\n-1\n" * 10, "too short"),
])
def test_garbled_or_short_input_fails(tmp_path, capsys, text, reason):
    record = tmp_path / "bits.dat"
    record.write_text(text)
    assert spectrum.main([str(record)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err


def test_signal_outside_the_band_is_refused():
    with pytest.raises(RecordError):
        spectrum.analyse(tone(101, 0.5), OSR, signal_bin=BAND + 10)
