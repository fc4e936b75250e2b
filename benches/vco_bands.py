# Oscillator band bench
#
# Supply pushing (R15) adds one transient at the band nearest 960 MHz: the supply at
# VDD + 20 mV from the operating point through the warm-up, then at VDD - 20 mV, held five
# times, 355 ns at 20 ps: 20,862, 18,115 and 21,741 points at tt, ss and ff, 75 to 80 s of
# one core each (about 1.3 core-minutes a corner, measured with other runs sharing the
# machine), against 843 to 1,070 s for the whole bench.
# The step is far faster than the corner of pb's filter (1.5 kHz): pb, held to vdd by CF,
# keeps the sources' gate-source voltage through it. With FERBAND_PUSHING_BAND=N set
# (outside CI) the bench runs the supply pushing alone at band N, and beside the step the
# pushing between two operating points (pushing_dc_*): the lower level in a run of its own
# from its own operating point, where pb sits at its DC value for that supply (one more
# run of 225 ns).

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import core_ac, oscillator, spicerun  # noqa: E402
from ferband_meas import MeasureError  # noqa: E402
from ferband_meas import rcosc  # noqa: E402
from ferband_meas.bands import band_summary  # noqa: E402

CODES = range(32)
GAIN_CODES = range(0, 32, 4)     # K_P and K_I are read at every fourth band
TARGET = 960e6
HOLD = 25e-9                     # each level
SETTLE = 15e-9                   # then ten ns, six or more cycles, are measured
WARM_UP = 200e-9                 # start-up: the frequency still moves by 1.5 % from 40 to 80 ns
# A bank bit's plates are biased through 40 kohm rppd (bank_bit), so a band change settles
# with the bit's own time constant: about 19 ns for bit 4 and 10 ns for bit 3, against 15 ns
# of SETTLE. A level that follows a change of bit 3 is held once more before it is measured,
# and one that follows a change of bit 4 twice more (65 ns, as bank_bit holds it).
EXTRA_HOLDS = {3: 1, 4: 2}
STEP = 20e-12                    # 50 points a cycle at 1 GHz
DELTA = 0.05
EQUATION_CODES = (0, 16, 31)   # top, middle and bottom bands: the equation beside the transient
# Supply pushing: VDD +- 20 mV. After a supply step the frequency settles with a time
# constant near 15 ns at tt (the varactor gates' and bank plates' bias RCs): 2.8, 0.45 and
# 0.09 MHz short of its final value in the first three holds, of a 14 MHz step. The lower
# level is held five times; the last hold is read and the change from the hold before it
# is printed as pushing_settle_pct, a share of the step.
PUSH_DELTA = 0.02
PUSH_HOLDS = 5


def extra_holds(before, after):
    """Levels held once more after a band change from code before to code after."""
    changed = before ^ after
    return max((count for bit, count in EXTRA_HOLDS.items() if changed >> bit & 1), default=0)


def settled_frequencies(env, name, levels):
    """Frequency at each level, each band change given time for its plates' bias to settle."""
    held = []
    read = []                    # where each level's own (last) hold lies among the held
    for index, level in enumerate(levels):
        extra = extra_holds(levels[index - 1].band, level.band) if index else 0
        held += [level] * (extra + 1)
        read.append(len(held) - 1)
    measured = oscillator.frequencies(env, name, held, HOLD, SETTLE, STEP, WARM_UP)
    return [measured[position] for position in read]


