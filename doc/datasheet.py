# ---------------------------------------------------------------------------
# datasheet.py   datasheet plots and figure tables from the sign-off runs
# ---------------------------------------------------------------------------

import argparse
import csv
import itertools
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "daubar.toml")
DUAL_CONFIG = os.path.join(ROOT, "signoff", "dual.toml")
DOC = os.path.join(ROOT, "doc")
DEFAULT_RUN = os.path.relpath(os.path.join(ROOT, "build", "signoff", "daubar"))
DEFAULT_DUAL = os.path.relpath(os.path.join(ROOT, "build", "signoff", "dual"))
FIGURES_RST = "datasheet_figures.rst"
MODEL_RST = "datasheet_model.rst"
DUAL_RST = "datasheet_dual.rst"

RANGE_NAMES = {0.0: "low", 1.0: "high"}
DPI = 120
PNG_KB = 100
WAVEFORM_PERIODS = 4
CHANNEL_NAMES = {"s": "sensing", "r": "reference"}
SHARED_WIRE = 1


class DatasheetError(Exception):
    """An input of the datasheet that is missing or cannot be read."""


# ---------------------------------------------------------------------------
# configuration
# ---------------------------------------------------------------------------
# bench conditions that a locked row's own text leaves out
CONDITIONS = {
    "loop_stability": "the stage loops taken with both resonator pins held at AC ground, on an ideal supply",
    "pushing": "on an ideal supply",
}


class SpecRow:
    def __init__(self, entry, locked):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench = self.figure.split(".")[0]
        self.unit = entry.get("unit", "")
        self.about = ", ".join(part for part in (entry.get("about", ""), CONDITIONS.get(self.name, "")) if part)
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.stretch = entry.get("stretch", False)
        self.corners = entry.get("corners")
        self.samples = entry.get("samples")
        self.statistic = entry.get("statistic")
        self.locked = locked
        self.deck_params = ()
        self.at = {}
        for name, values in entry.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            try:
                self.at[name] = [float(value) for value in values]
            except ValueError:
                raise DatasheetError(f"row {self.name}: at {name} = {values} is not numeric") from None

    def combinations(self):
        """Every parameter setting of the row, as sorted (name, value) tuples."""
        names = sorted(self.at)
        return [tuple(zip(names, values)) for values in itertools.product(*(self.at[name] for name in names))]


def read_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None


