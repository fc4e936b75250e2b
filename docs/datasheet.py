#!/usr/bin/env python3
"""Ferband datasheet from whole sign-off runs.

    python3 docs/datasheet.py --run signoff/ferband.toml build/signoff/ferband \\
        --run signoff/vco.toml build/signoff/vco [--pending signoff/pending] [-o docs/datasheet.md]

Each --run pairs a configuration with the folder that `signoff run` left for it (report.json,
spec/values.csv, each bench's logs). Every row of each configuration is tabled by corner with
its limit, its status (met, unmet or pending) and where its figure comes from: an extracted
layout for the cells that the configuration draws and a bench simulates, the schematic for
the rest, the model, or the logic's own benches. Pins come from the SPICE top and
docs/logic.md, registers from docs/logic.md and rtl/pump_table.svh. A missing or garbled
input, a row that the report and the limits judge differently, or a pin without a description
stops it with a message and no datasheet. A run is named by its commit and its path inside
the git clone that made it (build/signoff/...), never by a folder of the machine: a run folder
in no git clone stops it too.
"""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import struct
import sys
import tomllib
import zlib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "docs/datasheet.py"
DEFAULT_OUTPUT = ROOT / "docs" / "datasheet.md"
DEFAULT_PENDING = ROOT / "signoff" / "pending"
SPICE_TOP = ROOT / "spice" / "ferband.spice"
LOGIC_DOC = ROOT / "docs" / "logic.md"
PUMP_TABLE = ROOT / "rtl" / "pump_table.svh"
PLOTS = ROOT / "docs" / "plots"

sys.path.insert(0, str(PLOTS))
from run_words import RunPathError, clone_commit, shown  # noqa: E402
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE = re.compile(r"^(\S+) sample (\d+)$")
LOGIC_BENCHES = {"logic": "the logic's bench (RTL in Icarus around the model)",
                 "flow": "the logic's OpenROAD flow"}
MODEL_BENCHES = {"model"}
LAYOUT_CHECKS = ("drc", "lvs", "pex")
POWER_SPLIT = re.compile(r"^power_(\w+)_mw\s*=\s*(\S+)\s*$", re.MULTILINE)
# What a figure measures, where its bench's name does not say it
MEASURES = {
    "model.lock_us": "from reset's release until the phase error stays within 50 ps, band "
                     "search included; `lock` rises one 512-cycle window after the search ends",
}

DESCRIPTION = """\
Ferband is a 1 GHz transmit-clock PLL for the half-rate serializer of a serial-link
transmitter on IHP SG13G2. It multiplies a 56.25 to 62.5 MHz reference by 16 and drives the
serializer's clock input with a CMOS clock of 900 to 1000 MHz. The oscillator is a one-stage
RC bandpass-filter oscillator: a cross-coupled NMOS pair on PMOS current sources, loaded by a
passive RC bandpass filter with R2 = 2·R1 and C1 = C2. A 5-bit capacitor bank sets the band,
and two MOS varactor groups take the proportional and integral paths of a dual-path type II
loop. A tristate phase-frequency detector drives two cascoded charge pumps, whose currents
come from a register table by band; the integral pump charges C_I and the proportional pump an
RC to a buffered vref. A fixed divide-by-16 of four TSPC stages closes the loop.

The logic (SystemVerilog, `rtl/`) starts the PLL, searches the band by counting feedback
edges, detects lock and loss of lock, and runs a self-test that sweeps all 32 bands at both
ends of vi's window. You drive it through an 8-bit register bus in the reference clock's
domain."""

# Operating conditions: (quantity, pin, least, typical, greatest, unit, note)
CONDITIONS = (
    ("supply", "vdd", 1.14, 1.2, 1.26, "V", "1.2 V ±5 %"),
    ("temperature", "", -40.0, 27.0, 125.0, "°C", "device temperature in the simulations"),
    ("reference frequency", "ref", 56.25, 60.0, 62.5, "MHz", "CMOS; the benches drive it with 100 ps edges through two sg13g2_inv_1"),
    ("output frequency", "clk_out", 900.0, 960.0, 1000.0, "MHz", "16 × the reference"),
)
LOAD = ("clk_out drives the serializer's clock input: eight sg13g2_dfrbp_1 clock pins and "
        "50 fF of wire, as every bench loads it.")

