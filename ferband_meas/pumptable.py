"""The pump-current table by band: choosing its codes, and writing and reading its file.

Entry e serves bands 4e to 4e+3 (band[4:2]). Each entry holds an integral and a
proportional pump code (1 to 15). The codes are chosen on the sampled loop
(ferband_meas.sampled_loop) with the oscillator's gains at the bands of the entry and the
pumps' charge per event, measured with the oscillator on vp and vi, at every corner. The
band bench measures K_I and K_P at every fourth band, and gains_at fills in the others.

The rule: of the pairs with integral code LEAST_INTEGRAL or more whose closed-loop -3 dB
lies in BW_LOW to BW_HIGH and whose phase margin is PM_LEAST or more at every band of the
entry at every corner where the loop can lock there (the band's range over vlo..vhi meets
900 to 1000 MHz; an entry that locks nowhere is held at its first and last band at every
corner), keep the one whose least -3 dB at the typical corner is widest (over every checked
corner where the entry does not lock at the typical one); at equal width, the one with the
larger least phase margin. Where no pair meets PM_LEAST, the entry keeps the pair in the band
window with the largest least margin, if that reaches the specification's 50 degrees, and the
generated file says so; otherwise the choice fails.
"""

import math
import re
from dataclasses import dataclass

import numpy

from ferband_meas import logparse, sampled_loop
from ferband_meas.checks import MeasureError

ENTRIES = 8
CODES = range(1, 16)
# The integral pump's least code: the static phase error is partly a charge (it grows as
# 1/I_I), and at code 2 it reached -140.2 ps of the +-150 ps limit over 20 mismatch samples at
# tt (pfd_cp, schematic; -88.9 ps without mismatch, at vlo), against -35.4 to +33.9 ps at
# code 8 at vmid. Code 3 takes a third of that charge-type part off.
LEAST_INTEGRAL = 3
BW_LOW = 1.8e6                      # a fifth inside the specification's 1.5 MHz
BW_LIMIT = 4.2e6                    # a fifth inside its 5 MHz
# An allowance for the prediction's error against the transistors' own step. At tt, band
# 13, codes 4/11 it reads 4.72 MHz where the sampled fit to the loop bench's transistor step
# reads 4.37 MHz (note 043), high and so on the safe side; the figures it is built from
# scatter by up to 2.5 % between codes (R_P, tau_P, C_I), and K_I and K_P are read at vmid and
# vref, not at the locked vi. 5 % is an estimate; the ceiling keeps that much under BW_LIMIT.
GUARD = 0.05
BW_HIGH = BW_LIMIT / (1 + GUARD)
PM_LEAST = 55.0                     # degrees: the specification's 50 and 5 for the prediction
PM_SPEC = 50.0                      # the specification's least phase margin
GAIN_BANDS = range(0, 32, 4)        # the band bench's K_I and K_P
PUMP_CODES = (1, 2, 4, 8, 15)       # the pump bench's codes
BANDS = 32
LOCK_LOW, LOCK_HIGH = 900e6, 1000e6  # the output at a 56.25 to 62.5 MHz reference