def main():
    env = spicerun.Environment.from_signoff()
    vdd = env.vdd
    if os.environ.get("FERBAND_PUSHING_BAND"):
        band = int(os.environ["FERBAND_PUSHING_BAND"])
        print(f"vco_bands: corner {env.corner}, supply pushing alone at band {band}", flush=True)
        pushing(env, band, dc=True)
        return
    vlo, vmid, vhi, vref = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd, 0.5 * vdd
    print(f"vco_bands: corner {env.corner}, 32 bands at vlo and vhi, gains at bands {list(GAIN_CODES)}",
          flush=True)

    # Every band at vlo, then every band at vhi, from the lowest band up. The oscillator
    # settles slowly after a vi step (docs/notes/013), so vi moves once and the level after
    # that move is held twice.
    order = list(reversed(CODES))
    levels = [oscillator.Level(code, vlo, vref) for code in order]
    levels += [oscillator.Level(order[0], vhi, vref)]
    levels += [oscillator.Level(code, vhi, vref) for code in order]
    measured = settled_frequencies(env, "bands", levels)
    at_vlo = dict(zip(order, measured[:len(order)]))
    at_vhi = dict(zip(order, measured[len(order) + 1:]))
    f_lo = [at_vlo[code] / 1e6 for code in CODES]
    f_hi = [at_vhi[code] / 1e6 for code in CODES]
    for code in CODES:
        print(f"f_lo_c{code:02d} = {f_lo[code]:.3f}")
        print(f"f_hi_c{code:02d} = {f_hi[code]:.3f}")

    # K_I at vmid and K_P at vref
    levels = []
    for code in GAIN_CODES:
        levels += [oscillator.Level(code, vmid - DELTA, vref), oscillator.Level(code, vmid + DELTA, vref),
                   oscillator.Level(code, vmid, vref - DELTA), oscillator.Level(code, vmid, vref + DELTA)]
    measured = settled_frequencies(env, "gains", levels)
    gains = {}
    for index, code in enumerate(GAIN_CODES):
        low_i, high_i, low_p, high_p = measured[4 * index:4 * index + 4]
        ki = (high_i - low_i) / (2 * DELTA) / 1e6
        kp = (high_p - low_p) / (2 * DELTA) / 1e6
        mid = (low_p + high_p) / 2 / 1e6
        gains[code] = (ki, kp, mid)
        print(f"ki_c{code:02d} = {ki:.2f}")
        print(f"kp_c{code:02d} = {kp:.2f}")
        print(f"f_mid_c{code:02d} = {mid:.3f}")

    fmin, fmax, overlap = band_summary(f_lo, f_hi)
    print(f"fmin_mhz = {fmin:.2f}")
    print(f"fmax_mhz = {fmax:.2f}")
    print(f"overlap_steps = {overlap:.3f}")
    near = min(GAIN_CODES, key=lambda code: abs(gains[code][2] - TARGET / 1e6))
    print(f"ki_mhz_per_v = {gains[near][0]:.2f}")
    print(f"kp_mhz_per_v = {gains[near][1]:.2f}")
    print(f"gain_band = {near}")
    # R11: vi's least half-span over vlo..vhi, and the bank's largest step (centre to centre)
    spans = [(f_hi[code] - f_lo[code]) / (f_hi[code] + f_lo[code]) * 100 for code in CODES]
    centres = [(f_hi[code] + f_lo[code]) / 2 for code in CODES]
    steps = [(centres[code] - centres[code + 1]) / centres[code + 1] * 100 for code in CODES[:-1]]
    narrow = min(CODES, key=lambda code: spans[code])
    widest = max(CODES[:-1], key=lambda code: steps[code])
    print(f"span_min_pct = {spans[narrow]:.2f}")
    print(f"span_min_band = {narrow}")
    print(f"step_max_pct = {steps[widest]:.2f}")
    print(f"step_max_band = {widest}")
    print(f"step_max_over_span = {steps[widest] / spans[narrow]:.3f}")

    # The design equations beside the transient: R, C, R1_eff and Cp read port by port at
    # the operating point, at the simulated frequency (R5, R6, R7). R1_eff and R2_eff are the
    # real parts of the admittance at out and at g; C1/C2 shows how near C1 = C2 the band is.
    worst = 0.0
    at_mid = {}
    for code in EQUATION_CODES:
        for label, vi, simulated in (("lo", vlo, at_vlo[code]), ("hi", vhi, at_vhi[code])):
            filter_, gm = core_ac.filter_at(env, f"eq_c{code:02d}_{label}", code, vi, vref, simulated)
            predicted = rcosc.frequency(filter_)
            error = (predicted / simulated - 1) * 100
            worst = max(worst, error, key=abs)
            print(f"eq_f_c{code:02d}_{label}_mhz = {predicted / 1e6:.2f}")
            print(f"eq_err_c{code:02d}_{label}_pct = {error:.2f}")
            print(f"eq_g_c{code:02d}_{label} = {rcosc.loop_gain(gm, filter_):.3f}")
            print(f"r2_over_r1_eff_c{code:02d}_{label} = {filter_.r2 / filter_.r1:.3f}")
            print(f"c1_over_c2_c{code:02d}_{label} = {filter_.c1 / filter_.c2:.3f}")
        # C1 = C2 is kept at vmid, where the varactors sit mid-step
        filter_, _ = core_ac.filter_at(env, f"eq_c{code:02d}_mid", code, vmid, vref,
                                       (at_vlo[code] * at_vhi[code]) ** 0.5)
        print(f"c1_over_c2_c{code:02d}_mid = {filter_.c1 / filter_.c2:.3f}")
        at_mid[code] = filter_
    print(f"eq_err_max_pct = {worst:.2f}")
    # R9: the bank's capacitance ratio, bottom band over top band, C1 and C2 at vmid
    top, bottom = at_mid[EQUATION_CODES[0]], at_mid[EQUATION_CODES[-1]]
    print(f"bank_c1_ratio = {bottom.c1 / top.c1:.3f}")
    print(f"bank_c2_ratio = {bottom.c2 / top.c2:.3f}")
    pushing(env, near)