def read_config(path=CONFIG):
    """Corners and [[spec]] rows of a configuration and the files it includes."""
    config = read_toml(path)
    includes = config.get("include", [])
    includes = includes if isinstance(includes, list) else [includes]
    corners = []
    rows = []
    for include in includes:
        limits = read_toml(os.path.join(ROOT, include))
        corners += limits.get("corner", [])
        rows += [SpecRow(entry, locked=True) for entry in limits.get("spec", [])]
    corners += config.get("corner", [])
    rows += [SpecRow(entry, locked=False) for entry in config.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    decks = {bench["name"]: bench.get("deck") for bench in config.get("bench", [])}
    for row in rows:
        if not row.at and decks.get(row.bench):
            row.deck_params = deck_params(os.path.join(ROOT, decks[row.bench]))
    return corners, rows


def deck_params(deck):
    """The range a deck sets for itself, for rows whose configuration leaves it out."""
    if not os.path.isfile(deck):
        raise DatasheetError(f"{deck}: no such file")
    with open(deck) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+range_high\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                return (("range_high", float(match[1])),)
    return ()


# ---------------------------------------------------------------------------
# values of the run
# ---------------------------------------------------------------------------
WHERE = re.compile(
    r"^(?P<corner>[A-Za-z]\w*)"
    r"(?P<params>(?: [A-Za-z]\w*=[-+0-9.eE]+)*)"
    r"(?: sample (?P<sample>\d+))?"
    r"(?:, (?P<statistic>\S+) of (?P<count>\d+) samples)?$")


def parse_where(text):
    """Corner, parameters, sample and statistic of a values.csv 'where' field."""
    match = WHERE.match(text.strip())
    if not match:
        raise DatasheetError(f"cannot read where '{text}'")
    params = []
    for item in match["params"].split():
        name, value = item.split("=")
        try:
            params.append((name, float(value)))
        except ValueError:
            raise DatasheetError(f"cannot read parameter '{item}' in '{text}'") from None
    return {
        "corner": match["corner"],
        "params": tuple(sorted(params)),
        "sample": int(match["sample"]) if match["sample"] else None,
        "statistic": match["statistic"],
        "count": int(match["count"]) if match["count"] else None,
    }


def read_values(path):
    """Rows of spec/values.csv, each with its value as a float."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    values = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not columns <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header is not {','.join(sorted(columns))}")
        for line in reader:
            number = reader.line_num
            if None in line or None in line.values():
                raise DatasheetError(f"{path}:{number}: {len(reader.fieldnames)} fields expected")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value '{line['value']}' of row {line['row']} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value of row {line['row']} is {value}")
            try:
                where = parse_where(line["where"])
            except DatasheetError as error:
                raise DatasheetError(f"{path}:{number}: {error}") from None
            values.append(dict(where, row=line["row"], where=line["where"], value=value, unit=line["unit"], netlist=line["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_reasons(run):
    """Why a row has no figure, from report.json where the run wrote one."""
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        return {}
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    check = report.get("checks", {}).get("spec", {})
    reasons = {}
    for item in check.get("items", []):
        if item.get("status") == "pass":
            continue
        text = item.get("text", "")
        if item.get("pending"):
            text += f" (pending: {item['pending']})"
        reasons[item["name"]] = text
    for note in check.get("notes", []):
        match = re.match(r"(?:stretch row )?(\w+), not measured: (.+)", note)
        if match:
            reasons.setdefault(match[1], match[2])
    return reasons


def run_source(run, values, included=()):
    """Short and long name of the run's netlists, from its netlists folder and the cells included as schematics."""
    folder = os.path.join(run, "netlists")
    if not os.path.isdir(folder):
        kinds = " and ".join(sorted({value["netlist"] for value in values}))
        return kinds, f"{kinds} netlists"
    extracted, schematic = [], []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            schematic.append(name.removesuffix(".schematic.spice"))
        elif name.endswith(".spice"):
            extracted.append(name.removesuffix(".spice"))
    if not extracted:
        return "schematic", "schematics"
    label = "extracted " + " and ".join(name.removeprefix("daubar_").replace("_", " ") for name in extracted)
    schematic += [name for name in included if name not in schematic]
    if not schematic:
        return label, label
    return label, f"{label}, with {' and '.join(schematic)} as schematics"


# ---------------------------------------------------------------------------
# run folders
# ---------------------------------------------------------------------------
def spellings(value):
    """Folder spellings of a parameter value: signoff run writes 1, older signoff sim wrote 1.0."""
    return sorted({f"{value:g}", f"{float(value):.1f}"})


def run_folder(run, bench, corner, params=(), sample=None):
    """Folder of one run of a bench, whichever way its parameters are spelled."""
    base = os.path.join(run, "spec", bench)
    parts = [[f"{name}_{text}" for text in spellings(value)] for name, value in params]
    found = []
    for choice in itertools.product(*parts):
        name = "_".join([corner, *choice])
        if sample is not None:
            name += f"_sample_{sample}"
        if os.path.isdir(os.path.join(base, name)):
            found.append(name)
    setting = " ".join([corner] + [f"{name}={value:g}" for name, value in params])
    if sample is not None:
        setting += f" sample {sample}"
    if not found:
        raise DatasheetError(f"{base}: no run folder for {setting}")
    if len(found) > 1:
        raise DatasheetError(f"{base}: more than one run folder for {setting}: {', '.join(found)}")
    return os.path.join(base, found[0])


# ---------------------------------------------------------------------------
# formatting
# ---------------------------------------------------------------------------
def number(value):
    """Three significant digits, whole numbers from 1,000 up."""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    decimals = min(6, max(0, 2 - math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:,} to {row.maximum:,}{unit}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:,}{unit}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:,}{unit}"
    else:
        text = "none"
    return text + (" (stretch)" if row.stretch else "")


def range_text(params):
    if not params:
        return "both"
    words = []
    for name, value in params:
        if name == "range_high" and value in RANGE_NAMES:
            words.append(RANGE_NAMES[value])
        else:
            words.append(f"{name}={value:g}")
    return ", ".join(words)


DASH = "\\-"

# what a row's conditions hide in use, said after its table
IN_USE = {
    "loop_stability": "With the pins loaded by the pair and the resonator, as in use, the first buffer stage's "
                      "margin at fast_hot_high_rc is close to the 45 deg limit of loop_stability.",
}


