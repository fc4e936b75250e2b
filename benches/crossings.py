# Crossing runs of the block benches (make crossings)
#
# The locked corners pair slow process with low supply, 125 C and wcs passives, and fast
# process with high supply, -40 C and bcs passives. The crossings take one of those apart:
#   slow_cold     the ss corner at the ff corner's -40 C
#   fast_hot      the ff corner at the ss corner's 125 C
#   fast_hot_low  fast_hot at the ss corner's supply (the specification's fast and hot at low supply)
#   slow_bcs      the ss corner with the ff corner's passives (res, cap, hbt)
#   fast_wcs      the ff corner with the ss corner's passives
# Each crossing gets a header written from the kit's corner files in the form that signoff
# writes. The crossings are no corner of the locked limits: each bench runs once at each,
# outside CI, and the rows that its figures stand for are held here to their limits.
#
# The oscillator's band bench (vco_bands, a command bench) gets the cells of its bench from
# the library's schematic netlists and runs its own command, unchanged, through the
# environment that signoff gives a command bench, in build/crossings/<crossing>/. The model
# bench (model, a command bench: the blocks at the crossing, the model's loop from them)
# runs the same way in build/crossings/model/<crossing>/, and its bandwidth, phase_margin,
# lock_time and random_jitter are held to their rows.
# The plain-deck block benches (pfd_cp, div_range, bias_zout, lf_switch, cp_droop) run as
# signoff runs a deck, in build/crossings/<bench>/<crossing>/: run.sp is the crossing's
# header, `.include cells.spice`, the deck less its title, comments, .end and the lines that
# load the kit's models or standard cells, with the project's own includes read in and its
# own copies of library and kit cells taken out, then `.param vdd` of the crossing and
# signoff's spare parameters; cells.spice holds the cells that the deck instantiates (the
# library's schematic netlists and the kit's standard cells); ngspice runs it in batch into
# run.log and its faults are read as signoff reads them. Every figure that the deck echoes
# is printed; pfd_cp's phase_error_ps is held to static_phase_error (+-150 ps). --out puts
# the runs in another folder.
#
# The benches set their own starts, the same at every corner and crossing: the divider's
# TSPC nodes and pfd_cp's vi are held by .ic in each transient's operating point
# (docs/notes/040-divider-and-pump-start.md). An operating point alone cannot hold them.
#
# Cost, measured (working tree of 2026-12-23, two runs at once, other runs sharing the
# machine): one vco_bands run per crossing, its transients and 18 small operating-point and
# AC decks, 10.7 to 14.1 minutes wall and about 13 core-minutes each; the five crossings
# took 27.6 minutes wall and 51.0 core-minutes while slow_cold still stopped at its operating
# point in 20 s (docs/notes/026-vco-bands-at-crossings.md); slow_cold alone now takes 16.7
# minutes, its 18 small-signal decks each retried with the shunt (docs/notes/040). The five deck benches: one ngspice run
# each per crossing, about 6 core-minutes a crossing (pfd_cp 2.6 to 3.8 minutes, div_range
# 0.3 to 1.7, bias_zout 0.5 to 2.0, lf_switch 0.5, cp_droop under 0.2); at the five
# crossings they took 28.3 core-minutes, one run at a time in 28.4 minutes wall
# (docs/notes/028-blocks-at-crossings.md). The model bench at a crossing: 805 s wall at fast_wcs
# (bench_run_s, two runs at once beside a sign-off run and other runs, clone at c298f61); at
# slow_bcs it stops in its first search round, where bands 0 and 4 do not start
# (docs/notes/060-bandwidth-at-fast-hot-low.md).
#
# Exit status: 0 when every run finished and met every row, 1 when a row is missed, 2 when
# a run failed or its figures could not be read.

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ferband_meas import MeasureError, logparse  # noqa: E402

