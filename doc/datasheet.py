import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import corners  # noqa: E402
from meas.records import RecordError, read_columns  # noqa: E402

CONFIG = "signoff/atrivo.toml"
SIGNOFF_RUN = "signoff run signoff/atrivo.toml"
CLOCKS = {"fast": 16e6, "slow": 2e6}  # Hz
OSR = 64
TYPICAL = "tt"

MIM_DENSITY = 1.5  # fF/um2, cap_cmim
STRIP = 0.6  # um of contacted diffusion a finger
FACTOR = 2.5  # wells, spacing and local wiring around the devices
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")

SNDR_NUMBERS = ("sndr_db", "sfdr_db", "peak_sndr_db", "peak_level_dbfs", "dynamic_range_db", "overload_dbfs")
SNDR_WORDS = ("corner", "view", "run")
FDCM_FIGURE = re.compile(r"^(pm|ugf)_(fdcm|plain)_(fast|slow)_(deg|mhz)\s*=(.*)$")
PNG_METADATA = {"Software": "doc/datasheet.py (make datasheet)"}


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(value):
    return "" if value is None else f"{value:.4g}"


# INPUT FILES
def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no sign-off report {shown(path)}: run '{SIGNOFF_RUN}' first "
                             f"(over two CPU-hours, so make datasheet does not start it)")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{shown(path)}: {error}")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or "items" not in spec or "notes" not in spec:
        raise DatasheetError(f"{shown(path)}: no spec check with items and notes")
    return report


def read_settings(path, numbers=(), words=()):
    """`name = value` lines; the named numbers must parse."""
    if not path.is_file():
        raise DatasheetError(f"missing {shown(path)}")
    settings = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, value = (part.strip() for part in line.partition("="))
        if not separator or not name or not value:
            raise DatasheetError(f"{shown(path)} line {line_number}: not 'name = value': {line.strip()[:60]}")
        if name in settings:
            raise DatasheetError(f"{shown(path)}: {name} given twice")
        settings[name] = value
    missing = [name for name in (*numbers, *words) if name not in settings]
    if missing:
        raise DatasheetError(f"{shown(path)}: no {', '.join(missing)}")
    for name in numbers:
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise DatasheetError(f"{shown(path)}: {name} is not a number: {settings[name][:40]}")
        if not math.isfinite(settings[name]):
            raise DatasheetError(f"{shown(path)}: {name} is not finite")
    return settings


def read_table(path, names):
    if not path.is_file():
        raise DatasheetError(f"missing {shown(path)}")
    header, _, data = read_columns(path)
    if header != names:
        raise DatasheetError(f"{shown(path)}: columns {' '.join(header)}, expected {' '.join(names)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_sweep(folder, mode):
    folder = folder / mode
    figures = read_settings(folder / "sndr.txt", SNDR_NUMBERS, SNDR_WORDS)
    spectrum = read_table(folder / "spectrum.txt", ["frequency_hz", "power_dbfs"])
    levels = read_table(folder / "levels.txt", ["level_dbfs", "sndr_db", "sfdr_db"])
    params = read_settings(folder / "params.txt")
    if not params:
        raise DatasheetError(f"{shown(folder / 'params.txt')}: no parameters")

    frequency = spectrum["frequency_hz"]
    if frequency[0] < 0 or any(frequency[1:] <= frequency[:-1]):
        raise DatasheetError(f"{shown(folder / 'spectrum.txt')}: frequencies do not rise from zero")
    if frequency[-1] > CLOCKS[mode] / 2 * (1 + 1e-6):
        raise DatasheetError(f"{shown(folder / 'spectrum.txt')}: bins above half the {CLOCKS[mode] / 1e6:g} MHz clock")
    level = levels["level_dbfs"]
    if any(level[1:] <= level[:-1]) or level[0] > -79.5 or level[-1] < -0.5:
        raise DatasheetError(f"{shown(folder / 'levels.txt')}: levels do not rise from -80 to 0 dBFS")
    return {"folder": folder, "figures": figures, "spectrum": spectrum, "levels": levels, "params": params}


def read_fdcm(folder):
    """Phase margins and unity-gain frequencies of fdcm_compare at tt; a figure printed empty stays None."""
    log = folder / "spec" / "fdcm_compare" / TYPICAL / "run.log"
    if not log.is_file():
        raise DatasheetError(f"missing {shown(log)}: run 'signoff sim {CONFIG} fdcm_compare --corner tt "
                             f"--out {shown(folder)}'")
    figures, trouble = {}, ""
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        match = FDCM_FIGURE.match(line)
        if match:
            key = tuple(match.groups()[:3])
            if key in figures:
                raise DatasheetError(f"{shown(log)}: {'_'.join(key)} printed twice")
            try:
                figures[key] = float(match.group(5))
            except ValueError:
                figures[key] = None
        elif not trouble and "operating point" in line.lower() and "fail" in line.lower():
            trouble = line.rstrip(" -")
    expected = [(kind, dut, mode) for kind in ("pm", "ugf") for dut in ("fdcm", "plain") for mode in CLOCKS]
    absent = [key for key in expected if key not in figures]
    if absent:
        raise DatasheetError(f"{shown(log)}: no line for {', '.join('_'.join(key) for key in absent)}")
    return {"log": log, "figures": figures, "trouble": trouble}


# VIEWS
def drawn_cells(config):
    """Cells that have a layout in the configuration."""
    library = config.get("library", {})
    drawn = set(library.get("cells", [])) if library.get("layout") else set()
    for cell in config.get("cell", []):
        if cell.get("layout"):
            drawn.add(cell["name"])
        else:
            drawn.discard(cell["name"])
    return drawn


def schematic_notes(report):
    """Cells that the report says were simulated from their SPICE netlist."""
    cells = set()
    for note in report["checks"]["spec"]["notes"]:
        match = re.match(r"^([\w, ]+): simulated from the SPICE netlist", note)
        if match:
            cells.update(name.strip() for name in match.group(1).split(","))
    return cells


def cells_held(bench_folder):
    """Subcircuit names in the cell netlist that the run gave one bench."""
    netlists = sorted(bench_folder.glob("*/cells.spice"))
    if not netlists:
        raise DatasheetError(f"no cells.spice under {shown(bench_folder)}")
    text = netlists[0].read_text(errors="replace")
    return set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE))


