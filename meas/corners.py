import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from meas.records import RecordError

CONFIG = "signoff/atrivo.toml"
RUN = "build/signoff/atrivo"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "extracted")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str = ""
    about: str = ""
    corners: tuple = ()
    reason: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f">= {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"<= {self.maximum:g}")
        return ", ".join(parts)


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str
    netlist: str


# SPECIFICATION
def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: {error}")


def bound(entry, key, path):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{path}: row {entry.get('name')}: {key} is not a number")
    return float(value)


def configuration_files(path, root, seen):
    """A configuration after the files it includes, each once."""
    if path in seen:
        return
    seen.add(path)
    data = load_toml(Path(root) / path)
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        yield from configuration_files(Path(name), root, seen)
    yield path, data


def read_specification(config=CONFIG, root="."):
    """Rows and corner names of a configuration and the files it includes, included files first."""
    rows, corners = {}, []
    for path, data in configuration_files(Path(config), root, set()):
        corners.extend(corner["name"] for corner in data.get("corner", []))
        for entry in data.get("spec", []):
            name = entry.get("name")
            figure = entry.get("figure")
            if not name or not figure or "." not in figure:
                raise RecordError(f"{path}: a [[spec]] row without a name or a BENCH.NAME figure")
            if name in rows:
                raise RecordError(f"{path}: row {name} given twice")
            minimum, maximum = bound(entry, "min", path), bound(entry, "max", path)
            if minimum is None and maximum is None:
                raise RecordError(f"{path}: row {name} has neither min nor max")
            rows[name] = Row(name, figure, minimum, maximum, entry.get("unit", ""), entry.get("about", ""),
                             tuple(entry.get("corners", ())), entry.get("reason", ""),
                             bool(entry.get("stretch", False)), int(entry.get("samples", 0)),
                             entry.get("statistic", ""))
    if not rows:
        raise RecordError(f"{config}: no [[spec]] rows")
    return rows, corners


# PER-CORNER VALUES
def read_values(path, rows):
    """values.csv of a sign-off run, checked against the rows: {row: [Value]} in file order."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing table {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"unreadable table {path}: {error}")
    lines = list(csv.reader(text.splitlines()))
    if not lines or not any(lines):
        raise RecordError(f"empty table {path}")
    if lines[0] != COLUMNS:
        raise RecordError(f"{path.name} line 1: header is {','.join(lines[0])}, not {','.join(COLUMNS)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path.name} line {number}: {len(fields)} fields, header has {len(COLUMNS)}")
        name, where, text_value, unit, netlist = (field.strip() for field in fields)
        if name not in rows:
            raise RecordError(f"{path.name} line {number}: row {name} is not in the specification")
        if not where:
            raise RecordError(f"{path.name} line {number}: no corner")
        try:
            value = float(text_value)
        except ValueError:
            raise RecordError(f"{path.name} line {number}: not a number: {text_value[:40]}")
        if not math.isfinite(value):
            raise RecordError(f"{path.name} line {number}: {name} is not finite")
        if unit != rows[name].unit:
            raise RecordError(f"{path.name} line {number}: {name} in '{unit}', the row is in '{rows[name].unit}'")
        if netlist not in NETLISTS:
            raise RecordError(f"{path.name} line {number}: netlist '{netlist}' is none of {', '.join(NETLISTS)}")

        # A statistic row gives both bounds under one label; a corner appears once.
        entries = values.setdefault(name, [])
        if not rows[name].samples and any(entry.where == where for entry in entries):
            raise RecordError(f"{path.name} line {number}: {name} at {where} given twice")
        entries.append(Value(where, value, unit, netlist))
    if not values:
        raise RecordError(f"{path.name}: no data rows")
    return values


# SELECTION
def margin(row, value):
    """Distance inside the nearer bound; negative past it."""
    distances = []
    if row.minimum is not None:
        distances.append(value - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - value)
    return min(distances)


def worst(row, values):
    """The value that sets the row: lowest for a min, highest for a max, least margin for both."""
    if not values:
        raise RecordError(f"{row.name}: no values")
    if row.maximum is None:
        return min(values, key=lambda entry: entry.value)
    if row.minimum is None:
        return max(values, key=lambda entry: entry.value)
    return min(values, key=lambda entry: margin(row, entry.value))


def extremes(values):
    if not values:
        raise RecordError("no values")
    return min(values, key=lambda entry: entry.value), max(values, key=lambda entry: entry.value)


def typical(values, corner="tt"):
    matches = [entry for entry in values if entry.where == corner]
    return matches[0] if len(matches) == 1 else None


def select(run=RUN, config=CONFIG, root="."):
    """Every row of the specification with its worst, least and greatest values, or None if not measured."""
    rows, _ = read_specification(config, root)
    values = read_values(Path(root) / run / "spec" / "values.csv", rows)
    selected = {}
    for name, row in rows.items():
        entries = values.get(name, [])
        if not entries:
            selected[name] = None
            continue
        least, greatest = extremes(entries)
        selected[name] = {"row": row, "values": entries, "worst": worst(row, entries), "least": least,
                          "greatest": greatest, "typical": typical(entries)}
    return rows, selected


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.corners", description="worst corner of every row of a sign-off run")
    parser.add_argument("run", nargs="?", default=RUN, help=f"sign-off folder (default {RUN})")
    parser.add_argument("--config", default=CONFIG)
    options = parser.parse_args(argv)
    try:
        rows, selected = select(options.run, options.config)
    except RecordError as error:
        print(f"meas.corners: {error}", file=sys.stderr)
        return 1

    print(f"{'row':16} {'limit':26} {'worst':>12} {'unit':6} where")
    for name, row in rows.items():
        entry = selected[name]
        if entry is None:
            print(f"{name:16} {row.limit_text():26} {'not measured':>12}")
            continue
        chosen = entry["worst"]
        print(f"{name:16} {row.limit_text():26} {chosen.value:12.6g} {row.unit:6} {chosen.where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