# Pins of the SPICE top: numbered pins by their stem
PINS = {
    "vdd": ("supply", "1.2 V ±5 %"),
    "vss": ("ground", ""),
    "ref": ("in", "reference clock, 56.25 to 62.5 MHz"),
    "clk_out": ("out", "output clock to the serializer, 16 × ref"),
    "fb": ("out", "feedback clock (÷16) at the detector's input; to the logic's fb_clk"),
    "b": ("in", "band, b4 most significant; a higher code is a lower frequency (logic: band)"),
    "ci": ("in", "integral pump code (logic: code_i)"),
    "cpp": ("in", "proportional pump code (logic: code_p)"),
    "cp_en": ("in", "both pumps enabled (logic: cp_en)"),
    "preset": ("in", "vi held at vmid and vp at vref (logic: preset)"),
    "force_lo": ("in", "vi forced to vlo, 0.3·VDD (logic: force_lo)"),
    "force_hi": ("in", "vi forced to vhi, 0.7·VDD (logic: force_hi)"),
    "en": ("in", "bias and oscillator enable (logic: en)"),
    "vi_low": ("out", "vi below vlo, asynchronous (to the logic's vi_low)"),
    "vi_high": ("out", "vi above vhi, asynchronous (to the logic's vi_high)"),
}


class DatasheetError(RuntimeError):
    """An input that the datasheet cannot be made from."""


@dataclass
class Configuration:
    """One sign-off configuration with its limits included."""

    name: str
    path: Path
    root: Path
    corners: list
    specs: list
    benches: dict
    drawn: set
    cells: list


@dataclass
class Value:
    where: str
    text: str
    number: float
    unit: str


@dataclass
class Row:
    """One row judged at each corner."""

    name: str
    limit: str
    unit: str
    cells: dict = field(default_factory=dict)
    status: str = ""
    note: str = ""
    source: str = ""


@dataclass
class Run:
    """A configuration with its run folder, judged."""

    configuration: Configuration
    folder: Path
    verdict: str
    commit: str
    tree_state: str
    date: str
    rows: list
    stretch: list
    report: dict


# Inputs

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def configuration_path(config, folder):
    """The configuration in the tree that made the run: the nearest folder above it that holds it."""
    config = Path(config)
    if config.is_absolute():
        return config
    for above in Path(folder).resolve().parents:
        if (above / config).is_file():
            return above / config
    raise DatasheetError(f"{folder}: no folder above it holds {config}, so the run's tree is unknown")


def read_configuration(path):
    """The configuration and its included limits; paths inside are relative to its project."""
    path = Path(path)
    root = path.resolve().parent.parent
    data = read_toml(path)
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    for part in [data] + [read_toml(root / name) for name in listed(data.get("include", []))]:
        for key in merged:
            merged[key] += part.get(key, [])
    if not merged["corner"]:
        raise DatasheetError(f"{path}: no [[corner]] in it or its includes")
    if not merged["spec"]:
        raise DatasheetError(f"{path}: no [[spec]] in it or its includes")
    library = data.get("library", {})
    cells = listed(library.get("cells", []))
    drawn = {cell["name"] for cell in merged["cell"] if cell.get("extracted") or cell.get("layout")}
    if library.get("extracted") or library.get("layout"):
        drawn |= set(cells)
    for spec in merged["spec"]:
        if "statistic" in spec:
            raise DatasheetError(f"{path}: row {spec.get('name')} has 'statistic', which the datasheet does not table")
        at = spec.get("at", {})
        if not isinstance(at, dict) or any(isinstance(value, bool) or not isinstance(value, (int, float))
                                           for value in at.values()):
            raise DatasheetError(f"{path}: row {spec.get('name')} has an 'at' of more than one point, which the "
                                 "datasheet does not table")
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise DatasheetError(f"{path}: a [[spec]] without a name or a BENCH.NAME figure: {spec}")
    return Configuration(
        name=data.get("name", path.stem), path=path, root=root, corners=merged["corner"],
        specs=merged["spec"], benches={bench["name"]: bench for bench in merged["bench"]},
        drawn=drawn, cells=cells,
    )


def listed(value):
    return [value] if isinstance(value, str) else list(value)


