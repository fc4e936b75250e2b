"""The oscillator's phase noise from its impulse sensitivity and the noise at the cycle's bias points

A noise current i(t) into a node with sensitivity Gamma_q (rad/C) moves the phase at
dphi/dt = Gamma_q(phi) i(t). With the current's one-sided density S(theta, f) (A^2/Hz) at
the cycle's bias point theta, its white part S_w(theta) (the density near f0) and its
flicker part S_fl(theta, f) = S(theta, f) - S(theta, f_floor) at low offsets:

    white:    W = mean_theta( Gamma_q^2 S_w )                    rad^2/s^2/Hz
    flicker:  F(f) = sum_k mean_theta( Gamma_q sqrt(S_fl,k(theta, f)) )^2
    S_phi(f) = (W + F(f)) / (2 pi f)^2,    L(f) = S_phi(f) / 2

A flicker source is one slow noise that the cycle modulates, so its share is the square of
a mean; independent sources add as squares. Each device k with a channel end on the node
(the node's current source and its pair device) is a source of its own, and what is left of
the node's flicker is one more. A device's modulation through the cycle beats with the ISF's
harmonics: a constant one sees only the ISF's mean.

A node voltage v_x (pb) whose noise reaches the nodes through transconductances
g_k(theta) (A/V into node k) moves the frequency by K = mean_theta( sum_k Gamma_k g_k )
(rad/s per V), so its share is S_phi(f) = K^2 S_v(f) / (2 pi f)^2.
"""

import math

import numpy

from ferband_meas.checks import MeasureError, number, vector


def densities_at(frequency_hz, sweep_hz, density):
    """A density (one row a bias point, one column a sweep frequency) at each frequency, a power law between points."""
    sweep = vector("sweep_hz", sweep_hz, minimum=2)
    table = numpy.asarray(density, dtype=float)
    if table.ndim != 2 or table.shape[1] != sweep.size:
        raise MeasureError(f"densities of shape {table.shape} against {sweep.size} sweep points")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(table <= 0):
        raise MeasureError("a density that is not a positive number")
    frequency = numpy.atleast_1d(numpy.asarray(frequency_hz, dtype=float))
    if frequency.min() < sweep[0] * (1 - 1e-9) or frequency.max() > sweep[-1] * (1 + 1e-9):
        raise MeasureError(f"offsets {frequency.min():g} to {frequency.max():g} Hz outside the sweep's "
                           f"{sweep[0]:g} to {sweep[-1]:g} Hz")
    logs = numpy.log(table)
    return numpy.exp(numpy.array([numpy.interp(numpy.log(frequency), numpy.log(sweep), row) for row in logs]))


def white_term(gamma_q, white_density):
    """W = mean(Gamma_q^2 S_w) over the bias points (rad^2/s^2/Hz)."""
    gamma = vector("gamma_q", gamma_q, minimum=4)
    white = vector("white_density", white_density, minimum=4)
    if gamma.size != white.size:
        raise MeasureError(f"{gamma.size} ISF points against {white.size} densities")
    return float(numpy.mean(gamma ** 2 * white))


def flicker_term(gamma_q, flicker_density):
    """F(f) = mean(Gamma_q sqrt(S_fl))^2 over the bias points (rows), at each frequency (columns)."""
    gamma = vector("gamma_q", gamma_q, minimum=4)
    flicker = numpy.asarray(flicker_density, dtype=float)
    if flicker.ndim != 2 or flicker.shape[0] != gamma.size:
        raise MeasureError(f"flicker densities of shape {flicker.shape} against {gamma.size} ISF points")
    return numpy.mean(gamma[:, None] * numpy.sqrt(numpy.maximum(flicker, 0.0)), axis=0) ** 2


def phase_density(rate_density, frequency_hz):
    """S_phi(f) (rad^2/Hz) from the density of dphi/dt (rad^2/s^2/Hz)."""
    frequency = numpy.asarray(frequency_hz, dtype=float)
    if numpy.any(frequency <= 0):
        raise MeasureError("offsets must be above zero")
    return numpy.asarray(rate_density, dtype=float) / (2 * math.pi * frequency) ** 2


PART_TOLERANCE = 1e-2        # the devices' flicker may exceed their node's by this share of its density (rounding)


def node_rates(gamma_q, sweep_hz, density, white_hz, flicker_from_hz, frequency_hz, parts=()):
    """One node's (W, F(f)): white from the density at white_hz (near f0), flicker over the density at flicker_from_hz.

    parts: the densities (tables like density) of the node's devices that are flicker sources
    of their own; F sums each one's term and the term of what is left of the node's flicker.
    """
    sweep = vector("sweep_hz", sweep_hz, minimum=2)
    table = numpy.asarray(density, dtype=float)
    columns = {}
    for name, at in (("white_hz", white_hz), ("flicker_from_hz", flicker_from_hz)):
        hits = numpy.flatnonzero(numpy.isclose(sweep, number(name, at, positive=True), rtol=1e-6))
        if hits.size != 1:
            raise MeasureError(f"{name} {at:g} Hz is not a sweep point")
        columns[name] = hits[0]
    white = white_term(gamma_q, table[:, columns["white_hz"]])

    def flicker_of(densities):
        return densities_at(frequency_hz, sweep, densities) - densities[:, columns["flicker_from_hz"]][:, None]

    rest = flicker_of(table)
    slack = PART_TOLERANCE * densities_at(frequency_hz, sweep, table)
    flicker = 0.0
    for part in parts:
        part = numpy.asarray(part, dtype=float)
        if part.shape != table.shape:
            raise MeasureError(f"a device's densities of shape {part.shape} against the node's {table.shape}")
        share = numpy.maximum(flicker_of(part), 0.0)
        if numpy.any(share > rest + slack):
            raise MeasureError("the node's devices have more flicker than the node")
        flicker = flicker + flicker_term(gamma_q, share)
        rest = rest - share
    return white, flicker + flicker_term(gamma_q, numpy.maximum(rest, 0.0))


def frequency_gain(gammas, transconductances):
    """K = mean over the bias points of sum_k Gamma_k g_k (rad/s per V)."""
    if not gammas or len(gammas) != len(transconductances):
        raise MeasureError("one transconductance row for each ISF row is needed")
    total = 0.0
    for gamma, gain in zip(gammas, transconductances):
        gamma = vector("gamma_q", gamma, minimum=4)
        gain = vector("transconductance", gain, minimum=4)
        if gamma.size != gain.size:
            raise MeasureError(f"{gamma.size} ISF points against {gain.size} transconductances")
        total = total + gamma * gain
    return float(numpy.mean(total))


def voltage_phase_density(gain_rad_per_s_per_v, voltage_density, frequency_hz):
    """S_phi(f) of a node voltage's noise (V^2/Hz) through a frequency gain K (rad/s per V)."""
    gain = number("gain_rad_per_s_per_v", gain_rad_per_s_per_v)
    return phase_density(gain ** 2 * numpy.asarray(voltage_density, dtype=float), frequency_hz)
