"""The budget's loop shaping, phase-noise mapping and integration on known answers."""

import math

import numpy
import pytest

from budget import oscillator_noise, run, shaping
from ferband_meas import MeasureError, sampled_loop

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases" / "budget"
F_REF = 60e6
F0 = 16 * F_REF


def first_order(alpha=0.01):
    """A proportional-only sampled loop (vp keeps nothing, a negligible integral path): L = alpha / (z - 1)."""
    return sampled_loop.Gains(alpha=alpha, decay=0.0, beta=1e-12, lag=0.0, f_ref_hz=F_REF)


def test_integral_of_a_known_level():
    # L(f) = a / f^2: integral a (1/f1 - 1/f2), rj = sqrt(2 a (1/f1 - 1/f2)) / (2 pi f0)
    a = 1e-2
    f = shaping.offsets_hz(4000)
    expected = math.sqrt(2 * a * (1 / 1e4 - 1 / 30e6)) / (2 * math.pi * F0)
    assert shaping.integrated_jitter_s(f, a / f ** 2, F0) == pytest.approx(expected, rel=1e-3)
    # a flat -120 dBc/Hz: 2 * 1e-12 * (30 MHz - 10 kHz)
    flat = math.sqrt(2 * 1e-12 * (30e6 - 1e4)) / (2 * math.pi * F0)
    assert shaping.integrated_jitter_s(f, numpy.full(f.size, 1e-12), F0) == pytest.approx(flat, rel=1e-3)


def test_white_frequency_noise_through_a_first_order_loop():
    # S_phi = h / f^2 high-passed by |1/(1+L)|^2 = f^2 / (f^2 + fc^2), fc = alpha f_ref / (2 pi):
    # the integral of L = S_phi / 2 is (h / 2 fc) (atan(f2 / fc) - atan(f1 / fc))
    gains = first_order()
    fc = gains.alpha * F_REF / (2 * math.pi)
    h = 1e-2
    f = shaping.offsets_hz(4000)
    level = shaping.single_sideband(h / f ** 2 * shaping.high_pass(gains, f))
    area = h / (2 * fc) * (math.atan(30e6 / fc) - math.atan(1e4 / fc))
    assert shaping.integrated_jitter_s(f, level, F0) == pytest.approx(math.sqrt(2 * area) / (2 * math.pi * F0),
                                                                     rel=0.02)
    # the oscillator's noise is high-passed, not low-passed
    assert shaping.high_pass(gains, 1e4) < 0.02
    assert shaping.high_pass(gains, 20e6) == pytest.approx(1.0, abs=0.03)


def test_pump_noise_is_low_passed_with_its_known_gain():
    # well inside the loop a current i into vi is a detector offset i / (g_I f_ref), so the
    # output's phase is 2 pi N i / g_I; g_I from beta = K_I g_I T / (C_I N f_ref)
    ki, ci, n = 300e6, 7e-12, 16
    gains = sampled_loop.Gains(alpha=0.17, decay=0.68, beta=0.0057, lag=0.013, f_ref_hz=F_REF)
    g_i = gains.beta * ci * n * F_REF / (ki / F_REF)
    low = shaping.integral_node(ki, ci, gains, 1e3)
    assert low == pytest.approx((2 * math.pi * n / g_i) ** 2, rel=0.01)
    assert shaping.integral_node(ki, ci, gains, 30e6) < 1e-3 * low
    # the proportional node the same way: inside the loop its path is L's proportional part
    assert shaping.proportional_node(97e6, 23e3, 0.9e-12, gains, 30e6) < \
        1e-2 * shaping.proportional_node(97e6, 23e3, 0.9e-12, gains, 1e5)