def read_values(folder):
    """{row: [Value]} from a run's spec/values.csv; every line must parse."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror}); has the run finished?") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} line 1: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(line)} fields, not {len(VALUES_HEADER)}: {','.join(line)!r}")
        row, where, text_value, unit, netlist = (item.strip() for item in line)
        if not row or not where or not netlist:
            raise DatasheetError(f"{path} line {number}: empty row, place or netlist: {','.join(line)!r}")
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {text_value!r} of {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: value {text_value!r} of {row} is not finite")
        known = values.setdefault(row, [])
        if any(item.where == where for item in known):
            raise DatasheetError(f"{path} line {number}: {row} at {where} is given twice")
        known.append(Value(where, text_value, value, unit))
    return values


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror}); has the run finished?") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path}: no verdict or no spec check in it")
    return report


def run_commit(folder, report):
    """The run's commit: report.json's, else HEAD of the git tree that holds the folder
    (run_words.clone_commit: the generated documents redrawn in it are no change)."""
    if report.get("commit"):
        return str(report["commit"]), "as report.json gives it"
    try:
        commit, changed = clone_commit(folder)
    except RunPathError as error:
        raise DatasheetError(f"{folder}: report.json holds no commit, and {error}") from error
    state = "tree with uncommitted changes" if changed else "clean tree"
    return commit, f"HEAD of its {state}"


def run_date(folder):
    """When report.json was written, the end of the run, in UTC."""
    stamp = (Path(folder) / "report.json").stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def read_pending(path):
    """[(key, reason)] of the pending list: a key, two spaces or more, a reason."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.match(r"^(\S+) {2,}(\S.*)$", line)
        if not match:
            raise DatasheetError(f"{path} line {number}: not a key, two spaces and a reason: {line!r}")
        rows.append((match.group(1), match.group(2).strip()))
    return rows


def pending_reason(pending, configuration, row):
    """The reason of the pending row that covers spec row `row` of the configuration, or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or not name_matches(parts[0], configuration) or parts[1] != "spec":
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def name_matches(pattern, configuration):
    names = {configuration.name, configuration.path.stem}
    return any(fnmatch.fnmatchcase(name, pattern) or name.startswith(pattern + "-") for name in names)


def first_clause(reason):
    """The reason up to its first colon, semicolon or ', so' outside parentheses."""
    depth = 0
    for index, character in enumerate(reason):
        if character == "(":
            depth += 1
        elif character == ")":
            depth = max(depth - 1, 0)
        elif depth == 0 and (character in ":;" or reason.startswith(", so ", index)):
            return reason[:index].strip()
    return reason.strip()


# Judging

def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"≤ {number(high)}"
    elif low is not None:
        text = f"≥ {number(low)}"
    else:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")
    return f"{text} {unit}".strip()


def number(value):
    text = f"{value:g}"
    return text.replace("-", "−")


def holds(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def row_corners(spec, configuration):
    names = [corner["name"] for corner in configuration.corners]
    corners = listed(spec.get("corners", names))
    unknown = [name for name in corners if name not in names]
    if unknown:
        raise DatasheetError(f"{configuration.path}: row {spec['name']} names corners {unknown} that are not the configuration's")
    if "samples" in spec and "corners" not in spec:
        corners = [name for name in names if name == "tt"] or names[:1]
    return corners


AT_UNITS = {"vdd": "V", "temp": "°C"}


def at_note(at):
    """The point of an 'at' row, as the datasheet's note gives it: 'at 1.14 V, 125 °C'."""
    return "at " + ", ".join(f"{signed(f'{value:g}')} {AT_UNITS.get(key, key)}".strip()
                             for key, value in sorted(at.items(), key=lambda pair: pair[0] != "vdd"))


def at_corner(value, at, name):
    """A Value of an 'at' row moved to its corner: values.csv writes it as 'ff temp=125 vdd=1.14'."""
    corner, *words = value.where.split()
    given = {}
    for word in words:
        key, equals, number = word.partition("=")
        try:
            given[key] = float(number) if equals else None
        except ValueError:
            given[key] = None
    if set(given) != set(at) or any(given[key] is None or abs(given[key] - float(at[key])) > 1e-9 for key in at):
        raise DatasheetError(f"values.csv: {name} at {value.where!r}, which is not the row's point {at_note(at)}")
    return Value(corner, value.text, value.number, value.unit)