CONFIG = ROOT / "signoff" / "ferband.toml"
BENCH = "vco_bands"
ROWS = ("band_low", "band_high", "band_overlap")
LOOP_BENCH = "model"
LOOP_ROWS = ("bandwidth", "phase_margin", "lock_time", "random_jitter")
COMMAND_ROWS = {BENCH: ROWS, LOOP_BENCH: LOOP_ROWS}
OUT = ROOT / "build" / "crossings"
CROSSINGS = ("slow_cold", "fast_hot", "fast_hot_low", "slow_bcs", "fast_wcs")
MODEL_FILES = (("MOSlv", "mos"), ("MOShv", "mos"), ("RES", "res"), ("CAP", "cap"), ("HBT", "hbt"), ("DIO", "dio"))
# The plain-deck block benches, each the shortest bench of its block
DECK_BENCHES = ("pfd_cp", "div_range", "bias_zout", "lf_switch", "cp_droop")
BENCHES = (BENCH, LOOP_BENCH) + DECK_BENCHES
DECK_MINUTES = 30                # signoff's time-out of a deck without minutes
STDCELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
# What signoff takes for the kit: lines that load its models or cells are dropped from a deck,
# and the kit's cells are instantiated from its own netlists.
KIT_MODELS = re.compile(r"/libs\.tech/|corner(MOS[lh]v|RES|CAP|HBT|DIO)\.lib$|^(diodes|sg13g2_\w+)\.lib$|"
                        r"sg13g2_stdcell\.spice$")
KIT_CELL = re.compile(r"sg13g2_", re.I)
# ngspice's lines that void a run, as signoff reads them
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
WARNING = re.compile(r"(?m)^Warning(?: from checkvalid: (.*)|: ((?:upper|lower) limit .*)|"
                     r" : (IC on non-existent node .*))")
FOLLOW_ON = re.compile(r"RHS .* invalid|no such variable|is not available|Can't evaluate|Undefined parameter")
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CrossingError(RuntimeError):
    """A crossing that cannot be set up, run or read."""


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load_config(path=CONFIG):
    """The configuration and the locked limits that it includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.get("include")
    if not include:
        raise CrossingError(f"{path}: no include of the locked limits")
    with open(ROOT / include, "rb") as handle:
        limits = tomllib.load(handle)
    return config, limits


def crossings(corners):
    """The crossings of the slow and fast corners, by name, in the order they are run.

    slow_cold and fast_hot swap the two corners' temperatures; fast_hot_low is fast_hot at
    the slow corner's (low) supply; slow_bcs and fast_wcs swap the two corners' passives.
    """
    named = {corner["name"]: corner for corner in corners}
    missing = [name for name in ("ss", "ff") if name not in named]
    if missing:
        raise CrossingError("the locked limits have no corner " + ", ".join(missing))
    slow, fast = named["ss"], named["ff"]
    if not (slow["temp"] > fast["temp"] and slow["vdd"] < fast["vdd"]):
        raise CrossingError(f"corner ss is at {slow['vdd']} V, {slow['temp']} C and ff at {fast['vdd']} V, "
                            f"{fast['temp']} C: the crossings assume a hot, low-supply slow corner and a cold, "
                            "high-supply fast one")
    passives = ("res", "cap", "hbt")
    return {"slow_cold": dict(slow, name="slow_cold", temp=fast["temp"]),
            "fast_hot": dict(fast, name="fast_hot", temp=slow["temp"]),
            "fast_hot_low": dict(fast, name="fast_hot_low", temp=slow["temp"], vdd=slow["vdd"]),
            "slow_bcs": dict(slow, name="slow_bcs", **{key: fast.get(key, "typ") for key in passives}),
            "fast_wcs": dict(fast, name="fast_wcs", **{key: slow.get(key, "typ") for key in passives})}


def sections(corner):
    """Section of each kit corner file for a corner, as signoff chooses them."""
    process = corner["process"]
    chosen = {"mos": process, "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
              "hbt": corner.get("hbt", "typ"), "dio": process if process in ("ss", "ff") else "tt"}
    return [(f"corner{file}.lib", f"{kind}_{chosen[kind]}") for file, kind in MODEL_FILES]


def header(corner, kit=None):
    """The header text of a corner: the kit's corner sections, seed, temperature and supply."""
    models = (kit or kit_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"* {corner['name']}"]
    for file, section in sections(corner):
        path = models / file
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
        if not re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$", text):
            raise CrossingError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    bondpad = models / "sg13g2_bondpad.lib"
    if not bondpad.is_file():
        raise CrossingError(f"missing {bondpad}")
    lines += [f".include {bondpad}", ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def bench_settings(config, name=BENCH):
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == name]
    if len(benches) != 1:
        raise CrossingError(f"the configuration has {len(benches)} benches named {name}")
    bench = benches[0]
    if not bench.get("command") or not bench.get("cell"):
        raise CrossingError(f"bench {name} has no command or no cells")
    return bench


