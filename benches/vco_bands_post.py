"""Oscillator bands: range, overlap, gains and the 960 MHz preset from the vco_bands log."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ferband_meas import MeasureError  # noqa: E402
from ferband_meas.bands import band_summary  # noqa: E402
from ferband_meas.logparse import read_figures  # noqa: E402

CODES = range(32)
TARGET_MHZ = 960.0
WINDOW_MHZ = (900.0, 1000.0)


def name(kind, code):
    return f"{kind}_c{code:02d}"


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    kinds = ("f_lo", "f_hi", "f_mid", "ki", "kp")
    figures = read_figures(log, [name(k, c) for k in kinds for c in CODES])
    table = {k: [figures[name(k, c)] for c in CODES] for k in kinds}

    fmin, fmax, overlap = band_summary(table["f_lo"], table["f_hi"])
    print(f"fmin_mhz = {fmin:.2f}")
    print(f"fmax_mhz = {fmax:.2f}")
    print(f"overlap_steps = {overlap:.3f}")

    near = min(CODES, key=lambda c: abs(table["f_mid"][c] - TARGET_MHZ))
    print(f"kp_mhz_per_v = {table['kp'][near]:.2f}")
    print(f"ki_mhz_per_v = {table['ki'][near]:.2f}")

    used = [c for c in CODES if table["f_hi"][c] >= WINDOW_MHZ[0] and table["f_lo"][c] <= WINDOW_MHZ[1]]
    if used:
        print(f"ki_min_mhz_per_v = {min(table['ki'][c] for c in used):.2f}")
        print(f"kp_min_mhz_per_v = {min(table['kp'][c] for c in used):.2f}")
    else:
        print("vco_bands: no band reaches into 900..1000 MHz, so no gain over the bands used")

    # integral span: least half-range over vlo..vhi, as a share of the band's centre
    span = min((table["f_hi"][c] - table["f_lo"][c]) / (table["f_hi"][c] + table["f_lo"][c]) * 100 for c in CODES)
    print(f"span_min_pct = {span:.2f}")

    # band whose vmid frequency is nearest the 960 MHz target
    print(f"preset_code = {near}")

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"vco_bands_post: {error}", file=sys.stderr)
        sys.exit(1)
