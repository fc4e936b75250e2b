# The budget's baseband gains against pushing at the budget's own bias
#
# The budget (budget/run.py) turns a slow source into frequency through the impulse
# sensitivity's mean times the source's transconductance into each filter node
# (budget/oscillator_noise.frequency_gain). Here the same sources are stepped at DC and the
# frequency change is read, at the band, vi and vref of the 60 MHz lock that a model bench
# run printed (FERBAND_BUDGET_FROM, its command.log, as the budget alone takes it):
#   pb        the PMOS sources' shared gate, held by a source at its operating point, +- PB_STEP
#   gate_outp the gate of outp's source alone (moved off pb onto its own node), +- GATE_STEP:
#             the budget's flicker term for that device (its gate noise through its gm)
#   i_outp    a DC current into outp, +- CURRENT_STEP: the ISF's mean at out
#   i_gp      a DC current into gp, +- CURRENT_STEP: the ISF's mean at g (gp's step settles
#             with a tail of about 12 ns, read as i_gp_settle_pct)
# Two transients alike but for the steps (the second's sources scaled to zero) read the
# frequency in the same windows; their difference cancels the core's slow drift after its
# start (docs/notes/050). Each level is held HOLD; its last READ is read, and the READ before
# that gives the settling (<case>_settle_pct of the step's change). The gain is the change
# between + and - over twice the step, so the curvature cancels.
#
# Cost: one operating point and two transients of 608 ns at 10 ps side by side (60,763
# points each; 5 to 6 minutes at tt and ss with other runs sharing the machine).

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import core_ac, oscillator, spicerun  # noqa: E402
from budget import run as budget_run  # noqa: E402
from ferband_meas import MeasureError, edges  # noqa: E402

PB = "xvco.pb"
PB_STEP = 4e-3               # V: about 0.7 % of the sources' current, as pb_noise's draw
GATE_STEP = 4e-3             # V
CURRENT_STEP = 40e-6         # A: about 1 % of one side's current
WARM_UP = 120e-9
HOLD = 60e-9                 # the varactor gates' and bank nodes' RCs, 5 to 15 ns
READ = 25e-9
STEP = 10e-12
CORE = "vco_core_gate"


@dataclass(frozen=True)
class Case:
    name: str
    step: float
    unit: str                # "V" or "A"


CASES = (Case("pb", PB_STEP, "V"), Case("gate_outp", GATE_STEP, "V"),
         Case("i_outp", CURRENT_STEP, "A"), Case("i_gp", CURRENT_STEP, "A"))


def split_gate(subckt):
    """vco_core as vco_core_gate, outp's current source(s) with their gate on a new port pbs.

    The sources are found by their wiring (core_ac.current_sources), so the schematic's XMSP
    and the extracted core's device(s) on outp are moved alike.
    """
    moved = {name for name, side in core_ac.current_sources(subckt) if side == "outp"}
    if not moved:
        raise MeasureError("no current source on outp")

    def replace(line):
        words = line.split()
        if words and words[0] in moved:
            words[2] = "pbs"
            return [" ".join(words)]
        return [line]

    return core_ac.variant(subckt, CORE, ["pbs"], [], replace), sorted(moved)


def levels(cases):
    """Each case's +step then -step, one level each: [(case, sign), ...]."""
    return [(case, sign) for case in cases for sign in (+1, -1)]


def sources(cases, spans, scale, pb_v):
    """PWL sources for every case over the levels; scale 0 gives the reference run's."""
    order = levels(cases)

    def value(name):
        return [scale * sign * case.step if case.name == name else 0.0 for case, sign in order]

    def pwl(values, offset=0.0):
        points = []
        for (start, end), level in zip(spans, values):
            points += [(start, offset + level), (end, offset + level)]
        return "pwl(" + " ".join(f"{t:.6e} {v:.7e}" for t, v in points) + ")"

    return "\n".join([
        "* pb held at its operating point, stepped in its own levels",
        f"vf_pb {PB} 0 {pwl(value('pb'), pb_v)}",
        "* outp's source gate: pb plus its step",
        f"vsg pbs {PB} {pwl(value('gate_outp'))}",
        "* DC currents into outp and gp",
        f"ii_outp 0 outp {pwl(value('i_outp'))}",
        f"ii_gp 0 xvco.gp {pwl(value('i_gp'))}",
    ])


