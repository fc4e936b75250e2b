"""Band search on measured frequencies: visited bands, branches, search_fail."""

import math

import pytest

from ferband_meas import MeasureError, bandsearch

# a bank of 2 % steps: 1200 MHz at band 0
BANK = {band: 1200e6 * 0.98 ** band for band in range(32)}


def test_expected_count():
    # both edges of the feedback: two counts a feedback cycle
    assert bandsearch.expected_count(960e6, 60e6, 64) == pytest.approx(128.0)
    assert bandsearch.expected_count(980e6, 60e6, 128) == pytest.approx(261.333, rel=1e-5)


def test_search_by_hand():
    # 60 MHz, target 960 MHz: 16 (115.8) no, 8 (136.1) keeps, 12 (125.6) no, 10 (130.7) keeps,
    # 11 (128.1, not above 128.5) no; c = 10; over 128 cycles 10 reads 261.4 and 11 256.2
    outcomes, wanted = bandsearch.explore(60e6, BANK, near=0.0)
    assert wanted == set()
    assert len(outcomes) == 1
    outcome = outcomes[0]
    assert outcome.visited == (16, 8, 12, 10, 11)
    assert (outcome.floor, outcome.band) == (10, 11)
    assert outcome.nominal and not outcome.fail and not outcome.end


def test_lower_reference_lands_on_a_higher_band():
    high = bandsearch.nominal(bandsearch.explore(62.5e6, BANK)[0]).band
    low = bandsearch.nominal(bandsearch.explore(56.25e6, BANK)[0]).band
    # 1000 MHz sits near band 9.0, 900 MHz near band 14.2
    assert high in (8, 9, 10)
    assert low in (14, 15)
    assert low > high


def test_near_threshold_branches_both_ways():
    outcomes, _ = bandsearch.explore(60e6, BANK, near=4.0)
    bands = {outcome.band for outcome in outcomes}
    assert len(outcomes) > 1
    assert 11 in bands and {10, 12} & bands
    assert bandsearch.nominal(outcomes).band == 11
    assert sum(outcome.nominal for outcome in outcomes) == 1


def test_wanted_bands_by_depth():
    assert bandsearch.explore(60e6, {}, depth=1)[1] == {16}
    assert bandsearch.explore(60e6, {}, depth=3)[1] == {16, 8, 24, 4, 12, 20, 28}
    # after band 16 (57.9: no) the next step counts band 8
    assert bandsearch.explore(60e6, {16: BANK[16]}, near=0.0)[1] == {8}


def test_final_pair_must_be_measured():
    known = {band: BANK[band] for band in (16, 8, 12, 10, 11)}
    outcomes, wanted = bandsearch.explore(60e6, known, near=0.0)
    assert outcomes and wanted == set()
    del known[11]
    outcomes, wanted = bandsearch.explore(60e6, known, near=0.0)
    assert outcomes == [] and wanted == {11}


def test_search_fail_rule():
    # step 4 counts: 256 +- 6 passes, 6.01 off fails, in both directions
    assert not bandsearch.fails(262.0, 4.0)
    assert not bandsearch.fails(250.0, 4.0)
    assert bandsearch.fails(262.01, 4.0)
    assert bandsearch.fails(249.99, 4.0)
    # with the same counts the floor search's pair straddles 128, so the search passes
    outcomes, _ = bandsearch.explore(60e6, BANK, near=2.0)
    assert not any(outcome.fail for outcome in outcomes)


def test_end_bands():
    below = bandsearch.nominal(bandsearch.explore(40e6, BANK)[0])      # target 640 MHz, under band 31
    assert (below.band, below.end, below.fail) == (31, True, False)
    above = bandsearch.nominal(bandsearch.explore(80e6, BANK)[0])      # target 1280 MHz, over band 0
    assert (above.band, above.end) == (0, True)


@pytest.mark.parametrize("frequencies", [{32: 1e9}, {-1: 1e9}, {3: math.nan}, {3: -1e9}, {"3": 1e9}, {True: 1e9}])
def test_bad_frequencies_fail(frequencies):
    with pytest.raises(MeasureError):
        bandsearch.explore(60e6, frequencies)


def test_bad_reference_and_settings_fail():
    with pytest.raises(MeasureError):
        bandsearch.explore(0.0, BANK)
    with pytest.raises(MeasureError):
        bandsearch.explore(60e6, BANK, near=-1.0)
    with pytest.raises(MeasureError):
        bandsearch.explore(60e6, BANK, depth=0)


def test_nominal_needs_exactly_one():
    with pytest.raises(MeasureError):
        bandsearch.nominal([])
