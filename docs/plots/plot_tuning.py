#!/usr/bin/env python3
"""Oscillator band tuning curves from the vco_bands logs of one sign-off run.

    python3 docs/plots/plot_tuning.py [RUN | LOG LOG LOG] [-o PNG]

RUN is a signoff output folder: its logs are RUN/spec/vco_bands/CORNER/command.log with
header.spice beside each. The default is build/signoff/ferband, where the last
`signoff run signoff/ferband.toml` left them. Three command.log paths may be given in
place of RUN, in any order: each log names its corner. The PNG (default
docs/plots/tuning-curves.png) shows, for each band code, the frequency from vi = 0.3·VDD to
vi = 0.7·VDD at tt, ss and ff against the 900-1000 MHz output range. Any missing corner,
missing, failed or garbled f_lo_cNN / f_hi_cNN line, or header without VDD and temperature
stops it with a message and no picture.
"""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from run_words import RunPathError, clone_commit, netlist_words, shown  # noqa: E402

from ferband_meas import MeasureError  # noqa: E402
from ferband_meas.logparse import read_figures  # noqa: E402

GENERATOR = "docs/plots/plot_tuning.py"
BENCH = "vco_bands"
CORNERS = ("ss", "tt", "ff")             # slow to fast, left to right within a code
CODES = range(32)
DEFAULT_RUN = ROOT / "build" / "signoff" / "ferband"
DEFAULT_OUTPUT = ROOT / "docs" / "plots" / "tuning-curves.png"
OUTPUT_RANGE_MHZ = (900.0, 1000.0)       # 56.25-62.5 MHz reference times 16
COLOURS = {"ss": "tab:blue", "tt": "black", "ff": "tab:red"}
OFFSET = {"ss": -0.27, "tt": 0.0, "ff": 0.27}   # code units: three bars side by side
BANNER = re.compile(rf"^{BENCH}: corner (\S+),", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER_VDD = re.compile(rf"^\.param\b.*?\bvdd\s*=\s*({NUMBER})(?!\S)", re.MULTILINE | re.IGNORECASE)
HEADER_TEMP = re.compile(rf"^\.temp\s+({NUMBER})\s*$", re.MULTILINE | re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Corner:
    """One corner's band table in MHz, indexed by code, with its supply and temperature."""

    name: str
    vdd: float
    temp: float
    f_lo: tuple                          # vi = 0.3·VDD
    f_hi: tuple                          # vi = 0.7·VDD
    log: Path

    @property
    def lowest(self):
        """Lowest frequency of any band at either end of vi, whichever end it is."""
        return min(self.f_lo + self.f_hi)

    @property
    def highest(self):
        return max(self.f_lo + self.f_hi)


def band_names(code):
    return f"f_lo_c{code:02d}", f"f_hi_c{code:02d}"


def read_corner(log):
    """The band table of one vco_bands command.log and the conditions in its header.spice."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no such log (has the {BENCH} bench run there?)")
    text = log.read_text(encoding="utf-8", errors="replace")
    named = BANNER.findall(text)
    if len(set(named)) != 1:
        raise MeasureError(f"{log}: expected one '{BENCH}: corner NAME,' line, found {named or 'none'}")
    name = named[0]
    names = [one for code in CODES for one in band_names(code)]
    figures = read_figures(log, names)
    bad = [one for one in names if figures[one] <= 0]
    if bad:
        raise MeasureError(f"{log}: {bad[0]} = {figures[bad[0]]} is no frequency (not above zero)")
    vdd, temp = read_header(log.parent / "header.spice", name)
    return Corner(name, vdd, temp,
                  tuple(figures[band_names(code)[0]] for code in CODES),
                  tuple(figures[band_names(code)[1]] for code in CODES), log)


def read_header(path, name):
    """VDD and temperature of the corner from the header signoff wrote beside the log."""
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the corner's header ({error.strerror})") from None
    first = text.splitlines()[0].strip() if text.strip() else ""
    if first != f"* {name}":
        raise MeasureError(f"{path}: first line {first!r} does not name corner {name} of its log")
    found = {}
    for label, pattern in (("vdd", HEADER_VDD), ("temperature", HEADER_TEMP)):
        values = set(pattern.findall(text))
        if len(values) != 1:
            raise MeasureError(f"{path}: expected one {label}, found {sorted(values) or 'none'}")
        found[label] = float(values.pop())
    return found["vdd"], found["temperature"]


def run_logs(run):
    """The three command.log paths of a signoff output folder."""
    run = Path(run)
    if not run.is_dir():
        raise MeasureError(f"{run}: no such run folder (run `signoff run signoff/ferband.toml` first)")
    return [run / "spec" / BENCH / name / "command.log" for name in CORNERS]


def read_run(logs):
    """{corner: Corner} for tt, ss and ff, each read from exactly one of the logs."""
    read = [read_corner(log) for log in logs]
    by_name = {}
    for corner in read:
        if corner.name in by_name:
            raise MeasureError(f"corner {corner.name} twice: {by_name[corner.name].log} and {corner.log}")
        by_name[corner.name] = corner
    if sorted(by_name) != sorted(CORNERS):
        raise MeasureError(f"logs are of corners {sorted(by_name)}, not {sorted(CORNERS)}")
    return by_name


def source_label(logs):
    """Where the logs came from: the run folder inside the git clone that made it, and that
    clone's commit; logs in no git clone raise (RunPathError), as no folder of the machine
    names a run."""
    resolved = [Path(log).resolve() for log in logs]
    runs = {log.parents[3] for log in resolved if log.parts[-4:-2] == ("spec", BENCH)}
    if len(runs) == 1 and all(log.parts[-4:-2] == ("spec", BENCH) for log in resolved):
        label = f"{shown(runs.pop())}/spec/{BENCH}/{{{','.join(CORNERS)}}}/command.log"
    else:
        label = f"{BENCH} logs under {shown(Path(os.path.commonpath(resolved)))}"
    commits = {clone_commit(log) for log in resolved}
    if len(commits) != 1:
        raise RunPathError(f"the logs lie in clones at {len(commits)} different commits")
    commit, changed = commits.pop()
    return f"{label} (commit {commit[:10]}{', with uncommitted changes' if changed else ''})"





def draw(corners, output, source, netlists="ngspice on the schematic netlists"):
    """One PNG of 800 x 500 px: a bar per band and corner from f(vlo) to f(vhi), a dot at vhi."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.17)
    axes.axhspan(*OUTPUT_RANGE_MHZ, color="0.87", zorder=0, linewidth=0,
                 label=f"output range {OUTPUT_RANGE_MHZ[0]:.0f}–{OUTPUT_RANGE_MHZ[1]:.0f} MHz")
    for name in CORNERS:
        corner = corners[name]
        codes = [code + OFFSET[name] for code in CODES]
        temp = f"{corner.temp:g}".replace("-", "−")
        label = f"{name}: {corner.vdd:.2f} V, {temp} °C, {corner.lowest:.0f}–{corner.highest:.0f} MHz"
        axes.vlines(codes, corner.f_lo, corner.f_hi, colors=COLOURS[name], linewidth=2.2, label=label)
        axes.plot(codes, corner.f_hi, "o", color=COLOURS[name], markersize=2.6)
    axes.plot([], [], "o", color="0.4", markersize=2.6, label="dot: vi = 0.7·VDD end")
    low = min(min(corner.lowest for corner in corners.values()), OUTPUT_RANGE_MHZ[0])
    high = max(max(corner.highest for corner in corners.values()), OUTPUT_RANGE_MHZ[1])
    margin = 0.04 * (high - low)
    axes.set_ylim(low - margin, high + margin)
    axes.set_xlim(-0.8, 31.8)
    axes.set_xticks(range(0, 32, 2))
    axes.set_xticks(CODES, minor=True)
    axes.grid(axis="y", color="0.8", linewidth=0.5)
    axes.tick_params(labelsize=8)
    axes.set_xlabel("band code (bank, 5 bits)", fontsize=9)
    axes.set_ylabel("oscillator frequency (MHz)", fontsize=9)
    axes.set_title("Oscillator bands: frequency from vi = 0.3·VDD to 0.7·VDD", fontsize=10)
    axes.legend(loc="upper right", fontsize=8, frameon=True)
    figure.text(0.01, 0.015,
                f"Made by {GENERATOR} from {source}.\n"
                f"Figures are simulations ({netlists}), not measurements.",
                fontsize=7, color="0.3", va="bottom")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, metadata={"Software": GENERATOR, "Source": source})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("inputs", nargs="*", metavar="RUN | LOG",
                        help=f"a signoff run folder (default {DEFAULT_RUN.relative_to(ROOT)}) "
                             "or the three command.log files of tt, ss and ff")
    parser.add_argument("-o", "--output", type=Path, default=DEFAULT_OUTPUT,
                        help=f"PNG to write (default {DEFAULT_OUTPUT.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    try:
        if len(args.inputs) <= 1:
            logs = run_logs(args.inputs[0] if args.inputs else DEFAULT_RUN)
        elif len(args.inputs) == len(CORNERS):
            logs = [Path(path) for path in args.inputs]
        else:
            raise MeasureError(f"give one run folder or {len(CORNERS)} command.log files, "
                               f"not {len(args.inputs)} paths")
        corners = read_run(logs)
        source = source_label(logs)
        draw(corners, args.output, source, netlist_words(logs[0].parent))
    except (MeasureError, RunPathError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    for name in CORNERS:
        corner = corners[name]
        print(f"plot_tuning: {name} {corner.lowest:.1f} to {corner.highest:.1f} MHz")
    print(f"plot_tuning: wrote {args.output} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