def in_use_text(rows):
    notes = [IN_USE[row.name] for row in rows if row.name in IN_USE]
    return [" ".join(notes), ""] if notes else []


def lines(cells):
    """A list-table cell of several lines, one per range."""
    cells = [cell or DASH for cell in cells]
    if len(cells) == 1:
        return cells[0]
    return "\n".join(f"| {cell}" for cell in cells)


def list_table(title, header, widths, body):
    out = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + body:
        for column, cell in enumerate(cells):
            text = cell.split("\n")
            lead = "   * - " if column == 0 else "     - "
            out.append(lead + text[0])
            out += ["       " + part if part else "" for part in text[1:]]
    return out + [""]


# ---------------------------------------------------------------------------
# figure tables
# ---------------------------------------------------------------------------
def index_values(values, rows, config=CONFIG):
    known = {row.name: row for row in rows}
    table = {}
    for value in values:
        row = known.get(value["row"])
        if row is None:
            raise DatasheetError(f"values.csv has row {value['row']}, which {os.path.relpath(config, ROOT)} does not define")
        if row.unit and value["unit"] != row.unit:
            raise DatasheetError(f"values.csv gives row {row.name} in {value['unit']}, the configuration in {row.unit}")
        table.setdefault(row.name, []).append(value)
    return table


def source_of(row, found, label):
    if not found:
        return DASH
    if row.bench == "model":
        return "model, estimate from .noise" if row.name == "phase_noise" else f"model against {label}"
    return label


def corner_table(title, rows, corners, table, label):
    names = [corner["name"] for corner in corners]
    header = ["Row", "Range"] + [name.replace("_", " ") for name in names] + ["Limit", "Source"]
    body = []
    for row in rows:
        found = table.get(row.name, [])
        combos = row.combinations()
        ranges = [range_text(combo or row.deck_params) for combo in combos]
        cells = []
        for name in names:
            column = []
            for combo in combos:
                if row.corners is not None and name not in row.corners:
                    column.append("")
                    continue
                match = [value["value"] for value in found if value["corner"] == name and value["params"] == combo and value["sample"] is None]
                column.append(number(match[0]) if match else "not measured")
            cells.append(lines(column))
        text = f"``{row.name}``"
        if row.about:
            text += f"\n\n{row.about}"
        body.append([text, lines(ranges)] + cells + [limit_text(row), source_of(row, found, label)])
    return list_table(title, header, [14, 6] + [9] * len(names) + [12, 10], body)


def mismatch_table(title, rows, table, label):
    header = ["Row", "Range", "Corner", "Samples", "Figure", "Limit", "Source"]
    body = []
    for row in rows:
        found = table.get(row.name, [])
        corner = sorted({value["corner"] for value in found}) or row.corners or ["typical"]
        combos = row.combinations()
        figures = []
        for combo in combos:
            here = [value for value in found if value["params"] == combo]
            if row.statistic:
                stats = [value for value in here if value["statistic"] == row.statistic]
                figures.append(f"{number(stats[0]['value'])} ({row.statistic} of {stats[0]['count']})" if stats else "not measured")
                continue
            samples = [value["value"] for value in here if value["sample"] is not None]
            if not samples:
                figures.append("not measured")
                continue
            text = f"{number(min(samples))} to {number(max(samples))}"
            if len(samples) < row.samples:
                text += f" ({len(samples)} of {row.samples} samples)"
            figures.append(text)
        body.append([f"``{row.name}``\n\n{row.about}" if row.about else f"``{row.name}``",
                     lines([range_text(combo) for combo in combos]), ", ".join(corner).replace("_", " "),
                     str(row.samples), lines(figures), limit_text(row), source_of(row, found, label)])
    return list_table(title, header, [24, 7, 9, 8, 18, 14, 12], body)


def missing_rows(rows, corners, table):
    """Rows with at least one cell that the run left without a figure."""
    missing = []
    for row in rows:
        found = table.get(row.name, [])
        if row.samples:
            wanted = len(row.combinations()) if row.statistic else len(row.combinations()) * row.samples
        else:
            count = len(row.corners) if row.corners is not None else len(corners)
            wanted = count * len(row.combinations())
        if len(found) < wanted:
            missing.append(row)
    return missing