def cell_file(path, cell, make):
    """A netlist file's text, which must define the cell (make names the target that writes it)."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror}); run make {make}") from None
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
        raise CrossingError(f"{path} has no .subckt {cell}")
    return text


def schematic_text(config, cell, root=ROOT):
    """A library cell's schematic netlist, which must define the cell."""
    pattern = config.get("library", {}).get("schematic")
    if not pattern:
        raise CrossingError("the configuration's library names no schematic netlists")
    return cell_file(root / pattern.format(cell=cell), cell, "netlist")


def extracted_text(config, cell, root=ROOT):
    """A drawn cell's extracted netlist (its [[cell]] entry's `extracted`), or None if not drawn."""
    entries = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    if not entries or not entries[0].get("extracted"):
        return None
    return cell_file(root / entries[0]["extracted"], cell, "layout")


def cells_netlist(config, bench, root=ROOT):
    """The bench's cells, one after the other: a drawn cell's extracted netlist, the others'
    schematic netlists, as signoff gives them to the bench."""
    texts = [f"* The cells of bench {bench['name']}"]
    for cell in bench["cell"]:
        text = extracted_text(config, cell, root)
        texts.append(text if text is not None else schematic_text(config, cell, root))
    return "\n".join(texts) + "\n"


def spiceinit(folder):
    """ngspice's start-up file with the lines that signoff writes for the kit."""
    osdi = sorted((kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise CrossingError("the kit has no OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi] + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def command_folder(bench, name, out=OUT):
    """A command bench's folder at a crossing: the band bench's own, the others' under their name."""
    return out / name if bench == BENCH else out / bench / name


def prepare(corner, config, bench, out=OUT):
    """Empty the crossing's folder, write its header, cells and start-up file; return its environment."""
    folder = command_folder(bench["name"], corner["name"], out)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cells_netlist(config, bench))
    spiceinit(folder / "spice")
    told = {"header": folder / "header.spice", "netlist": folder / "cells.spice", "dir": folder,
            "corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp"], "seed": "",
            "process": corner["process"], "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
            "hbt": corner.get("hbt", "typ")}
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"), PDK="ihp-sg13g2",
                       OPENBLAS_NUM_THREADS="1")
    environment |= {f"SIGNOFF_{key.upper()}": str(value) for key, value in told.items()}
    return folder, environment


def start(corner, config, bench, out=OUT):
    folder, environment = prepare(corner, config, bench, out)
    log = open(folder / "command.log", "w")
    process = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", bench["command"]], cwd=ROOT,
                               env=environment, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    return {"folder": folder, "process": process, "log": log, "start": time.monotonic(),
            "minutes": bench.get("minutes", 60), "what": bench["name"]}


# ---- plain-deck benches, built as signoff builds them ----

def deck_settings(config, name):
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == name]
    if len(benches) != 1:
        raise CrossingError(f"the configuration has {len(benches)} benches named {name}")
    if not benches[0].get("deck"):
        raise CrossingError(f"bench {name} has no deck")
    return benches[0]