def judge(spec, values, configuration, item, pending, stretch=False):
    """A Row: each corner's figure, and met, unmet or pending with a note."""
    name = spec["name"]
    corners = row_corners(spec, configuration)
    row = Row(name=name, limit=limit_text(spec), unit=spec.get("unit", ""))
    point = [at_note(spec["at"])] if spec.get("at") else []
    if point:
        values = [at_corner(value, spec["at"], name) for value in values]
    missing, outside = [], []
    names = [corner["name"] for corner in configuration.corners]
    for value in values:
        sample = SAMPLE_WHERE.match(value.where)
        corner = sample.group(1) if sample else value.where
        if corner not in names:
            raise DatasheetError(f"values.csv: {name} at {value.where!r}, which is no corner of {configuration.name}")
        if bool(sample) != ("samples" in spec):
            raise DatasheetError(f"values.csv: {name} at {value.where!r}: samples where the row has none, or the reverse")
    for corner in corners:
        here = [value for value in values if value.where == corner
                or (SAMPLE_WHERE.match(value.where) and SAMPLE_WHERE.match(value.where).group(1) == corner)]
        if not here:
            missing.append(corner)
            row.cells[corner] = "no figure"
            continue
        bad = [value for value in here if not holds(spec, value.number)]
        if "samples" in spec:
            ordered = sorted(here, key=lambda value: value.number)
            text = f"{signed(ordered[0].text)} to {signed(ordered[-1].text)} ({len(here)} samples)"
            if len(here) < spec["samples"]:
                missing.append(f"{corner} ({len(here)} of {spec['samples']} samples)")
        else:
            text = signed(here[0].text)
        if bad:
            outside.append(corner)
            text = f"**{text}**"
        row.cells[corner] = text
    met = not missing and not outside
    notes = []
    if outside:
        notes.append("outside the limit at " + ", ".join(outside))
    if missing:
        notes.append("no figure at " + ", ".join(missing))
    row.note = "; ".join(point + notes)
    if stretch:
        row.status = "met" if met else "missed" if outside else "no figure"
        return row
    reported = (item or {}).get("status")
    if met and reported is None:
        raise DatasheetError(f"report.json has no spec item for row {name}")
    if reported == "pass" and not met:
        raise DatasheetError(f"row {name}: report.json passes it, but its values do not hold "
                             f"(outside at {outside or 'no corner'}, no figure at {missing or 'no corner'})")
    if met and reported != "pass":
        notes.append(f"the run judged it {reported}: {(item or {}).get('text', '')}".strip())
    elif missing and reported in ("fail", "error") and (item or {}).get("text"):
        notes.append(f"the run: {first_clause(item['text'])}")
    reason = pending_reason(pending, configuration, name)
    if reason is not None:
        row.status = "pending"
    elif met and reported == "pass":
        row.status = "met"
    else:
        row.status = "**unmet**"
    row.note = "; ".join(point + notes)
    return row


def signed(text):
    return text.replace("-", "−")


def deck_cells(deck, configuration):
    """Library cells that a deck instantiates."""
    path = configuration.root / deck
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read deck ({error.strerror})") from None
    used = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1] in configuration.cells:
            used.add(words[-1])
    return sorted(used, key=configuration.cells.index)


def row_source(spec, configuration):
    """Where the row's figure comes from, as words."""
    bench_name, figure = spec["figure"].split(".", 1)
    if bench_name in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench_name] + (f" (`{bench_name}`)" if bench_name in configuration.benches else
                                            f"; bench `{bench_name}` not built")
    bench = configuration.benches.get(bench_name)
    if bench is None:
        return f"bench `{bench_name}` not in the configuration"
    if "cell" in bench:
        cells = listed(bench["cell"])
    elif "deck" in bench:
        cells = deck_cells(bench["deck"], configuration)
    else:
        cells = []
    drawn = [cell for cell in cells if cell in configuration.drawn]
    schematic = [cell for cell in cells if cell not in configuration.drawn]
    parts = []
    if drawn:
        parts.append("extracted layout of " + ", ".join(drawn))
    if schematic:
        parts.append("schematic of " + ", ".join(schematic))
    transistors = "; ".join(parts) if parts else "transistors"
    if bench_name in MODEL_BENCHES:
        source = f"model, fitted to block runs at its corner ({transistors}) (`{bench_name}`)"
    elif figure.startswith("model_"):
        source = f"model against the transistor loop ({transistors}) (`{bench_name}`)"
    else:
        source = f"{transistors} (`{bench_name}`)"
    measure = MEASURES.get(spec["figure"])
    return f"{source}; {measure}" if measure else source


def bench_log_values(folder, spec, configuration):
    """[Value] of a row that values.csv leaves out because a corner's run gave no value: the
    figure's line ('name = number') in the bench's log at each other corner, as printed."""
    bench, _, figure = spec["figure"].partition(".")
    line = re.compile(rf"^{re.escape(figure)} = (\S+)$", re.M)
    found = []
    for corner in row_corners(spec, configuration):
        path = Path(folder) / "spec" / bench / corner / "command.log"
        if not path.is_file():
            continue
        matches = line.findall(path.read_text(encoding="utf-8", errors="replace"))
        if not matches:
            continue
        try:
            value = float(matches[-1])
        except ValueError:
            raise DatasheetError(f"{path}: {figure} = {matches[-1]!r} is not a number") from None
        found.append(Value(corner, f"{matches[-1]} (bench log)", value, spec.get("unit", "")))
    return found