def view_of(bench, run, setup):
    entry = setup["benches"].get(bench)
    if entry is None:
        raise DatasheetError(f"bench {bench} is not in {CONFIG}")

    # A command bench holds no cells of its own. The model's benches run the model (agree against the
    # transistors as well), and the decimator's run its RTL and its routed layout.
    if "command" in entry:
        command = entry["command"]
        if "model.agree" in command:
            return "model and extracted"
        if "model." in command or "model/" in command or "make sndr" in command:
            return "model"
        if "decim_bench" in command:
            return "RTL"
        if "decim_flow" in command:
            return "routed layout"
        raise DatasheetError(f"bench {bench} is a command, and its view is not known")
    held = cells_held(run / "spec" / bench)
    return "extracted" if (held & setup["drawn"]) - setup["schematic"] else "schematic"


# AREA
SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise DatasheetError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


def read_subcircuits(paths):
    cells = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$", 1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise DatasheetError(f"{shown(path)}: continuation line with nothing before it")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        current = None
        for line in lines:
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = tokens[1]
                if current in cells:
                    raise DatasheetError(f"{shown(path)}: subcircuit {current} defined twice")
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current is None:
                raise DatasheetError(f"{shown(path)}: '{line[:40]}' outside a subcircuit")
            else:
                cells[current].append(tokens)
    return cells


def cell_area(name, cells):
    """MIM area and transistor and resistor area W (L + STRIP) of one subcircuit, in um2."""
    mim = devices = 0.0
    for tokens in cells[name]:
        letter = tokens[0][0].upper()

        # C elements in the schematics are wire-load estimates, not drawn parts.
        if letter == "C":
            continue
        if letter != "X":
            raise DatasheetError(f"{name}: element {tokens[0]} is neither an instance nor a wire load")
        positional = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        model = positional[-1]
        count = spice_number(parameters.get("m", "1"))
        if model in cells:
            inner = cell_area(model, cells)
            mim += count * inner[0]
            devices += count * inner[1]
            continue
        if model != "cap_cmim" and model not in DEVICES:
            raise DatasheetError(f"{name}: instance {tokens[0]} of unknown model {model}")
        if "w" not in parameters or "l" not in parameters:
            raise DatasheetError(f"{name}: instance {tokens[0]} has no w or l")
        width = spice_number(parameters["w"]) * 1e6
        length = spice_number(parameters["l"]) * 1e6
        if model == "cap_cmim":
            mim += count * width * length
        else:
            devices += count * width * (length + STRIP)
    return mim, devices