def deck_lines(path, root=ROOT, parents=()):
    """The deck's lines less its title, comments, .end and the lines that load the kit, its own includes read in."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)
    lines = [line.strip() for line in text.split("\n")]
    if not parents and lines and not lines[0].startswith("."):
        lines = lines[1:]                     # the title
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    found = []
    for line in text.replace("\n+", " ").split("\n"):
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            if line.lower() not in ("", ".end"):
                found.append(line)
            continue
        name = os.path.expandvars(match[2])
        if KIT_MODELS.search(name):
            continue
        if match[1].lower() == "lib":
            raise CrossingError(f"{path}: '{line}': a deck has no .lib of its own")
        other = Path(path).parent / name if (Path(path).parent / name).exists() else root / name
        if not other.is_file():
            raise CrossingError(f"{path}: '{line}': no file {other}")
        if other not in (*parents, Path(path)):
            found += deck_lines(other, root, (*parents, Path(path)))
    return found


def read_deck(path, own, root=ROOT):
    """The deck's body less its copies of library and kit cells, and the cells it reaches, in signoff's order."""
    own = {name.lower(): name for name in own}
    uses, inside, kept, control = {"": []}, [""], [], False
    for line in deck_lines(path, root):
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split() or [line]
        first = words[0].lower()
        control = first == ".control" or (control and first != ".endc")
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not any(name in own or KIT_CELL.match(name) for name in inside):
            kept.append(line)
            if not control and first[0] in "xmn":
                uses.setdefault(inside[-1], []).append(words[-1])
        if first == ".ends" and len(inside) > 1:
            inside.pop()
    reached, todo = [], list(uses.pop(""))
    while todo:
        reached.append(todo.pop(0))
        todo += uses.pop(reached[-1].lower(), [])
    cells = list(dict.fromkeys(own.get(name.lower(), name) for name in reached
                               if name.lower() in own or KIT_CELL.match(name)))
    if not cells:
        raise CrossingError(f"{path} instantiates no library or kit cell")
    return "\n".join(kept), cells


def kit_cell_text(cell, kit=None):
    """A kit standard cell's subcircuit, from the kit's own netlist of its cells."""
    path = (kit or kit_root()) / STDCELLS
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise CrossingError(f"{path} has no .subckt {cell}")
    return f"* {cell}\n{match[0]}\n"


def deck_cells_netlist(config, name, cells, root=ROOT, kit=None):
    """cells.spice of a deck bench: library cells from their schematic netlists, kit cells from the kit."""
    own = config.get("library", {}).get("cells", [])
    texts = [f"* The cells of bench {name}"]
    texts += [schematic_text(config, cell, root) if cell in own else kit_cell_text(cell, kit) for cell in cells]
    return "\n".join(texts) + "\n"


def deck_text(corner, body, kit=None):
    """run.sp: the crossing's header (its first line is the title), the cells, the deck, then vdd."""
    spares = ".param " + " ".join(f"signoff_spare{number}=0" for number in range(100))
    lines = [".include cells.spice", body, f".param vdd={corner['vdd']}", spares]
    return header(corner, kit) + "\n".join(lines) + "\n.end\n"


def prepare_deck(corner, config, name, out=OUT):
    """Empty the bench's folder at a crossing and write run.sp, cells.spice and the start-up file."""
    settings = deck_settings(config, name)
    body, cells = read_deck(ROOT / settings["deck"], config.get("library", {}).get("cells", []))
    folder = out / name / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck_text(corner, body))
    (folder / "cells.spice").write_text(deck_cells_netlist(config, name, cells))
    spiceinit(folder / "spice")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    return folder, environment


def start_deck(corner, config, name, out=OUT):
    folder, environment = prepare_deck(corner, config, name, out)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                               stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    return {"folder": folder, "process": process, "log": log, "start": time.monotonic(),
            "minutes": deck_settings(config, name).get("minutes", DECK_MINUTES), "what": "ngspice"}


def failed_measures(text):
    names = [(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, text.split("\n")) if match]
    return list(dict.fromkeys(names + re.findall(r"(?m)^(\w+) *= +failed *$", text)))


def log_errors(text):
    """The lines of an ngspice log that void its run (a failed measure is not among them)."""
    follow_on = {f"undefined parameter [{name}]" for name in failed_measures(text)}
    text = re.sub(r"(?m)^(Error on line.*)\n(.*)\n(.*)",
                  lambda match: f"Error: {match[3].strip()}: {match[2].strip()}", text)
    return [line.strip()[:200] for line in text.split("\n")
            if ERROR.search(line) and not FAILED_MEASURE.match(line) and line.strip().lower() not in follow_on]


