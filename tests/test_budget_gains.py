"""The budget's flicker by device and its baseband gains against DC steps, on known answers."""

import math

import numpy
import pytest

from benches import oscillator
from benches.blocks import budget_gains
from budget import isf, oscillator_noise, simulate
from ferband_meas import MeasureError

SWEEP = numpy.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
POINTS = 16
PHASES = 2 * math.pi * numpy.arange(POINTS) / POINTS


def flicker_table(amplitude, white=1e-22):
    """Densities (A^2/Hz) of one device at each bias point: flicker amplitude^2 * 1e4 / f over a white floor."""
    return numpy.array([white + a ** 2 * 1e4 / SWEEP for a in amplitude])


def test_two_devices_on_a_node_add_as_squares():
    # an ISF with a mean and a first harmonic; one device of constant flicker, one that the cycle gates on
    gamma = 1e11 + 1e12 * numpy.cos(PHASES)
    steady = numpy.full(POINTS, 1e-9)
    gated = 1e-9 * numpy.maximum(numpy.cos(PHASES), 0.0)
    part_a, part_b = flicker_table(steady, 5e-23), flicker_table(gated + 1e-15, 5e-23)
    node = part_a + part_b
    frequency = numpy.array([1e4])
    _, f_parts = oscillator_noise.node_rates(gamma, SWEEP, node, 1e9, 1e8, frequency, [part_a, part_b])
    _, f_node = oscillator_noise.node_rates(gamma, SWEEP, node, 1e9, 1e8, frequency)
    share = 1 - 1e4 / 1e8             # the flicker over the floor at 100 MHz
    expected = share * (numpy.mean(gamma * steady) ** 2 + numpy.mean(gamma * gated) ** 2)
    assert f_parts[0] == pytest.approx(expected, rel=1e-3)
    # the node's flicker as one source (its amplitudes summed in quadrature at each point) reads otherwise
    assert abs(f_node[0] / expected - 1) > 0.2


def test_a_device_with_more_flicker_than_its_node_or_of_another_shape_fails():
    gamma = numpy.full(POINTS, 1e11)
    node = flicker_table(numpy.full(POINTS, 1e-9))
    with pytest.raises(MeasureError, match="more flicker"):
        oscillator_noise.node_rates(gamma, SWEEP, node, 1e9, 1e8, [1e4], [flicker_table(numpy.full(POINTS, 2e-9))])
    with pytest.raises(MeasureError, match="shape"):
        oscillator_noise.node_rates(gamma, SWEEP, node, 1e9, 1e8, [1e4], [node[:-1]])


SUBCKT = """.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
X6 outp pb vdd vdd sg13_lv_pmos w=5u l=0.26u m=36
X1 outn pb vdd vdd sg13_lv_pmos w=5u l=0.26u m=36
X18 vss gn outp vss sg13_lv_nmos w=5u l=0.13u m=24
X60 vi vigpb vi vss sg13_lv_nmos w=4u l=0.5u rfmode=1
X10 outp vigpb cap_cmim l=24.49u w=24.49u
.ends"""


def test_node_devices_by_their_channel_ends():
    assert simulate.node_devices(SUBCKT, "outp") == [("x6", "sg13_lv_pmos"), ("x18", "sg13_lv_nmos")]
    assert simulate.node_devices(SUBCKT, "gp") == []
    assert simulate.device_vector("x6", "sg13_lv_pmos") == "onoise_n.xvco.x6.nsg13_lv_pmos"
    with pytest.raises(MeasureError):
        simulate.node_devices("X6 outp pb vdd vdd sg13_lv_pmos", "outp")


def test_split_gate_moves_outps_source_alone():
    core, moved = budget_gains.split_gate(SUBCKT)
    lines = core.splitlines()
    assert moved == ["X6"]
    assert lines[0].split()[1] == "vco_core_gate" and lines[0].split()[-1] == "pbs"
    assert "X6 outp pbs vdd vdd sg13_lv_pmos w=5u l=0.26u m=36" in lines
    assert "X1 outn pb vdd vdd sg13_lv_pmos w=5u l=0.26u m=36" in lines
    with pytest.raises(Exception):
        budget_gains.split_gate(SUBCKT.replace("X6 outp pb", "X6 outp pbx"))


def sine_runs(spans, gains, f0=960e6, drift=2e6, step=10e-12):
    """Two runs' v(outp) - v(outn): the reference drifting, the stepped one offset by gain * step in each level."""
    order = budget_gains.levels(budget_gains.CASES)
    stop = spans[-1][1]
    t = numpy.arange(0.0, stop, step)
    offset = numpy.zeros_like(t)
    for (start, end), (case, sign) in zip(spans, order):
        offset[(t >= start) & (t <= end)] = gains[case.name] * sign * case.step
    reference = f0 + drift * t / stop
    phase_ref = 2 * math.pi * numpy.cumsum(reference) * step
    phase_step = 2 * math.pi * numpy.cumsum(reference + offset) * step
    return {"reference": (t, numpy.sin(phase_ref)), "stepped": (t, numpy.sin(phase_step))}