def test_white_and_flicker_terms():
    gamma = numpy.array([1e12, -1e12, 2e12, -2e12])
    assert oscillator_noise.white_term(gamma, numpy.full(4, 4e-22)) == pytest.approx(2.5e24 * 4e-22)
    # an ISF of zero mean turns no flicker up; its mean alone does
    flicker = numpy.full((4, 3), 1e-20)
    assert numpy.allclose(oscillator_noise.flicker_term(gamma, flicker), 0.0)
    assert numpy.allclose(oscillator_noise.flicker_term(gamma + 1e12, flicker), (1e12 * 1e-10) ** 2)
    # a voltage of 1 nV/sqrt(Hz) through 2 pi 100 MHz/V: S_phi = (2 pi 1e8 1e-9)^2 / (2 pi f)^2
    s = oscillator_noise.voltage_phase_density(2 * math.pi * 1e8, 1e-18, 1e6)
    assert s == pytest.approx((1e8 * 1e-9 / 1e6) ** 2)
    assert oscillator_noise.frequency_gain([numpy.full(4, 2e12), numpy.full(4, 1e12)],
                                           [numpy.full(4, -1e-2), numpy.full(4, 3e-2)]) == pytest.approx(1e10)


def test_densities_follow_a_power_law_between_points():
    sweep = numpy.array([1e4, 1e5, 1e6])
    table = numpy.array([[1e-20, 1e-21, 1e-22], [4e-20, 4e-22, 4e-24]])
    at = oscillator_noise.densities_at([3.1623e4, 1e6], sweep, table)
    assert at[0, 0] == pytest.approx(1e-20 / 10 ** 0.5, rel=1e-3)
    assert at[1, 0] == pytest.approx(4e-21, rel=1e-3)
    assert at[1, 1] == pytest.approx(4e-24)


def test_pump_duty_weights_white_by_d_and_flicker_by_d_squared():
    on = numpy.array([5e-22, 2e-22, 1e-22])
    off = numpy.array([1e-24, 1e-24, 1e-24])
    weighted = run.gated_density(on, off, 0.01)
    white = on[-1] - off[-1]
    assert weighted[-1] == pytest.approx(0.01 * white)
    assert weighted[0] == pytest.approx(0.01 * white + 1e-4 * (on[0] - off[0] - white))


def test_lock_from_a_model_log():
    lock = run.lock_from_log(CASES / "model_run.log")
    assert lock.band == 6 and (lock.code_i, lock.code_p) == (3, 5)
    assert lock.kp_hz_per_v == pytest.approx(97.11e6)
    assert lock.rp_ohm == pytest.approx(23191.0)
    assert lock.cp_f == pytest.approx(0.9226e-12)
    assert lock.gains.lag == pytest.approx(222.78e-12 * 60e6)
    assert lock.duty == pytest.approx(222.78e-12 * 60e6)
    assert lock.f0_hz == pytest.approx(960e6)


@pytest.mark.parametrize("name", ["model_run_missing.log", "model_run_garbled.log", "no_such.log"])
def test_missing_or_garbled_inputs_fail(name):
    with pytest.raises(MeasureError):
        run.lock_from_log(CASES / name)


def test_bad_levels_and_bands_fail():
    f = shaping.offsets_hz(100)
    with pytest.raises(MeasureError):
        shaping.integrated_jitter_s(f, -numpy.ones(f.size), F0)
    with pytest.raises(MeasureError):
        shaping.integrated_jitter_s(f[10:], numpy.ones(f.size - 10), F0)       # does not reach 10 kHz
    with pytest.raises(MeasureError):
        shaping.integrated_jitter_s(f, numpy.ones(f.size - 1), F0)
    with pytest.raises(MeasureError):
        oscillator_noise.densities_at([1e3], [1e4, 1e5], [[1e-20, 1e-21]])      # outside the sweep
    with pytest.raises(MeasureError):
        oscillator_noise.densities_at([2e4], [1e4, 1e5], [[1e-20, float("nan")]])
    with pytest.raises(MeasureError):
        run.gated_density([1e-22, 1e-22], [1e-22, 1e-22], 0.01)                 # the pump no noisier on than off
    with pytest.raises(MeasureError):
        run.gated_density([2e-22, 1e-22], [0.0, 0.0], 1.5)