def unplaced(values, rows, corners):
    """Values at a setting that their row does not define, as signoff sim --at can write."""
    names = [corner["name"] for corner in corners]
    known = {row.name: row for row in rows}
    left = []
    for value in values:
        row = known.get(value["row"])
        if row is None:
            continue
        if row.samples:
            fits = value["statistic"] == row.statistic and (row.statistic or value["sample"] is not None)
        else:
            fits = value["corner"] in (row.corners or names) and value["sample"] is None and value["statistic"] is None
        if not fits or value["params"] not in row.combinations():
            left.append(value)
    return left


def placed_values(values, rows, corners, config=CONFIG):
    """Values indexed by row, less those that fit no cell of their row."""
    left = [id(value) for value in unplaced(values, rows, corners)]
    return index_values([value for value in values if id(value) not in left], rows, config)


def missing_text(rows, corners, table, reasons):
    missing = missing_rows(rows, corners, table)
    if not missing:
        return []
    out = ["The rows below lack a figure at one or more corners in this run:", ""]
    for row in missing:
        reason = reasons.get(row.name, "the run gives no reason")
        out += [f"- ``{row.name}``: {reason}".replace("*", "\\*"), ""]
    return out


def figures_rst(run, label, corners, rows, values, reasons):
    table = placed_values(values, rows, corners)
    source, netlists = run_source(run, values)
    spec_rows = [row for row in rows if row.locked and not row.samples]
    own_rows = [row for row in rows if not row.locked and not row.samples]
    sample_rows = [row for row in rows if row.samples]

    out = [
        f".. This file was generated by doc/datasheet.py from the {label}",
        f"   (run folder {run}). Do not edit it by hand; run the generator again.",
        "",
        f".. |run| replace:: {label}",
        f".. |source| replace:: {netlists}",
        "",
        f"Every figure in this section comes from the {label}, simulated on the {netlists}.",
        f"In the tables this source is called \"{source}\".",
        "A dash marks a corner at which the row is not judged.",
        "",
        "4.1 Specification rows",
        "----------------------",
        "",
        "The rows of the specification are given at the five corners in the table below.",
        "",
    ]
    out += corner_table("Specification rows at the five corners", spec_rows, corners, table, source)
    out += in_use_text(spec_rows)
    if own_rows:
        out += ["4.2 Project rows", "----------------", "",
                "The project adds the rows below, which hold at the same corners.", ""]
        out += corner_table("Project rows at the five corners", own_rows, corners, table, source)
        out += in_use_text(own_rows)
    if sample_rows:
        out += ["4.3 Over mismatch", "-----------------", "",
                "The mismatch rows are taken over a fixed-seed mismatch run, as given in the next table.", ""]
        out += mismatch_table("Rows over mismatch", sample_rows, table, source)
    out += missing_text(rows, corners, table, reasons)
    return "\n".join(out).rstrip() + "\n"


# ---------------------------------------------------------------------------
# two-channel table
# ---------------------------------------------------------------------------
def schematic_cells(path=DUAL_CONFIG):
    """Subcircuits of the files that a configuration's [spice] include brings in as schematics."""
    includes = read_toml(path).get("spice", {}).get("include", [])
    names = []
    for include in includes if isinstance(includes, list) else [includes]:
        source = os.path.join(ROOT, include)
        if not os.path.isfile(source):
            raise DatasheetError(f"{path}: included {include}: no such file")
        with open(source) as handle:
            names += re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I)
    return names


def dual_rst(run, label, corners, rows, values, reasons, schematics):
    table = placed_values(values, rows, corners, DUAL_CONFIG)
    source, netlists = run_source(run, values, schematics)

    out = [
        f".. This file was generated by doc/datasheet.py from the {label}",
        f"   (run folder {run}). Do not edit it by hand; run the generator again.",
        "",
        f".. |dual_source| replace:: {netlists}",
        "",
        f"Every figure of the two channels comes from the two-channel configuration of the {label},",
        f"simulated on the {netlists}.",
        f"In the table this source is called \"{source}\".",
        "A dash marks a corner at which the row is not judged.",
        "",
        "The rows of the two channels are given at the five corners in the table below.",
        "",
    ]
    out += corner_table("Two-channel rows at the five corners", rows, corners, table, source)
    out += missing_text(rows, corners, table, reasons)
    return "\n".join(out).rstrip() + "\n"