def deck_fault(text, body, temp):
    """Why a deck's run is void, as signoff judges it, or None."""
    errors = log_errors(text) + ["".join(parts) for parts in WARNING.findall(text)]
    failed = failed_measures(text)
    reused = [name for name in failed if len(re.findall(rf"(?i)(?<![\w.]){re.escape(name)}\b", body)) > 1]
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    causes = [line for line in errors if not FOLLOW_ON.search(line)]
    causes += re.findall(r"(?m)^Error: (measure.*no such vector.*)", text)
    if causes or (errors and not reused):
        return "ngspice: " + "; ".join((causes or errors)[:2])
    if reused:
        return "the measure " + ", ".join(reused) + " found nothing, and other figures rest on it"
    if not temperatures:
        return "the deck ran no analysis"
    wrong = sorted(value for value in temperatures if abs(value - temp) > 0.01)
    if wrong:
        return f"the deck ran at {wrong[0]:g} C, not {temp:g} C"
    return None


def echoed(body):
    """Patterns of the figures that a deck echoes as 'name = value'; ${var} in a name stands for a word."""
    patterns = []
    for name in re.findall(r'(?im)^echo\s+"?([\w{}$]+)\s*=', body):
        parts = re.split(r"(\{\$\w+\}|\$\w+)", name)
        pattern = "".join(r"\w+" if index % 2 else re.escape(part) for index, part in enumerate(parts))
        if pattern not in patterns:
            patterns.append(pattern)
    if not patterns:
        raise CrossingError("the deck echoes no figure")
    return patterns


def deck_figures(text, patterns):
    """{figure: [values]} in the order first printed; a value that is no number is nan."""
    figures = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if not match or not any(re.fullmatch(pattern, match[1], re.I) for pattern in patterns):
            continue
        value = float(match[2]) if NUMBER.fullmatch(match[2]) else float("nan")
        figures.setdefault(match[1].lower(), []).append(value)
    return figures


def read_deck_run(folder, body, temp, patterns, deck_rows):
    """(figures, verdicts, faults, notes) of a deck's run: faults lists what voids it or leaves a figure unread."""
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise CrossingError(f"{folder / 'run.log'}: cannot read ({error.strerror})") from None
    faults = [fault] if (fault := deck_fault(text, body, temp)) else []
    figures = deck_figures(text, patterns)
    judged = [figure.lower() for _, figure, *_ in deck_rows]
    for pattern in patterns:
        if not any(re.fullmatch(pattern, name, re.I) for name in (*figures, *judged)):
            faults.append(f"no figure {pattern.replace(chr(92) + 'w+', '*')}")
    faults += [f"{name} is not a number" for name, values in figures.items() if any(value != value for value in values)]
    verdicts = []
    for row, figure, low, high, unit in deck_rows:
        values = figures.get(figure.lower())
        if not values or any(value != value for value in values):
            faults.append(f"no figure {figure} for row {row}")
            continue
        for value in values:
            verdicts += judge({figure: value}, [(row, figure, low, high, unit)])
    # the fallback starts from each source's time-zero value, not the level that the deck altered
    notes = ["an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled"
             ] if "Transient op finished" in text else []
    return figures, verdicts, faults, notes


