"""The logic's band search on measured frequencies

The search (docs/logic.md, the interface of rtl/): binary, MSB first, at vmid; each count
takes both edges of the feedback (the divider's output has an exact 50 % duty). A step keeps
its bit when the count over 64 reference cycles is above 128 (a higher code is a lower
frequency); then the floor code c and c + 1 are counted over 128 cycles and the count nearer
256 is kept. search_fail: the kept count off 256 by more than half the local step plus four
(two feedback cycles). At code 0 below 256, or code 31 above it, vi is forced to the end of
its window and counted again.

A count here is the expected one, 2 · cycles · f_vco / (16 · f_ref). A decision whose
expected count lies within `near` counts of its threshold may go either way in the model,
whose counts start at another phase: both ways are followed.
"""

from dataclasses import dataclass

from ferband_meas.checks import MeasureError, count, number

DIVIDE = 16
EDGES = 2                    # both edges of the feedback are counted
STEP_CYCLES = 64
FINAL_CYCLES = 128
STEP_COUNT = EDGES * STEP_CYCLES      # a binary step's threshold
FINAL_COUNT = EDGES * FINAL_CYCLES    # the final pair's aim
BITS = 5
TOP = (1 << BITS) - 1
FAIL_MARGIN = 4.0            # counts beyond half the step (search_fail): two feedback cycles
NEAR = 2.0                   # counts either side of a threshold where a decision may go either way


def expected_count(f_vco, f_ref, cycles):
    """Feedback edges, both kinds, expected over `cycles` reference cycles."""
    return EDGES * cycles * number("f_vco", f_vco, positive=True) / (DIVIDE * number("f_ref", f_ref, positive=True))


@dataclass(frozen=True)
class Outcome:
    """One way the search may end."""
    band: int                # the band kept
    floor: int               # c, the binary steps' result
    visited: tuple           # bands counted, in order
    nominal: bool            # every decision taken the way its expected count gives
    fail: bool               # search_fail by the logic's rule
    end: bool                # an end band on the wrong side of 128 (vi forced, counted again)


def fails(kept, step):
    """search_fail by the logic's rule: the kept count off 256 by more than half the step plus four."""
    return abs(number("kept", kept) - FINAL_COUNT) > abs(number("step", step)) / 2 + FAIL_MARGIN


def _decisions(value, threshold, near, nominal_side):
    """[(taken, nominal)] for a count against a threshold: one way, or both within `near`."""
    nominal = nominal_side(value)
    if abs(value - threshold) <= near:
        return [(nominal, True), (not nominal, False)]
    return [(nominal, True)]


def explore(f_ref, frequencies, near=NEAR, depth=1):
    """Follow every way the search may go on the frequencies measured so far.

    frequencies: {band: Hz at vmid}. A path that reaches a band not measured stops there;
    with depth > 1 it goes on both ways through up to `depth` unmeasured decisions (the
    final pair counts as one), so that a round can measure what the next decisions need.
    Returns (outcomes, wanted): the ends of the paths whose every band is measured, and the
    unmeasured bands that the other paths count.
    """
    f_ref = number("f_ref", f_ref, positive=True)
    near = number("near", near)
    depth = count("depth", depth)
    if near < 0:
        raise MeasureError(f"near must not be negative ({near})")
    known = {}
    for band, value in dict(frequencies).items():
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= TOP:
            raise MeasureError(f"band must be 0 to {TOP}, not {band!r}")
        known[band] = number(f"frequency of band {band}", value, positive=True)
    outcomes, wanted = [], set()

    def steps(band, bit, visited, nominal, unknown):
        if bit < 0:
            final(band, visited, nominal)
            return
        test = band | 1 << bit
        if test not in known:
            wanted.add(test)
            if unknown > 1:
                for keep in (True, False):
                    steps(test if keep else band, bit - 1, visited + (test,), False, unknown - 1)
            return
        value = expected_count(known[test], f_ref, STEP_CYCLES)
        # the count is an integer: above 128 keeps the bit, so the boundary lies at 128.5
        for keep, usual in _decisions(value, STEP_COUNT + 0.5, near, lambda x: x > STEP_COUNT + 0.5):
            steps(test if keep else band, bit - 1, visited + (test,), nominal and usual, unknown)

    def step_above(floor):
        # code 31 has no c + 1: its step is taken from the band above it
        if floor - 1 in known:
            return expected_count(known[floor - 1], f_ref, FINAL_CYCLES) - expected_count(known[floor], f_ref,
                                                                                           FINAL_CYCLES)
        return 0.0

    def final(floor, visited, nominal):
        pair = [floor] + ([floor + 1] if floor < TOP else [])
        missing = [band for band in pair if band not in known]
        if missing:
            wanted.update(missing)
            return
        counts = {band: expected_count(known[band], f_ref, FINAL_CYCLES) for band in pair}
        if len(pair) == 1:
            choices = [(floor, True)]
        else:
            gap = abs(counts[floor] - FINAL_COUNT) - abs(counts[floor + 1] - FINAL_COUNT)
            upper = [(floor + 1, True), (floor, False)]
            lower = [(floor, True), (floor + 1, False)]
            choices = (upper if gap > 0 else lower) if abs(gap) <= near else (upper[:1] if gap > 0 else lower[:1])
        for band, usual in choices:
            kept = counts[band]
            step = counts[floor] - counts[floor + 1] if len(pair) == 2 else step_above(floor)
            end = (band == 0 and kept < FINAL_COUNT) or (band == TOP and kept > FINAL_COUNT)
            fail = not end and fails(kept, step)
            outcomes.append(Outcome(band, floor, tuple(dict.fromkeys(visited + tuple(pair))), nominal and usual,
                                    fail, end))

    steps(0, BITS - 1, (), True, depth)
    return outcomes, wanted


def nominal(outcomes):
    """The one outcome whose every decision went the way its expected count gives."""
    found = [outcome for outcome in outcomes if outcome.nominal]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} nominal outcomes of the search, one expected")
    return found[0]
