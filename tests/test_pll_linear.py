import math

import pytest

from ferband_meas import MeasureError
from ferband_meas import pll_linear
from ferband_meas.pll_linear import Loop


def first_order(**changes):
    # the integral path made negligible: L = A_P·K_P/(N s), crossing 1 at 1e7 rad/s
    values = dict(ap_v=2.0, tau_p_s=0.0, ii_a=1e-18, ci_f=1e-12, kp_hz_per_v=80e6, ki_hz_per_v=1.0,
                  n=16, f_ref_hz=60e6, sampled=False)
    values.update(changes)
    return Loop(**values)


def type_two(sampled=False):
    # L = K (1 + s/wz) / s^2 with wz = 1e6 rad/s and K chosen so that |L| = 1 at 4e6 rad/s
    n, kp, ki, ci = 16, 80e6, 300e6, 6.7e-12
    wz, wc = 1e6, 4e6
    k = wc ** 2 / math.sqrt(1 + (wc / wz) ** 2)
    ii = k * ci * n / ki
    ap = k * n / (wz * kp)
    return Loop(ap_v=ap, tau_p_s=0.0, ii_a=ii, ci_f=ci, kp_hz_per_v=kp, ki_hz_per_v=ki, n=n,
                f_ref_hz=60e6, sampled=sampled), k, wz, wc


def test_first_order_loop():
    loop = first_order()
    f_c = 1e7 / (2 * math.pi)
    assert pll_linear.crossover_hz(loop) == pytest.approx(f_c, rel=1e-4)
    assert pll_linear.bandwidth_hz(loop) == pytest.approx(f_c, rel=1e-4)
    assert pll_linear.phase_margin_deg(loop) == pytest.approx(90.0, abs=0.1)
    assert pll_linear.first_cycle_fraction(loop) == pytest.approx(2.0 * 80e6 / (16 * 60e6))


def test_gain_doubles_bandwidth():
    single = pll_linear.bandwidth_hz(first_order())
    double = pll_linear.bandwidth_hz(first_order(ap_v=4.0))
    assert double / single == pytest.approx(2.0, rel=1e-3)


def test_type_two_margin_and_bandwidth():
    loop, k, wz, wc = type_two()
    assert pll_linear.crossover_hz(loop) == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert pll_linear.phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(wc / wz)), abs=0.05)
    wn = math.sqrt(k)
    zeta = wn / (2 * wz)
    a = 2 * zeta ** 2 + 1
    w3 = wn * math.sqrt(a + math.sqrt(a ** 2 + 1))
    assert pll_linear.bandwidth_hz(loop) == pytest.approx(w3 / (2 * math.pi), rel=1e-3)
    assert pll_linear.zero_hz(loop) == pytest.approx(wz / (2 * math.pi), rel=1e-9)


def test_sampling_takes_half_a_period_of_phase():
    plain, _, _, _ = type_two()
    sampled, _, _, _ = type_two(sampled=True)
    f_c = pll_linear.crossover_hz(sampled)          # the hold leaves |L| alone
    assert f_c == pytest.approx(pll_linear.crossover_hz(plain), rel=1e-6)
    lost = math.degrees(2 * math.pi * f_c / (2 * 60e6))
    assert pll_linear.phase_margin_deg(plain) - pll_linear.phase_margin_deg(sampled) == pytest.approx(lost, abs=0.05)


def test_pole_takes_its_phase_at_the_crossover():
    plain, _, _, wc = type_two()
    with_pole = Loop(**{**plain.__dict__, "tau_p_s": 100e-9})
    # the pole acts on the proportional path only, which dominates at crossover: the margin
    # drops by about atan(wc·tau) (21.8°), not by half or twice that
    lost = pll_linear.phase_margin_deg(plain) - pll_linear.phase_margin_deg(with_pole)
    assert 15 < lost < 25


@pytest.mark.parametrize("name, value", [("ap_v", 0.0), ("kp_hz_per_v", -80e6), ("n", float("nan")),
                                         ("tau_p_s", -1e-9), ("ci_f", None)])
def test_bad_parameters_fail(name, value):
    values = first_order().__dict__.copy()
    values[name] = value
    with pytest.raises(MeasureError):
        Loop(**values)


def test_no_crossover_fails():
    with pytest.raises(MeasureError):
        pll_linear.crossover_hz(first_order(ap_v=1e-9))
