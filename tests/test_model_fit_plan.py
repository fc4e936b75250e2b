"""The model bench's oscillator plans (holds by settling, band changes, the curve run's order) and
the pump fit's charges carried to the nominal offsets."""

import math
import types

import numpy
import pytest

from benches import model_fit, oscillator, spicerun
from ferband_meas import MeasureError


def test_holds_for_a_settling_time():
    # a hold of 14 ns read over its last 8: 6 ns of settling in one hold, 21 in two
    assert model_fit.holds_for(0.0, 14e-9, 6e-9) == 1
    assert model_fit.holds_for(6e-9, 14e-9, 6e-9) == 1
    assert model_fit.holds_for(6.1e-9, 14e-9, 6e-9) == 2
    assert model_fit.holds_for(21e-9, 14e-9, 6e-9) == 2
    assert model_fit.holds_for(57e-9, 14e-9, 6e-9) == 5


def test_bank_settling_by_changed_bit():
    assert model_fit.bank_settle(15, 16) == model_fit.SETTLE_BANK[4]
    assert model_fit.bank_settle(16, 15) == model_fit.SETTLE_BANK[4]
    assert model_fit.bank_settle(7, 8) == model_fit.SETTLE_BANK[3]
    assert model_fit.bank_settle(8, 12) == model_fit.SETTLE_LOW_BITS
    assert model_fit.bank_settle(9, 9) == 0.0


def test_curve_plan_alternates_and_reads_kp_after_vmid():
    levels, settles, labels = model_fit.curve_plan([10, 13, 18], 1.2, 0.6)
    assert len(levels) == 3 * 7
    first = [label[2] for label in labels[:7] if label[0] == "vi"]
    second = [label[2] for label in labels[7:14] if label[0] == "vi"]
    assert first == [0, 1, 2, 3, 4] and second == [4, 3, 2, 1, 0]
    # vi never moves by more than one level from one level to the next
    steps = numpy.abs(numpy.diff([level.vi for level in levels]))
    assert steps.max() == pytest.approx(0.12)
    # K_P: vref - 50 mV, then + 50 mV, each after vmid at vref was held and read
    at = labels.index(("kp-", 10, 2))
    assert labels[at - 1] == ("vi", 10, 2) and labels[at + 1] == ("kp+", 10, 2)
    assert (levels[at].vp, levels[at + 1].vp) == (pytest.approx(0.55), pytest.approx(0.65))
    # the first level settles in the warm-up; a change of bit 4 (13 to 18) waits for it
    assert settles[0] == 0.0
    change = labels.index(("vi", 18, 0))
    assert settles[change] == model_fit.SETTLE_BANK[4]
    assert settles[at] == model_fit.SETTLE_VP


def test_each_level_is_read_at_its_last_hold(monkeypatch, tmp_path):
    seen = {}

    def fake_transient(env, name, body, stop, step, saves):
        seen["stop"] = stop
        t = numpy.arange(0.0, stop + 1e-12, 5e-12)
        # 1 GHz before the second level's last hold, 2 GHz from its last hold on
        spans = oscillator.windows(seen["held"], 14e-9, 30e-9)
        switch = spans[-1][0]
        phase = numpy.where(t < switch, 1e9 * t, 1e9 * switch + 2e9 * (t - switch))
        wave = numpy.sin(2 * numpy.pi * phase)
        return {"time": t, "v(outp)": wave, "v(outn)": -wave}

    def fake_deck(env, held, hold, warm_up, cm_start=None):
        seen["held"] = len(held)
        return "", oscillator.windows(len(held), hold, warm_up)[-1][1]

    monkeypatch.setattr(spicerun, "transient", fake_transient)
    monkeypatch.setattr(oscillator, "deck", fake_deck)
    env = spicerun.Environment(tmp_path, tmp_path, tmp_path, "tt", 1.2)
    levels = [oscillator.Level(15, 0.6, 0.6), oscillator.Level(16, 0.6, 0.6)]
    run = model_fit.run_levels(env, "test", levels, [0.0, model_fit.SETTLE_BANK[4]], 14e-9, 30e-9)
    assert seen["held"] == 1 + 5
    assert run.frequencies[0] == pytest.approx(1e9, rel=1e-3)
    assert run.frequencies[1] == pytest.approx(2e9, rel=1e-3)


