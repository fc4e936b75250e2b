"""The band bench's extra holds after a band change: each level is read at its last hold."""

from benches import oscillator, vco_bands


def test_extra_holds_by_changed_bit():
    assert vco_bands.extra_holds(16, 15) == 2      # bit 4 changes
    assert vco_bands.extra_holds(15, 16) == 2
    assert vco_bands.extra_holds(8, 7) == 1        # bit 3, not bit 4
    assert vco_bands.extra_holds(0, 4) == 0        # bit 2 alone
    assert vco_bands.extra_holds(9, 9) == 0


def test_each_level_read_after_its_repeats(monkeypatch):
    seen = {}

    def fake(env, name, levels, hold, settle, step, warm_up):
        seen["levels"] = levels
        return [float(index) for index in range(len(levels))]

    monkeypatch.setattr(oscillator, "frequencies", fake)
    levels = [oscillator.Level(code, 0.5, 0.6) for code in (17, 16, 15, 8, 7)]
    measured = vco_bands.settled_frequencies(None, "test", levels)
    # 17 -> 16 bit 0; 16 -> 15 bits 0-4 (two more); 15 -> 8 bits 0-2; 8 -> 7 bits 0-3 (one more)
    assert [level.band for level in seen["levels"]] == [17, 16, 15, 15, 15, 8, 7, 7]
    assert measured == [0.0, 1.0, 4.0, 5.0, 7.0]