def block_areas(top="atrivo"):
    cells = read_subcircuits(sorted((ROOT / "ip").glob("*.sp")))
    if top not in cells:
        raise DatasheetError(f"no subcircuit {top} in ip/")
    blocks = {}
    for tokens in cells[top]:
        if tokens[0][0].upper() != "X":
            continue
        model = [token for token in tokens[1:] if "=" not in token][-1]
        if model not in cells:
            raise DatasheetError(f"{top}: instance {tokens[0]} of unknown block {model}")
        blocks[model] = cell_area(model, cells)
    return blocks


BOX_SCRIPT = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"{len(tops)} top cells")
box = tops[0].dbbox()
print(tops[0].name, box.width(), box.height())
"""


def drawn_box(gds):
    if not gds.is_file():
        raise DatasheetError(f"missing {shown(gds)}: make layout draws it")
    python = os.environ.get("PYTHON_EXE", "python3")
    try:
        result = subprocess.run([python, "-c", BOX_SCRIPT, str(gds)], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"klayout in {python} did not read {shown(gds)}: {error}")
    fields = result.stdout.split()
    if result.returncode or len(fields) != 3:
        last = (result.stderr.strip().splitlines() or ["no output"])[-1]
        raise DatasheetError(f"klayout in {python} (PYTHON_EXE) did not read {shown(gds)}: {last}")
    return fields[0], float(fields[1]), float(fields[2])


# PLOTS
def save(figure, path):
    figure.savefig(path, dpi=100, metadata=PNG_METADATA)
    plt.close(figure)


def plot_spectra(sweeps, path):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharey=True)
    for axis, (mode, sweep) in zip(axes, sweeps.items()):
        frequency = sweep["spectrum"]["frequency_hz"]
        power = sweep["spectrum"]["power_dbfs"]
        shown_bins = frequency > 0
        axis.semilogx(frequency[shown_bins], power[shown_bins], linewidth=0.5)
        axis.axvline(CLOCKS[mode] / (2 * OSR), color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_ylabel("dBFS")
        axis.set_title(f"{mode} mode, {CLOCKS[mode] / 1e6:g} MHz, band edge dashed, "
                       f"SNDR {sweep['figures']['sndr_db']:.1f} dB", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("frequency (Hz)")
    figure.suptitle(sweep_title(sweeps, "-6 dBFS tone, Hann window"), fontsize=8)
    figure.tight_layout()
    save(figure, path)


def plot_levels(sweeps, path):
    figure, axis = plt.subplots(figsize=(6, 4))
    for mode, sweep in sweeps.items():
        levels = sweep["levels"]
        line, = axis.plot(levels["level_dbfs"], levels["sndr_db"], marker=".", label=f"SNDR, {mode}")
        axis.plot(levels["level_dbfs"], levels["sfdr_db"], linestyle=":", color=line.get_color(),
                  label=f"SFDR, {mode}")
    axis.axhline(70, color="gray", linewidth=0.8, linestyle="--")
    axis.axvline(-6, color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("dB")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.set_title(sweep_title(sweeps, "70 dB and -6 dBFS dashed"), fontsize=8)
    figure.tight_layout()
    save(figure, path)


def sweep_title(sweeps, words):
    corners = "/".join(sorted({sweep["figures"]["corner"] for sweep in sweeps.values()}))
    views = sorted({sweep["figures"]["view"] for sweep in sweeps.values()})
    return f"Model, {'/'.join(views)} OTA1 parameters at {corners} (make sndr)\n{words}"


def plot_fdcm(fdcm, view, path):
    figure, axes = plt.subplots(1, 2, figsize=(6, 4))
    modes = list(CLOCKS)
    for axis, (kind, label) in zip(axes, (("pm", "phase margin (deg)"), ("ugf", "unity-gain frequency (MHz)"))):
        for offset, (dut, name, colour) in zip((-0.2, 0.2), (("fdcm", "FDCM", "tab:blue"),
                                                             ("plain", "plain mirror", "tab:gray"))):
            heights = [fdcm["figures"][(kind, dut, mode)] for mode in modes]
            places = [index + offset for index in range(len(modes))]
            bars = axis.bar([place for place, height in zip(places, heights) if height is not None],
                            [height for height in heights if height is not None], width=0.4, label=name,
                            color=colour)
            axis.bar_label(bars, fmt="%.1f", fontsize=7)
            for place, height in zip(places, heights):
                if height is None:
                    axis.text(place, 0, " no figure", rotation=90, ha="center", va="bottom", fontsize=7)
        axis.set_xticks(range(len(modes)), [f"{mode} mode" for mode in modes])
        tallest = max((value for key, value in fdcm["figures"].items() if key[0] == kind and value), default=1)
        axis.set_ylim(0, 1.25 * tallest)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3, axis="y")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"OTA1 with FDCM ({view}) against plain mirrors (schematic fixture)\n"
                    f"fdcm_compare at tt, {CONFIG}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


# RST
def list_table(title, header, rows):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            prefix = "   * -" if index == 0 else "     -"
            lines.append(f"{prefix} {cell}".rstrip())
    return lines + [""]


def literal(text):
    return f"``{text}``"


def readme_parts():
    """The first paragraph, the block diagram and the signal table of the README."""
    text = (ROOT / "README.md").read_text()
    body = text.split("\n\n")
    if not body[0].startswith("# "):
        raise DatasheetError("README.md does not start with its title")
    introduction = re.sub(r"(?<!`)`([^`]+)`(?!`)", r"``\1``", " ".join(body[1].split()))

    diagram = re.search(r"^```\n(.*?)^```", text, flags=re.MULTILINE | re.DOTALL)
    signals = re.search(r"^## Signals\n(.*?)(?=^## )", text, flags=re.MULTILINE | re.DOTALL)
    if not diagram or not signals:
        raise DatasheetError("README.md has no block diagram or no Signals section")
    table = [line for line in signals.group(1).splitlines() if line.startswith("|")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in table]
    rows = [row for row in rows if not all(set(cell) <= set("-: ") for cell in row)]
    if len(rows) < 2:
        raise DatasheetError("README.md: the Signals table is empty")
    return introduction, diagram.group(1).rstrip("\n").splitlines(), rows


def bench_run(bench):
    return f"{literal(bench)}, {literal(CONFIG)}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    return f">= {row.minimum:g}" if row.minimum is not None else f"<= {row.maximum:g}"


def sweep_mode(bench, sweeps):
    for mode in sweeps:
        if bench == f"sndr_{mode}":
            return mode
    return None


def characteristics(setup, sweeps):
    rows, selected, items = setup["rows"], setup["selected"], setup["items"]
    table, typical_only, unmeasured, unmet = [], [], [], []
    for name, row in rows.items():
        if row.samples or row.unit == "mW":
            continue
        parameter = row.about if "stretch" in row.about or not row.stretch else f"{row.about} (stretch)"
        entry = selected[name]
        if entry is not None:
            view = view_of(row.bench, setup["run"], setup)
            typical = entry["typical"].value if entry["typical"] else None
            least, greatest = entry["least"], entry["greatest"]
            if row.corners == (TYPICAL,):
                typical_only.append(f"{literal(name)}: {row.reason}")
                cells = ["", number(typical), ""]
            else:
                cells = [f"{number(least.value)} ({least.where})", number(typical),
                         f"{number(greatest.value)} ({greatest.where})"]
            table.append([parameter, limit_text(row), *cells, row.unit, entry["worst"].where, view,
                          bench_run(row.bench)])
            if items.get(name, {}).get("status") == "fail":
                unmet.append(f"{literal(name)}: {items[name]['text']}")
            continue

        # Rows of the model come from its own sweeps until the sign-off run measures them.
        item = items.get(name, {})
        notes = [note for note in setup["report"]["checks"]["spec"]["notes"] if f" {name}," in f" {note}"]
        reason = item.get("pending") or item.get("text") or (notes[0] if notes else "no item or note in the report")
        mode = sweep_mode(row.bench, sweeps)
        key = row.figure.split(".", 1)[1]
        if mode and key in sweeps[mode]["figures"]:
            figures = sweeps[mode]["figures"]
            value = figures[key]
            at = figures["corner"]
            table.append([parameter, limit_text(row), "", number(value) if at == TYPICAL else "",
                          "" if at == TYPICAL else f"{number(value)} ({at})", row.unit, at,
                          f"model ({figures['view']} OTA1)",
                          f"{literal('make sndr MODE=' + mode)} ({figures['run']})"])
            unmeasured.append(f"{literal(name)}: {reason}; the table gives the model sweep instead")
            continue
        unmeasured.append(f"{literal(name)}: {reason}")
    return table, typical_only, unmeasured, unmet


def write_datasheet(out, setup, sweeps, fdcm, area, images, gaps):
    report = setup["report"]
    introduction, diagram, signals = readme_parts()
    corner_names = ", ".join(setup["corners"])
    fdcm_view = setup["fdcm_view"]

    lines = [
        ".. Generated by make datasheet from doc/datasheet.py. Edit the generator, not this file.",
        f".. Sign-off run: {shown(setup['run'])} ({SIGNOFF_RUN}, signoff {report.get('version', '?')}, "
        f"verdict {report.get('verdict', '?')}).",
    ]
    for mode, sweep in sweeps.items():
        figures = sweep["figures"]
        lines.append(f".. Model sweep: {shown(sweep['folder'])} (make sndr MODE={mode}, run {figures['run']}, "
                     f"{figures['corner']}, {figures['view']}).")
    lines += [
        f".. FDCM comparison: {shown(fdcm['log'].parents[3])} (signoff sim {CONFIG} fdcm_compare --corner tt "
        f"--out {shown(fdcm['log'].parents[3])}).",
        f".. Layout: {shown(area['gds'])} and doc/ota1_layout.png (make layout).",
        "",
        "Atrivo datasheet",
        "================",
        "",
        introduction,
        "",
        "Block diagram",
        "-------------",
        "",
        "::",
        "",
        *(f"    {line}".rstrip() for line in diagram),
        "",
        "Signals",
        "-------",
        "",
        *list_table("", signals[0], signals[1:]),
    ]

    # ELECTRICAL CHARACTERISTICS
    table, typical_only, unmeasured, unmet = characteristics(setup, sweeps)
    drawn = ", ".join(sorted(setup["drawn"]))
    lines += [
        "Electrical characteristics",
        "--------------------------",
        "",
        f"Every figure comes from the sign-off run in {literal(shown(setup['run']))} ({literal(SIGNOFF_RUN)}, "
        f"verdict SIGNOFF {report.get('verdict', '?')}) unless the run column names another. Min and max are the "
        f"lowest and highest values over the corners {corner_names}, each with its corner, and typ is "
        f"{TYPICAL}. The worst column gives the corner whose value lies nearest to or furthest past the limit.",
        "",
        f"The view column says what was simulated. Extracted means that the bench holds the drawn block "
        f"({drawn}) as extracted from its layout, with every other block on its schematic. Schematic means "
        f"that the bench holds no drawn block. Model is the real-number model with the parameters that its "
        f"sweep names. The offset and power rows are given in their own sections below. The rows of OTA1 "
        f"alone ({literal('signoff/ota1.toml')}) are not read here.",
        "",
        *list_table("", ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Worst", "View", "Run"], table),
    ]
    if typical_only:
        lines += ["These rows are judged at the typical corner only, each for the reason given:", ""]
        lines += [f"- {line}" for line in typical_only] + [""]
    if unmet:
        lines += ["These rows miss their limit in the sign-off run:", ""] + [f"- {line}" for line in unmet] + [""]
    else:
        lines += ["Every row that the sign-off run measured meets its limit.", ""]
    if unmeasured:
        lines += ["These rows of the specification were not measured by the sign-off run:", ""]
        lines += [f"- {line}" for line in unmeasured] + [""]

    # PLOTS
    lines += ["Plots", "-----", ""]
    sweep_runs = ", ".join(f"{literal('make sndr MODE=' + mode)} (run {sweep['figures']['run']}, "
                           f"{sweep['figures']['corner']})" for mode, sweep in sweeps.items())
    views = "/".join(sorted({sweep["figures"]["view"] for sweep in sweeps.values()}))
    lines += figure(images["spectrum"], out, "Output spectrum at -6 dBFS",
                    f"Output spectrum of a -6 dBFS tone in both modes, one-sided with a Hann window, from the "
                    f"real-number model with {views} OTA1 parameters ({sweep_runs}).")
    lines += figure(images["levels"], out, "SNDR and SFDR against input level",
                    " ".join(["SNDR and SFDR against the input level in both modes, from the same model sweeps."]
                             + [f"The {mode} mode peaks at {sweep['figures']['peak_sndr_db']:.1f} dB at "
                                f"{sweep['figures']['peak_level_dbfs']:g} dBFS and overloads at "
                                f"{sweep['figures']['overload_dbfs']:g} dBFS." for mode, sweep in sweeps.items()]))
    missing = [key for key, value in fdcm["figures"].items() if value is None]
    caption = (f"Phase margin and unity-gain frequency of the p2 loop of OTA1 with frequency-dependent "
               f"mirrors (FDCM) against the same OTA with plain mirrors, at tt "
               f"({literal(f'signoff sim {CONFIG} fdcm_compare --corner tt')}, OTA1 {fdcm_view}, "
               f"the plain-mirror fixture and the other blocks on their schematics).")
    if missing:
        names = ", ".join(literal("_".join(key)) for key in missing)
        trouble = f" ({fdcm['trouble']})" if fdcm["trouble"] else ""
        caption += (f" The run printed no value for {names}{trouble}, so those bars are missing; "
                    f"see {literal(shown(fdcm['log']))}.")
        gaps.append(f"fdcm_compare printed no value for {', '.join('_'.join(key) for key in missing)}{trouble}")
    lines += figure(images["fdcm"], out, "FDCM against plain mirrors", caption)
    lines += figure(images["layout"], out, "OTA1 layout",
                    f"OTA1 with its CMFB as drawn by {literal('layout/ota.py')} ({literal('make layout')}), "
                    f"{area['width']:.2f} x {area['height']:.2f} um.")

    # OFFSETS
    lines += ["Offsets", "-------", ""]
    offsets = []
    for name, row in setup["rows"].items():
        if not row.samples:
            continue
        entry = setup["selected"][name]
        if entry is None:
            raise DatasheetError(f"offset row {name} was not measured by the sign-off run")
        offsets.append([row.about, number(entry["least"].value), number(entry["greatest"].value), limit_text(row),
                        row.unit, entry["least"].where, view_of(row.bench, setup["run"], setup),
                        bench_run(row.bench)])
    lines += ["The offsets are untrimmed. Each is given as the mean minus and plus three sigma over seeded "
              "mismatch samples, as the sign-off run states them.", ""]
    lines += list_table("", ["Row", "Mean - 3 sigma", "Mean + 3 sigma", "Limit", "Unit", "Samples", "View", "Run"],
                        offsets)

    # AREA
    lines += ["Area", "----", ""]
    lines += [f"OTA1 with its CMFB is the one drawn block, and its area is the bounding box of "
              f"{literal(shown(area['gds']))} ({literal('make layout')}). The other blocks are estimates from "
              f"their netlists in {literal('ip/')}: each MIM capacitor counts at W x L ({MIM_DENSITY:g} fF/um2), "
              f"and each transistor and rppd resistor at W x (L + {STRIP:g} um), its gate or body and one "
              f"contacted diffusion strip a finger, times {FACTOR:g} for wells, spacing and local wiring. The "
              f"wire-load capacitors of the schematics are left out. The MIM layer lies above the devices, so a "
              f"block whose capacitors sit over its transistors is smaller than its estimate. The same rule gives "
              f"{area['ota1_estimate']:.0f} um2 for OTA1 against its drawn {area['drawn']:.0f} um2.", ""]
    lines += list_table("", ["Block", "MIM (pF)", "Area (um2)", "Source"], area["rows"])
    lines += [f"The blocks add up to about {area['total']:.0f} um2 ({area['total'] / 1e6:.3f} mm2) before the "
              f"routing between them and the pads, which are not estimated.", ""]

    # POWER AND FIGURE OF MERIT
    lines += ["Power and figure of merit", "-------------------------", ""]
    merit = []
    power_runs = []
    for name, row in setup["rows"].items():
        if row.unit != "mW":
            continue
        mode = name.rsplit("_", 1)[-1]
        if mode not in CLOCKS:
            raise DatasheetError(f"power row {name} names no mode")
        entry = setup["selected"][name]
        if entry is None or entry["typical"] is None:
            raise DatasheetError(f"power row {name} has no value at {TYPICAL} in the sign-off run")
        power = entry["typical"].value
        bandwidth = CLOCKS[mode] / (2 * OSR)
        figures = sweeps[mode]["figures"]
        peak = figures["peak_sndr_db"]
        merit.append([f"{mode}", f"{CLOCKS[mode] / 1e6:g}", f"{bandwidth / 1e3:.3g}", number(power),
                      f"{peak:.1f}", f"{figures['dynamic_range_db']:.1f}",
                      f"{peak + 10 * math.log10(bandwidth / (power * 1e-3)):.1f}"])
        power_runs.append(f"{literal(row.bench)} ({view_of(row.bench, setup['run'], setup)})")
    lines += [f"Power is the supply power of the whole modulator on transistors at {TYPICAL}, from the benches "
              f"{' and '.join(power_runs)} of the sign-off run ({literal(CONFIG)}). The figure of merit is Schreier's, "
              f"SNDR + 10 log10(bandwidth / power), taken with the peak SNDR of the model sweeps "
              f"({sweep_runs}). The dynamic range of the same sweeps is listed beside it.", ""]
    lines += list_table("", ["Mode", "Clock (MHz)", "Bandwidth (kHz)", "Power (mW)", "Peak SNDR (dB)",
                             "Dynamic range (dB)", "FoM (dB)"], merit)
    out.write_text("\n".join(lines).rstrip("\n") + "\n")


def figure(image, out, title, caption):
    return [f".. figure:: {os.path.relpath(image, out.parent)}", f"   :alt: {title}", "", f"   {caption}", ""]


# AREA TABLE
def area_summary(gds):
    name, width, height = drawn_box(gds)
    blocks = block_areas()
    if name not in blocks:
        raise DatasheetError(f"the drawn top cell {name} is no block of ip/atrivo.sp")
    rows, total = [], 0.0
    for block, (mim, devices) in blocks.items():
        capacitance = f"{mim * MIM_DENSITY / 1e3:.2f}"
        if block == name:
            value = width * height
            source = f"drawn, {width:.2f} x {height:.2f} um"
        else:
            value = mim + FACTOR * devices
            source = "estimate"
        rows.append([block, capacitance, f"{value:.0f}", source])
        total += value
    mim, devices = blocks[name]
    return {"gds": gds, "width": width, "height": height, "drawn": width * height, "rows": rows, "total": total,
            "ota1_estimate": mim + FACTOR * devices}


# COMMAND LINE
def build(options, gaps):
    run = Path(options.report)
    report = read_report(run)
    rows, selected = corners.select(run, options.config)
    _, corner_names = corners.read_specification(options.config)
    config = corners.load_toml(options.config)
    setup = {
        "run": run, "report": report, "rows": rows, "selected": selected, "corners": corner_names,
        "items": {item["name"]: item for item in report["checks"]["spec"]["items"]},
        "benches": {bench["name"]: bench for bench in config.get("bench", [])},
        "drawn": drawn_cells(config), "schematic": schematic_notes(report),
    }

    sweeps = {mode: read_sweep(Path(options.sndr), mode) for mode in CLOCKS}
    fdcm = read_fdcm(Path(options.fdcm))
    held = cells_held(fdcm["log"].parents[1])
    setup["fdcm_view"] = "extracted" if held & setup["drawn"] else "schematic"
    area = area_summary(Path(options.gds))

    out = Path(options.out)
    images = {"spectrum": out.parent / "datasheet_spectrum.png", "levels": out.parent / "datasheet_levels.png",
              "fdcm": out.parent / "datasheet_fdcm.png", "layout": Path(options.layout_png)}
    if not images["layout"].is_file():
        raise DatasheetError(f"missing {shown(images['layout'])}: make layout draws it")
    plot_spectra(sweeps, images["spectrum"])
    plot_levels(sweeps, images["levels"])
    plot_fdcm(fdcm, setup["fdcm_view"], images["fdcm"])
    write_datasheet(out, setup, sweeps, fdcm, area, images, gaps)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("--report", default="build/signoff/atrivo", help="folder of the sign-off run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--sndr", default="build/sndr", help="folder of the model sweeps, one folder a mode")
    parser.add_argument("--fdcm", default="build/fdcm", help="--out folder of the fdcm_compare run")
    parser.add_argument("--gds", default="build/layout/ota1.gds")
    parser.add_argument("--layout-png", default="doc/ota1_layout.png")
    parser.add_argument("--out", default="doc/datasheet.rst")
    options = parser.parse_args(argv)

    gaps = []
    try:
        out = build(options, gaps)
    except (DatasheetError, RecordError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if gaps:
        for gap in gaps:
            print(f"datasheet: {gap}", file=sys.stderr)
        print(f"datasheet: {shown(out)} written with {len(gaps)} missing figure(s), stated in it", file=sys.stderr)
        return 1
    print(f"wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
