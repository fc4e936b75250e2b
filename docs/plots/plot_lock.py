#!/usr/bin/env python3
"""Lock transient of the closed loop from the loop bench's trace of one run.

    python3 docs/plots/plot_lock.py [TRACE] [-o PNG]

TRACE is the lock_trace.csv that the loop bench writes in its run folder; the default is
build/signoff/ferband/spec/loop/tt/lock_trace.csv, where the last `signoff run
signoff/ferband.toml` left it. Its columns are time_s, offset_s, vi_v and vp_v, one row a
reference edge at the detector. The PNG (default docs/plots/lock-transient.png) shows the
feedback offset per reference cycle against the lock limit, and vi and vp before each
reference edge (means over the four oscillator periods that end by it). A missing file, a missing column, a garbled or non-finite value, or
reference edges that do not rise stops it with a message and no picture.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from run_words import RunPathError, netlist_words, run_words  # noqa: E402

from ferband_meas import MeasureError  # noqa: E402
from ferband_meas.checks import increasing, vector  # noqa: E402

GENERATOR = "docs/plots/plot_lock.py"
COLUMNS = ("time_s", "offset_s", "vi_v", "vp_v")
DEFAULT_TRACE = ROOT / "build" / "signoff" / "ferband" / "spec" / "loop" / "tt" / "lock_trace.csv"
DEFAULT_OUTPUT = ROOT / "docs" / "plots" / "lock-transient.png"
LOCK_LIMIT_PS = 50.0
MEASURED_CYCLES = 20


def read_trace(path):
    """{column: array} of a lock trace, every column finite and the edges rising."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such trace (has the loop bench run there?)")
    with open(path, newline="", encoding="utf-8") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise MeasureError(f"{path}: header {rows[0] if rows else 'missing'}, not {','.join(COLUMNS)}")
    body = rows[1:]
    short = [number for number, row in enumerate(body, start=2) if len(row) != len(COLUMNS)]
    if short:
        raise MeasureError(f"{path}: line {short[0]} has not {len(COLUMNS)} values")
    trace = {}
    for index, name in enumerate(COLUMNS):
        try:
            values = [float(row[index]) for row in body]
        except ValueError as error:
            raise MeasureError(f"{path}: column {name}: {error}") from None
        trace[name] = vector(f"{path}: {name}", values, minimum=MEASURED_CYCLES + 1)
    increasing(f"{path}: time_s", trace["time_s"])
    return trace





def draw(trace, output, source, netlists="ngspice on the schematic netlists"):
    """One PNG of 800 x 550 px: offset per cycle above, vi and vp below."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cycles = numpy.arange(trace["time_s"].size)
    offsets_ps = trace["offset_s"] * 1e12
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 5.5), dpi=100, sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    figure.subplots_adjust(left=0.1, right=0.9, top=0.94, bottom=0.15, hspace=0.08)
    upper.axhspan(-LOCK_LIMIT_PS, LOCK_LIMIT_PS, color="0.88", linewidth=0, zorder=0,
                  label=f"±{LOCK_LIMIT_PS:.0f} ps")
    upper.axvspan(cycles[-MEASURED_CYCLES] - 0.5, cycles[-1] + 0.5, color="tab:green", alpha=0.12,
                  linewidth=0, label=f"last {MEASURED_CYCLES} cycles (lock rows)")
    upper.plot(cycles, offsets_ps, "o-", color="black", markersize=2.5, linewidth=0.8,
               label="feedback − reference at the detector")
    upper.axhline(0, color="0.5", linewidth=0.5)
    upper.set_ylabel("offset (ps)", fontsize=9)
    upper.set_title("Lock transient after the 1 ns phase step", fontsize=10)
    upper.legend(loc="upper right", fontsize=8)
    lower.plot(cycles, trace["vi_v"] * 1e3, color="tab:blue", linewidth=1.0, label="vi (integral)")
    lower.set_ylabel("vi (mV)", fontsize=9, color="tab:blue")
    right = lower.twinx()
    right.plot(cycles, trace["vp_v"] * 1e3, color="tab:red", linewidth=1.0, label="vp (proportional)")
    right.set_ylabel("vp (mV)", fontsize=9, color="tab:red")
    lower.set_xlabel("reference cycle after the step", fontsize=9)
    for axes in (upper, lower, right):
        axes.tick_params(labelsize=8)
    upper.grid(color="0.85", linewidth=0.5)
    lower.grid(color="0.85", linewidth=0.5)
    figure.text(0.01, 0.015,
                f"Made by {GENERATOR} from {source}.\n"
                f"Figures are a simulation ({netlists}), not measurements.",
                fontsize=7, color="0.3", va="bottom")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, metadata={"Software": GENERATOR, "Source": source})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("trace", nargs="?", type=Path, default=DEFAULT_TRACE,
                        help=f"lock_trace.csv (default {DEFAULT_TRACE.relative_to(ROOT)})")
    parser.add_argument("-o", "--output", type=Path, default=DEFAULT_OUTPUT,
                        help=f"PNG to write (default {DEFAULT_OUTPUT.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    try:
        trace = read_trace(args.trace)
        source = run_words(args.trace)
    except (MeasureError, RunPathError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    draw(trace, args.output, source, netlist_words(Path(args.trace).parent))
    last = numpy.abs(trace["offset_s"][-MEASURED_CYCLES:]).max() * 1e12
    print(f"plot_lock: {trace['time_s'].size} cycles, largest offset {last:.2f} ps over the last {MEASURED_CYCLES}")
    print(f"plot_lock: wrote {args.output} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
