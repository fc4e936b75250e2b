# Pump-current table by band: generates rtl/pump_table.svh
#
# Reads, at each corner, the oscillator's K_I (vmid) and K_P (vref) at every fourth band
# and every band's range over vlo..vhi (f_lo_cNN, f_hi_cNN) from a vco_bands run, and from a pump_charge run the pumps' small-signal charge per event
# per second of offset at each measured code (gp_ua_cNN, gi_ua_cNN: slopes over +-200 ps,
# intercept kept, events every reference cycle with the oscillator on vp and vi), vp's
# whole area per charge (rp_kohm), vp's decay (tau_p_ns), the integral node's charge per
# volt (ci_pf) and the detector's reset pulse (reset_ps), all from the same run. The codes
# of each entry of band[4:2] are chosen on the sampled loop (ferband_meas.sampled_loop) by
# the rule of ferband_meas.pumptable, with g_P and g_I linear in code between measured
# codes and the reset pulse as the charge's arrival in the cycle, at each band of the entry
# where the loop can lock at that corner. It prints each entry's predicted -3 dB and phase
# margin at those bands.
#
#   python3 benches/pump_table.py --bands build/signoff/RUN --pumps build/signoff/RUN \
#       [--out rtl/pump_table.svh] [--netlists "schematic blocks, extracted core"]
#
# A folder is a signoff run folder (spec/BENCH/CORNER/command.log under it) and may hold
# {corner} where each corner has its own.

import argparse
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ferband_meas import MeasureError, events, logparse, pumptable  # noqa: E402

CORNERS = ("tt", "ss", "ff")
PUMP_CODES = pumptable.PUMP_CODES
AREA_OFFSETS_PS = (100, 200, 500, 1000, 2000)


def command_log(folder, bench, corner):
    path = Path(folder.format(corner=corner)) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    return path


@dataclass(frozen=True)
class AreaGains:
    codes: tuple
    ap_v: tuple              # vp's area over an event's cycle and the next per second of offset (V)
    gi_v_per_s: tuple        # vi's step per second of offset (V/s)


def pump_gains(path):
    """Area and step slopes of a pump_charge log whose events are two reference cycles apart
    (the filter-only sweep before note 043), as benches/model/case_table.py takes them: slopes
    over +-0.1 to +-2 ns of vpint_vns + spill_vns and of dvi_mv at each code. The sweep of
    note 043 has an event every cycle, so its spill_vns holds the next event and this reading
    does not apply to it."""
    labels = ("vpint_vns", "spill_vns", "dvi_mv")
    names = [f"{label}_c{code:02d}_o{sign}{offset:04d}" for label in labels for code in PUMP_CODES
             for sign in "pm" for offset in AREA_OFFSETS_PS]
    values = logparse.read_figures(path, names)
    offsets = [sign * offset * 1e-12 for sign in (1, -1) for offset in AREA_OFFSETS_PS]

    def slope(label, code):
        figures = [values[f"{label}_c{code:02d}_o{sign}{offset:04d}"] for sign in "pm" for offset in AREA_OFFSETS_PS]
        return events.slope(offsets, figures)[0]

    return AreaGains(PUMP_CODES, tuple((slope("vpint_vns", code) + slope("spill_vns", code)) * 1e-9
                                       for code in PUMP_CODES),
                     tuple(slope("dvi_mv", code) * 1e-3 for code in PUMP_CODES))


def source_line(folder):
    return folder.replace("{corner}", "<corner>")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout
    return result.stdout.strip() + (" with changes" if dirty.strip() else "") if result.returncode == 0 else "unknown"


def span(values, form="{}"):
    """'low-high' of a list, or its one value."""
    low, high = form.format(min(values)), form.format(max(values))
    return low if low == high else f"{low}-{high}"