def judge_run(configuration, folder, pending):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    report = read_report(folder)
    values = read_values(folder)
    specs = {spec["name"]: spec for spec in configuration.specs}
    foreign = sorted(set(values) - set(specs))
    if foreign:
        raise DatasheetError(f"{folder}/spec/values.csv: rows {foreign} are not rows of {configuration.path}")
    items = {item.get("name"): item for item in report["checks"]["spec"].get("items", [])}
    rows, stretch = [], []
    for spec in configuration.specs:
        item = items.get(spec["name"])
        found = values.get(spec["name"], [])
        if not found and "samples" not in spec and (item or {}).get("status") == "error":
            found = bench_log_values(folder, spec, configuration)
        row = judge(spec, found, configuration, item, pending, stretch=bool(spec.get("stretch")))
        row.source = row_source(spec, configuration)
        if spec.get("stretch"):
            stretch.append(row)
        else:
            rows.append(row)
    commit, how = run_commit(folder, report)
    return Run(configuration=configuration, folder=folder, verdict=str(report["verdict"]),
               commit=commit, tree_state=how, date=run_date(folder), rows=rows, stretch=stretch,
               report=report)


# The project's own sources

def top_pins(path=SPICE_TOP):
    """[(pins, direction, description)] of the top's .subckt line, numbered pins as one entry."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(r"^\.subckt\s+ferband\s+(.*(?:\n\+.*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no .subckt ferband")
    pins = match.group(1).replace("\n+", " ").split()
    groups = {}
    for pin in pins:
        stem = re.fullmatch(r"([a-z_]*[a-z])(\d+)", pin)
        key = stem.group(1) if stem else pin
        groups.setdefault(key, []).append(pin)
    table = []
    for key, members in groups.items():
        if key not in PINS:
            raise DatasheetError(f"{path}: pin {members[0]} has no description in {GENERATOR}")
        if len(members) > 1:
            expected = [f"{key}{index}" for index in range(len(members))]
            if members != expected:
                raise DatasheetError(f"{path}: pins {members} are not {key}0..{key}{len(members) - 1} in order")
            label = f"{members[0]}..{members[-1]}"
        else:
            label = members[0]
        table.append((label, *PINS[key]))
    unused = PINS.keys() - groups.keys()
    if unused:
        raise DatasheetError(f"{path}: described pins {sorted(unused)} are not on the .subckt line")
    return table


def doc_section(path, heading):
    """Lines of a markdown section, from its heading to the next of its level."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    level = heading.split()[0]
    try:
        start = lines.index(heading)
    except ValueError:
        raise DatasheetError(f"{path}: no section {heading!r}") from None
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].startswith("#") and lines[index].split()[0] == level), len(lines))
    return lines[start + 1:end]


def doc_tables(lines, path, heading):
    """Markdown tables among lines, each a list of its lines; rows must match the header."""
    tables, current = [], []
    for line in lines + [""]:
        if line.startswith("|"):
            current.append(line)
        elif current:
            tables.append(current)
            current = []
    for table in tables:
        width = cells_of(table[0])
        if len(table) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", table[1].replace(" ", "")):
            raise DatasheetError(f"{path} {heading}: a table without a header rule: {table[0]!r}")
        for line in table[2:]:
            if len(cells_of(line)) != len(width):
                raise DatasheetError(f"{path} {heading}: {len(cells_of(line))} cells, not {len(width)}: {line!r}")
    if not tables:
        raise DatasheetError(f"{path} {heading}: no table")
    return tables


def cells_of(line):
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def logic_tables(path=LOGIC_DOC):
    """The logic's port table, its register table and its control-bit table from docs/logic.md."""
    ports = doc_tables(doc_section(path, "## Ports"), path, "Ports")
    registers = doc_tables(doc_section(path, "## Registers"), path, "Registers")
    want = {"ports": ["port", "dir", "width", "meaning"],
            "registers": ["addr", "name", "access", "reset", "bits"],
            "control": ["control bit", "what it does"]}
    found = {}
    for table in ports + registers:
        for key, header in want.items():
            if cells_of(table[0]) == header:
                found[key] = table
    lost = [key for key in want if key not in found]
    if lost:
        raise DatasheetError(f"{path}: no {', '.join(lost)} table with the expected columns")
    return found