@dataclass(frozen=True)
class Pumps:
    """The pumps and the filter at one corner, from the pump bench with the oscillator on vp and vi."""
    codes: tuple                    # measured codes, increasing
    gp_a: tuple                     # proportional pump's charge per event per second of offset (A)
    gi_a: tuple                     # integral pump's
    rp_ohm: float                   # vp's whole area per event over its charge
    tau_p_s: float                  # vp's decay
    ci_f: float                     # the integral pump's charge over vi's step
    reset_s: float = 0.0            # the detector's reset pulse: the charge's arrival in the cycle

    def __post_init__(self):
        if len(self.codes) < 2 or len(self.gp_a) != len(self.codes) or len(self.gi_a) != len(self.codes):
            raise MeasureError(f"pumps: {len(self.codes)} codes, {len(self.gp_a)} and {len(self.gi_a)} gains")
        if any(b <= a for a, b in zip(self.codes, self.codes[1:])):
            raise MeasureError(f"pumps: codes {self.codes} do not rise")
        for name in ("gp_a", "gi_a"):
            values = getattr(self, name)
            if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
                raise MeasureError(f"pumps: {name} {values} must be positive numbers")
            if any(b <= a for a, b in zip(values, values[1:])):
                raise MeasureError(f"pumps: {name} {values} does not rise with the code")
        for name in ("rp_ohm", "tau_p_s", "ci_f"):
            value = getattr(self, name)
            if not (isinstance(value, float) and math.isfinite(value) and value > 0):
                raise MeasureError(f"pumps: {name} must be a positive number, not {value!r}")
        if not (isinstance(self.reset_s, float) and math.isfinite(self.reset_s) and self.reset_s >= 0):
            raise MeasureError(f"pumps: reset_s must be zero or positive, not {self.reset_s!r}")

    def at(self, code):
        """g_P and g_I (A) at a code, linear between measured codes."""
        if not self.codes[0] <= code <= self.codes[-1]:
            raise MeasureError(f"code {code} outside the measured codes {self.codes[0]}..{self.codes[-1]}")
        return float(numpy.interp(code, self.codes, self.gp_a)), float(numpy.interp(code, self.codes, self.gi_a))

    @property
    def ap_v(self):
        """vp's whole area per second of offset (V) at each measured code: g_P R_P."""
        return tuple(gain * self.rp_ohm for gain in self.gp_a)

    @property
    def gi_v_per_s(self):
        """vi's step per second of offset (V/s) at each measured code: g_I / C_I."""
        return tuple(gain / self.ci_f for gain in self.gi_a)


@dataclass(frozen=True)
class Corner:
    name: str
    gains: dict                     # band -> (K_I, K_P) in Hz/V, at every fourth band
    pumps: Pumps
    ranges: dict = None             # band -> (f at vlo, f at vhi) in Hz, every band; None: every band locks
    n: int = 16
    f_ref_hz: float = 60e6


def pumps_from_log(path_or_text, codes=PUMP_CODES):
    """Pumps from a pump_charge log: gp_ua_cNN, gi_ua_cNN at each code, rp_kohm, tau_p_ns, ci_pf, reset_ps."""
    names = [f"{kind}_ua_c{code:02d}" for code in codes for kind in ("gp", "gi")]
    names += ["rp_kohm", "tau_p_ns", "ci_pf", "reset_ps"]
    values = logparse.read_figures(path_or_text, names)
    return Pumps(tuple(codes), tuple(values[f"gp_ua_c{code:02d}"] * 1e-6 for code in codes),
                 tuple(values[f"gi_ua_c{code:02d}"] * 1e-6 for code in codes),
                 values["rp_kohm"] * 1e3, values["tau_p_ns"] * 1e-9, values["ci_pf"] * 1e-12,
                 values["reset_ps"] * 1e-12)


def oscillator_from_log(path_or_text, bands=GAIN_BANDS):
    """{band: (K_I, K_P)} in Hz/V from a vco_bands log (ki_cNN at vmid, kp_cNN at vref, MHz/V)."""
    names = [f"{kind}_c{band:02d}" for band in bands for kind in ("ki", "kp")]
    values = logparse.read_figures(path_or_text, names)
    gains = {}
    for band in bands:
        ki, kp = values[f"ki_c{band:02d}"] * 1e6, values[f"kp_c{band:02d}"] * 1e6
        if not (ki > 0 and kp > 0):
            raise MeasureError(f"band {band}: K_I {ki:.4g} and K_P {kp:.4g} Hz/V must be above zero")
        gains[band] = (ki, kp)
    return gains


