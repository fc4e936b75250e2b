# Model case table: generates tests/cases/model_table_tt.txt
#
# Reads one band bench run (vco_bands: f_lo_cNN and f_hi_cNN at vlo and vhi for all 32
# bands; ki_cNN, kp_cNN and f_mid_cNN at every fourth band), one pump bench run
# (pump_charge: the effective currents ii_eff_ua_cNN and ip_eff_ua_cNN, the proportional
# areas and vi's steps per event at codes 1, 2, 4, 8 and 15) and one model bench run
# (model: the pumps' droop droop_NNNNmv from near ground to VDD, the detector's reset
# pulse t_reset_ps and the preset switch r_switch_ohm), all at one corner, and writes the
# model table of that corner.
#
#   python3 benches/model/case_table.py build/signoff/bands_tt/spec/vco_bands/tt/command.log \
#       build/signoff/pc_tt/spec/pump_charge/tt/command.log \
#       build/signoff/mbench_tt/spec/model/tt/command.log [--out tests/cases/model_table_tt.txt]

import argparse
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ferband_meas import MeasureError, logparse  # noqa: E402
from benches import model_sim  # noqa: E402
from benches.pump_table import PUMP_CODES, pump_gains  # noqa: E402

BANDS = range(32)
GAIN_BANDS = range(0, 32, 4)
DELTA = 0.05                 # K_I's levels about vmid in the band bench (benches/vco_bands.py)
# vp's decay after an event with the oscillator's varactors on it, 14.6 to 16.3 ns at tt
# (docs/notes/024-pump-charge-and-loop-gain.md), against R_P·C_P = 9.3 ns drawn
TAU_P = 15e-9
# The table's offsets: the pump bench's of the run it was made from (0.1 to 2 ns), both signs, and zero
OFFSETS_PS = (100, 200, 500, 1000, 2000)
OFFSETS = tuple(sorted([-value * 1e-12 for value in OFFSETS_PS] + [0.0] + [value * 1e-12 for value in OFFSETS_PS]))
DROOP_NAME = re.compile(r"^\s*(droop_(\d{4})mv)\s*=", re.MULTILINE)
SWITCHES = re.compile(r"^model: .*; switches ([0-9.]+), ([0-9.]+), ([0-9.]+) ohm$", re.MULTILINE)


def log(message):
    print(f"case_table: {message}", flush=True)


def corner_and_vdd(path, bench):
    """Corner (and vdd where printed) from a bench's first line."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else None
    if text is None:
        raise MeasureError(f"missing {path}")
    match = re.search(rf"^{bench}: corner (\w+)(?:, vdd ([0-9.]+) V)?", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"{path}: no '{bench}: corner' line")
    return match.group(1), (float(match.group(2)) if match.group(2) else None)


def model_bench(path, vdd):
    """Droop points (V, factor), the detector's reset pulse (s) and the preset switch (ohm) of a model bench run."""
    text = Path(path).read_text(errors="replace")
    names = DROOP_NAME.findall(text)
    if len(names) < 3:
        raise MeasureError(f"{path}: {len(names)} droop_NNNNmv lines, at least 3 needed")
    values = logparse.read_figures(path, [name for name, _ in names] + ["t_reset_ps", "r_switch_ohm"])
    droop = sorted({int(millivolts) * 1e-3: values[name] for name, millivolts in names}.items())
    if droop[0][0] < 0 or droop[-1][0] > vdd + 1e-9:
        raise MeasureError(f"{path}: droop levels {droop[0][0]} to {droop[-1][0]} V outside 0..{vdd} V")
    # the preset, force_lo and force_hi switches as the bench's second line prints them
    switches = SWITCHES.findall(text)
    if len(switches) != 1:
        raise MeasureError(f"{path}: {len(switches)} 'switches A, B, C ohm' lines, one expected")
    return droop, values["t_reset_ps"] * 1e-12, values["r_switch_ohm"], tuple(map(float, switches[0]))