def test_on_grid_carries_charges_to_the_nominal_offsets():
    # measured a little off nominal, out of order: linear between them, along the end segments beyond
    measured = [1.5e-12, -21e-12, 19e-12, -2.001e-9, 2.002e-9]
    charges = [-4.0e-15, -6.1e-15, -1.0e-15, -200e-15, 190e-15]
    grid = [-2e-9, -20e-12, 0.0, 20e-12, 2e-9]
    got = model_fit.on_grid(measured, charges, grid)
    # zero offset between -21 and 1.5 ps
    assert got[2] == pytest.approx(-6.1e-15 + (-4.0e-15 + 6.1e-15) * 21 / 22.5)
    assert got[3] == pytest.approx(-1.0e-15 + (190e-15 + 1.0e-15) * 1e-12 / (2.002e-9 - 19e-12))
    # beyond the ends: -2 ns lies above -2.001 ns, 2 ns below 2.002 ns, each on its own segment
    assert got[0] == pytest.approx(-200e-15 + (-6.1e-15 + 200e-15) * 1e-12 / (2.001e-9 - 21e-12))
    assert model_fit.on_grid([0.0, 1e-9], [0.0, 1e-15], [2e-9])[0] == pytest.approx(2e-15)
    assert model_fit.on_grid([0.0, 1e-9], [0.0, 1e-15], [-1e-9])[0] == pytest.approx(-1e-15)


@pytest.mark.parametrize("measured, charges", [([0.0, 0.0, 1e-9], [0.0, 1e-15, 2e-15]), ([0.0], [0.0]),
                                               ([0.0, 1e-9], [0.0]), ([0.0, math.nan], [0.0, 1e-15])])
def test_on_grid_refuses_bad_events(measured, charges):
    with pytest.raises(MeasureError):
        model_fit.on_grid(measured, charges, [0.0])


def test_pump_fit_puts_each_event_at_its_offset(monkeypatch, tmp_path):
    # events seen 1 ps later than nominal at the detector, each carrying q(e) = I (e - 1 ps) + q0
    # at the offset e it was seen at: the table holds q at the nominal offsets, I (o - 1 ps) + q0
    from benches.blocks import pump_charge
    up_i, up_p, zero_p = 14e-6, 95e-6, -4.8e-15

    def found(data, plan, offsets, vdd):
        return [model_fit.LoadedEvent(offset, offset + 1e-12, 0.0, up_i * offset, up_p * offset + zero_p,
                                      math.nan, math.nan, math.nan) for offset in offsets]

    monkeypatch.setattr(spicerun, "transient", lambda env, name, body, stop, step, saves: {"time": numpy.zeros(7)})
    monkeypatch.setattr(model_fit, "loaded_events", found)
    monkeypatch.setattr(model_fit, "loaded_filter", lambda events, label: (21e3, 7.5e-12, 15e-9))
    env = types.SimpleNamespace(folder=tmp_path, vdd=1.2, corner="tt", header=tmp_path, netlist=tmp_path)
    monkeypatch.setattr(pump_charge, "event_deck", lambda env, code_i, code_p, plan, vi, band: f"{band} {vi}")
    fit = model_fit.pump_fit(env, 4, 11, 13, 0.61)
    assert list(fit.offsets) == sorted(pump_charge.sweep_offsets()) and 0.0 in fit.offsets
    # the run meets them as a settling loop does: +2 ns down to +20 ps, zero, -2 ns up to -20 ps
    order = model_fit.settling_order()
    assert order[0] == 2e-9 and order[6] == 20e-12 and order[7] == 0.0 and order[8] == -2e-9 and order[-1] == -20e-12
    assert sorted(order) == sorted(pump_charge.sweep_offsets())
    for offset, qi, qp in zip(fit.offsets, fit.integral, fit.proportional):
        assert qi == pytest.approx(up_i * (offset - 1e-12), abs=1e-21)
        assert qp == pytest.approx(up_p * (offset - 1e-12) + zero_p, abs=1e-21)
    # the slope and intercept against the offsets the detector saw
    assert fit.gp_a == pytest.approx(up_p) and fit.qp0_c == pytest.approx(zero_p - up_p * 1e-12)
    assert fit.cp_f == pytest.approx(15e-9 / 21e3) and fit.points == 7


def synthetic_run(tau=18e-9, rp=24e3, ci=7.2e-12, gp=100e-6, gi=15e-6, ripple=12e-3, lead=100e-9):
    """A run of the pump fit's events with known charges, vp's decay and vi's steps, under an oscillator ripple."""
    from benches.blocks import pump_charge
    grid = pump_charge.sweep_offsets()
    plan = pump_charge.schedule(grid, False, 1, lead=lead)
    t = numpy.arange(0.0, plan.stop, 5e-12)
    f_osc = 960e6
    data = {"time": t, "v(vref)": numpy.full(t.size, 0.6)}
    vp = 0.6 + ripple * numpy.sin(2 * math.pi * f_osc * t)
    vi = 0.6 + 0.2 * ripple * numpy.sin(2 * math.pi * f_osc * t + 1.0)
    ip = 2 * math.pi * f_osc * 1.7e-15 * numpy.cos(2 * math.pi * f_osc * t)       # the pump's ripple current
    ii = 2 * math.pi * f_osc * 0.5e-15 * numpy.cos(2 * math.pi * f_osc * t + 0.3)
    ref, fb = numpy.zeros(t.size), numpy.zeros(t.size)
    for anchor, offset in zip(plan.anchors, grid):
        r, f = anchor + max(0.0, -offset), anchor + max(0.0, offset)
        ref += (t >= r) & (t < r + 5e-9)
        fb += (t >= f) & (t < f + 5e-9)
        start, end = min(r, f), max(r, f)
        width = end - start + 200e-12
        inside = (t >= start) & (t < start + width)
        ip = ip + numpy.where(inside, gp * offset / width, 0.0)
        ii = ii + numpy.where(inside, gi * offset / width, 0.0)
        after = t >= start + width
        vp = vp + numpy.where(after, gp * offset * rp / tau * numpy.exp(-(t - start - width) / tau), 0.0)
        vi = vi + numpy.where(after, gi * offset / ci, 0.0)
    data.update({"v(ref)": 1.2 * ref, "v(fb)": 1.2 * fb, "v(vp)": vp, "v(vi)": vi, "i(vami)": ii, "i(vamp)": ip})
    return data, plan, grid