def pump_codes(path=PUMP_TABLE):
    """[(integral, proportional)] for entries 0..7 from the table's localparams."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    codes = {}
    for kind in ("I", "P"):
        match = re.search(rf"PUMP_CODE_{kind}\s*\[0:7\]\s*=\s*'\{{([^}}]*)\}}", text)
        if not match:
            raise DatasheetError(f"{path}: no PUMP_CODE_{kind} [0:7]")
        entries = [item.strip() for item in match.group(1).split(",")]
        parsed = [re.fullmatch(r"4'd(\d+)", item) for item in entries]
        if len(entries) != 8 or not all(parsed) or any(int(item.group(1)) > 15 for item in parsed):
            raise DatasheetError(f"{path}: PUMP_CODE_{kind} is not eight 4-bit codes: {match.group(1)!r}")
        codes[kind] = [int(item.group(1)) for item in parsed]
    return list(zip(codes["I"], codes["P"]))


def png_text(path):
    """{keyword: text} of a PNG's tEXt chunks; raises on a file that is not a PNG."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not data.startswith(b"\x89PNG\r\n\x1a\n"):
        raise DatasheetError(f"{path}: not a PNG")
    fields, offset = {}, 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt" and b"\0" in body:
            key, text = body.split(b"\0", 1)
            fields[key.decode("latin-1")] = text.decode("latin-1")
        elif kind == b"zTXt" and b"\0" in body:
            key, text = body.split(b"\0", 1)
            fields[key.decode("latin-1")] = zlib.decompress(text[1:]).decode("latin-1")
        elif kind == b"iTXt" and b"\0" in body:
            key, rest = body.split(b"\0", 1)
            text = rest[2:].split(b"\0", 2)[-1]
            fields[key.decode("latin-1")] = text.decode("utf-8", errors="replace")
        offset += 12 + length
    return fields


def power_split(run):
    """{block: mW} from the loop bench's log at tt where it prints power_<block>_mw, else {}."""
    log = run.folder / "spec" / "loop" / "tt" / "command.log"
    if not log.is_file():
        return {}
    split = {}
    for block, text in POWER_SPLIT.findall(log.read_text(encoding="utf-8", errors="replace")):
        try:
            split[block] = float(text)
        except ValueError:
            raise DatasheetError(f"{log}: power_{block}_mw = {text!r} is not a number") from None
    return split


# Writing

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


def results_section(run):
    configuration = run.configuration
    corners = [corner["name"] for corner in configuration.corners]
    out = [f"### `{configuration.name}` ({configuration.path.relative_to(configuration.root)})", ""]
    lines = []
    for row in run.rows:
        status = row.status + (f" ({row.note})" if row.note else "")
        lines.append([f"`{row.name}`", row.limit, *(row.cells.get(corner, "") for corner in corners),
                      status, row.source])
    out += table(["row", "limit", *corners, "status", "from"], lines)
    if run.stretch:
        out += ["", "Stretch rows (printed, they gate nothing):", ""]
        lines = [[f"`{row.name}`", row.limit, *(row.cells.get(corner, "") for corner in corners),
                  row.status + (f" ({row.note})" if row.note else "")] for row in run.stretch]
        out += table(["row", "limit", *corners, "status"], lines)
    return out


def corner_lines(runs):
    seen, lines = {}, []
    for run in runs:
        for corner in run.configuration.corners:
            key = corner["name"]
            described = (corner.get("process", ""), corner.get("vdd"), corner.get("temp"),
                         corner.get("res", "typical"), corner.get("cap", "typical"))
            if key in seen:
                if seen[key] != described:
                    raise DatasheetError(f"corner {key} differs between the configurations")
                continue
            seen[key] = described
            vdd, temp = corner.get("vdd"), corner.get("temp")
            for value, low, high, what in ((vdd, 1.14, 1.26, "supply"), (temp, -40, 125, "temperature")):
                if value is None or not low <= value <= high:
                    raise DatasheetError(f"corner {key}: {what} {value} outside the operating conditions")
            configurations = [other.configuration.name for other in runs
                              if key in [item["name"] for item in other.configuration.corners]]
            lines.append([key, described[0], f"{vdd:g}", number(temp), described[3], described[4],
                          ", ".join(configurations)])
    return lines


