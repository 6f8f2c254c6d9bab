import os
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def locate(name):
    path = Path(name)
    return path if path.is_absolute() else run_folder() / path


def vector_key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_columns(path, header_required=True):
    """Read a whitespace table: an optional header line of names, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing record {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"unreadable record {path}: {error}")

    lines = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise RecordError(f"empty record {path}")

    # HEADER
    header = lines[0][1].split()
    if all(is_number(token) for token in header) and not header_required:
        header = [f"column{index + 1}" for index in range(len(header))]
    else:
        if any(is_number(token) for token in header):
            raise RecordError(f"{path.name}: no vector names on the first line")
        lines = lines[1:]
    keys = [vector_key(name) for name in header]
    if len(set(keys)) != len(keys):
        raise RecordError(f"{path.name}: repeated column names (wr_singlescale not set?)")

    # ROWS
    rows = []
    for number, line in lines:
        tokens = line.split()
        if len(tokens) != len(header):
            raise RecordError(f"{path.name} line {number}: {len(tokens)} fields, header has {len(header)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise RecordError(f"{path.name} line {number}: not a number: {line.strip()[:60]}")
    if not rows:
        raise RecordError(f"{path.name}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path.name}: non-finite values")
    return header, keys, data


def read_table(path, columns, minimum_rows=2):
    """Read a wrdata record and return {column: array} for the named columns, time first."""
    header, keys, data = read_columns(path)
    name = Path(path).name
    if keys[0] != "time":
        raise RecordError(f"{name}: first column is '{header[0]}', not time")
    missing = [column for column in columns if vector_key(column) not in keys]
    if missing:
        raise RecordError(f"{name}: no column {', '.join(missing)} (has {' '.join(header)})")
    if len(data) < minimum_rows:
        raise RecordError(f"{name}: {len(data)} data rows")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{name}: time runs backwards")
    if time[-1] <= time[0]:
        raise RecordError(f"{name}: record spans no time")

    table = {"time": time}
    for column in columns:
        table[column] = data[:, keys.index(vector_key(column))]
    return table


def read_values(path, names):
    """Read `name = value` lines and return the named values."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip() or not is_number(parts[1].strip()):
            raise RecordError(f"{path.name} line {number}: not 'name = number': {line.strip()[:60]}")
        name = parts[0].strip()
        if name in values:
            raise RecordError(f"{path.name}: {name} given twice")
        values[name] = float(parts[1])
        if not np.isfinite(values[name]):
            raise RecordError(f"{path.name}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path.name}: no {', '.join(missing)}")
    return values


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop]; the simulator's time step is not uniform."""
    if stop <= start:
        raise RecordError("empty averaging window")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def print_figures(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        print(f"{name} = {text}")


def run(program, main, argv=None):
    """Run a post script: figures on stdout, or one line on stderr and exit 1."""
    try:
        figures = main(argv)
    except RecordError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