def test_gains_are_read_signed_through_a_drift():
    spans = oscillator.windows(len(budget_gains.levels(budget_gains.CASES)), budget_gains.HOLD, budget_gains.WARM_UP)
    # Hz per V (pb, gate) and Hz per A (currents), one of each sign
    gains = {"pb": -666e6, "gate_outp": -333e6, "i_outp": 7.8e9, "i_gp": -16.7e9}
    result = budget_gains.read_changes(sine_runs(spans, gains), spans, budget_gains.CASES)
    for name, expected in gains.items():
        gain, settle, high, low = result[name]
        assert gain == pytest.approx(expected, rel=2e-3)
        assert settle < 0.01
    # half the gain reads half: a factor of 2 does not pass
    half = budget_gains.read_changes(sine_runs(spans, {k: v / 2 for k, v in gains.items()}), spans, budget_gains.CASES)
    assert half["i_outp"][0] == pytest.approx(3.9e9, rel=2e-3)


def test_garbled_runs_fail():
    spans = oscillator.windows(len(budget_gains.levels(budget_gains.CASES)), budget_gains.HOLD, budget_gains.WARM_UP)
    runs = sine_runs(spans, {"pb": 1e8, "gate_outp": 1e8, "i_outp": 1e9, "i_gp": 1e9})
    with pytest.raises(MeasureError):
        budget_gains.read_changes(runs, spans[:-1], budget_gains.CASES)
    t, v = runs["stepped"]
    flat = {"reference": runs["reference"], "stepped": (t, numpy.zeros_like(v) + 0.1)}
    with pytest.raises(MeasureError):
        budget_gains.read_changes(flat, spans, budget_gains.CASES)
    same = {"reference": runs["reference"], "stepped": runs["reference"]}
    with pytest.raises(MeasureError, match="no frequency change"):
        budget_gains.read_changes(same, spans, budget_gains.CASES)


def test_kicks_walk_the_cycle_at_the_cores_own_period():
    core = 958.57e6
    schedule, _ = simulate.kick_schedule(core)
    for family, count in simulate.FAMILIES:
        phases = 2 * math.pi * numpy.mod(schedule[family] * core, 1.0)
        assert isf.phase_gap(phases, count, family) == pytest.approx(1.0, rel=1e-6)
    # scheduled at 16 times the reference (960 MHz) on a core 0.15 % slower: the differential
    # family leaves 14 % of the cycle bare, the single-ended one steps 0.116 of a cycle
    schedule, _ = simulate.kick_schedule(960e6)
    bunched = 2 * math.pi * numpy.mod(schedule["out_diff"] * core, 1.0)
    with pytest.raises(MeasureError, match="not the core's"):
        isf.phase_gap(bunched, 16, "out_diff")
    single = 2 * math.pi * numpy.mod(schedule["out_single"] * core, 1.0)
    assert isf.phase_gap(single, 8) == pytest.approx(1 + 7 * 8 * 6.125 * (1 - core / 960e6), rel=0.02)
    with pytest.raises(MeasureError):
        isf.phase_gap([0.1], 8)


class Run:
    def __init__(self, t, v, spans):
        self.data = {"time": t, "v(outp)": 0.5 * v, "v(outn)": -0.5 * v}
        self.spans = spans


def baseband_pair(gains, f0=958.6e6, drift=1e6, step=10e-12):
    """The baseband runs on sinusoids: the reference drifting, the stepped one offset by gain * current per level."""
    levels = simulate.baseband_levels()
    spans = oscillator.windows(len(levels), simulate.BASEBAND_HOLD, simulate.BASEBAND_WARM_UP)
    t = numpy.arange(0.0, spans[-1][1], step)
    offset = numpy.zeros_like(t)
    for (start, end), (node, sign) in zip(spans, levels):
        offset[(t >= start) & (t <= end)] = gains[node] * sign * simulate.BASEBAND_CURRENT
    reference = f0 + drift * t / t[-1]
    return (Run(t, numpy.sin(2 * math.pi * numpy.cumsum(reference + offset) * step), spans),
            Run(t, numpy.sin(2 * math.pi * numpy.cumsum(reference) * step), spans))


def test_the_isfs_mean_from_dc_steps_signed_and_its_harmonics_kept():
    from budget import run
    stepped, reference = baseband_pair({"outp": 7.83e9, "gp": -16.7e9})      # Hz per A
    means, settle = run.baseband_means(stepped, reference)
    assert means["outp"] == pytest.approx(2 * math.pi * 7.83e9, rel=2e-3)
    assert means["gp"] == pytest.approx(2 * math.pi * -16.7e9, rel=2e-3)
    assert settle < 0.01
    assert run.core_frequency(reference) == pytest.approx(958.6e6 + 1e6 * 80e-9 / reference.data["time"][-1], rel=1e-5)
    node = isf.node_isf(PHASES, 2e12 * numpy.cos(PHASES), PHASES, 1e12 * numpy.cos(PHASES) + 1e11
                        + 5e11 * numpy.cos(2 * PHASES))
    moved = isf.with_mean(node, 4.9e10)
    assert moved.common.mean() == pytest.approx(4.9e10)
    assert numpy.allclose(moved.p(PHASES) - node.p(PHASES), 4.9e10 - 1e11)
    with pytest.raises(MeasureError, match="do not match"):
        run.baseband_means(stepped, Run(reference.data["time"], 2 * reference.data["v(outp)"], reference.spans[:-1]))
    with pytest.raises(MeasureError, match="no frequency change"):
        run.baseband_means(reference, reference)
