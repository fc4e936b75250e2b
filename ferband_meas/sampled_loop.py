"""The loop once a reference cycle: a sampled dual-path type-II charge-pump PLL.

The detector acts once a reference cycle T = 1/f_ref. Let e_k be the offset at the k-th
reference edge (fb edge minus ref edge at the detector, s; positive with the reference
leading) and u_k = e_k - e_s its distance from the settled offset e_s, where the pumps'
net charge is zero. Each event puts g_P·u_k into R_P || C_P (vp) and g_I·u_k onto C_I
(vi), a share `lag` of the cycle after the cycle's start (the detector's reset pulse). The
oscillator moves by K_P·(vp - vref) + K_I·(vi - vi_0), and the next feedback edge comes
earlier by the integral of that over the cycle, over f_out = N·f_ref:

    e_{k+1} = e_k - sum_{j<=k} h_{k-j} u_j

    h_0 = alpha·(1 - d^(1-lag)) + beta·(1 - lag)
    h_m = alpha·d^(1-lag)·(1 - d)·d^(m-1) + beta                       (m >= 1)

    alpha = K_P·g_P·R_P / f_out        the share of an offset that one event's whole vp area takes out
    d     = exp(-T / tau_P)            vp's residue from one cycle to the next, tau_P = R_P·C_P
    beta  = K_I·g_I·T / (C_I·f_out)    the share that one event's vi step takes out in each later cycle

With H(z) = sum h_m z^-m the open loop is L(z) = H(z) / (z - 1) and the closed loop from
the reference's phase to the feedback's is L / (1 + L), both at z = exp(j·2·pi·f/f_ref).
fit_trace finds alpha, d, beta and e_s from a measured step trace by least squares.
"""

import math
from dataclasses import dataclass

import numpy

from ferband_meas.checks import MeasureError, number, vector

LEVEL = 1 / math.sqrt(2)
LEAST_FIT_CYCLES = 20        # a trace to fit needs this many reference cycles