def ranges_from_log(path_or_text):
    """{band: (f at vlo, f at vhi)} in Hz for every band from a vco_bands log (f_lo_cNN, f_hi_cNN, MHz)."""
    names = [f"f_{side}_c{band:02d}" for band in range(BANDS) for side in ("lo", "hi")]
    values = logparse.read_figures(path_or_text, names)
    ranges = {}
    for band in range(BANDS):
        low, high = values[f"f_lo_c{band:02d}"] * 1e6, values[f"f_hi_c{band:02d}"] * 1e6
        if not 0 < low < high:
            raise MeasureError(f"band {band}: f at vlo {low:.4g} Hz and at vhi {high:.4g} Hz: not a rising range")
        ranges[band] = (low, high)
    return ranges


def entry_bands(entry):
    """The bands of entry e, first to last."""
    if not 0 <= entry < ENTRIES:
        raise MeasureError(f"entry {entry} outside 0..{ENTRIES - 1}")
    return list(range(4 * entry, 4 * entry + 4))


def locks(corner, band):
    """Whether the loop can lock at a band at this corner: its range over vlo..vhi meets LOCK_LOW..LOCK_HIGH."""
    if corner.ranges is None:
        return True
    if band not in corner.ranges:
        raise MeasureError(f"{corner.name}: no range for band {band}")
    low, high = corner.ranges[band]
    return low <= LOCK_HIGH and high >= LOCK_LOW


def checked(corners, entry):
    """The (corner, band) pairs at which an entry's codes are held to the window: every band of
    the entry at every corner where it can lock; where it locks at no corner, its first and last
    band at every corner."""
    bands = entry_bands(entry)
    points = [(corner, band) for corner in corners for band in bands if locks(corner, band)]
    return points or [(corner, band) for corner in corners for band in (bands[0], bands[-1])]


def gains_at(gains, band):
    """(K_I, K_P) at a band: measured, or geometric between the measured bands on either side, or
    beyond the last measured band along the ratio of the last two (both fall by a near-constant
    ratio a band, so a straight line would sit above them between and below them beyond)."""
    measured = sorted(gains)
    if band in gains:
        return gains[band]
    if len(measured) < 2 or band < measured[0]:
        raise MeasureError(f"no oscillator gains at or below band {band} (measured: {measured})")
    below = max(known for known in measured if known < band)
    above = [known for known in measured if known > band]
    if above:
        low, high = below, above[0]
    else:
        low, high = measured[-2], measured[-1]
    share = (band - low) / (high - low)
    return tuple(first * (last / first) ** share for first, last in zip(gains[low], gains[high]))


def loop_at(corner, band, code_integral, code_proportional):
    """The sampled loop's gains at a band and code pair."""
    ki, kp = gains_at(corner.gains, band)
    pumps = corner.pumps
    gp, _ = pumps.at(code_proportional)
    _, gi = pumps.at(code_integral)
    return sampled_loop.from_charges(gp, pumps.rp_ohm, pumps.tau_p_s, gi, pumps.ci_f, kp, ki, corner.n,
                                     corner.f_ref_hz, lag_s=pumps.reset_s)


@dataclass(frozen=True)
class Figures:
    bandwidth_hz: float
    phase_margin_deg: float


def figures(gains):
    return Figures(sampled_loop.bandwidth_hz(gains), sampled_loop.phase_margin_deg(gains))


def evaluate(corners, entry, code_integral, code_proportional):
    """{(corner, band): Figures} at the entry's checked bands and corners."""
    return {(corner.name, band): figures(loop_at(corner, band, code_integral, code_proportional))
            for corner, band in checked(corners, entry)}


def in_window(result):
    return all(BW_LOW <= value.bandwidth_hz <= BW_HIGH for value in result.values())


def least_margin(result):
    return min(value.phase_margin_deg for value in result.values())


def allowed(result):
    return in_window(result) and least_margin(result) >= PM_LEAST


def short_of_margin(result):
    """Whether an entry's pair was kept short of PM_LEAST (choose's second rule)."""
    return least_margin(result) < PM_LEAST


def rank(result, typical):
    """Larger is better: the least -3 dB at the typical corner (at every checked corner where the
    entry does not lock at the typical one), then the least phase margin."""
    at_typical = [value.bandwidth_hz for (name, _), value in result.items() if name == typical]
    return (min(at_typical or [value.bandwidth_hz for value in result.values()]), least_margin(result))