def plot_lines(runs, phase_noise_generator, plots):
    """Figure lines for the four plots, each captioned with the script and source it names."""
    ferband = runs[0]
    figures = [("Tuning curves", "tuning-curves.png", True),
               ("Lock transient at tt", "lock-transient.png", True),
               ("Phase noise by source", "phase-noise.png", Path(phase_noise_generator).is_file()),
               ("Layout of vco_core", "layout.png", True)]
    out = []
    for title, name, built in figures:
        out += [f"### {title}", ""]
        path = Path(plots) / name
        if not built:
            out += [f"Not built: its generator `{shown(phase_noise_generator)}` is not in the project "
                    "yet, so the datasheet has no phase-noise plot.", ""]
            continue
        if not path.is_file():
            raise DatasheetError(f"{path}: missing; `make datasheet` draws it before the datasheet")
        fields = png_text(path)
        source = fields.get("Source", "")
        software = fields.get("Software", "")
        if not software:
            raise DatasheetError(f"{path}: names no generator in its PNG text")
        run_folder = shown(ferband.folder)
        named = re.search(r"\(commit ([0-9a-f]{7,40})", source)
        fresh = name == "layout.png" or (run_folder in source and (
            not named or ferband.commit.startswith(named.group(1))))
        caption = f"Drawn by `{software}` from `{source}`." if source else f"Drawn by `{software}`."
        if name == "layout.png" and fields.get("Description"):
            caption += f" {fields['Description']}."
        if not fresh:
            caption += f" **Not from the run above** ({run_folder})."
        out += [f"![{title}](plots/{name})", "", f"*{caption}*", ""]
    return out


def render(runs, pending, phase_noise_generator, plots=PLOTS):
    ferband = runs[0]
    out = [
        "<!-- Generated by docs/datasheet.py (make datasheet); do not edit by hand. -->",
        "# Ferband datasheet",
        "",
        f"*Generated by `{GENERATOR}` (`make datasheet`) from the sign-off runs below; do not edit "
        "this file by hand: run `make datasheet RUN=... VCO_RUN=...` again.*",
        "",
    ]
    out += table(["configuration", "run folder", "commit", "run date", "verdict"],
                 [[f"`{run.configuration.name}`", f"`{shown(run.folder)}`",
                   f"`{run.commit}` ({run.tree_state})", run.date, run.verdict] for run in runs])
    out += ["", DESCRIPTION, "", "## Operating conditions", ""]
    out += table(["quantity", "pin", "least", "typical", "greatest", "unit", "note"],
                 [[what, f"`{pin}`" if pin else "", number(low), number(typical), number(high), unit, note]
                  for what, pin, low, typical, high, unit, note in CONDITIONS])
    out += ["", LOAD, "",
            "Every figure below was simulated at these corners; no silicon was measured.", ""]
    out += table(["corner", "MOS", "vdd (V)", "temp (°C)", "resistors", "capacitors", "used by"],
                 corner_lines(runs))
    drawn = sorted(set().union(*(run.configuration.drawn for run in runs)))
    where = (f"the drawn {'cell' if len(drawn) == 1 else 'cells'} ({', '.join(drawn)}) from "
             "the extracted layout (capacitance only) wherever a bench holds "
             f"{'it' if len(drawn) == 1 else 'them'}, every other block from its schematic"
             if drawn else "every block from its schematic")
    out += ["", "## Results", "",
            "Each row is the specification's. A value in bold is outside its limit; a pending row "
            "is open in `signoff/pending` (below). Transistor figures are ngspice simulations, "
            f"{where}. The model's figures come from the real-number model, fitted to block runs "
            "at the same corner.", ""]
    for run in runs:
        out += results_section(run) + [""]
    out += ["## Open items", "",
            "The rows of `signoff/pending`, each reason cut to its first clause; the file has "
            "the whole reason.", ""]
    out += table(["key", "reason"], [[f"`{key}`", first_clause(reason)] for key, reason in pending])
    out += ["", "## Power", ""]
    out += power_lines(ferband)
    out += ["", "## Layout", ""]
    out += layout_lines(runs)
    out += ["", "## Not covered", ""]
    out += uncovered_lines(runs)
    out += ["", "## Pins", "", "The analog top `spice/ferband.spice`:", ""]
    out += table(["pin", "direction", "description"],
                 [[f"`{pin}`", direction, text] for pin, direction, text in top_pins()])
    tables = logic_tables()
    out += ["", "The logic `ferband_logic` (`rtl/`), whose outputs drive the top's control pins:", ""]
    out += tables["ports"]
    out += ["", "## Registers", "",
            "Eight bits each, written on the rising edge of ref_clk while `we` is high "
            "(`docs/logic.md`).", ""]
    out += tables["registers"] + [""] + tables["control"]
    codes = pump_codes()
    out += ["", "Pump-table reset values (`rtl/pump_table.svh`), one entry for each four bands:", ""]
    out += table(["entry", "bands", "code_i", "code_p"],
                 [[entry, f"{4 * entry}–{4 * entry + 3}", integral, proportional]
                  for entry, (integral, proportional) in enumerate(codes)])
    out += ["", "## Plots", ""]
    out += plot_lines(runs, phase_noise_generator, plots)
    return "\n".join(out).rstrip() + "\n"