def pushing(env, band, dc=False):
    """Supply pushing at band: f at VDD + PUSH_DELTA and VDD - PUSH_DELTA, slope in MHz/V.

    On the chip vi is held by C_I against ground, so it stays at vmid of the nominal supply;
    vp is held at vref, VDD/2 of each supply. Everything that the chip supplies from VDD
    moves with it: the core, the bias cell and its taps, the buffer, the divider, the
    serializer's clock input, the enable and the band bits (oscillator.deck).
    With dc, the lower level is also run from its own operating point, as the upper level
    is at the start of the step's run, and the slope between the two is pushing_dc.
    """
    vdd = env.vdd
    vmid = 0.5 * vdd
    high, low = vdd + PUSH_DELTA, vdd - PUSH_DELTA
    levels = [oscillator.Level(band, vmid, high / 2, high)]
    levels += [oscillator.Level(band, vmid, low / 2, low)] * PUSH_HOLDS
    measured = oscillator.frequencies(env, "pushing", levels, HOLD, SETTLE, STEP, WARM_UP)
    f_high, f_low = measured[0], measured[-1]
    settle = abs(measured[-1] - measured[-2]) / abs(f_high - f_low) * 100
    print(f"pushing_band = {band}")
    print(f"pushing_f_lo_mhz = {f_low / 1e6:.3f}")
    print(f"pushing_f_hi_mhz = {f_high / 1e6:.3f}")
    print(f"pushing_mhz_per_v = {(f_high - f_low) / (2 * PUSH_DELTA) / 1e6:.2f}")
    print(f"pushing_settle_pct = {settle:.2f}")
    if dc:
        (f_low_dc,) = oscillator.frequencies(env, "pushing_dc", [oscillator.Level(band, vmid, low / 2, low)],
                                             HOLD, SETTLE, STEP, WARM_UP)
        print(f"pushing_dc_f_lo_mhz = {f_low_dc / 1e6:.3f}")
        print(f"pushing_dc_mhz_per_v = {(f_high - f_low_dc) / (2 * PUSH_DELTA) / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"vco_bands: failed: {error}", file=sys.stderr)
        sys.exit(1)
