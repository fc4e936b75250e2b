# Pump-current table by band: generates rtl/pump_table.svh
#
# Reads, at each corner, the oscillator's K_I (vmid) and K_P (vref) at every fourth band
# from a vco_bands run, and the pumps' gains per event from a pump_charge run: the
# proportional area ∫(vp − vref)dt (the event's cycle and the next) per second of phase
# error at each measured code, and vi's step per second of error. For each entry of band[4:2] it keeps the code pair whose
# closed-loop −3 dB lies in 1.8–4.2 MHz with at least 50° of phase margin at both ends of
# the entry at every corner, nearest 3 MHz at tt with the integral zero nearest a quarter
# of the crossover (ferband_meas.pumptable, on the linear equations of
# ferband_meas.pll_linear). It prints each entry's predicted bandwidth and phase margin.
#
#   python3 benches/pump_table.py --bands build/signoff/bands_{corner} \
#       --pumps build/signoff/pc_{corner} [--out rtl/pump_table.svh]

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ferband_meas import MeasureError, events, logparse, pumptable  # noqa: E402

CORNERS = ("tt", "ss", "ff")
GAIN_BANDS = range(0, 32, 4)
PUMP_CODES = (1, 2, 4, 8, 15)
OFFSETS_PS = (100, 200, 500, 1000, 2000)
# vp's decay after an event with the oscillator's varactors on it: 14.6 to 16.3 ns at tt
# (pump_charge's first-event runs, docs/notes/024), against 9.3 ns of R_P · C_P alone
TAU_P = 15e-9


def command_log(folder, bench, corner):
    path = Path(folder.format(corner=corner)) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    return path


def oscillator_gains(path):
    names = [f"{kind}_c{band:02d}" for band in GAIN_BANDS for kind in ("ki", "kp")]
    values = logparse.read_figures(path, names)
    return {band: (values[f"ki_c{band:02d}"] * 1e6, values[f"kp_c{band:02d}"] * 1e6) for band in GAIN_BANDS}


def slope(values, label, code):
    """Least-squares slope of a figure against the signed offset, both signs, every offset."""
    offsets = [sign * offset * 1e-12 for sign in (1, -1) for offset in OFFSETS_PS]
    figures = [values[f"{label}_c{code:02d}_o{sign}{offset:04d}"] for sign in "pm" for offset in OFFSETS_PS]
    return events.slope(offsets, figures)[0]


def pump_gains(path):
    """A_P (V) and Δvi/Δt (V/s) at each measured code.

    A_P is the whole area that an event leaves on vp, ∫(vp − vref)dt over the cycle after it
    and the next (its spill), per second of offset: what the linear equations take with C_P's
    pole beside it.
    """
    labels = ("vpint_vns", "spill_vns", "dvi_mv")
    names = [f"{label}_c{code:02d}_o{sign}{offset:04d}" for label in labels for code in PUMP_CODES
             for sign in "pm" for offset in OFFSETS_PS]
    values = logparse.read_figures(path, names)
    ap, gi = [], []
    for code in PUMP_CODES:
        ap.append((slope(values, "vpint_vns", code) + slope(values, "spill_vns", code)) * 1e-9)
        gi.append(slope(values, "dvi_mv", code) * 1e-3)
    return pumptable.Pumps(PUMP_CODES, tuple(ap), tuple(gi))


def source_line(folder):
    return folder.replace("{corner}", "<corner>")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    return result.stdout.strip() + (" with changes" if dirty.strip() else "") if result.returncode == 0 else "unknown"


def main():
    parser = argparse.ArgumentParser(description="pump-current table by band")
    parser.add_argument("--bands", required=True, help="vco_bands run folder, with {corner}")
    parser.add_argument("--pumps", required=True, help="pump_charge run folder, with {corner}")
    parser.add_argument("--out", default=str(ROOT / "rtl" / "pump_table.svh"))
    arguments = parser.parse_args()

    corners = [pumptable.Corner(corner, oscillator_gains(command_log(arguments.bands, "vco_bands", corner)),
                                pump_gains(command_log(arguments.pumps, "pump_charge", corner)), TAU_P)
               for corner in CORNERS]
    for corner in corners:
        print(f"{corner.name}: A_P " + ", ".join(f"c{code} {ap:.3f} V" for code, ap in
                                                 zip(corner.pumps.codes, corner.pumps.ap_v))
              + "; dvi/dt " + ", ".join(f"c{code} {gi / 1e6:.2f} mV/ns" for code, gi in
                                        zip(corner.pumps.codes, corner.pumps.gi_v_per_s)))
    table = pumptable.choose(corners)

    rows = []
    for entry, (code_integral, code_proportional, result) in enumerate(table):
        bands = f"{4 * entry}-{4 * entry + 3}"
        for corner in CORNERS:
            values = [value for (name, _), value in sorted(result.items()) if name == corner]
            bandwidths = "/".join(f"{value.bandwidth_hz / 1e6:.2f}" for value in values)
            margins = "/".join(f"{value.phase_margin_deg:.1f}" for value in values)
            zeros = "/".join(f"{value.zero_over_crossover:.2f}" for value in values)
            print(f"entry {entry} bands {bands:5s} codes I {code_integral:2d} P {code_proportional:2d} "
                  f"{corner}: bw {bandwidths} MHz, pm {margins} deg, zero/crossover {zeros}")
        by_corner = []
        for corner in CORNERS:
            values = [value for (name, _), value in sorted(result.items()) if name == corner]
            by_corner.append(f"{corner} " + "/".join(f"{value.bandwidth_hz / 1e6:.2f}" for value in values))
        least = min(value.phase_margin_deg for value in result.values())
        rows.append(f"{entry}  {bands:5s}  I {code_integral:2d}  P {code_proportional:2d}  bw "
                    + ", ".join(by_corner) + f" MHz; pm {least:.1f} deg or more")

    header = [
        "Pump-current table by band[4:2]: the register block's reset values.",
        "Generated by benches/pump_table.py (make pump-table); do not edit.",
        f"From vco_bands ({source_line(arguments.bands)}) and pump_charge ({source_line(arguments.pumps)})",
        f"at tt, ss and ff, schematic, commit {commit()}. Each entry keeps the closed-loop -3 dB",
        "in 1.8-4.2 MHz with 50 degrees or more at its first band and the next entry's, at",
        "every corner (linear equations, ferband_meas/pll_linear.py), integral code",
        f"{pumptable.LEAST_INTEGRAL} or more (static phase error). Predicted -3 dB at the entry's first",
        "band / the next entry's first band, and the least phase margin at either:",
    ] + rows + [""]
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(pumptable.render(table, header))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pump_table: failed: {error}", file=sys.stderr)
        sys.exit(1)
