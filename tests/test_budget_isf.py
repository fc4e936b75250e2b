"""The budget's impulse sensitivity on known answers."""

import math

import numpy
import pytest

from budget import isf
from ferband_meas import MeasureError

# The plan's known-answer filter (R30): R1 250 ohm and C1 300 fF at out, C2 300 fF from out to
# g, R2 500 ohm and 150 fF at g, the pair's gm driving out from g. Its oscillation is at 1061
# MHz; per coulomb g is 2.83 times as sensitive as out, 45 degrees behind.
R1, R2, C1, C2, CG = 250.0, 500.0, 300e-15, 300e-15, 150e-15
RATIO, ANGLE_DEG, F0 = 2.83, -45.0, 1061e6


def half_circuit(gm):
    capacitance = numpy.array([[C1 + C2, -C2], [-C2, C2 + CG]])
    conductance = numpy.array([[1 / R1, -gm], [0.0, 1 / R2]])
    return -numpy.linalg.solve(capacitance, conductance), capacitance


def marginal_gm():
    low, high = 0.0, 0.1
    for _ in range(200):
        middle = 0.5 * (low + high)
        if numpy.linalg.eigvals(half_circuit(middle)[0]).real.max() > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


class LinearOscillator:
    """The half circuit on the edge of oscillation, solved exactly between kicks (the growth set to zero)."""

    def __init__(self):
        system, self.capacitance = half_circuit(marginal_gm())
        values, vectors = numpy.linalg.eig(system)
        self.values = 1j * values.imag
        self.vectors, self.inverse = vectors, numpy.linalg.inv(vectors)
        self.f0 = float(values.imag.max() / (2 * math.pi))

    def run(self, stop, step, kicks=()):
        """v(out) at each step from a start of 0.5 V; kicks: (time, node index, charge)."""
        times = numpy.arange(0.0, stop, step)
        state = numpy.array([0.5, 0.0], dtype=complex)
        modal = self.inverse @ state
        last = 0.0
        out = numpy.empty(times.size)
        pending = sorted(kicks)
        for index, t in enumerate(times):
            while pending and pending[0][0] <= t:
                at, node, charge = pending.pop(0)
                state = self.vectors @ (numpy.exp(self.values * (at - last)) * modal)
                kick = numpy.zeros(2)
                kick[node] = charge
                state = state + numpy.linalg.solve(self.capacitance, kick)
                modal, last = self.inverse @ state, at
            out[index] = (self.vectors @ (numpy.exp(self.values * (t - last)) * modal)).real[0]
        return times, out


def test_known_filter_oscillates_at_1061_mhz():
    assert LinearOscillator().f0 == pytest.approx(F0, rel=2e-3)


def kick_family(oscillator, node, count=16, charge=1e-15):
    period = 1 / oscillator.f0
    kicks = 30 * period + (6 + 1 / count) * period * numpy.arange(count)
    stop = kicks[-1] + 6 * period
    step = period / 100
    reference = oscillator.run(stop, step)
    kicked = oscillator.run(stop, step, [(at, node, charge) for at in kicks])
    fit = isf.kick_shifts(reference, kicked, kicks, 0.5 * period, period, from_s=5 * period)
    return fit.phases_rad, isf.phase_per_coulomb(fit.shifts_s, fit.period_s, charge), fit


def test_isf_of_the_known_filter_g_against_out():
    oscillator = LinearOscillator()
    out_phases, out_gamma, fit = kick_family(oscillator, 0)
    g_phases, g_gamma, _ = kick_family(oscillator, 1)
    assert fit.period_s == pytest.approx(1 / oscillator.f0, rel=1e-4)
    assert numpy.ptp(out_phases) > 1.8 * math.pi          # the kicks walk through the cycle
    out = isf.fit_series(out_phases, out_gamma, isf.ODD_HARMONICS)
    g = isf.fit_series(g_phases, g_gamma, isf.ODD_HARMONICS)
    ratio, angle = isf.ratio_and_angle(g.first(), out.first())
    assert ratio == pytest.approx(RATIO, rel=0.03)
    assert angle == pytest.approx(ANGLE_DEG, abs=2.0)
    # in both orders the angle changes sign and the ratio inverts
    back_ratio, back_angle = isf.ratio_and_angle(out.first(), g.first())
    assert back_ratio == pytest.approx(1 / RATIO, rel=0.03)
    assert back_angle == pytest.approx(-ANGLE_DEG, abs=2.0)