def bench_rows(limits, bench):
    """The rows that one run of a bench at a crossing stands for, less mismatch and corner-bound ones."""
    result = []
    for spec in limits.get("spec", []):
        owner, _, figure = spec.get("figure", "").partition(".")
        if owner != bench or spec.get("samples") or spec.get("corners") or spec.get("stretch"):
            continue
        result.append((spec["name"], figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return result


def _children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def poll(run):
    """A run's exit code, 'timed out' (its own group killed), or None while it runs."""
    process = run["process"]
    code = process.poll()
    if code is None and time.monotonic() - run["start"] > run["minutes"] * 60:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        code = "timed out"
    if code is not None:
        run["log"].close()
    return code


def rows(limits, command=BENCH):
    """The rows of the locked limits that a command bench's run stands for (the band rows by
    default): (row, figure name, min, max, unit)."""
    found = {spec["name"]: spec for spec in limits.get("spec", [])}
    result = []
    for name in COMMAND_ROWS[command]:
        if name not in found:
            raise CrossingError(f"the locked limits have no row {name}")
        spec = found[name]
        bench, _, figure = spec["figure"].partition(".")
        if bench != command or not figure:
            raise CrossingError(f"row {name} reads {spec['figure']}, not a figure of {command}")
        result.append((name, figure, spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return result


def judge(figures, band_rows):
    """[(row, figure, value, limit text, met)] for each band row."""
    verdicts = []
    for name, figure, low, high, unit in band_rows:
        if figure not in figures:
            raise CrossingError(f"no figure {figure} for row {name}")
        value = figures[figure]
        met = (low is None or value >= low) and (high is None or value <= high)
        limit = " and ".join(part for part in (low is not None and f">= {low:g}", high is not None and f"<= {high:g}")
                             if part)
        verdicts.append((name, figure, value, f"{limit} {unit}".strip(), met))
    return verdicts


def read_run(folder, band_rows, command=BENCH):
    """The figures of the rows printed by a finished run's command.log; a run that says it failed has none."""
    try:
        text = (folder / "command.log").read_text(errors="replace")
    except OSError as error:
        raise CrossingError(f"{folder / 'command.log'}: cannot read ({error.strerror})") from None
    stopped = re.search(rf"(?m)^{command}: failed: .*", text)
    if stopped:
        raise CrossingError(stopped[0].strip()[:200])
    try:
        return logparse.read_figures(folder / "command.log", [figure for _, figure, *_ in band_rows])
    except MeasureError as error:
        raise CrossingError(str(error)) from None


def describe(corner):
    return (f"{corner['process']} MOS, {corner['vdd']} V, {corner['temp']} C, res/cap/hbt "
            f"{corner.get('res', 'typ')}/{corner.get('cap', 'typ')}/{corner.get('hbt', 'typ')}")


def bench_list(words):
    """The benches named in --benches (commas or repeats), in the order of BENCHES; all when none."""
    if not words:
        return list(BENCHES)
    named = [name.strip() for word in words for name in word.split(",") if name.strip()]
    unknown = [name for name in named if name not in BENCHES]
    if unknown or not named:
        raise CrossingError("unknown bench " + ", ".join(unknown or ["(none)"]) + "; benches: " + ", ".join(BENCHES))
    return [name for name in BENCHES if name in named]


def run_all(tasks, chosen, config, jobs, out=OUT):
    """Run each (bench, crossing), at most jobs at once; return {task: failure or None} and wall times."""
    waiting, running, failures, times = list(tasks), {}, {}, {}
    while waiting or running:
        while waiting and len(running) < jobs:
            task = waiting.pop(0)
            bench, name = task
            print(f"{bench} at {name}: {describe(chosen[name])}", flush=True)
            running[task] = (start(chosen[name], config, bench_settings(config, bench), out)
                             if bench in COMMAND_ROWS else start_deck(chosen[name], config, bench, out))
        time.sleep(0.5)
        for task, run in list(running.items()):
            code = poll(run)
            if code is None:
                continue
            del running[task]
            times[task] = time.monotonic() - run["start"]
            log = run["folder"] / ("command.log" if task[0] in COMMAND_ROWS else "run.log")
            failures[task] = None if code == 0 else f"{run['what']} " + (
                code if isinstance(code, str) else f"exit {code}") + f"; see {log}"
            print(f"{task[0]} at {task[1]}: finished in {times[task] / 60:.1f} min, "
                  + (code if isinstance(code, str) else f"exit {code}"), flush=True)
    return failures, times


def shown(folder):
    """A run folder as printed: within the tree, from its root."""
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def report_command(bench, name, chosen, command_rows, failure, wall, missed, failed, out=OUT):
    folder = command_folder(bench, name, out)
    print((f"{name}: " if bench == BENCH else f"{bench} at {name}: ") + f"{describe(chosen[name])} ({shown(folder)}{wall})")
    try:
        if failure:
            raise CrossingError(failure)
        verdicts = judge(read_run(folder, command_rows, bench), command_rows)
    except CrossingError as error:
        print(f"  FAILED: {error}")
        failed.append(f"{bench}:{name}")
        return
    for row, figure, value, limit, met in verdicts:
        print(f"  {row:<13} {figure} = {value:.3f}  limit {limit}  {'met' if met else 'MISSED'}")
        if not met:
            missed.append(f"{name}:{row}" if bench == BENCH else f"{bench}:{name}:{row}")


def report_deck(bench, name, chosen, config, limits, failure, wall, missed, failed, out=OUT):
    folder = out / bench / name
    print(f"{bench} at {name}: {describe(chosen[name])} ({shown(folder)}{wall})")
    try:
        body, _ = read_deck(ROOT / deck_settings(config, bench)["deck"], config.get("library", {}).get("cells", []))
        figures, verdicts, faults, notes = read_deck_run(folder, body, chosen[name]["temp"], echoed(body),
                                                         bench_rows(limits, bench))
    except CrossingError as error:
        figures, verdicts, faults, notes = {}, [], [str(error)], []
    faults = ([failure] if failure else []) + faults
    for row, figure, value, limit, met in verdicts:
        print(f"  {row:<18} {figure} = {value:.3f}  limit {limit}  {'met' if met else 'MISSED'}")
        if not met:
            missed.append(f"{bench}:{name}:{row}")
    for figure, values in figures.items():
        print(f"  {figure} = " + ", ".join(f"{value:.6g}" for value in values))
    for note in notes:
        print(f"  note: {note}")
    for fault in faults:
        print(f"  FAILED: {fault}")
    if faults:
        failed.append(f"{bench}:{name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossings of the slow and fast corners")
    parser.add_argument("--only", choices=CROSSINGS, action="append", help="run this crossing (may be repeated)")
    parser.add_argument("--benches", action="append", metavar="NAMES",
                        help="run these benches, with commas between them (default: " + ", ".join(BENCHES) + ")")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once (default 2, at most 2)")
    parser.add_argument("--report", action="store_true", help="read the last runs' logs, run nothing")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder of the runs (default {OUT.relative_to(ROOT)})")
    arguments = parser.parse_args(argv)
    config, limits = load_config()
    benches = bench_list(arguments.benches)
    command_rows = {bench: rows(limits, bench) for bench in benches if bench in COMMAND_ROWS}
    for bench in benches:
        if bench in COMMAND_ROWS:
            bench_settings(config, bench)
        else:
            deck_settings(config, bench)
    chosen = crossings(limits.get("corner", []))
    names = arguments.only or list(chosen)
    out = arguments.out.resolve()
    tasks = [(bench, name) for name in names for bench in benches]

    failures, times = {task: None for task in tasks}, {}
    if not arguments.report:
        if shutil.which("ngspice") is None:
            raise CrossingError("ngspice not found")
        cpu_before = _children_cpu()
        failures, times = run_all(tasks, chosen, config, min(2, max(1, arguments.jobs)), out)
        print(f"processor time of the runs: {(_children_cpu() - cpu_before) / 60:.1f} core-minutes", flush=True)

    missed, failed = [], []
    for bench, name in tasks:
        wall = f", {times[(bench, name)] / 60:.1f} min wall" if (bench, name) in times else ""
        if bench in COMMAND_ROWS:
            report_command(bench, name, chosen, command_rows[bench], failures[(bench, name)], wall, missed, failed, out)
        else:
            report_deck(bench, name, chosen, config, limits, failures[(bench, name)], wall, missed, failed, out)
    if failed:
        print("crossings: no figures from " + ", ".join(failed) + (", missed " + ", ".join(missed) if missed else ""))
        return 2
    if missed:
        print("crossings: missed " + ", ".join(missed))
        return 1
    print("crossings: every row met by " + ", ".join(benches) + " at " + ", ".join(names))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: failed: {error}", file=sys.stderr)
        sys.exit(2)
