"""Closed-loop -3 dB from a phase-step response: discrete loops with known answers."""

import math

import numpy
import pytest

from ferband_meas import MeasureError, closed_loop, pll_linear

F_REF = 60e6
T = 1 / F_REF
STEP = 1e-9


def edges_from(offsets):
    ref = 1e-6 + T * numpy.arange(len(offsets))
    return ref, ref + numpy.asarray(offsets)


def first_order(a, cycles=300):
    # e_{k+1} = a e_k: H(z) = (1 - a) z^-1 / (1 - a z^-1)
    return STEP * a ** numpy.arange(cycles)


def first_order_bandwidth(a):
    # |H|^2 = (1 - a)^2 / (1 - 2 a cos wT + a^2) = 1/2
    return math.acos(1 - (1 - a) ** 2 / (2 * a)) / (2 * math.pi * T)


def type_two(loop, cycles=300, step=STEP):
    # proportional: the next edge moves by g_p e_k; integral: a frequency step that stays
    g_p = loop.ap_v * loop.kp_hz_per_v / (loop.n * loop.f_ref_hz)
    g_i = loop.ii_a / loop.ci_f * loop.ki_hz_per_v / (loop.n * loop.f_ref_hz ** 2)
    offsets, e, held = [], step, 0.0
    for _ in range(cycles):
        offsets.append(e)
        held += g_i * e
        e = e - g_p * e - held
    return numpy.array(offsets)


LOOP = pll_linear.Loop(ap_v=2.0, tau_p_s=0.0, ii_a=15e-6, ci_f=6.7e-12, kp_hz_per_v=90e6, ki_hz_per_v=280e6,
                       n=16, f_ref_hz=F_REF, sampled=True)


@pytest.mark.parametrize("a", [0.7, 0.85])
def test_first_order_loop(a):
    ref, fb = edges_from(first_order(a))
    assert closed_loop.bandwidth_hz(ref, fb, STEP, F_REF) == pytest.approx(first_order_bandwidth(a), rel=1e-4)


def test_first_order_magnitude_at_zero_is_one():
    ref, fb = edges_from(first_order(0.8))
    response = closed_loop.step_response(ref, fb, STEP)
    assert closed_loop.magnitude(response, 0.0, F_REF)[0] == pytest.approx(1.0, abs=1e-9)


def test_type_two_loop_against_the_linear_equations():
    ref, fb = edges_from(type_two(LOOP))
    measured = closed_loop.bandwidth_hz(ref, fb, STEP, F_REF)
    assert measured == pytest.approx(pll_linear.bandwidth_hz(LOOP), rel=0.04)
    # twice the proportional gain reads a wider loop, not the same one
    wider = pll_linear.Loop(**{**LOOP.__dict__, "ap_v": 4.0})
    ref, fb = edges_from(type_two(wider))
    assert closed_loop.bandwidth_hz(ref, fb, STEP, F_REF) > 1.5 * measured


def test_a_wrong_step_or_sign_fails():
    ref, fb = edges_from(type_two(LOOP))
    with pytest.raises(MeasureError, match="sign"):
        closed_loop.bandwidth_hz(ref, fb, 2 * STEP, F_REF)
    with pytest.raises(MeasureError, match="sign"):
        closed_loop.bandwidth_hz(ref, fb, -STEP, F_REF)
    # feedback and reference swapped
    with pytest.raises(MeasureError, match="sign"):
        closed_loop.bandwidth_hz(fb, ref, STEP, F_REF)


def test_unsettled_or_short_traces_fail():
    ref, fb = edges_from(type_two(LOOP, cycles=60))
    with pytest.raises(MeasureError, match="at least"):
        closed_loop.bandwidth_hz(ref, fb, STEP, F_REF)
    slow = pll_linear.Loop(**{**LOOP.__dict__, "ii_a": 0.3e-6, "ap_v": 0.05})
    ref, fb = edges_from(type_two(slow))
    with pytest.raises(MeasureError, match="not settled"):
        closed_loop.bandwidth_hz(ref, fb, STEP, F_REF)
    ringing = type_two(LOOP)
    ringing[-10:] += 20e-12 * (-1) ** numpy.arange(10)
    ref, fb = edges_from(ringing)
    with pytest.raises(MeasureError, match="not settled"):
        closed_loop.bandwidth_hz(ref, fb, STEP, F_REF)


def test_garbled_edges_fail():
    ref, fb = edges_from(type_two(LOOP))
    fb[50] = numpy.nan
    with pytest.raises(MeasureError):
        closed_loop.bandwidth_hz(ref, fb, STEP, F_REF)
    with pytest.raises(MeasureError):
        closed_loop.bandwidth_hz(ref, fb[:0], STEP, F_REF)