# ---------------------------------------------------------------------------
# model table
# ---------------------------------------------------------------------------
# name in model.json, label, unit, scale
MODEL_PARAMETERS = [
    ("gm",    "Gside, side P / side N",                 "mS", 1e3),
    ("phase", "phase of Gside at 1.92 GHz, P / N",      "deg", 180.0 / math.pi),
    ("go",    "output node conductance, P / N",         "mS", 1e3),
    ("cnode", "output node capacitance, P / N",         "fF", 1e15),
    ("cc",    "coupling capacitance Cc, P / N",         "fF", 1e15),
    ("rb",    "gate node resistance, P / N",            "ohm", 1.0),
    ("cg",    "gate node capacitance, P / N",           "fF", 1e15),
]
MODEL_FIGURES = [
    ("coupling_p",            "coupling transfer magnitude, side P",   ""),
    ("pin_c_ff",              "capacitance straight between the pins", "fF"),
    ("rneg_ohm",              "negative resistance, small signal",     "ohm"),
    ("small_signal_pull_ppm", "pull, small signal",                    "ppm"),
    ("model_pull_ppm",        "pull, model at its balance",            "ppm"),
    ("pull_ppm",              "pull, transistors (steady run)",        "ppm"),
    ("pull_err_pct",          "model pull error",                      "percent"),
    ("model_swing_mvpp",      "swing, model",                          "mVpp"),
    ("swing_mvpp",            "swing, transistors (steady run)",       "mVpp"),
    ("tank_ohm",              "total loss resistance Rtot",            "ohm"),
    ("loaded_q",              "loaded Q",                              ""),
    ("noise_factor",          "noise factor F",                        ""),
    ("pn100k_dbc",            "phase noise at 100 kHz (estimate)",     "dBc/Hz"),
]


def model_records(run):
    records = {}
    for level in RANGE_NAMES:
        folder = run_folder(run, "model", "typical", (("range_high", level),))
        path = os.path.join(folder, "model.json")
        try:
            with open(path) as handle:
                record = json.load(handle)
            for name, *_ in MODEL_PARAMETERS:
                float(record["side_p"][name]), float(record["side_n"][name])
            for name, *_ in MODEL_FIGURES:
                float(record["figures"][name])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        records[level] = record
    return records


def model_rst(label, records):
    levels = sorted(records)
    header = ["Parameter"] + [f"{RANGE_NAMES[level]} range" for level in levels] + ["Unit"]
    body = []
    for name, text, unit, scale in MODEL_PARAMETERS:
        cells = [f"{number(records[level]['side_p'][name] * scale)} / {number(records[level]['side_n'][name] * scale)}"
                 for level in levels]
        body.append([text] + cells + [unit])
    figures = []
    for name, text, unit in MODEL_FIGURES:
        figures.append([text] + [number(records[level]["figures"][name]) for level in levels] + [unit or DASH])
    out = [
        f".. This file was generated by doc/datasheet.py from the {label}.",
        "   Do not edit it by hand; run the generator again.",
        "",
        f"The parameters below were measured at the typical corner by the model bench of the {label},",
        "from runs of the whole IP with the extracted core.",
        "",
    ]
    out += list_table("Model parameters at typical", header, [46, 20, 20, 14], body)
    out += ["The model gives the figures below from those parameters, beside the transistors' own.", ""]
    out += list_table("Model figures at typical", ["Figure"] + header[1:], [46, 20, 20, 14], figures)
    return "\n".join(out).rstrip() + "\n"


# ---------------------------------------------------------------------------
# plot data
# ---------------------------------------------------------------------------
def bench_figures(folder, bench):
    try:
        return measure.BENCHES[bench](folder)
    except measure.MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None


def waveform_data(run, corner):
    folder = run_folder(run, "steady", corner, (("range_high", 1.0),))
    try:
        table = measure.read_table(os.path.join(folder, "steady.dat"), ["resp", "resn", "clkp", "clkn"])
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    time = table["scale"]
    keep = time >= time[-1] - WAVEFORM_PERIODS / measure.FS
    return {
        "time_ns": 1e9 * (time[keep] - time[keep][0]),
        "vd_mv": 1e3 * (table["resp"] - table["resn"])[keep],
        "clkp": table["clkp"][keep],
        "clkn": table["clkn"][keep],
    }


def corner_pulls(run, corners):
    pulls = {}
    for corner in corners:
        for level in RANGE_NAMES:
            folder = run_folder(run, "steady", corner["name"], (("range_high", level),))
            pulls[corner["name"], level] = bench_figures(folder, "steady")["pull_ppm"]
    return pulls


