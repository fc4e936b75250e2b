import pytest

from ferband_meas import MeasureError, pumptable

TABLE = [(3, 6, {}), (3, 6, {}), (4, 6, {}), (4, 7, {}), (5, 7, {}), (5, 8, {}), (6, 8, {}), (6, 9, {})]


def ideal_corner(name, scale):
    # ideal pumps: 12.5 uA a code through 21 kohm, 3.75 uA a code into 6.7 pF
    codes = (1, 2, 4, 8, 15)
    pumps = pumptable.Pumps(codes, tuple(code * 12.5e-6 * 21e3 * scale for code in codes),
                            tuple(code * 3.75e-6 / 6.7e-12 * scale for code in codes))
    gains = {band: (300e6 - 3e6 * band, 90e6 - 0.8e6 * band) for band in range(0, 32, 4)}
    return pumptable.Corner(name, gains, pumps, 9.3e-9)


def test_render_and_read_back():
    text = pumptable.render(TABLE, ["generated", ""])
    integral, proportional = pumptable.read(text)
    assert integral == [3, 3, 4, 4, 5, 5, 6, 6]
    assert proportional == [6, 6, 6, 7, 7, 8, 8, 9]
    assert text.startswith("// generated\n//\n")


def test_band_takes_its_entry():
    text = pumptable.render(TABLE, [])
    assert pumptable.codes_for_band(text, 0) == (3, 6)
    assert pumptable.codes_for_band(text, 13) == (4, 7)     # band 13 is entry 3, not 1 or 6
    assert pumptable.codes_for_band(text, 31) == (6, 9)
    with pytest.raises(MeasureError):
        pumptable.codes_for_band(text, 32)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("4'd7", "4'dx"),                         # unreadable element
    lambda text: text.replace("4'd9}", "4'd9, 4'd9}"),                 # nine codes
    lambda text: text.replace("4'd6, 4'd6, 4'd6", "4'd0, 4'd6, 4'd6"),  # code 0
    lambda text: text.replace("PUMP_CODE_P", "PUMP_CODE_X"),           # one array missing
    lambda text: text + text,                                          # given twice
    lambda text: "",
])
def test_garbled_table_fails(garble):
    with pytest.raises(MeasureError):
        pumptable.read(garble(pumptable.render(TABLE, [])))


def test_interpolation_between_codes():
    pumps = ideal_corner("tt", 1.0).pumps
    ap, gi = pumps.at(6)
    assert ap == pytest.approx(6 * 12.5e-6 * 21e3)
    assert gi == pytest.approx(6 * 3.75e-6 / 6.7e-12)
    with pytest.raises(MeasureError):
        pumps.at(16)


def test_choice_holds_the_window_at_every_corner():
    corners = [ideal_corner("tt", 1.0), ideal_corner("ss", 1.25), ideal_corner("ff", 0.8)]
    table = pumptable.choose(corners)
    assert len(table) == 8
    for code_integral, code_proportional, result in table:
        assert {name for name, _ in result} == {"tt", "ss", "ff"}
        for value in result.values():
            assert 1.8e6 <= value.bandwidth_hz <= 4.2e6
            assert value.phase_margin_deg >= 50
        typical = [value.bandwidth_hz for (name, _), value in result.items() if name == "tt"]
        assert all(abs(value / 3e6 - 1) < 0.25 for value in typical)


def test_a_spread_too_wide_for_the_window_fails():
    # a 3:1 spread of pump gain between corners leaves no code pair inside 1.8-4.2 MHz
    corners = [ideal_corner("tt", 1.0), ideal_corner("ss", 2.0), ideal_corner("ff", 0.6)]
    with pytest.raises(MeasureError):
        pumptable.choose(corners)


def test_no_typical_corner_fails():
    with pytest.raises(MeasureError):
        pumptable.choose([ideal_corner("ss", 1.0)])