def choose(corners, typical="tt"):
    """[(code_integral, code_proportional, result)] for the 8 entries; raise where none fits.

    A pair whose loop has no -3 dB or crossover (MeasureError from the sampled loop) is not
    allowed. Where no pair is allowed, the entry keeps the pair in the window with the largest
    least phase margin, provided that it reaches the specification's PM_SPEC, and
    short_of_margin marks it; where none does, the entry fails.
    """
    if typical not in [corner.name for corner in corners]:
        raise MeasureError(f"no {typical} corner among {[corner.name for corner in corners]}")
    table = []
    for entry in range(ENTRIES):
        candidates = []
        for code_proportional in CODES:
            for code_integral in range(LEAST_INTEGRAL, CODES[-1] + 1):
                try:
                    result = evaluate(corners, entry, code_integral, code_proportional)
                except MeasureError:
                    continue
                if in_window(result):
                    candidates.append((code_integral, code_proportional, result))
        fitting = [candidate for candidate in candidates if allowed(candidate[2])]
        if fitting:
            table.append(max(fitting, key=lambda candidate: rank(candidate[2], typical)))
            continue
        best = max(candidates, key=lambda candidate: (least_margin(candidate[2]), rank(candidate[2], typical)),
                   default=None)
        if best is None or least_margin(best[2]) < PM_SPEC:
            raise MeasureError(f"entry {entry} (bands {4 * entry}-{4 * entry + 3}): no code pair holds "
                               f"{BW_LOW / 1e6:.1f}-{BW_HIGH / 1e6:.2f} MHz with {PM_SPEC:.0f} degrees or more "
                               f"at every checked band and corner")
        table.append(best)
    return table


ARRAY = re.compile(r"localparam\s+logic\s+\[3:0\]\s+(PUMP_CODE_[IP])\s+\[0:7\]\s*=\s*'\{([^}]*)\}\s*;")
ELEMENT = re.compile(r"^\s*4'd(\d+)\s*$")


def render(table, header_lines):
    """The SystemVerilog include that the register block takes its reset values from."""
    lines = [f"// {line}" if line else "//" for line in header_lines]
    integral = ", ".join(f"4'd{code_integral}" for code_integral, _, _ in table)
    proportional = ", ".join(f"4'd{code_proportional}" for _, code_proportional, _ in table)
    lines += [f"localparam logic [3:0] PUMP_CODE_I [0:7] = '{{{integral}}};",
              f"localparam logic [3:0] PUMP_CODE_P [0:7] = '{{{proportional}}};", ""]
    return "\n".join(lines)


def read(text):
    """(integral codes, proportional codes) of the 8 entries from the include's text."""
    found = {}
    for match in ARRAY.finditer(text):
        name, body = match.groups()
        if name in found:
            raise MeasureError(f"{name} is given twice")
        codes = []
        for element in body.split(","):
            number = ELEMENT.match(element)
            if not number:
                raise MeasureError(f"{name}: cannot read {element.strip()!r}")
            codes.append(int(number.group(1)))
        if len(codes) != ENTRIES or not all(code in CODES for code in codes):
            raise MeasureError(f"{name}: expected {ENTRIES} codes of 1 to 15, read {codes}")
        found[name] = codes
    missing = {"PUMP_CODE_I", "PUMP_CODE_P"} - set(found)
    if missing:
        raise MeasureError("the pump table has no " + " or ".join(sorted(missing)))
    return found["PUMP_CODE_I"], found["PUMP_CODE_P"]


def codes_for_band(text, band):
    """The (integral, proportional) codes that the table gives a band."""
    if not (isinstance(band, int) and 0 <= band <= 31):
        raise MeasureError(f"band must be 0 to 31, not {band!r}")
    integral, proportional = read(text)
    return integral[band >> 2], proportional[band >> 2]
