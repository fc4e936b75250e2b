"""The pump-current table by band: choosing its codes, and writing and reading its file.

Entry e serves bands 4e to 4e+3 (band[4:2]). Each entry holds an integral and a
proportional pump code (1 to 15). The codes are chosen on the loop's linear equations
(ferband_meas.pll_linear) with the oscillator's gains at both ends of the entry and the
pumps' measured gains per event at every corner.
"""

import math
import re
from dataclasses import dataclass

import numpy

from ferband_meas import pll_linear
from ferband_meas.checks import MeasureError

ENTRIES = 8
CODES = range(1, 16)
# The integral pump's least code: the static phase error is partly a charge (it grows as
# 1/I_I), and at code 2 it reached -140.2 ps of the +-150 ps limit over 20 mismatch samples at
# tt (pfd_cp, schematic; -88.9 ps without mismatch, at vlo), against -35.4 to +33.9 ps at
# code 8 at vmid. Code 3 takes a third of that charge-type part off.
LEAST_INTEGRAL = 3
BW_LOW, BW_HIGH = 1.8e6, 4.2e6      # a fifth inside the specification's 1.5 to 5 MHz
BW_AIM = 3.0e6                      # at tt
ZERO_AIM = 0.25                     # the integral zero over the crossover
PM_LEAST = 50.0                     # degrees, the specification's limit


@dataclass(frozen=True)
class Pumps:
    """The pumps' measured gains per event at one corner, at the measured codes."""
    codes: tuple                    # increasing
    ap_v: tuple                     # proportional area per phase error, ∫(vp − vref)dt / Δt (V)
    gi_v_per_s: tuple               # vi's step per phase error, Δvi / Δt (V/s) = I_I / C_I

    def at(self, code):
        """A_P and I_I/C_I at a code, linear between measured codes."""
        if not self.codes[0] <= code <= self.codes[-1]:
            raise MeasureError(f"code {code} outside the measured codes {self.codes[0]}..{self.codes[-1]}")
        return (float(numpy.interp(code, self.codes, self.ap_v)),
                float(numpy.interp(code, self.codes, self.gi_v_per_s)))


@dataclass(frozen=True)
class Corner:
    name: str
    gains: dict                     # band -> (K_I, K_P) in Hz/V, at every fourth band
    pumps: Pumps
    tau_p_s: float
    n: int = 16
    f_ref_hz: float = 60e6


def entry_bands(entry, gains):
    """The gain bands that bound entry e: its own first band and the next entry's, where measured."""
    bands = [band for band in (4 * entry, 4 * entry + 4) if band in gains]
    if 4 * entry not in gains:
        raise MeasureError(f"no oscillator gains at band {4 * entry}")
    return bands


def loop_at(corner, band, code_integral, code_proportional):
    ki, kp = corner.gains[band]
    ap, _ = corner.pumps.at(code_proportional)
    _, gi = corner.pumps.at(code_integral)
    # I_I / C_I enters as a product: C_I = 1 F with I_I = gi keeps the units
    return pll_linear.Loop(ap_v=ap, tau_p_s=corner.tau_p_s, ii_a=gi, ci_f=1.0, kp_hz_per_v=kp,
                           ki_hz_per_v=ki, n=corner.n, f_ref_hz=corner.f_ref_hz)


@dataclass(frozen=True)
class Figures:
    bandwidth_hz: float
    phase_margin_deg: float
    zero_over_crossover: float


def figures(loop):
    return Figures(pll_linear.bandwidth_hz(loop), pll_linear.phase_margin_deg(loop),
                   pll_linear.zero_hz(loop) / pll_linear.crossover_hz(loop))


def evaluate(corners, entry, code_integral, code_proportional):
    """{(corner, band): Figures} at both ends of the entry at every corner."""
    return {(corner.name, band): figures(loop_at(corner, band, code_integral, code_proportional))
            for corner in corners for band in entry_bands(entry, corner.gains)}


def cost(result, typical):
    """Distance from the aims at the typical corner: bandwidth near 3 MHz, zero near a quarter."""
    at_typical = [value for (corner, _), value in result.items() if corner == typical]
    bandwidth = math.exp(numpy.mean([math.log(value.bandwidth_hz) for value in at_typical]))
    zero = math.exp(numpy.mean([math.log(value.zero_over_crossover) for value in at_typical]))
    return abs(math.log(bandwidth / BW_AIM)) + 0.5 * abs(math.log(zero / ZERO_AIM))


def allowed(result):
    return all(BW_LOW <= value.bandwidth_hz <= BW_HIGH and value.phase_margin_deg >= PM_LEAST
               for value in result.values())


def choose(corners, typical="tt"):
    """[(code_integral, code_proportional, result)] for the 8 entries; raise where none fits."""
    if typical not in [corner.name for corner in corners]:
        raise MeasureError(f"no {typical} corner among {[corner.name for corner in corners]}")
    table = []
    for entry in range(ENTRIES):
        best = None
        for code_proportional in CODES:
            for code_integral in range(LEAST_INTEGRAL, CODES[-1] + 1):
                result = evaluate(corners, entry, code_integral, code_proportional)
                if not allowed(result):
                    continue
                score = cost(result, typical)
                if best is None or score < best[0]:
                    best = (score, code_integral, code_proportional, result)
        if best is None:
            raise MeasureError(f"entry {entry} (bands {4 * entry}-{4 * entry + 3}): no code pair holds "
                               f"{BW_LOW / 1e6:.1f}-{BW_HIGH / 1e6:.1f} MHz and {PM_LEAST:.0f} degrees "
                               f"at every corner")
        table.append(best[1:])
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
