# Oscillator band bench

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import oscillator, spicerun  # noqa: E402
from ferband_meas import MeasureError  # noqa: E402
from ferband_meas.bands import band_summary  # noqa: E402

CODES = range(32)
GAIN_CODES = range(0, 32, 4)     # K_P and K_I are read at every fourth band
TARGET = 960e6
HOLD = 25e-9                     # each level
SETTLE = 15e-9                   # then ten ns, six or more cycles, are measured
WARM_UP = 200e-9                 # start-up: the frequency still moves by 1.5 % from 40 to 80 ns
STEP = 20e-12                    # 50 points a cycle at 1 GHz
DELTA = 0.05


def main():
    env = spicerun.Environment.from_signoff()
    vdd = env.vdd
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
    measured = oscillator.frequencies(env, "bands", levels, HOLD, SETTLE, STEP, WARM_UP)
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
    measured = oscillator.frequencies(env, "gains", levels, HOLD, SETTLE, STEP, WARM_UP)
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
    span = min((f_hi[code] - f_lo[code]) / (f_hi[code] + f_lo[code]) * 100 for code in CODES)
    print(f"span_min_pct = {span:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"vco_bands: failed: {error}", file=sys.stderr)
        sys.exit(1)
