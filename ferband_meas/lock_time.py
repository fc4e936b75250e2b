"""Lock time from reset and the lock flag's latency

Lock time is the time from the release of reset to the first reference edge after which
the phase offset at the detector stays inside the bound to the run's end. The run must go
on past that edge and past the lock flag for some cycles, so that "to the end" means
something; the flag's latency is its rise less the lock time's edge.
"""

from dataclasses import dataclass

from ferband_meas import lock
from ferband_meas.checks import MeasureError, count, number

BOUND = 50e-12
CYCLES_AFTER = 64            # reference cycles the run must hold past the settling edge and the flag


@dataclass(frozen=True)
class Lock:
    time_s: float            # from reset's release to the settling edge
    edge: int                # index of that reference edge
    flag_s: float            # the lock flag's last rise, from reset's release
    latency_s: float         # flag_s - time_s


class NotSettled(MeasureError):
    """The run ends before the offset has stayed inside the bound long enough: a measured outcome."""


def lock_time(ref_edges, fb_edges, release_s, flags, bound=BOUND, cycles_after=CYCLES_AFTER):
    """Lock from edge times at the detector (s), reset's release (s) and the flag events.

    flags: [(time_s, name, value)]; the last 'lock' event counts, and no 'lock_cleared'
    may follow it.
    """
    release_s = number("release_s", release_s)
    bound = number("bound", bound, positive=True)
    cycles_after = count("cycles_after", cycles_after)
    ref = lock.edge_list("reference edges", ref_edges, minimum=2)
    offsets = lock.nearest_offsets(ref, fb_edges)
    edge = lock.settled_after(offsets, bound)
    if edge > ref.size - cycles_after:
        raise NotSettled(f"the offset stays inside {bound * 1e12:.0f} ps only over the last {ref.size - edge} "
                           f"reference cycles, {cycles_after} needed: the run is too short or the loop not settled")
    rises = [time for time, name, _ in flags if name == "lock"]
    if not rises:
        raise MeasureError("the lock flag never rose")
    flag = max(rises)
    cleared = [time for time, name, _ in flags if name == "lock_cleared" and time > flag]
    if cleared:
        raise MeasureError(f"the lock flag cleared at {cleared[0] * 1e6:.3f} us after its last rise")
    period = lock.reference_period(ref)
    if ref[-1] < flag + cycles_after * period:
        raise MeasureError(f"the run ends {(ref[-1] - flag) / period:.0f} reference cycles after the lock flag, "
                           f"{cycles_after} needed")
    if ref[edge] < release_s:
        raise MeasureError("the offset is settled before reset is released")
    time = float(ref[edge]) - release_s
    return Lock(time, int(edge), flag - release_s, flag - float(ref[edge]))
