import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import bitstream

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def post(monkeypatch, capsys):
    """Run a post script's main() with a case folder as SIGNOFF_DIR; return (exit code, figures, stderr)."""

    def run(module, case, *arguments):
        monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
        monkeypatch.delenv("SIGNOFF_UIN", raising=False)
        code = module.main(list(arguments))
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, captured.err

    return run


def test_known_stream_gives_its_exact_mean(post):
    code, figures, error = post(bitstream, "bitstream_known", "--input", "0.3")
    assert code == 0, error
    assert set(figures) == {"mean_fs", "input_fs", "mean_error_fs", "cycles"}
    assert figures["mean_fs"] == pytest.approx(0.3, abs=1e-12)
    assert figures["input_fs"] == pytest.approx(0.3, abs=1e-12)
    assert figures["mean_error_fs"] < 1e-12
    assert figures["cycles"] == 200


def test_swept_input_replaces_the_configured_one(post, monkeypatch):
    # signoff sim --at uin=0.3 on a bench configured with --input -0.5
    code, figures, error = post(bitstream, "bitstream_known", "--input", "-0.5")
    assert code != 0
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "bitstream_known"))
    monkeypatch.setenv("SIGNOFF_UIN", "0.3")
    assert bitstream.main(["--input", "-0.5"]) == 0
    monkeypatch.setenv("SIGNOFF_UIN", "-0.5")
    assert bitstream.main(["--input", "0.3"]) != 0


def test_one_cycle_shift_moves_the_mean(post):
    # the case pattern is laid out so that any slip of the window by one cycle reads 0.31
    code, figures, _ = post(bitstream, "bitstream_known", "--skip", "19")
    assert code == 0
    assert figures["mean_fs"] == pytest.approx(0.31, abs=1e-12)


def test_inverted_polarity_is_a_mean_error_of_twice_the_input(post):
    code, figures, error = post(bitstream, "bitstream_inverted", "--input", "0.3")
    assert code == 0, error
    assert figures["mean_fs"] == pytest.approx(-0.3, abs=1e-12)
    assert figures["mean_error_fs"] == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("setting", ["-0.3", "0.6", "0.15", "0.306", "-0.5"])
def test_mis_set_input_fails(post, setting):
    code, figures, error = post(bitstream, "bitstream_known", "--input", setting)
    assert code != 0
    assert figures == {}
    assert "bench input is 0.3000 FS" in error


def test_input_within_tolerance_passes(post):
    code, figures, _ = post(bitstream, "bitstream_known", "--input", "0.304")
    assert code == 0
    assert figures["input_fs"] == pytest.approx(0.3, abs=1e-12)


def test_truncated_record_fails(post):
    code, figures, error = post(bitstream, "bitstream_truncated", "--input", "0.3")
    assert code != 0
    assert figures == {}
    assert "truncated: 130 CLK falls" in error


@pytest.mark.parametrize("case, reason", [
    ("bitstream_garbled", "line 501: not a number"),
    ("bitstream_cut", "2 fields, header has 5"),
    ("bitstream_no_vref", "no column vref"),
    ("no_such_case", "missing record"),
])
def test_garbled_or_missing_record_fails(post, case, reason):
    code, figures, error = post(bitstream, case, "--input", "0.3")
    assert code != 0
    assert figures == {}
    assert reason in error
    assert len(error.strip().splitlines()) == 1


def test_runs_as_post_script():
    environment = dict(os.environ, SIGNOFF_DIR=str(ROOT / "tests" / "cases" / "bitstream_inverted"))
    result = subprocess.run([sys.executable, "-m", "meas.bitstream", "--input", "0.3"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "mean_error_fs = 0.6\n" in result.stdout
