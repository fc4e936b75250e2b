"""The start-up bench's helpers: lockable bands, the scaling, the least value, the divider's count."""

import numpy
import pytest

from ferband_meas import MeasureError
from ferband_meas import start


def test_lockable_bands_of_a_known_table():
    # band 0 runs 1010-1100 (above the window), 1 touches 1000 at vlo, 3 touches 900 at vhi, 4 below
    f_lo = [1010e6, 1000e6, 950e6, 850e6, 800e6]
    f_hi = [1100e6, 1080e6, 1020e6, 900e6, 899e6]
    assert start.lockable(f_lo, f_hi) == [1, 2, 3]


def test_lockable_band_wider_than_the_window():
    assert start.lockable([850e6], [1050e6]) == [0]
    assert start.lockable([1001e6, 700e6], [1200e6, 899.9e6]) == []


def test_lockable_refuses_garbled_tables():
    with pytest.raises(MeasureError):
        start.lockable([900e6, 800e6], [1000e6])                  # unequal lengths
    with pytest.raises(MeasureError):
        start.lockable([900e6, float("nan")], [1000e6, 950e6])    # a missing value
    with pytest.raises(MeasureError):
        start.lockable([950e6], [940e6])                          # f_hi under f_lo
    with pytest.raises(MeasureError):
        start.lockable([0.0], [940e6])
    with pytest.raises(MeasureError):
        start.lockable([], [])


def test_neighbours_stay_inside_the_bank():
    assert start.with_neighbours([0, 1, 5], 32) == [0, 1, 2, 4, 5, 6]
    assert start.with_neighbours([31], 32) == [30, 31]
    assert start.with_neighbours([], 32) == []
    with pytest.raises(MeasureError):
        start.with_neighbours([32], 32)


def test_least_in_both_orders():
    assert start.least({(3, "vlo"): 1.2, (5, "vhi"): 0.9}) == ((5, "vhi"), 0.9)
    assert start.least({(5, "vhi"): 0.9, (3, "vlo"): 1.2}) == ((5, "vhi"), 0.9)
    assert start.least({4: 310.0, 7: 290.5, 9: 400.0}) == (7, 290.5)
    assert start.least({9: 400.0, 7: 290.5, 4: 310.0}) == (7, 290.5)


def test_least_refuses_empty_or_garbled():
    with pytest.raises(MeasureError):
        start.least({})
    with pytest.raises(MeasureError):
        start.least({1: 1.0, 2: float("nan")})
    with pytest.raises(MeasureError):
        start.least({1: "1.2"})


def test_scaling_line_through_two_bands():
    f0 = {0: 1000e6, 16: 900e6, 31: 800e6}
    measured = {0: 1.01, 31: 0.98}
    out = start.scaled(f0, measured)
    assert out[0] == pytest.approx(1010e6)
    assert out[31] == pytest.approx(784e6)
    assert out[16] == pytest.approx(900e6 * (1.01 + 16 / 31 * (0.98 - 1.01)))
    # either order of the measured bands gives the same line
    assert start.scaled(f0, {31: 0.98, 0: 1.01}) == pytest.approx(out)


def test_scaling_with_one_band_is_constant():
    assert start.scaled({0: 1e9, 31: 8e8}, {31: 1.02}) == pytest.approx({0: 1.02e9, 31: 8.16e8})


def test_scaling_refuses_missing_ratios():
    with pytest.raises(MeasureError):
        start.scaled({0: 1e9}, {})
    with pytest.raises(MeasureError):
        start.scaled({0: 1e9}, {0: 0.0})
    with pytest.raises(MeasureError):
        start.scaled({0: float("nan")}, {0: 1.0})


def divided_run(frequency=1.2e9, ratio=16, drop=None, stop=120e-9, step=5e-12):
    """A sine and its divided square wave, a quarter cycle late; drop: one input cycle missed after it."""
    t = numpy.arange(0.0, stop + step / 2, step)
    phase = frequency * t + 0.1
    v = 0.3 * numpy.sin(2 * numpy.pi * phase)
    cycles = numpy.floor(phase - 0.25)
    if drop is not None:
        cycles = numpy.where(t > drop, cycles - 1, cycles)
    fb = numpy.where(numpy.mod(cycles, ratio) < ratio / 2, 1.2, 0.0)
    return t, v, fb


def test_count_of_a_right_divider():
    t, v, fb = divided_run()
    error, periods, f_fb, f_div = start.count_error(t, v, fb, 20e-9, 120e-9, 16, 0.6)
    assert error == 0
    assert periods >= 6
    assert f_fb == pytest.approx(1.2e9 / 16, rel=1e-3)
    assert f_div == pytest.approx(1.2e9 / 16, rel=1e-6)


