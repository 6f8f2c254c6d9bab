import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import settling

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def post(monkeypatch, capsys):
    """Run a post script's main() with a case folder as SIGNOFF_DIR; return (exit code, figures, stderr)."""

    def run(module, case, *arguments):
        monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
        code = module.main(list(arguments))
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, captured.err

    return run


@pytest.mark.parametrize("case, expected", [("settle_tau5", 26.5), ("settle_tau3", 15.9)])
def test_exponential_settling_time(post, case, expected):
    # 0.5 % of an exponential step is ln(200) tau
    code, figures, error = post(settling, case)
    assert code == 0, error
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.05)
    assert figures["step_v"] == pytest.approx(0.296, abs=1e-6)
    assert figures["final_v"] == pytest.approx(0.346, abs=1e-6)


def test_falling_step_is_measured_like_a_rising_one(post):
    code, figures, error = post(settling, "settle_falling")
    assert code == 0, error
    assert figures["settle_ns"] == pytest.approx(26.5, abs=0.05)
    assert figures["step_v"] == pytest.approx(-0.296, abs=1e-6)


def test_late_excursion_sets_the_settling_time(post):
    # a 10 mV bump 40 to 41 ns after the edge leaves the 1.48 mV band until 40.93 ns
    code, figures, error = post(settling, "settle_glitch")
    assert code == 0, error
    assert figures["settle_ns"] == pytest.approx(40.93, abs=0.05)


@pytest.mark.parametrize("case, reason", [
    ("settle_reversed", "reversed step"),
    ("settle_flat", "flat output"),
    ("settle_half", "(0.500 of it)"),
    ("settle_truncated", "truncated: record ends 250.0 ns after the edge"),
    ("settle_garbled", "non-finite"),
    ("settle_bad_notes", "settle.txt line 2"),
    ("no_such_case", "missing"),
])
def test_bad_record_fails(post, case, reason):
    code, figures, error = post(settling, case)
    assert code != 0
    assert figures == {}
    assert reason in error
    assert len(error.strip().splitlines()) == 1


def test_runs_as_post_script():
    environment = dict(os.environ, SIGNOFF_DIR=str(ROOT / "tests" / "cases" / "settle_reversed"))
    result = subprocess.run([sys.executable, "-m", "meas.settling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("meas.settling: reversed step")
