"""Impulse sensitivity from charge kicks in one transient

The running oscillator is simulated twice, alike but for the kicks. A kick moves every
later zero crossing of v(outp) - v(outn) by the same time against the unkicked run; one
least-squares fit of the crossings' differences outside each kick's settling window gives
that shift for every kick at once. A kick of charge q at cycle phase phi shifts the
phase by

    dphi = -2 pi dt / T        (a later crossing is a phase lag)
    Gamma_q(phi) = dphi / q    (rad/C)

Kicks into outp and out of outn (differential) give Gamma_d = Gamma_outp - Gamma_outn,
odd in the half cycle; kicks into outp alone give Gamma_outp. With the core's symmetry,
Gamma_outn(phi) = Gamma_outp(phi + pi), so

    Gamma_outp = Gamma_d / 2 + Gamma_c,   Gamma_c even in the half cycle (its mean is the ISF's mean)

and the same at gp and gn. The phase origin is a rising zero crossing of v(outp) - v(outn).
"""

import math
from dataclasses import dataclass

import numpy

from ferband_meas.checks import MeasureError, number, vector

ODD_HARMONICS = (1, 3, 5)
EVEN_HARMONICS = (0, 2)


def zero_crossings(time_s, signal):
    """Times of every zero crossing of a signal (s), linear between samples, with each one's sign (+1 rising)."""
    time_s = vector("time_s", time_s, minimum=3)
    signal = vector("signal", signal, minimum=3)
    if time_s.size != signal.size:
        raise MeasureError(f"time has {time_s.size} points, the signal {signal.size}")
    if numpy.any(numpy.diff(time_s) <= 0):
        raise MeasureError("time must increase")
    above = signal > 0
    index = numpy.flatnonzero(above[1:] != above[:-1])
    if index.size < 4:
        raise MeasureError(f"{index.size} zero crossings: the oscillator does not run")
    share = signal[index] / (signal[index] - signal[index + 1])
    times = time_s[index] + share * (time_s[index + 1] - time_s[index])
    signs = numpy.where(above[index + 1], 1, -1)
    return times, signs


@dataclass(frozen=True)
class KickShifts:
    shifts_s: numpy.ndarray   # each kick's shift of every later crossing
    phases_rad: numpy.ndarray # each kick's phase in the cycle, 0 at a rising crossing
    period_s: float           # the unkicked run's mean period over the kicks
    rms_s: float              # the fit's residual
    used: int                 # crossings in the fit


def matched_crossings(reference, kicked, period_guess_s, from_s):
    """The two runs' crossings from from_s, one for one: (reference times, kicked times, signs)."""
    guess = number("period_guess_s", period_guess_s, positive=True)
    runs = []
    for name, (time_s, signal) in (("reference", reference), ("kicked", kicked)):
        times, signs = zero_crossings(time_s, signal)
        kept = times >= number("from_s", from_s)
        times, signs = times[kept], signs[kept]
        half = numpy.diff(times)
        if half.size < 4:
            raise MeasureError(f"{name}: {times.size} crossings after {from_s * 1e9:.1f} ns")
        if numpy.any(numpy.abs(half / (0.5 * guess) - 1) > 0.3):
            worst = half[numpy.argmax(numpy.abs(half / (0.5 * guess) - 1))]
            raise MeasureError(f"{name}: a half cycle of {worst * 1e12:.1f} ps against {0.5 * guess * 1e12:.1f} ps "
                               "expected: crossings missing or spurious")
        runs.append((times, signs))
    (t_ref, s_ref), (t_kick, s_kick) = runs
    if s_ref[0] != s_kick[0] or abs(t_kick[0] - t_ref[0]) > 0.25 * guess:
        raise MeasureError("the runs' first crossings do not match: the kicked run is not the reference run kicked")
    count = min(t_ref.size, t_kick.size)
    if abs(t_ref.size - t_kick.size) > 2:
        raise MeasureError(f"{t_ref.size} crossings against {t_kick.size}: a cycle slipped")
    t_ref, t_kick, signs = t_ref[:count], t_kick[:count], s_ref[:count]
    if numpy.any(numpy.abs(t_kick - t_ref) > 0.25 * guess):
        raise MeasureError("the kicked run moved a crossing by over a quarter cycle: the kicks are too large")
    return t_ref, t_kick, signs


