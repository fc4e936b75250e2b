"""Loop bench: the settling run's length and its settled check."""

import numpy
import pytest

from benches import loop
from ferband_meas import MeasureError


@pytest.mark.parametrize("model_settle, cycles", [
    (27.7, 66),        # ceil(41.55) + 20 + 4
    (16.1, 49),        # ceil(24.15) + 24
    (16.0, 48),
    (10.0, 40),        # 39 is raised to the least
    (0.0, 40),
    (51.0, 100),       # 101 is cut to the most
    (90.0, 100),
])
def test_run_follows_the_model_within_bounds(model_settle, cycles):
    assert loop.settle_run_cycles(model_settle) == cycles


@pytest.mark.parametrize("model_settle, model_tail, cycles", [
    (19.0, 67, 91),    # the tail is later than 1.5 x 19 = 28.5: 67 + 24
    (30.0, 40, 69),    # the other way round: ceil(45) + 24
    (19.0, 90, 100),
])
def test_run_waits_for_the_later_of_settling_and_tail(model_settle, model_tail, cycles):
    assert loop.settle_run_cycles(model_settle, model_tail) == cycles


@pytest.mark.parametrize("garbled", [float("nan"), -1.0, None, "20", float("inf")])
def test_run_refuses_a_garbled_settling(garbled):
    with pytest.raises(MeasureError):
        loop.settle_run_cycles(garbled)
    with pytest.raises(MeasureError):
        loop.settle_run_cycles(20.0, garbled)


def test_tail_is_where_the_trace_stays_near_its_end():
    # a trace that ends at +14 ps, last 5 ps or more away from it at cycle 66 (index 66 reads 8 ps)
    offsets = numpy.full(300, 14e-12)
    offsets[:67] = numpy.linspace(1e-9, 8e-12, 67)
    assert loop.tail_cycles(offsets) == 67
    # the same trace upside down
    assert loop.tail_cycles(-offsets) == 67
    # still moving in its last 32 cycles, too short, or garbled: fails
    moving = offsets.copy()
    moving[-10:] = 40e-12
    for bad in (moving, offsets[:40], numpy.append(offsets, numpy.nan)):
        with pytest.raises(MeasureError):
            loop.tail_cycles(bad)


def decaying(cycles, last_outside):
    """A step trace that is last outside 50 ps at index last_outside, alternating in sign."""
    offsets = numpy.full(cycles, 10e-12)
    offsets[:last_outside + 1] = 1e-9 * 0.8 ** numpy.arange(last_outside + 1)
    offsets[last_outside] = -60e-12
    return offsets


def test_settled_with_twenty_cycles_left():
    assert loop.check_settled(decaying(44, 23)) == 24
    assert loop.check_settled(decaying(66, 12)) == 13


@pytest.mark.parametrize("last_outside", [24, 40, 43])
def test_unsettled_run_fails(last_outside):
    with pytest.raises(MeasureError, match="20 are needed"):
        loop.check_settled(decaying(44, last_outside))
