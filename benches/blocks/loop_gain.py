# Loop gain of the oscillator core with its own transconductor and with candidates in its place
#
# At the top band (code 0, every bank bit off), vi = 0.7 VDD and vp = 0.5 VDD: the loop broken
# at the transconductor's gates gives G and f0 (core_ac.open_loop); the filter read port by
# port at that f0 gives the design equation's G and f0 (core_ac.filter_at, rcosc). The
# product's pair XMN1/XMN2 on its sources XMSP/XMSN is measured in place; each candidate of
# gm_candidates.spice replaces those four devices and is broken the same way.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import core_ac, spicerun  # noqa: E402
from ferband_meas import MeasureError, rcosc  # noqa: E402

BAND = 0
LIBRARY = ROOT / "benches" / "blocks" / "gm_candidates.spice"
CANDIDATES = [
    ("pair", None),                                                  # the product: NMOS pair on PMOS sources
    ("inv_tail", core_ac.Transconductor("gm_inv_tail", LIBRARY)),    # first cut: CMOS inverters on a PMOS tail
    ("cmos_pair", core_ac.Transconductor("gm_cmos_pair", LIBRARY)),  # CMOS pair on the supply, no tail
]
AGREEMENT = 0.05         # the equation's G against the broken loop's


def percent(value, reference):
    return (value - reference) / reference * 100


def main():
    env = spicerun.Environment.from_signoff()
    vi, vp = 0.7 * env.vdd, 0.5 * env.vdd
    print(f"loop_gain: corner {env.corner}, band {BAND}, vi {vi:.3f} V, vp {vp:.3f} V, "
          f"candidates {', '.join(label for label, _ in CANDIDATES)}", flush=True)
    apart = []
    for label, transconductor in CANDIDATES:
        run = label.replace("_", "")
        f0, gain = core_ac.open_loop(env, f"open{run}", BAND, vi, vp, transconductor=transconductor)
        if not (gain > 0 and f0 > 0):
            raise MeasureError(f"{label}: broken loop gives G = {gain} at f0 = {f0}")
        load, gm = core_ac.filter_at(env, f"ports{run}", BAND, vi, vp, f0, transconductor=transconductor)
        current = core_ac.supply_current(env, f"supply{run}", BAND, vi, vp, transconductor=transconductor)
        gain_eq, f0_eq = rcosc.loop_gain(gm, load), rcosc.frequency(load)
        print(f"g_{label} = {gain:.4f}")
        print(f"f0_mhz_{label} = {f0 / 1e6:.2f}")
        print(f"gf0_ghz_{label} = {gain * f0 / 1e9:.4f}")
        print(f"icore_ma_{label} = {current * 1e3:.3f}")
        print(f"gm_ms_{label} = {gm * 1e3:.3f}")
        print(f"c1_ff_{label} = {load.c1 * 1e15:.1f}")
        print(f"c2_ff_{label} = {load.c2 * 1e15:.1f}")
        print(f"cp_ff_{label} = {load.cp * 1e15:.1f}")
        print(f"r1_ohm_{label} = {load.r1:.2f}")
        print(f"r2_ohm_{label} = {load.r2:.2f}")
        print(f"g_eq_{label} = {gain_eq:.4f}")
        print(f"f0_eq_mhz_{label} = {f0_eq / 1e6:.2f}")
        print(f"g_eq_diff_pct_{label} = {percent(gain_eq, gain):.2f}")
        print(f"f0_eq_diff_pct_{label} = {percent(f0_eq, f0):.2f}")
        if label == "pair":
            print(f"r2_over_r1_{label} = {load.r2 / load.r1:.3f}")
        if abs(gain_eq - gain) > AGREEMENT * gain:
            apart.append(f"{label} ({percent(gain_eq, gain):+.1f} %)")
        sys.stdout.flush()
    if apart:
        raise MeasureError(f"the equation's G is more than {AGREEMENT:.0%} from the broken loop's for "
                           + ", ".join(apart))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"loop_gain: failed: {error}", file=sys.stderr)
        sys.exit(1)