def kick_shifts(reference, kicked, kick_times_s, settle_s, period_guess_s, from_s=0.0):
    """Each kick's time shift and cycle phase, from an unkicked run and the same run with kicks.

    reference, kicked: (time_s, signal) of v(outp) - v(outn). The difference of the runs'
    crossings, one for one, takes out whatever drifts in both. It steps at each kick:
    dt_m = sum of the shifts of the kicks before crossing m, fitted by least squares over
    the crossings outside each kick's settling window (settle_s after it). Every kick needs
    two clean crossings after its window and before the next kick. A kick's phase is its
    time after the kicked run's last rising crossing, over the reference's period there.
    """
    t_ref, t_kick, signs = matched_crossings(reference, kicked, period_guess_s, from_s)
    kicks = vector("kick_times_s", kick_times_s, minimum=1)
    if numpy.any(numpy.diff(kicks) <= 0):
        raise MeasureError("kick times must increase")
    settle = number("settle_s", settle_s, positive=True)
    rising = numpy.flatnonzero(signs > 0)
    if rising.size < 2 or t_kick[rising[0]] >= kicks[0] or t_kick[rising[-1]] <= kicks[-1]:
        raise MeasureError("the crossings do not span the kicks")
    after = t_kick[:, None] > kicks[None, :]
    clean = ~numpy.any(after & (t_kick[:, None] <= kicks[None, :] + settle), axis=1)
    for k in range(kicks.size):
        stop = kicks[k + 1] if k + 1 < kicks.size else numpy.inf
        between = clean & (t_kick > kicks[k]) & (t_kick < stop)
        if between.sum() < 2:
            raise MeasureError(f"kick {k} at {kicks[k] * 1e9:.3f} ns has {between.sum()} clean crossings after it")
    design = after[clean].astype(float)
    target = (t_kick - t_ref)[clean]
    shifts, _, rank, _ = numpy.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("the kicks' shifts cannot be told apart from the crossings")
    residual = target - design @ shifts
    phases = []
    for at in kicks:
        last = rising[t_kick[rising] < at][-1]
        following = rising[rising > last]
        if following.size == 0:
            raise MeasureError(f"no rising crossing after the kick at {at * 1e9:.3f} ns")
        period = t_ref[following[0]] - t_ref[last]
        phases.append(2 * math.pi * (at - t_kick[last]) / period)
    first, last = rising[t_ref[rising] < kicks[0]][-1], rising[t_ref[rising] > kicks[-1]][0]
    period = (t_ref[last] - t_ref[first]) / (numpy.flatnonzero(rising == last)[0] - numpy.flatnonzero(rising == first)[0])
    return KickShifts(shifts, numpy.array(phases), float(period), float(numpy.sqrt(numpy.mean(residual ** 2))),
                      int(target.size))


PHASE_GAP_LIMIT = 1.6         # the widest gap a family's phases may leave, in units of 1/count of the cycle


def phase_gap(phases_rad, count, name="kicks"):
    """The widest gap between a family's phases round the cycle, in units of 1/count of the cycle.

    A family walking at the core's own period leaves gaps of 1 (uniform phases); a schedule
    at another period bunches them and leaves one wide gap, where the fit trades the ISF's
    mean against its harmonics. Over PHASE_GAP_LIMIT raises MeasureError.
    """
    phases = numpy.sort(numpy.mod(vector("phases_rad", phases_rad, minimum=2), 2 * math.pi))
    gaps = numpy.diff(numpy.concatenate([phases, [phases[0] + 2 * math.pi]]))
    widest = float(gaps.max() / (2 * math.pi) * count)
    if widest > PHASE_GAP_LIMIT:
        raise MeasureError(f"{name}: the phases leave {widest / count:.3f} of the cycle without a kick "
                           f"({widest:.2f} times 1/{count}): the schedule's period is not the core's")
    return widest