def sample_pulls(run, row):
    pulls = []
    for sample in range(1, row.samples + 1):
        folder = run_folder(run, "steady", "typical", (("range_high", 1.0),), sample)
        pulls.append(bench_figures(folder, "steady")["pull_ppm"])
    return np.array(pulls)


def push_supplies(deck):
    """Supply of each push record, from the foreach over the supply and the list of sides."""
    with open(deck) as handle:
        text = handle.read()
    sides = re.search(r"^\s*set\s+sides\s*=\s*\(([^)]*)\)", text, re.M)
    loop = re.search(r"^\s*foreach\s+(\w+)\s+([-+0-9.eE ]+)$", text, re.M)
    if not (sides and loop and re.search(rf"^\s*alterparam\s+supply\s*=\s*\${loop[1]}\s*$", text, re.M)
            and re.search(r"^\s*wrdata\s+push_\{\$side\}\.dat", text, re.M)):
        raise DatasheetError(f"{deck}: no foreach over the supply that writes both push records")
    names = sides[1].split()
    try:
        levels = [float(value) for value in loop[2].split()]
    except ValueError:
        raise DatasheetError(f"{deck}: foreach {loop[1]} holds a value that is not a number") from None
    supplies = dict(zip(names, levels))
    if len(names) != len(levels) or set(supplies) != {"low", "high"}:
        raise DatasheetError(f"{deck}: sides {names} do not pair with supplies {levels}")
    return supplies


def supply_pulls(run, corners):
    typical = next(corner for corner in corners if corner["name"] == "typical")
    curves = {}
    for level in RANGE_NAMES:
        params = (("range_high", level),)
        folder = run_folder(run, "push", "typical", params)
        supplies = push_supplies(os.path.join(folder, "run.sp"))
        points = [(typical["vdd"], bench_figures(run_folder(run, "steady", "typical", params), "steady")["pull_ppm"])]
        for record in ("low", "high"):
            try:
                table = measure.read_table(os.path.join(folder, f"push_{record}.dat"), ["vd"])
                last = measure.window(table, table["scale"][-1] - 100e-9, table["scale"][-1])
                pull = measure.pull_ppm(measure.frequency(last["scale"], last["vd"]))
            except measure.MeasureError as error:
                raise DatasheetError(f"{folder}: {error}") from None
            points.append((supplies[record], pull))
        curves[level] = sorted(points)
    return curves


def negres_curves(run, corners):
    curves = {}
    for corner in corners:
        for level in RANGE_NAMES:
            folder = run_folder(run, "negres", corner["name"], (("range_high", level),))
            try:
                table = measure.read_table(os.path.join(folder, "negres.dat"), ["z_re", "z_im"])
                zload = table["z_re"] + 1j * table["z_im"]
                fosc, rneg, _, _ = measure.oscillation_point(table["scale"], zload)
            except measure.MeasureError as error:
                raise DatasheetError(f"{folder}: {error}") from None
            curves[corner["name"], level] = (table["scale"] / 1e9, -table["z_re"], fosc / 1e9, rneg)
    return curves


def tune_pulls(run, corners):
    pulls = {}
    for corner in corners:
        for level in RANGE_NAMES:
            folder = run_folder(run, "tune", corner["name"], (("range_high", level),))
            try:
                pulls[corner["name"], level] = measure.code_points(*measure.tune_loads(folder))[0]
            except measure.MeasureError as error:
                raise DatasheetError(f"{folder}: {error}") from None
    return pulls


def coupling_data(run):
    """Each channel's timing residuals and fitted beat terms at typical in the low range, shared package."""
    folder = run_folder(run, "coupling", "typical", (("range_high", 0.0),))
    try:
        _, _, fits, locks = measure.coupling_run(folder, SHARED_WIRE)
        data = {}
        for channel in CHANNEL_NAMES:
            data[channel] = {
                "time_ns": 1e9 * fits[channel].times,
                "residual_fs": 1e15 * fits[channel].residuals,
                "beat_fs": 1e15 * fits[channel].beat_terms,
                "lock_ppm": locks[channel],
            }
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    return data


# ---------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed, so no plot can be drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return matplotlib.pyplot