@dataclass(frozen=True)
class Gains:
    alpha: float             # K_P·g_P·R_P / (N·f_ref)
    decay: float             # exp(-T / tau_P)
    beta: float              # K_I·g_I·T / (C_I·N·f_ref)
    lag: float = 0.0         # the charge's arrival after the cycle's start, as a share of T
    f_ref_hz: float = 60e6

    def __post_init__(self):
        for name in ("alpha", "beta", "f_ref_hz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"sampled loop: {name} must be a positive number, not {value!r}")
        if not (isinstance(self.decay, (int, float)) and 0 <= self.decay < 1):
            raise MeasureError(f"sampled loop: decay must lie in [0, 1), not {self.decay!r}")
        if not (isinstance(self.lag, (int, float)) and 0 <= self.lag < 1):
            raise MeasureError(f"sampled loop: lag must lie in [0, 1), not {self.lag!r}")

    @property
    def tau_p_s(self):
        """tau_P (s) from the decay; 0 where vp keeps nothing to the next cycle."""
        return 0.0 if self.decay == 0 else -1.0 / (self.f_ref_hz * math.log(self.decay))


def from_charges(gp_a, rp_ohm, tau_p_s, gi_a, ci_f, kp_hz_per_v, ki_hz_per_v, n, f_ref_hz, lag_s=0.0):
    """Gains from the pumps' charge per event per second of offset (A) and the filter and oscillator."""
    gp_a = number("gp_a", gp_a, positive=True)
    rp_ohm = number("rp_ohm", rp_ohm, positive=True)
    tau_p_s = number("tau_p_s", tau_p_s, positive=True)
    gi_a = number("gi_a", gi_a, positive=True)
    ci_f = number("ci_f", ci_f, positive=True)
    kp = number("kp_hz_per_v", kp_hz_per_v, positive=True)
    ki = number("ki_hz_per_v", ki_hz_per_v, positive=True)
    n = number("n", n, positive=True)
    f_ref = number("f_ref_hz", f_ref_hz, positive=True)
    lag_s = number("lag_s", lag_s)
    period = 1.0 / f_ref
    f_out = n * f_ref
    return Gains(alpha=kp * gp_a * rp_ohm / f_out, decay=math.exp(-period / tau_p_s),
                 beta=ki * gi_a * period / (ci_f * f_out), lag=lag_s / period, f_ref_hz=f_ref)


def impulse(gains, count):
    """h_0 .. h_{count-1}."""
    m = numpy.arange(int(count))
    d, lag = gains.decay, gains.lag
    h = gains.alpha * d ** (1 - lag) * (1 - d) * numpy.power(d, numpy.maximum(m - 1, 0)) + gains.beta
    h[0] = gains.alpha * (1 - d ** (1 - lag)) + gains.beta * (1 - lag)
    return h


def open_loop(gains, frequency):
    """L(z) = H(z) / (z - 1) at z = exp(j 2 pi f / f_ref), each frequency (Hz) above 0 and under f_ref."""
    frequency = numpy.asarray(frequency, dtype=float)
    z = numpy.exp(2j * numpy.pi * frequency / gains.f_ref_hz)
    d, lag = gains.decay, gains.lag
    inverse = 1 / z
    proportional = gains.alpha * ((1 - d ** (1 - lag)) + d ** (1 - lag) * (1 - d) * inverse / (1 - d * inverse))
    integral = gains.beta * ((1 - lag) + inverse / (1 - inverse))
    return (proportional + integral) / (z - 1)


def closed_loop(gains, frequency):
    """Feedback phase over reference phase: L / (1 + L)."""
    gain = open_loop(gains, frequency)
    return gain / (1 + gain)


def _grid(gains):
    return numpy.logspace(math.log10(gains.f_ref_hz / 3000), math.log10(gains.f_ref_hz / 2), 600)


def _bisect(function, low, high, steps=40):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise MeasureError("no sign change to bisect")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def bandwidth_hz(gains):
    """The closed loop's -3 dB: where |L/(1+L)| last falls through 1/sqrt(2) below f_ref/2."""
    grid = _grid(gains)
    magnitude = numpy.abs(closed_loop(gains, grid))
    above = numpy.flatnonzero(magnitude >= LEVEL)
    if above.size == 0 or above[-1] == grid.size - 1 or magnitude[0] < LEVEL:
        raise MeasureError(f"the closed loop does not fall through -3 dB between {grid[0] / 1e3:.0f} kHz and f_ref/2")
    index = above[-1]
    return _bisect(lambda f: abs(closed_loop(gains, f)) - LEVEL, grid[index], grid[index + 1])


def crossover_hz(gains):
    """Where |L| first falls through 1."""
    grid = _grid(gains)
    magnitude = numpy.abs(open_loop(gains, grid))
    below = numpy.flatnonzero(magnitude < 1)
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"the open loop does not cross 1 between {grid[0] / 1e3:.0f} kHz and f_ref/2")
    index = below[0]
    return _bisect(lambda f: abs(open_loop(gains, f)) - 1, grid[index - 1], grid[index])


def phase_margin_deg(gains):
    """180 degrees plus the open loop's phase at its crossover, the phase taken in (-360, 0]."""
    phase = math.degrees(numpy.angle(open_loop(gains, crossover_hz(gains))))
    if phase > 0:
        phase -= 360.0
    return 180.0 + phase


def step_trace(gains, first_offset_s, cycles, settled_s=0.0):
    """e_0 .. e_{cycles-1} from e_0 = first_offset_s, by the recursion."""
    cycles = int(cycles)
    if cycles < 2:
        raise MeasureError(f"a step trace of {cycles} cycles")
    first = number("first_offset_s", first_offset_s)
    settled = number("settled_s", settled_s)
    d, lag = gains.decay, gains.lag
    now_p = gains.alpha * (1 - d ** (1 - lag))         # this cycle's share, proportional path
    later_p = gains.alpha * d ** (1 - lag) * (1 - d)   # the next cycle's, decaying by d after it
    now_i = gains.beta * (1 - lag)
    offsets = numpy.empty(cycles)
    offsets[0] = first
    residue = 0.0        # what earlier events' vp still takes out this cycle
    held = 0.0           # what earlier events' vi steps take out each cycle
    for k in range(cycles - 1):
        u = offsets[k] - settled
        offsets[k + 1] = offsets[k] - (now_p * u + residue + now_i * u + held)
        residue = d * residue + later_p * u
        held += gains.beta * u
    return offsets


