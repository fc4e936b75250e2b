#!/usr/bin/env python3
"""Phase noise by source from the random-jitter budget of one model bench run.

    python3 docs/plots/plot_phase_noise.py [TABLE] [-o PNG] [--run TEXT]

TABLE is the budget_phase_noise.csv that the budget writes in the model bench's run folder;
the default is build/signoff/model_tt/spec/model/tt/budget_phase_noise.csv (make model
CORNER=tt). Its first line is a comment naming the corner, the band and the core; then
offset_hz and each source's L(f) at the output in dBc/Hz, the total last. The PNG (default
docs/plots/phase-noise.png) shows each source and the total from 10 kHz to 30 MHz. --run
names the run (tree and commit) on the picture. A missing file, a missing column or a
garbled or non-finite value stops it with a message and no picture.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from run_words import RunPathError, run_words  # noqa: E402

from ferband_meas import MeasureError  # noqa: E402
from ferband_meas.checks import increasing, vector  # noqa: E402

GENERATOR = "docs/plots/plot_phase_noise.py"
DEFAULT_TABLE = ROOT / "build" / "signoff" / "model_tt" / "spec" / "model" / "tt" / "budget_phase_noise.csv"
DEFAULT_OUTPUT = ROOT / "docs" / "plots" / "phase-noise.png"
LABELS = {
    "pump_integral": "integral pump",
    "pump_proportional": "proportional pump",
    "filter": "R_P and vref",
    "osc_out_white": "oscillator at out, white",
    "osc_out_flicker": "oscillator at out, flicker",
    "osc_g_white": "oscillator at g, white",
    "osc_g_flicker": "oscillator at g, flicker",
    "pb": "pb (sources' gate bias)",
}
SHOWN_FROM_DBC = -170.0


def read_table(path):
    """(title, {source: dBc/Hz array}, offsets) of a budget table; the total is the key 'total'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table (has the model bench run there?)")
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise MeasureError(f"{path}: no title line")
    rows = list(csv.reader(lines[1:]))
    header = rows[0]
    expected = ["offset_hz"] + [f"{name}_dbc" for name in LABELS] + ["total_dbc"]
    if header != expected:
        raise MeasureError(f"{path}: columns {','.join(header)}, not {','.join(expected)}")
    body = rows[1:]
    if any(len(row) != len(header) for row in body):
        raise MeasureError(f"{path}: a line without {len(header)} values")
    columns = {}
    for index, name in enumerate(header):
        try:
            values = [float(row[index]) for row in body]
        except ValueError as error:
            raise MeasureError(f"{path}: column {name}: {error}") from None
        columns[name] = vector(f"{path}: {name}", values, minimum=10)
    increasing(f"{path}: offset_hz", columns["offset_hz"])
    levels = {name[:-4]: values for name, values in columns.items() if name != "offset_hz"}
    return lines[0][2:], levels, columns["offset_hz"]



def draw(title, levels, offsets, output, source, run):
    """One PNG of 800 x 550 px."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5.5), dpi=100)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.2)
    styles = {"white": "-", "flicker": "--"}
    for name, label in LABELS.items():
        style = styles["flicker" if name.endswith("flicker") else "white"]
        axes.semilogx(offsets, numpy.maximum(levels[name], SHOWN_FROM_DBC - 10), style, linewidth=1.0, label=label)
    axes.semilogx(offsets, levels["total"], color="black", linewidth=2.0, label="total")
    axes.set_ylim(SHOWN_FROM_DBC, max(-60.0, float(levels["total"].max()) + 10))
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset from the carrier (Hz)", fontsize=9)
    axes.set_ylabel("L(f) at clk_out (dBc/Hz)", fontsize=9)
    axes.set_title(f"Phase noise by source: {title}", fontsize=9)
    axes.grid(which="both", color="0.88", linewidth=0.5)
    axes.tick_params(labelsize=8)
    axes.legend(loc="lower left", fontsize=7, ncol=2)
    figure.text(0.01, 0.015,
                f"Made by {GENERATOR} from {source}{', ' + run if run else ''}.\n"
                "An estimate: the extracted core's impulse sensitivity (charge kicks) and .noise at the cycle's bias\n"
                "points, the pumps' .noise, each shaped by the model's sampled loop; ngspice has no periodic noise analysis.",
                fontsize=7, color="0.3", va="bottom")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, metadata={"Software": GENERATOR, "Source": source})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", nargs="?", type=Path, default=DEFAULT_TABLE,
                        help=f"budget_phase_noise.csv (default {DEFAULT_TABLE.relative_to(ROOT)})")
    parser.add_argument("-o", "--output", type=Path, default=DEFAULT_OUTPUT,
                        help=f"PNG to write (default {DEFAULT_OUTPUT.relative_to(ROOT)})")
    parser.add_argument("--run", default="", help="the run's tree and commit, printed on the picture")
    args = parser.parse_args(argv)
    try:
        title, levels, offsets = read_table(args.table)
        source = run_words(args.table)
    except (MeasureError, RunPathError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1
    draw(title, levels, offsets, args.output, source, args.run)
    at = numpy.interp(1e6, offsets, levels["total"])
    print(f"plot_phase_noise: total {at:.2f} dBc/Hz at 1 MHz")
    print(f"plot_phase_noise: wrote {args.output} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