def phase_per_coulomb(shifts_s, period_s, charge_c):
    """Gamma_q = dphi / q (rad/C) from each kick's time shift."""
    charge = number("charge_c", charge_c)
    if charge == 0:
        raise MeasureError("a kick of 0 C")
    return -2 * math.pi * numpy.asarray(shifts_s, dtype=float) / number("period_s", period_s, positive=True) / charge


def _basis(phases, harmonics):
    columns = []
    for n in harmonics:
        if n == 0:
            columns.append(numpy.ones_like(phases))
        else:
            columns += [numpy.cos(n * phases), numpy.sin(n * phases)]
    return numpy.column_stack(columns)


@dataclass(frozen=True)
class Series:
    """A Fourier series in the cycle's phase: harmonics and their (cos, sin) coefficients."""
    harmonics: tuple
    coefficients: numpy.ndarray

    def __call__(self, phases):
        return _basis(numpy.atleast_1d(numpy.asarray(phases, dtype=float)), self.harmonics) @ self.coefficients

    def mean(self):
        return float(self.coefficients[0]) if self.harmonics and self.harmonics[0] == 0 else 0.0

    def first(self):
        """The first harmonic as a complex amplitude a - j b of a cos + b sin."""
        index = 0 if self.harmonics[0] == 1 else 1 + 2 * (self.harmonics.index(1) - 1)
        a, b = self.coefficients[index], self.coefficients[index + 1]
        return complex(a, -b)


def fit_series(phases_rad, values, harmonics):
    """Least-squares Fourier series through measured points; more points than coefficients needed."""
    phases = vector("phases_rad", phases_rad, minimum=1)
    values = vector("values", values, minimum=1)
    if phases.size != values.size:
        raise MeasureError(f"{phases.size} phases against {values.size} values")
    basis = _basis(phases, harmonics)
    if phases.size <= basis.shape[1]:
        raise MeasureError(f"{phases.size} points for {basis.shape[1]} coefficients")
    coefficients, _, rank, _ = numpy.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the kicks' phases do not spread over the cycle")
    return Series(tuple(harmonics), coefficients)


@dataclass(frozen=True)
class NodeIsf:
    """One filter node's pair (outp/outn or gp/gn): Gamma of the p node; the n node's is half a cycle on."""
    differential: Series     # Gamma_p - Gamma_n
    common: Series           # (Gamma_p + Gamma_n) / 2

    def p(self, phases):
        return 0.5 * self.differential(phases) + self.common(phases)

    def n(self, phases):
        return self.p(numpy.asarray(phases, dtype=float) + math.pi)


def with_mean(node, mean):
    """The node pair's ISF with its common part's mean (rad/C) set, its harmonics kept."""
    common = node.common
    if not common.harmonics or common.harmonics[0] != 0:
        raise MeasureError("the common part has no mean to set")
    coefficients = numpy.array(common.coefficients, dtype=float)
    coefficients[0] = number("mean", mean)
    return NodeIsf(node.differential, Series(common.harmonics, coefficients))


def node_isf(diff_phases, diff_gamma, single_phases, single_gamma):
    """A node pair's ISF from differential kicks (odd harmonics) and single-ended kicks into p (even ones)."""
    differential = fit_series(diff_phases, diff_gamma, ODD_HARMONICS)
    single_phases = vector("single_phases", single_phases, minimum=1)
    rest = vector("single_gamma", single_gamma, minimum=1) - 0.5 * differential(single_phases)
    return NodeIsf(differential, fit_series(single_phases, rest, EVEN_HARMONICS))


def ratio_and_angle(first_g, first_out):
    """|Gamma_g| / |Gamma_out| of the first harmonics, and how far g's peaks after out's (degrees, in (-180, 180]).

    A negative angle is a g that peaks earlier in the cycle; it is the angle of the half
    circuit's left eigenvector at g against out.
    """
    if first_out == 0:
        raise MeasureError("out's ISF has no first harmonic")
    ratio = first_g / first_out
    return abs(ratio), -math.degrees(math.atan2(ratio.imag, ratio.real))