@dataclass(frozen=True)
class Fit:
    gains: Gains
    settled_s: float
    rms_s: float             # rms of the trace's cycles 1.. about the fitted trace
    cycles: int


def _unpack(theta, lag, f_ref):
    alpha, tau_cycles, beta = numpy.exp(theta[:3])
    return Gains(alpha=float(alpha), decay=float(math.exp(-1.0 / tau_cycles)), beta=float(beta), lag=lag,
                 f_ref_hz=f_ref), float(theta[3])


def _residuals(theta, measured, lag, f_ref):
    gains, settled = _unpack(theta, lag, f_ref)
    # a trial step may make the loop unstable: its trace grows without bound and costs infinity
    with numpy.errstate(over="ignore", invalid="ignore"):
        residual = step_trace(gains, measured[0], measured.size, settled)[1:] - measured[1:]
    return numpy.where(numpy.isfinite(residual), residual, 1e300)


def _levenberg_marquardt(theta, measured, lag, f_ref, iterations=200):
    """Least squares from one start; returns (theta, sum of squares, converged)."""
    scale = abs(measured[0])
    damping = 1e-3
    residual = _residuals(theta, measured, lag, f_ref) / scale
    cost = float(residual @ residual)
    for _ in range(iterations):
        jacobian = numpy.empty((residual.size, theta.size))
        for index in range(theta.size):
            delta = 1e-6 if index < 3 else 1e-6 * scale
            moved = theta.copy()
            moved[index] += delta
            jacobian[:, index] = (_residuals(moved, measured, lag, f_ref) / scale - residual) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e12:
            try:
                step = -numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), gradient)
            except numpy.linalg.LinAlgError:
                damping *= 10
                continue
            trial = theta + step
            if numpy.all(numpy.abs(trial[:3]) < 30):
                with numpy.errstate(over="ignore", invalid="ignore"):
                    trial_residual = _residuals(trial, measured, lag, f_ref) / scale
                    trial_cost = float(trial_residual @ trial_residual)
                if math.isfinite(trial_cost) and trial_cost < cost:
                    converged = cost - trial_cost < 1e-12 * max(cost, 1e-30) or numpy.max(numpy.abs(step)) < 1e-9
                    theta, residual, cost = trial, trial_residual, trial_cost
                    damping = max(damping / 10, 1e-12)
                    improved = True
                    if converged:
                        return theta, cost * scale ** 2, True
                    break
            damping *= 10
        if not improved:
            return theta, cost * scale ** 2, True     # no step lowers the cost: a minimum
    return theta, cost * scale ** 2, False


def fit_trace(offsets_s, f_ref_hz, lag=0.0):
    """alpha, decay, beta and the settled offset that best reproduce a step trace from its first offset.

    The trace is the offsets at successive reference edges from the cycle of the step. Several
    starts are tried and the least sum of squares kept; a fit that converges from none fails.
    """
    measured = vector("offsets", offsets_s, minimum=LEAST_FIT_CYCLES)
    f_ref = number("f_ref_hz", f_ref_hz, positive=True)
    lag = number("lag", lag)
    if not 0 <= lag < 1:
        raise MeasureError(f"lag must lie in [0, 1), not {lag}")
    tail = measured[-max(5, measured.size // 4):]
    settled = float(numpy.median(tail))
    if abs(measured[0] - settled) < 5 * float(numpy.std(tail)) or measured[0] == settled:
        raise MeasureError("the trace's step does not stand out from its settled part: nothing to fit")
    best = None
    for alpha in (0.1, 0.3, 0.6):
        for tau_cycles in (0.7, 1.5, 3.0):
            for beta in (0.005, 0.02, 0.06):
                start = numpy.array([math.log(alpha), math.log(tau_cycles), math.log(beta), settled])
                theta, cost, converged = _levenberg_marquardt(start, measured, lag, f_ref)
                if converged and math.isfinite(cost) and (best is None or cost < best[1]):
                    best = (theta, cost)
    if best is None:
        raise MeasureError("the sampled loop's fit converged from no start")
    gains, settled = _unpack(best[0], lag, f_ref)
    rms = math.sqrt(best[1] / (measured.size - 1))
    return Fit(gains, settled, rms, int(measured.size))