def test_a_linear_oscillator_has_a_sinusoidal_isf_with_no_mean():
    oscillator = LinearOscillator()
    phases, gamma, _ = kick_family(oscillator, 0)
    node = isf.node_isf(phases, 2 * gamma, phases[::2], gamma[::2])
    first = abs(node.differential.first())
    assert abs(node.common.mean()) < 0.02 * first
    assert numpy.max(numpy.abs(node.differential.coefficients[2:])) < 0.02 * first
    # a kick's phase shift grows with its charge: the sign and size follow the charge
    assert numpy.allclose(node.p(phases), gamma, atol=0.03 * first)


def sine_runs(shifts, kick_times, drift=0.002):
    """A sine whose frequency drifts alike in both runs, the kicked run's phase stepping at each kick."""
    period = 1e-9
    t = numpy.arange(0.0, kick_times[-1] + 8 * period, period / 200)
    phase = 2 * math.pi * (t / period + drift * (t / t[-1]) ** 2 * t[-1] / period)
    steps = numpy.zeros_like(t)
    for at, shift in zip(kick_times, shifts):
        steps -= numpy.where(t > at, 2 * math.pi * shift / period, 0.0)
    return (t, numpy.sin(phase)), (t, numpy.sin(phase + steps))


def test_kick_shifts_are_recovered_through_a_drift_in_both_orders():
    period = 1e-9
    kicks = 5e-9 + 6.25 * period * numpy.arange(6)
    shifts = numpy.array([2e-12, -1e-12, 3e-12, 0.5e-12, -2.5e-12, 1e-12])
    reference, kicked = sine_runs(shifts, kicks)
    fit = isf.kick_shifts(reference, kicked, kicks, 1e-9, period, from_s=1e-9)
    assert numpy.allclose(fit.shifts_s, shifts, atol=0.05e-12)
    # the runs swapped give the shifts with their signs turned
    swapped = isf.kick_shifts(kicked, reference, kicks, 1e-9, period, from_s=1e-9)
    assert numpy.allclose(swapped.shifts_s, -shifts, atol=0.05e-12)
    assert isf.phase_per_coulomb([1e-12], 1e-9, 1e-15)[0] == pytest.approx(-2 * math.pi * 1e-3 / 1e-15)


def test_garbled_or_mismatched_runs_fail():
    period = 1e-9
    kicks = 5e-9 + 6.25 * period * numpy.arange(3)
    reference, kicked = sine_runs([1e-12, 1e-12, 1e-12], kicks)
    t, signal = kicked
    with pytest.raises(MeasureError):
        isf.kick_shifts(reference, (t, numpy.where(t > 10e-9, numpy.nan, signal)), kicks, 1e-9, period)
    with pytest.raises(MeasureError):       # a kicked run half a cycle off
        isf.kick_shifts(reference, (t, -signal), kicks, 1e-9, period)
    with pytest.raises(MeasureError):       # the runs' periods wrong by a factor of 2
        isf.kick_shifts(reference, kicked, kicks, 1e-9, 2 * period)
    with pytest.raises(MeasureError):       # kicks too close for a clean crossing between them
        isf.kick_shifts(reference, kicked, kicks, 7e-9, period)
    with pytest.raises(MeasureError):
        isf.kick_shifts(reference, kicked, kicks[::-1], 1e-9, period)
    with pytest.raises(MeasureError):
        isf.fit_series([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], isf.ODD_HARMONICS)
