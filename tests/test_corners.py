import subprocess
import sys
from pathlib import Path

import pytest

from meas import corners
from meas.records import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPEC = CASES / "corners.toml"


def worst_of(case, row):
    _, selected = corners.select(CASES / case, SPEC)
    chosen = selected[row]["worst"]
    return chosen.value, chosen.where


@pytest.mark.parametrize("row, expected", [
    ("gain", (41.2, "ss_cold")),
    ("settle", (21.5, "ss_cold")),
])
def test_worst_is_the_same_in_both_orders(row, expected):
    assert worst_of("corners_forward", row) == expected
    assert worst_of("corners_reversed", row) == expected


def test_min_row_takes_the_lowest_and_max_row_the_highest():
    _, selected = corners.select(CASES / "corners_forward", SPEC)
    assert selected["gain"]["worst"].value == selected["gain"]["least"].value == 41.2
    assert selected["settle"]["worst"].value == selected["settle"]["greatest"].value == 21.5
    assert selected["gain"]["greatest"].where == "ff_hot"
    assert selected["settle"]["least"].where == "ff_hot"


@pytest.mark.parametrize("case", ["corners_forward", "corners_reversed"])
def test_row_with_both_bounds_takes_the_least_margin(case):
    assert worst_of(case, "coef") == (0.2405, "ss_cold")
    assert worst_of(case, "coef_past") == (0.2612, "ss_hot")
    assert worst_of(case, "offset") == (-2.13, "tt, 3sigma of 20 samples")


def test_typical_and_unmeasured_rows():
    _, selected = corners.select(CASES / "corners_forward", SPEC)
    assert selected["gain"]["typical"].value == 43.1
    assert selected["offset"]["typical"] is None
    assert selected["unmeasured"] is None


@pytest.mark.parametrize("case, reason", [
    ("corners_garbled", "line 7: not a number"),
    ("corners_cut", "line 7: 4 fields"),
    ("corners_header_only", "no data rows"),
    ("corners_empty", "empty table"),
    ("corners_unit", "settle in 'us'"),
    ("corners_unknown_row", "row gian is not in the specification"),
    ("corners_twice", "gain at ss_cold given twice"),
    ("no_such_case", "missing table"),
])
def test_garbled_or_empty_table_fails(case, reason):
    with pytest.raises(RecordError, match=reason):
        corners.select(CASES / case, SPEC)


@pytest.mark.parametrize("case, code", [("corners_forward", 0), ("corners_garbled", 1), ("corners_empty", 1)])
def test_command_line(case, code):
    result = subprocess.run([sys.executable, "-m", "meas.corners", str(CASES / case), "--config", str(SPEC)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == code
    if code:
        assert result.stdout == ""
        assert result.stderr.startswith("meas.corners: ")
        assert len(result.stderr.strip().splitlines()) == 1
    else:
        lines = {line.split()[0]: line.split() for line in result.stdout.splitlines()[1:]}
        assert lines["gain"][-3:] == ["41.2", "dB", "ss_cold"]
        assert lines["unmeasured"][-2:] == ["not", "measured"]


def test_project_specification_reads():
    rows, names = corners.read_specification("signoff/atrivo.toml", ROOT)
    assert names == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert rows["pm_fast"].minimum == 60 and rows["pm_fast"].maximum is None
    assert rows["coef_g"].bench == "coefficients"
    assert list(rows)[0] == "sndr_fast"