def layout_lines(runs):
    """The drawn cells' DRC, LVS and extraction from the runs that checked them, with their area."""
    lines, notes = [], []
    for run in runs:
        checks = run.report["checks"]
        if not any(name in checks for name in LAYOUT_CHECKS):
            continue
        figures = run.report.get("figures", {})
        for cell in sorted(run.configuration.drawn):
            area = figures.get(f"{cell}.area_um2")
            if isinstance(area, dict):
                area = area.get("value")
            area_text = f"{area:,.0f}" if isinstance(area, (int, float)) else "not reported"
            states = []
            for name in LAYOUT_CHECKS:
                item = next((item for item in checks.get(name, {}).get("items", [])
                             if item.get("name") == cell), None)
                states.append(f"{item['status']}: {item.get('text', '')}" if item else "not run")
            lines.append([f"`{cell}`", f"`{run.configuration.name}`", area_text, *states])
        for name in LAYOUT_CHECKS:
            notes += [f"{name.upper()}: {note}" for note in checks.get(name, {}).get("notes", [])]
    if not lines:
        return ["No run above checked a drawn cell's layout."]
    out = table(["cell", "run", "area (µm²)", "DRC", "LVS", "extraction"], lines)
    if notes:
        out += ["", "The checks leave out: " + "; ".join(notes) + "."]
    return out


def uncovered_lines(runs):
    """Rows with no figure at any corner, and what no run here covers."""
    empty = [f"`{row.name}`" for run in runs for row in run.rows
             if row.cells and all(cell == "no figure" for cell in row.cells.values())]
    out = []
    if empty:
        out += [f"Rows with no figure at any corner: {', '.join(empty)}.", ""]
    out.append("Every figure is a simulation at the corners above; nothing here was measured on "
               "silicon. Random jitter and phase noise, where given, are estimates from simulated "
               "sensitivities and device noise, since ngspice's devices are silent in transient. "
               "The runs do not cover the crossings of process, supply and temperature between the "
               "corners (`make crossings`), nor the block benches that no row gates (`make blocks`); "
               "the design notes in `docs/notes/` record those.")
    return out


def power_lines(run):
    row = next((row for row in run.rows if row.name == "power"), None)
    if row is None:
        return ["The configuration has no power row."]
    value = row.cells.get("tt", "no figure")
    value = value if value == "no figure" else f"{value} mW"
    split = power_split(run)
    out = [f"Total supply power at tt: {value}, limit {row.limit} ({row.status}; {row.source})."]
    if split:
        out += ["", *table(["block", "power at tt (mW)"], [[f"`{block}`", f"{mw:.3f}"] for block, mw in split.items()])]
        total = sum(split.values())
        out += ["", f"The blocks add up to {total:.3f} mW."]
    else:
        out += ["", "The split by block is not measured: the loop bench prints only the supply's total."]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "FOLDER"), required=True,
                        help="a configuration, as a path in the tree that made the run, and the run "
                             "folder; the first is the PLL's")
    parser.add_argument("--pending", type=Path, default=DEFAULT_PENDING)
    parser.add_argument("--phase-noise-generator", type=Path, default=PLOTS / "plot_phase_noise.py")
    parser.add_argument("--plots", type=Path, default=PLOTS, help="folder of the PNGs (default docs/plots)")
    parser.add_argument("-o", "--output", type=Path, default=DEFAULT_OUTPUT)
    args = parser.parse_args(argv)
    try:
        pending = read_pending(args.pending)
        runs = []
        for config, folder in args.run:
            print(f"datasheet: {config} on {folder}")
            runs.append(judge_run(read_configuration(configuration_path(config, folder)), Path(folder), pending))
        text = render(runs, pending, args.phase_noise_generator, args.plots)
    except (DatasheetError, RunPathError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text, encoding="utf-8")
    for run in runs:
        counts = {}
        for row in run.rows:
            key = row.status.strip("*")
            counts[key] = counts.get(key, 0) + 1
        summary = ", ".join(f"{count} {status}" for status, count in sorted(counts.items()))
        print(f"datasheet: {run.configuration.name}: {len(run.rows)} rows ({summary}), verdict {run.verdict}")
    print(f"datasheet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