def test_count_of_a_divider_that_misses_a_cycle():
    t, v, fb = divided_run(drop=60e-9)
    error, periods, _, _ = start.count_error(t, v, fb, 20e-9, 120e-9, 16, 0.6)
    assert error == 1


def test_count_of_a_divide_by_15():
    t, v, fb = divided_run(ratio=15)
    error, periods, _, _ = start.count_error(t, v, fb, 20e-9, 120e-9, 16, 0.6)
    assert error == -periods


def test_count_needs_divided_edges():
    t, v, fb = divided_run()
    with pytest.raises(MeasureError):
        start.count_error(t, v, numpy.zeros_like(t), 20e-9, 120e-9, 16, 0.6)     # fb stuck
    with pytest.raises(MeasureError):
        start.count_error(t, v, fb[:-1], 20e-9, 120e-9, 16, 0.6)                 # unequal lengths
    with pytest.raises(MeasureError):
        start.count_error(t, v, fb, 200e-9, 300e-9, 16, 0.6)                     # outside the record


def test_oscillating_and_stopped():
    t = numpy.arange(0.0, 20e-9, 5e-12)
    running = 0.2 * numpy.sin(2 * numpy.pi * 1e9 * t)
    assert start.oscillating(t, running, 10e-9, 18e-9, 0.01, 3)
    assert not start.oscillating(t, 0.001 * numpy.sin(2 * numpy.pi * 1e9 * t), 10e-9, 18e-9, 0.01, 3)
    assert not start.oscillating(t, numpy.full_like(t, 0.3), 10e-9, 18e-9, 0.01, 3)
    with pytest.raises(MeasureError):
        start.oscillating(t, running, 30e-9, 40e-9, 0.01, 3)


def test_percent():
    assert start.percent(101.0, 100.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        start.percent(1.0, 0.0)


# The start-up bench's plan of its transient

def falling_table(top, step):
    return {band: top * (1 - step) ** band for band in range(32)}


def test_bracket_of_a_falling_table():
    from benches import vco_start
    table = falling_table(1100e6, 0.02)          # 900 MHz lies between bands 9 (901.3) and 10
    assert vco_start.bracket(table, 900e6, above=True) == [9, 10]
    assert vco_start.bracket(table, 1000e6, above=False) == [4, 5]    # band 5 at 994.2 MHz
    assert vco_start.bracket(table, 2000e6, above=True) == [0]        # no band reaches it
    assert vco_start.bracket(table, 500e6, above=False) == [31]


def test_check_bands_move_to_bands_that_start():
    from benches import vco_start
    gains = {band: 0.9 + band * 0.01 for band in range(32)}           # G 1.02 from band 12
    assert vco_start.running_check([4, 5], gains) == [12]
    assert vco_start.running_check([13, 14], gains) == [13, 14]
    assert vco_start.running_check([0], gains) == [0]                 # an end band is kept
    assert vco_start.running_check([4], {band: 0.5 for band in range(32)}) == []


def test_plan_runs_in_falling_gain_and_holds_the_end_bands():
    from benches import vco_start
    f_hi = falling_table(1100e6, 0.02)
    f_lo = {band: f * 0.88 for band, f in f_hi.items()}
    gains = {band: 1.3 for band in range(32)}
    steps, middle = vco_start.plan(f_lo, f_hi, gains, gains)
    # band 31 at vhi, then vlo, the vlo checks, band 31 at vhi again, the vhi checks and band 0,
    # vmid, band 0 at vlo last; each end entered from a level that runs strongly
    assert steps[:2] == [(31, "vhi", "calibration"), (31, "vlo", "calibration")]
    warm = steps.index((31, "vhi", "warm"))
    assert all(level == "vlo" for _, level, _ in steps[2:warm])
    top = steps.index((0, "vhi", "calibration"))
    assert all(level == "vhi" for _, level, _ in steps[warm:top])
    assert all(level == "vmid" for _, level, _ in steps[top + 1:-1])
    assert steps[-1] == (0, "vlo", "calibration")
    for level in ("vhi", "vmid", "vlo"):
        bands = [band for band, name, role in steps if name == level and role != "warm"]
        assert bands == sorted(bands, reverse=True)
    assert (0, "vhi", "calibration") in steps and (31, "vlo", "calibration") in steps
    # lockable by f0: bands whose 0.88 f_hi .. f_hi touches 900-1000; the margin adds a band or more
    lock = [band for band in range(32) if f_hi[band] >= 900e6 and f_lo[band] <= 1000e6]
    assert set(range(min(lock), max(lock) + 2)) <= set(middle)
    levels, spans = vco_start.expand(steps, 1.2)
    first, last = spans[steps.index((0, "vhi", "calibration"))]
    assert last - first + 1 >= vco_start.END_HOLDS
    assert len(levels) == spans[-1][1] + 1
