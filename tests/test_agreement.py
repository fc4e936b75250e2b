"""Model against transistors tests."""

import numpy
import pytest

from ferband_meas import MeasureError, agreement

PS = 1e-12
STEP = 1000 * PS


def decay(ratio, cycles=40, step=STEP):
    return step * ratio ** numpy.arange(cycles)


def test_settling_time_interpolates():
    # 1000 ps halving each cycle: 62.5 ps at cycle 4, 31.25 ps at cycle 5
    trace = decay(0.5)
    assert agreement.settling_time(trace, 50 * PS) == pytest.approx(4 + 12.5 / 31.25)
    assert agreement.settling_time(-trace, 50 * PS) == pytest.approx(4.4)


def test_settling_time_needs_a_settled_end():
    trace = decay(0.5, cycles=6)
    with pytest.raises(MeasureError):
        agreement.settling_time(trace, 50 * PS)


def test_equal_traces_agree():
    result = agreement.compare(decay(0.7), decay(0.7), STEP)
    assert result.error_pct == pytest.approx(0.0)


def test_trace_difference_is_a_share_of_the_step():
    transistor = decay(0.7)
    model = transistor.copy()
    model[3] += 120 * PS
    result = agreement.compare(transistor, model, STEP)
    assert result.trace_pct == pytest.approx(12.0)
    assert result.worst_cycle == 3
    # a step read twice as large halves the share
    assert agreement.compare(transistor, model, 2 * STEP).trace_pct == pytest.approx(6.0)


def test_settling_difference_counts_in_both_orders():
    fast, slow = decay(0.5), decay(0.6)
    forward = agreement.compare(fast, slow, STEP)
    backward = agreement.compare(slow, fast, STEP)
    t_fast = agreement.settling_time(fast, 50 * PS)
    t_slow = agreement.settling_time(slow, 50 * PS)
    assert forward.settle_pct == pytest.approx(100 * (t_slow - t_fast) / t_fast)
    assert backward.settle_pct == pytest.approx(100 * (t_slow - t_fast) / t_slow)
    assert forward.error_pct == pytest.approx(max(forward.trace_pct, forward.settle_pct))


def test_a_flipped_sign_fails():
    with pytest.raises(MeasureError):
        agreement.compare(decay(0.7), -decay(0.7), STEP)


@pytest.mark.parametrize("model", [decay(0.7, cycles=20), numpy.array([1.0, numpy.nan, 0.0, 0.0]), []])
def test_short_or_garbled_model_fails(model):
    with pytest.raises(MeasureError):
        agreement.compare(decay(0.7), model, STEP)


def test_zero_step_fails():
    with pytest.raises(MeasureError):
        agreement.compare(decay(0.7), decay(0.7), 0.0)
