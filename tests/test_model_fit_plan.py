"""The model bench's oscillator plans: holds by settling, band changes, the curve run's order."""

import numpy
import pytest

from benches import model_fit, oscillator, spicerun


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
