import math

import numpy
import pytest

from ferband_meas import MeasureError, closed_loop, sampled_loop

F_REF = 60e6


def first_order(alpha):
    # proportional path alone, vp gone by the next cycle: e_{k+1} = (1 - alpha) e_k
    return sampled_loop.Gains(alpha=alpha, decay=0.0, beta=1e-9, f_ref_hz=F_REF)


def test_first_order_bandwidth_and_margin():
    # T(z) = a / (z - 1 + a): |T| = 1/sqrt(2) where cos(w) = 1 - a^2 / (2 (1 - a)); for a = 0.5, cos(w) = 0.75
    gains = first_order(0.5)
    assert sampled_loop.bandwidth_hz(gains) == pytest.approx(math.acos(0.75) / (2 * math.pi) * F_REF, rel=1e-3)
    # |L| = |a / (z - 1)| = 1 where 2 sin(w/2) = a; the phase there is -(90 + w/2 in degrees)
    w = 2 * math.asin(0.25)
    assert sampled_loop.crossover_hz(gains) == pytest.approx(w / (2 * math.pi) * F_REF, rel=1e-3)
    assert sampled_loop.phase_margin_deg(gains) == pytest.approx(90 - math.degrees(w / 2), abs=0.05)


def test_more_gain_wider():
    assert sampled_loop.bandwidth_hz(first_order(0.4)) > 1.5 * sampled_loop.bandwidth_hz(first_order(0.2))


def test_from_charges_by_hand():
    gains = sampled_loop.from_charges(gp_a=90e-6, rp_ohm=25e3, tau_p_s=20e-9, gi_a=14e-6, ci_f=8e-12,
                                      kp_hz_per_v=92e6, ki_hz_per_v=240e6, n=16, f_ref_hz=F_REF, lag_s=0.25e-9)
    assert gains.alpha == pytest.approx(92e6 * 90e-6 * 25e3 / 960e6, rel=1e-9)          # 0.2156
    assert gains.decay == pytest.approx(math.exp(-1 / (F_REF * 20e-9)), rel=1e-9)       # 0.4346
    assert gains.beta == pytest.approx(240e6 * 14e-6 / (8e-12 * 960e6 * F_REF), rel=1e-9)
    assert gains.lag == pytest.approx(0.015, rel=1e-9)
    assert gains.tau_p_s == pytest.approx(20e-9, rel=1e-9)
    # K_P and K_I swapped give another loop
    swapped = sampled_loop.from_charges(gp_a=90e-6, rp_ohm=25e3, tau_p_s=20e-9, gi_a=14e-6, ci_f=8e-12,
                                        kp_hz_per_v=240e6, ki_hz_per_v=92e6, n=16, f_ref_hz=F_REF)
    assert swapped.alpha > 2 * gains.alpha


def test_step_trace_by_hand():
    gains = sampled_loop.Gains(alpha=0.3, decay=0.5, beta=0.02, f_ref_hz=F_REF)
    trace = sampled_loop.step_trace(gains, 1e-9, 4)
    h = sampled_loop.impulse(gains, 4)
    assert h[0] == pytest.approx(0.3 * 0.5 + 0.02)
    assert h[1] == pytest.approx(0.3 * 0.5 * 0.5 + 0.02)
    e = [1e-9]
    for k in range(3):
        e.append(e[k] - sum(h[k - j] * e[j] for j in range(k + 1)))
    assert trace == pytest.approx(e, rel=1e-12)


def test_step_trace_bandwidth_agrees_with_equations():
    # the -3 dB of the trace's impulse response (ferband_meas.closed_loop) is the equations' own
    gains = sampled_loop.Gains(alpha=0.29, decay=math.exp(-1 / (F_REF * 24.7e-9)), beta=0.018, lag=0.015,
                               f_ref_hz=F_REF)
    trace = sampled_loop.step_trace(gains, 1e-9, 300)
    ref = numpy.arange(300) / F_REF
    measured = closed_loop.bandwidth_hz(ref, ref + trace, 1e-9, F_REF)
    assert measured == pytest.approx(sampled_loop.bandwidth_hz(gains), rel=5e-3)


@pytest.mark.parametrize("settled", [4e-12, -7e-12])
def test_fit_recovers_known_gains(settled):
    truth = sampled_loop.Gains(alpha=0.3, decay=math.exp(-1 / (F_REF * 24.7e-9)), beta=0.02, f_ref_hz=F_REF)
    trace = sampled_loop.step_trace(truth, 1e-9, 45, settled)
    # a ripple of +-0.5 ps, as the detector's edges carry
    trace = trace + 0.5e-12 * numpy.sin(1.7 * numpy.arange(trace.size))
    fit = sampled_loop.fit_trace(trace, F_REF)
    assert fit.gains.alpha == pytest.approx(0.3, rel=0.03)
    assert fit.gains.beta == pytest.approx(0.02, rel=0.03)
    assert fit.gains.tau_p_s == pytest.approx(24.7e-9, rel=0.05)
    assert fit.settled_s == pytest.approx(settled, abs=0.3e-12)
    assert fit.rms_s < 0.6e-12
    assert sampled_loop.bandwidth_hz(fit.gains) == pytest.approx(sampled_loop.bandwidth_hz(truth), rel=0.02)


def test_fit_of_a_negative_step():
    truth = sampled_loop.Gains(alpha=0.2, decay=0.3, beta=0.01, f_ref_hz=F_REF)
    fit = sampled_loop.fit_trace(sampled_loop.step_trace(truth, -0.8e-9, 60), F_REF)
    assert fit.gains.alpha == pytest.approx(0.2, rel=0.01)
    assert fit.gains.beta == pytest.approx(0.01, rel=0.01)


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        sampled_loop.fit_trace([1e-9] * 30, F_REF)            # no step
    with pytest.raises(MeasureError):
        sampled_loop.fit_trace([1e-9, 0.5e-9, 0.1e-9], F_REF)  # too short
    with pytest.raises(MeasureError):
        sampled_loop.fit_trace([1e-9] + [float("nan")] * 30, F_REF)
    with pytest.raises(MeasureError):
        sampled_loop.Gains(alpha=0.3, decay=1.2, beta=0.02)
    with pytest.raises(MeasureError):
        sampled_loop.Gains(alpha=-0.3, decay=0.2, beta=0.02)
    with pytest.raises(MeasureError):
        sampled_loop.from_charges(gp_a=0.0, rp_ohm=25e3, tau_p_s=20e-9, gi_a=14e-6, ci_f=8e-12,
                                  kp_hz_per_v=92e6, ki_hz_per_v=240e6, n=16, f_ref_hz=F_REF)
