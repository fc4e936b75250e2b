"""spicerun.concurrently: results in the order given, every call run, the first failure raised."""

import time

import pytest

from benches import spicerun


def test_results_keep_the_order_of_the_calls():
    def late(value, delay):
        time.sleep(delay)
        return value

    assert spicerun.concurrently((late, "a", 0.05), (late, "b", 0.0), (late, "c", 0.02)) == ["a", "b", "c"]


def test_calls_run_side_by_side():
    started = time.monotonic()
    spicerun.concurrently((time.sleep, 0.2), (time.sleep, 0.2), (time.sleep, 0.2))
    assert time.monotonic() - started < 0.5


def test_a_failure_is_raised_after_every_call_has_ended():
    ended = []

    def fails():
        raise spicerun.SimulationError("deck stopped")

    def slow():
        time.sleep(0.1)
        ended.append(True)
        return 1

    with pytest.raises(spicerun.SimulationError, match="deck stopped"):
        spicerun.concurrently((fails,), (slow,))
    assert ended == [True]