def save(plt, figure, name, colours=None):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # Hundreds of antialiased points make a large PNG, so such a plot is
    # saved again on a palette of a few colours, at a third of the size.
    if colours:
        from PIL import Image
        with Image.open(path) as image:
            palette = image.convert("RGB").quantize(colours)
        palette.save(path, optimize=True, dpi=(DPI, DPI))
    return path


def plot_waveform(plt, data):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(data["time_ns"], data["vd_mv"], color="C0")
    top.set_ylabel("res_p - res_n (mV)")
    bottom.plot(data["time_ns"], data["clkp"], color="C1", label="clk_p")
    bottom.plot(data["time_ns"], data["clkn"], color="C2", label="clk_n")
    bottom.set_ylabel("clock (V)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    return save(plt, figure, "steady_waveform.png")


def tick_label(corner):
    """Corner name on two lines, the passives on the second (fast_hot, high_rc)."""
    parts = corner.rsplit("_", 2)
    return corner if len(parts) < 3 else f"{parts[0]}\n{parts[1]}_{parts[2]}"


def plot_pull_corners(plt, corners, pulls, row):
    names = [corner["name"] for corner in corners]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for offset, (level, marker) in zip((-0.1, 0.1), ((0.0, "o"), (1.0, "s"))):
        axes.plot(np.arange(len(names)) + offset, [pulls[name, level] for name in names], marker,
                  label=f"{RANGE_NAMES[level]} range")
    for bound in (row.minimum, row.maximum):
        if bound is not None:
            axes.axhline(bound, color="C3", linestyle="--", linewidth=1)
    axes.plot([], [], color="C3", linestyle="--", label=f"{row.name} limits (typical)")
    axes.set_xticks(range(len(names)), [tick_label(name) for name in names])
    axes.set_ylabel("pull (ppm)")
    axes.legend(fontsize=8)
    return save(plt, figure, "pull_corners.png")


def plot_pull_histogram(plt, pulls):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    mean = pulls.mean()
    sigma = pulls.std(ddof=1)
    axes.hist(pulls, bins=10, color="C0", edgecolor="white",
              label=f"{len(pulls)} samples\nmean {mean:,.0f} ppm\nsigma {sigma:.2g} ppm")
    axes.set_xlabel("pull (ppm)")
    axes.set_ylabel("samples")
    axes.ticklabel_format(axis="x", useOffset=False)
    axes.legend(fontsize=8)
    return save(plt, figure, "pull_histogram.png")


def plot_pull_supply(plt, curves):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for level, marker in ((0.0, "o-"), (1.0, "s-")):
        supply, pull = zip(*curves[level])
        axes.plot(supply, pull, marker, label=f"{RANGE_NAMES[level]} range")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("pull (ppm)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(fontsize=8)
    return save(plt, figure, "pull_supply.png")


def plot_negres(plt, corners, curves, limits):
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.6), sharey=True)
    for axes, level in zip(panels, RANGE_NAMES):
        for index, corner in enumerate(corners):
            freq, rneg, fosc, at_fosc = curves[corner["name"], level]
            axes.plot(freq, rneg, color=f"C{index}", label=corner["name"])
            axes.plot(fosc, at_fosc, "o", color=f"C{index}", markersize=4)
        if level in limits:
            axes.axhline(limits[level], color="black", linestyle="--", linewidth=1)
        axes.set_title(f"{RANGE_NAMES[level]} range", fontsize=9)
        axes.set_xlabel("frequency (GHz)")
    panels[0].set_ylabel("-Re(Z) seen by the motional branch (ohm)")
    panels[0].set_ylim(bottom=0)
    panels[1].plot([], [], "ko", markersize=4, label="oscillation point")
    panels[1].plot([], [], "k--", linewidth=1, label="limit")
    panels[1].legend(fontsize=7, loc="lower left")
    return save(plt, figure, "negres_frequency.png")


def plot_tune(plt, corners, pulls):
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.6), sharey=True)
    codes = range(measure.CODES)
    for axes, level in zip(panels, RANGE_NAMES):
        for index, corner in enumerate(corners):
            axes.plot(codes, pulls[corner["name"], level], "o-", color=f"C{index}", markersize=3,
                      label=corner["name"])
        axes.set_title(f"{RANGE_NAMES[level]} range", fontsize=9)
        axes.set_xlabel("tune code")
        axes.set_xticks(list(codes))
    panels[0].set_ylabel("small-signal pull (ppm)")
    panels[0].ticklabel_format(axis="y", useOffset=False)
    panels[1].legend(fontsize=7, loc="upper right")
    return save(plt, figure, "tune_codes.png")