def test_loaded_events_read_known_charges_and_filter():
    data, plan, grid = synthetic_run()
    found = model_fit.loaded_events(data, plan, grid, 1.2)
    for event, offset in zip(found, grid):
        assert event.offset_at_pfd == pytest.approx(offset, abs=6e-12)
        # within the 5 ps grid's share of each pulse, and the ripple's residue
        assert event.qp == pytest.approx(100e-6 * offset, abs=0.1e-15 + 0.006 * abs(100e-6 * offset))
        assert event.qi == pytest.approx(15e-6 * offset, abs=0.05e-15 + 0.006 * abs(15e-6 * offset))
    rp, ci, tau = model_fit.loaded_filter(found, "synthetic")
    assert rp == pytest.approx(24e3, rel=0.02)
    assert ci == pytest.approx(7.2e-12, rel=0.02)
    assert tau == pytest.approx(18e-9, rel=0.03)


def test_loaded_filter_needs_long_events():
    data, plan, grid = synthetic_run()
    found = model_fit.loaded_events(data, plan, grid, 1.2, long_offset=3e-9)
    with pytest.raises(MeasureError, match="long events"):
        model_fit.loaded_filter(found, "synthetic")


def test_event_charges_drop_the_oscillator_ripple():
    # pulses of +50 fC and -20 fC on a ripple whose running charge swings 1.7 fC at 960 MHz;
    # means over four whole cycles at each end leave the pulses' charge
    f_osc, swing = 960e6, 1.7e-15
    t = numpy.linspace(0, 60e-9, 600001)
    current = 2 * math.pi * f_osc * swing * numpy.cos(2 * math.pi * f_osc * t + 0.7)
    pulses = [(10.3e-9, 10.8e-9, 50e-15), (35.1e-9, 35.3e-9, -20e-15)]
    for start, end, charge in pulses:
        current = current + numpy.where((t >= start) & (t < end), charge / (end - start), 0.0)
    got = model_fit.event_charges(t, current, [p[0] for p in pulses], [p[1] for p in pulses], 4 / f_osc)
    assert got == pytest.approx([50e-15, -20e-15], abs=0.05e-15)
    # a sharp window over the same span takes the ripple at two phases
    sharp = [numpy.trapezoid(current[(t >= s - 1e-9) & (t <= e + 5e-9)], t[(t >= s - 1e-9) & (t <= e + 5e-9)])
             for s, e, _ in pulses]
    assert max(abs(a - b) for a, b in zip(sharp, [50e-15, -20e-15])) > 0.3e-15


def test_event_charges_refuse_a_window_outside_the_run():
    t = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        model_fit.event_charges(t, numpy.zeros_like(t), [2e-9], [3e-9], 4 / 960e6)


def test_a_deck_is_retried_with_the_shunt_only_after_a_failed_operating_point(monkeypatch):
    from benches import model_fit, spicerun
    bodies = []

    def fails_first(env, name, body, stop, step, saves):
        bodies.append(body)
        if len(bodies) == 1:
            raise spicerun.SimulationError(f"{name}: Error: Transient op failed, timestep too small (see x.log)")
        return {"time": [0.0, stop]}

    monkeypatch.setattr(spicerun, "transient", fails_first)
    assert model_fit.with_shunt(spicerun.transient, None, "model_events_i04_p08", "deck", 1e-6, 2e-11, "v(vi)") == {"time": [0.0, 1e-6]}
    assert bodies == ["deck", "deck" + model_fit.SHUNT]

    def other_error(env, name, body, stop, step, saves):
        bodies.append(body)
        raise spicerun.SimulationError(f"{name}: stopped at 1.000e-07 s of 1.000e-06 s")

    bodies.clear()
    monkeypatch.setattr(spicerun, "transient", other_error)
    with pytest.raises(spicerun.SimulationError, match="stopped"):
        model_fit.with_shunt(spicerun.transient, None, "model_events_i04_p08", "deck", 1e-6, 2e-11, "v(vi)")
    assert bodies == ["deck"]