def deck(env, lock, core_file, cases, scale, pb_v):
    spans = oscillator.windows(len(levels(cases)), HOLD, WARM_UP)
    body, stop = oscillator.deck(env, [oscillator.Level(lock.band, lock.vi, lock.vref)] * len(spans), HOLD, WARM_UP)
    instance = next(line for line in body.splitlines() if line.startswith("xvco "))
    body = body.replace(instance, instance.replace(" vco_core", f" pbs {CORE}"))
    return f".include {core_file}\n{body}\n{sources(cases, spans, scale, pb_v)}\n", spans, stop


def window_frequency(time_axis, differential, start, end):
    inside = (time_axis >= start) & (time_axis <= end)
    return edges.frequency(time_axis[inside], differential[inside], 0.0, "rise")


def read_changes(runs, spans, cases):
    """{case: (gain per unit, settle share)} from the stepped and reference runs' frequencies.

    runs: {"stepped": (t, v), "reference": (t, v)}; the change in a window is the stepped
    run's frequency less the reference's there.
    """
    order = levels(cases)
    if len(spans) != len(order):
        raise MeasureError(f"{len(spans)} levels for {len(order)} steps")
    change, before = [], []
    for start, end in spans:
        now, early = [], []
        for name in ("stepped", "reference"):
            t, v = runs[name]
            now.append(window_frequency(t, v, end - READ, end))
            early.append(window_frequency(t, v, end - 2 * READ, end - READ))
        change.append(now[0] - now[1])
        before.append(early[0] - early[1])
    result = {}
    for index, case in enumerate(cases):
        high, low = 2 * index, 2 * index + 1
        if order[high] != (case, 1) or order[low] != (case, -1):
            raise MeasureError("levels out of order")
        step = change[high] - change[low]
        if step == 0:
            raise MeasureError(f"{case.name}: no frequency change")
        settle = max(abs(change[high] - before[high]), abs(change[low] - before[low])) / abs(step)
        result[case.name] = (step / (2 * case.step), settle, change[high], change[low])
    return result


def pb_operating_point(env, lock):
    body, _ = oscillator.deck(env, [oscillator.Level(lock.band, lock.vi, lock.vref)], HOLD, WARM_UP)
    values = spicerun.printed(env, "gains_op", body, f"op\nlet pb_v = v({PB})\nprint pb_v", ["pb_v"])
    return values["pb_v"]


def main():
    env = spicerun.Environment.from_signoff()
    source = os.environ.get("FERBAND_BUDGET_FROM")
    if not source:
        raise MeasureError("FERBAND_BUDGET_FROM (a model bench's command.log) is not set")
    lock = budget_run.lock_from_log(source)
    print(f"budget_gains: corner {env.corner}, band {lock.band}, vi {lock.vi:.4f} V, vp {lock.vref:.4f} V "
          f"(the 60 MHz lock of {source})", flush=True)
    core, moved = split_gate(core_ac.core_subckt(env))
    core_file = env.folder / f"{CORE}.spice"
    core_file.write_text(core + "\n")
    print(f"budget_gains: outp's source gate moved off pb: {', '.join(moved)}", flush=True)
    pb_v = pb_operating_point(env, lock)
    print(f"pb_v = {pb_v:.6f}")

    saves = "v(outp) v(outn)"
    calls = []
    for name, scale in (("gains_stepped", 1.0), ("gains_reference", 0.0)):
        body, spans, stop = deck(env, lock, core_file, CASES, scale, pb_v)
        calls.append((spicerun.transient, env, name, body, stop, STEP, saves))
    stepped, reference = spicerun.concurrently(*calls)
    runs = {name: (data["time"], data["v(outp)"] - data["v(outn)"])
            for name, data in (("stepped", stepped), ("reference", reference))}
    print(f"gains_points = {len(stepped['time']) + len(reference['time'])}")
    f0 = window_frequency(*runs["reference"], spans[-1][1] - READ, spans[-1][1])
    print(f"f_mhz = {f0 / 1e6:.4f}")
    for name, (gain, settle, high, low) in read_changes(runs, spans, CASES).items():
        unit = "mhz_per_v" if name in ("pb", "gate_outp") else "mhz_per_ma"
        scale = 1e-6 if unit == "mhz_per_v" else 1e-9
        print(f"{name}_hi_khz = {high / 1e3:.2f}")
        print(f"{name}_lo_khz = {low / 1e3:.2f}")
        print(f"k_{name}_{unit} = {gain * scale:.3f}")
        print(f"{name}_settle_pct = {settle * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"budget_gains: failed: {error}", file=sys.stderr)
        sys.exit(1)