def plot_coupling(plt, data):
    figure, panels = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for axes, (channel, name) in zip(panels, CHANNEL_NAMES.items()):
        trace = data[channel]
        letter = channel.upper()
        axes.plot(trace["time_ns"], trace["residual_fs"], "o", color="C0", markersize=2.5, markeredgewidth=0,
                  label="rising crossings")
        axes.plot(trace["time_ns"], trace["beat_fs"], color="C3", linewidth=1.2, label="fitted beat terms")
        axes.set_title(f"{name} channel {letter}, $K_{letter}$ = {number(trace['lock_ppm'])} ppm", fontsize=9)
        axes.set_ylabel("timing residual (fs)")
    panels[-1].set_xlabel("time (ns)")
    panels[0].legend(fontsize=8, loc="best")
    return save(plt, figure, "coupling_residuals.png", colours=64)


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots and figure tables from the sign-off runs of one and two channels")
    parser.add_argument("run_folder", nargs="?", default=DEFAULT_RUN)
    parser.add_argument("--dual", default=DEFAULT_DUAL, help="run folder of the two-channel configuration")
    parser.add_argument("--run", required=True, help='name of the run, e.g. "CI sign-off run of commit abc1234"')
    args = parser.parse_args(argv)

    try:
        if not args.run.strip():
            raise DatasheetError("--run names no run")
        if not os.path.isdir(args.run_folder):
            raise DatasheetError(f"{args.run_folder}: no such run folder")
        if not os.path.isdir(args.dual):
            raise DatasheetError(f"{args.dual}: no such run folder")
        corners, rows = read_config()
        values = read_values(os.path.join(args.run_folder, "spec", "values.csv"))
        reasons = read_reasons(args.run_folder)
        text = figures_rst(args.run_folder, args.run.strip(), corners, rows, values, reasons)
        for value in unplaced(values, rows, corners):
            print(f"datasheet.py: note: row {value['row']} at {value['where']} fits no cell of its table and is left out", file=sys.stderr)

        # two channels
        dual_corners, dual_rows = read_config(DUAL_CONFIG)
        dual_values = read_values(os.path.join(args.dual, "spec", "values.csv"))
        dual_text = dual_rst(args.dual, args.run.strip(), dual_corners, dual_rows, dual_values,
                             read_reasons(args.dual), schematic_cells(DUAL_CONFIG))
        for value in unplaced(dual_values, dual_rows, dual_corners):
            print(f"datasheet.py: note: two-channel row {value['row']} at {value['where']} fits no cell of its table and is left out", file=sys.stderr)

        # plot data first, so that a bad run writes nothing
        by_name = {row.name: row for row in rows}
        waveform = waveform_data(args.run_folder, "typical")
        pulls = corner_pulls(args.run_folder, corners)
        samples = sample_pulls(args.run_folder, by_name["pull_sigma"])
        supply = supply_pulls(args.run_folder, corners)
        negres = negres_curves(args.run_folder, corners)
        tune = tune_pulls(args.run_folder, corners)
        model = model_rst(args.run.strip(), model_records(args.run_folder))
        limits = {row.at["range_high"][0]: row.minimum for row in rows
                  if row.figure == "negres.rneg_ohm" and len(row.at.get("range_high", [])) == 1}
        coupling = coupling_data(args.dual)

        plt = pyplot()
        written = [
            plot_waveform(plt, waveform),
            plot_pull_corners(plt, corners, pulls, by_name["pull_typical"]),
            plot_pull_histogram(plt, samples),
            plot_pull_supply(plt, supply),
            plot_negres(plt, corners, negres, limits),
            plot_tune(plt, corners, tune),
            plot_coupling(plt, coupling),
        ]
        for name, content in ((FIGURES_RST, text), (MODEL_RST, model), (DUAL_RST, dual_text)):
            path = os.path.join(DOC, name)
            with open(path, "w") as handle:
                handle.write(content)
            written.append(path)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    for path in written:
        size = os.path.getsize(path) / 1e3
        print(f"wrote {os.path.relpath(path, ROOT)} ({size:.0f} kB)")
        if path.endswith(".png") and size > PNG_KB:
            print(f"datasheet.py: note: {os.path.basename(path)} is over {PNG_KB} kB", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