def main():
    parser = argparse.ArgumentParser(description="pump-current table by band")
    parser.add_argument("--bands", required=True, help="vco_bands run folder, may hold {corner}")
    parser.add_argument("--pumps", required=True, help="pump_charge run folder, may hold {corner}")
    parser.add_argument("--out", default=str(ROOT / "rtl" / "pump_table.svh"))
    parser.add_argument("--netlists", default="schematic",
                        help="what the runs simulated, for the header (e.g. 'schematic blocks, extracted core')")
    arguments = parser.parse_args()

    # read both benches at every corner
    corners = []
    for corner in CORNERS:
        bands_log = command_log(arguments.bands, "vco_bands", corner)
        gains = pumptable.oscillator_from_log(bands_log)
        ranges = pumptable.ranges_from_log(bands_log)
        pumps = pumptable.pumps_from_log(command_log(arguments.pumps, "pump_charge", corner))
        corners.append(pumptable.Corner(corner, gains, pumps, ranges))
        print(f"pump_table: {corner}: g_P " + ", ".join(f"c{code} {gain * 1e6:.2f}" for code, gain in
                                                        zip(pumps.codes, pumps.gp_a))
              + " uA; g_I " + ", ".join(f"c{code} {gain * 1e6:.2f}" for code, gain in zip(pumps.codes, pumps.gi_a))
              + f" uA; R_P {pumps.rp_ohm / 1e3:.2f} kohm, tau_P {pumps.tau_p_s * 1e9:.2f} ns, "
              f"C_I {pumps.ci_f * 1e12:.3f} pF, reset {pumps.reset_s * 1e12:.1f} ps", flush=True)

    # choose the codes
    table = pumptable.choose(corners)

    # report each entry at its checked bands, every corner
    rows = []
    for entry, (code_integral, code_proportional, result) in enumerate(table):
        bands = f"{4 * entry}-{4 * entry + 3}"
        parts = []
        for corner in CORNERS:
            points = sorted((band, value) for (name, band), value in result.items() if name == corner)
            for band, value in points:
                print(f"pump_table: entry {entry} codes I {code_integral:2d} P {code_proportional:2d} {corner} band "
                      f"{band:2d}: bw {value.bandwidth_hz / 1e6:.3f} MHz, pm {value.phase_margin_deg:.2f} deg")
            if points:
                parts.append(f"{corner} b{span([band for band, _ in points])} "
                             f"{span([value.bandwidth_hz / 1e6 for _, value in points], '{:.2f}')} MHz "
                             f"pm {span([value.phase_margin_deg for _, value in points], '{:.1f}')}")
        short = pumptable.short_of_margin(result)
        if short:
            print(f"pump_table: entry {entry}: no pair reaches {pumptable.PM_LEAST:.0f} degrees in the window; "
                  f"I {code_integral} P {code_proportional} has the largest margin, "
                  f"{pumptable.least_margin(result):.1f} degrees")
        rows.append(f"{entry}  {bands:5s}  I {code_integral:2d}  P {code_proportional:2d}  " + "; ".join(parts)
                    + (f"; SHORT of {pumptable.PM_LEAST:.0f} deg" if short else ""))

    header = [
        "Pump-current table by band[4:2]: the register block's reset values.",
        "Generated by benches/pump_table.py (make pump-table); do not edit.",
        f"From vco_bands ({source_line(arguments.bands)}) and pump_charge ({source_line(arguments.pumps)})",
        f"at tt, ss and ff ({arguments.netlists}); generated at commit {commit()}.",
        "Each entry keeps the closed-loop -3 dB",
        f"in {pumptable.BW_LOW / 1e6:.1f}-{pumptable.BW_HIGH / 1e6:.2f} MHz ({pumptable.BW_LIMIT / 1e6:.1f} MHz "
        f"less a {pumptable.GUARD * 100:.0f} % guard for the prediction)",
        f"with {pumptable.PM_LEAST:.0f} degrees or more at each of its bands at every corner where that band",
        "reaches 900-1000 MHz over vlo..vhi, on the sampled loop (ferband_meas/sampled_loop.py)",
        "with the pumps' charge per event measured with the oscillator on vp and vi, integral",
        f"code {pumptable.LEAST_INTEGRAL} or more (static phase error); of those, the widest at tt. Predicted -3 dB",
        "(MHz) and phase margin (degrees) over the checked bands (b) at each corner. An entry",
        f"marked SHORT has no pair in the window with {pumptable.PM_LEAST:.0f} degrees; it keeps the pair with the",
        f"largest margin, {pumptable.PM_SPEC:.0f} degrees (the specification's) or more:",
    ] + rows + [""]
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(pumptable.render(table, header))
    print(f"pump_table: wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pump_table: failed: {error}", file=sys.stderr)
        sys.exit(1)