def band_shapes(path, vlo, vhi):
    """f at vlo and vhi for every band; f at vmid, K_I and K_P at every fourth band."""
    names = [f"f_{side}_c{band:02d}" for band in BANDS for side in ("lo", "hi")]
    names += [f"{kind}_c{band:02d}" for band in GAIN_BANDS for kind in ("ki", "kp", "f_mid")]
    values = logparse.read_figures(path, names)
    low = {band: values[f"f_lo_c{band:02d}"] * 1e6 for band in BANDS}
    high = {band: values[f"f_hi_c{band:02d}"] * 1e6 for band in BANDS}
    # the shape of each gain band: where vmid sits between the ends, and K_I across the window
    position, slope, kp = {}, {}, {}
    for band in GAIN_BANDS:
        span = high[band] - low[band]
        if span <= 0:
            raise MeasureError(f"band {band}: f at vhi {high[band]:.0f} Hz not above f at vlo {low[band]:.0f} Hz")
        position[band] = (values[f"f_mid_c{band:02d}"] * 1e6 - low[band]) / span
        slope[band] = values[f"ki_c{band:02d}"] * 1e6 * (vhi - vlo) / span
        kp[band] = values[f"kp_c{band:02d}"] * 1e6
    return low, high, position, slope, kp


def between(values, band):
    """A gain band's figure at any band: linear between gain bands, held beyond the last."""
    bands = sorted(values)
    return float(numpy.interp(band, bands, [values[gain] for gain in bands]))


def along(values, band):
    """Linear between gain bands, and along the line through the last two beyond the last."""
    bands = sorted(values)
    if band <= bands[-1]:
        return between(values, band)
    last, before = bands[-1], bands[-2]
    return values[last] + (values[last] - values[before]) * (band - last) / (last - before)


def rounded(value, digits=6):
    """A figure to `digits` significant digits, for a table that reads easily."""
    return float(f"{value:.{digits}g}")


def build(bands_log, pumps_log, model_log):
    band_corner, _ = corner_and_vdd(bands_log, "vco_bands")
    pump_corner, vdd = corner_and_vdd(pumps_log, "pump_charge")
    model_corner, model_vdd = corner_and_vdd(model_log, "model")
    if not band_corner == pump_corner == model_corner:
        raise MeasureError(f"the band run is at {band_corner}, the pump run at {pump_corner} "
                           f"and the model bench run at {model_corner}")
    if vdd is None or model_vdd is None:
        raise MeasureError(f"{pumps_log if vdd is None else model_log}: no vdd on its corner line")
    if vdd != model_vdd:
        raise MeasureError(f"the pump run is at {vdd} V and the model bench run at {model_vdd} V")
    droop, t_reset, switch_ohm, switches = model_bench(model_log, vdd)
    vlo, vmid, vhi = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd
    levels = [vlo, vmid - DELTA, vmid, vmid + DELTA, vhi]

    # Oscillator: five levels a band from f(vlo), f(vmid), K_I at vmid and f(vhi)
    low, high, position, slope, kp_gain = band_shapes(bands_log, vlo, vhi)
    f, kp = {}, {}
    for band in BANDS:
        span = high[band] - low[band]
        mid = low[band] + between(position, band) * span
        ki = between(slope, band) * span / (vhi - vlo)
        f[band] = [rounded(value, 7) for value in (low[band], mid - DELTA * ki, mid, mid + DELTA * ki, high[band])]
        kp[band] = rounded(along(kp_gain, band))
        if any(b <= a for a, b in zip(f[band], f[band][1:])):
            raise MeasureError(f"band {band}: the filled tuning curve does not rise: {f[band]}")

    # Pumps: effective currents; R_P and C_I from the same events' areas and steps
    currents = logparse.read_figures(pumps_log, [f"{kind}_eff_ua_c{code:02d}" for code in PUMP_CODES
                                                 for kind in ("ii", "ip")])
    gains = pump_gains(pumps_log)
    integral = {code: rounded(currents[f"ii_eff_ua_c{code:02d}"] * 1e-6) for code in PUMP_CODES}
    proportional = {code: rounded(currents[f"ip_eff_ua_c{code:02d}"] * 1e-6) for code in PUMP_CODES}
    rp_by_code = [area / proportional[code] for code, area in zip(gains.codes, gains.ap_v)]
    ci_by_code = [integral[code] / step for code, step in zip(gains.codes, gains.gi_v_per_s)]
    rp = rounded(float(numpy.mean(rp_by_code)), 5)
    ci = rounded(float(numpy.mean(ci_by_code)), 5)
    log(f"{band_corner}: R_P {', '.join(f'{value / 1e3:.2f}' for value in rp_by_code)} kohm by code, "
        f"C_I {', '.join(f'{value * 1e12:.3f}' for value in ci_by_code)} pF by code")

    comments = [
        f"Model table, corner {band_corner}: generated by benches/model/case_table.py; do not edit.",
        f"From vco_bands ({display(bands_log)}) and pump_charge",
        f"({display(pumps_log)}), runs of the working tree of 2026-12-23",
        f"on ef41575, and the model bench ({display(model_log)}),",
        "a run of the working tree of 2026-12-23; all three schematic.",
        "vref = vmid = 0.5 vdd, vlo = 0.3 vdd, vhi = 0.7 vdd (the bias taps).",
        "Oscillator: f at vlo and vhi measured at every band (vp = vref). The middle level is",
        "vmid, measured at every fourth band (f_mid_cNN); the levels vmid -/+ 50 mV are",
        "f(vmid) -/+ 50 mV * K_I, from K_I read over those levels (ki_cNN). At the other",
        "bands vmid's place between f(vlo) and f(vhi), and K_I over the window's span, are",
        "linear in band between the nearest fourth bands and held at band 28's beyond it.",
        "K_P at vref (kp_cNN) is linear in band between fourth bands, and along the line",
        "through bands 24 and 28 beyond band 28.",
        "Pumps: effective currents per event (ii_eff_ua_cNN, ip_eff_ua_cNN), up and dn alike,",
        "output at vmid, as charges per event: the current times the offset at each of the",
        "pump bench's offsets, none at zero offset; their up/dn mismatch and the reset pulse's",
        "charge are left out.",
        f"droop: the model bench's droop_NNNNmv, {len(droop)} levels from {droop[0][0]:.3f} to "
        f"{droop[-1][0]:.3f} V: the DC current",
        "of the direction that drives the output towards its nearer rail over its current at",
        "vmid, both pumps at the bench's code pairs; the bench holds it at 1e-3 or more, so",
        "its points at 0 V and VDD read 1e-3 where the transistors give none.",
        f"rp_ohm: the proportional area per event over two cycles (as benches/pump_table.py",
        f"takes it) over the effective charge, mean of codes {', '.join(map(str, PUMP_CODES))}:",
        f"{min(rp_by_code) / 1e3:.2f} to {max(rp_by_code) / 1e3:.2f} kohm. cp_f = tau_P / rp_ohm with tau_P = "
        f"{TAU_P * 1e9:.0f} ns, vp's decay",
        "with the oscillator on vp (note 024, tt), not R_P*C_P drawn. ci_f: effective charge over",
        f"vi's step, mean of the same codes: {min(ci_by_code) * 1e12:.3f} to {max(ci_by_code) * 1e12:.3f} pF.",
        f"t_reset_s: the model bench's t_reset_ps, {t_reset * 1e12:.2f} ps: up and dn at zero offset,",
        f"loaded by both pumps. r_switch_ohm: the model bench's r_switch_ohm, {switch_ohm:.1f} ohm,",
        "the preset switch on vi with the bias ladder's tap; the force switches, which read",
        f"{switches[1]:.0f} (force_lo) and {switches[2]:.0f} ohm (force_hi) in that run, take the same figure.",
    ]
    table = model_sim.Table(
        corner=band_corner, vdd=vdd, vref=rounded(vmid), vmid=rounded(vmid), vlo=rounded(vlo), vhi=rounded(vhi),
        ci_f=ci, cp_f=rounded(TAU_P / rp, 5),
        rp_ohm=rp, t_reset_s=rounded(t_reset), r_switch_ohm=rounded(switch_ohm), offsets=list(OFFSETS),
        integral={code: [rounded(current * offset) for offset in OFFSETS] for code, current in integral.items()},
        proportional={code: [rounded(current * offset) for offset in OFFSETS] for code, current in proportional.items()},
        droop=[(rounded(level), factor) for level, factor in droop],
        vi_level=[rounded(level) for level in levels],
        f=f, kp=kp, comments=comments)
    return table.check()


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main():
    parser = argparse.ArgumentParser(description="the model's case table from a band, a pump and a model bench run")
    parser.add_argument("bands_log", help="vco_bands command.log")
    parser.add_argument("pumps_log", help="pump_charge command.log")
    parser.add_argument("model_log", help="model bench command.log")
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases" / "model_table_tt.txt"))
    arguments = parser.parse_args()
    log(f"reading {arguments.bands_log}, {arguments.pumps_log} and {arguments.model_log}")
    table = build(arguments.bands_log, arguments.pumps_log, arguments.model_log)
    model_sim.write_table(table, arguments.out)
    model_sim.read_table(arguments.out)
    log(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"case_table: failed: {error}", file=sys.stderr)
        sys.exit(1)
