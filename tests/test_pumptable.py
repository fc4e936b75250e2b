import pytest

from ferband_meas import MeasureError, pumptable, sampled_loop

TABLE = [(3, 6, {}), (3, 6, {}), (4, 6, {}), (4, 7, {}), (5, 7, {}), (5, 8, {}), (6, 8, {}), (6, 9, {})]
MEASURED = (1, 2, 4, 8, 15)


def linear_pumps(scale=1.0, codes=MEASURED):
    # 11 uA a code into vp through 21 kohm (tau 20 ns), 3.6 uA a code onto 7 pF, 170 ps reset
    return pumptable.Pumps(codes, tuple(11e-6 * code * scale for code in codes),
                           tuple(3.6e-6 * code * scale for code in codes), 21e3, 20e-9, 7e-12, 170e-12)


def ideal_corner(name, scale, rising=True):
    slope = 1 if rising else -1
    gains = {band: (287e6 + slope * 3e6 * (band - 12), 87e6 + slope * 0.8e6 * (band - 12))
             for band in range(0, 32, 4)}
    return pumptable.Corner(name, gains, linear_pumps(scale))


def log_text(pumps):
    lines = ["pump_charge: corner tt, vdd 1.2 V, step 20 ps"]
    for code, gp, gi in zip(pumps.codes, pumps.gp_a, pumps.gi_a):
        lines += [f"gp_ua_c{code:02d} = {gp * 1e6:.4f}", f"gi_ua_c{code:02d} = {gi * 1e6:.4f}",
                  f"qp0_fc_c{code:02d} = -2.1000"]
    lines += [f"rp_kohm = {pumps.rp_ohm / 1e3:.4f}", f"tau_p_ns = {pumps.tau_p_s * 1e9:.3f}",
              f"ci_pf = {pumps.ci_f * 1e12:.4f}", f"reset_ps = {pumps.reset_s * 1e12:.2f}"]
    return "\n".join(lines) + "\n"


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
    pumps = linear_pumps()
    gp, gi = pumps.at(6)
    assert gp == pytest.approx(66e-6)
    assert gi == pytest.approx(21.6e-6)
    assert pumps.ap_v[2] == pytest.approx(44e-6 * 21e3)           # code 4: g_P R_P
    assert pumps.gi_v_per_s[2] == pytest.approx(14.4e-6 / 7e-12)  # code 4: g_I / C_I
    with pytest.raises(MeasureError):
        pumps.at(16)


def test_loop_takes_each_figure_where_it_belongs():
    corner = ideal_corner("tt", 1.0)
    gains = pumptable.loop_at(corner, 12, 4, 11)
    f_out = 16 * 60e6
    assert gains.alpha == pytest.approx(87e6 * 121e-6 * 21e3 / f_out)     # K_P g_P(11) R_P / f_out
    assert gains.beta == pytest.approx(287e6 * 14.4e-6 / (60e6 * 7e-12 * f_out))
    assert gains.decay == pytest.approx(2.718281828 ** (-1 / (60e6 * 20e-9)))
    assert gains.lag == pytest.approx(170e-12 * 60e6)


def test_choice_forced_by_the_window():
    # g_P three times larger a code and g_I too: the -3 dB roughly follows alpha, so
    # proportional code 8 lies under 1.8 MHz (1.7 MHz) and code 10 far over the ceiling, and
    # integral code 4 with code 9 reads 4.45 MHz at 54 degrees: only 3/9 is left
    codes = tuple(range(1, 16))
    pumps = pumptable.Pumps(codes, tuple(131e-6 * 3.0 ** (code - 9) for code in codes),
                            tuple(10.8e-6 * 3.0 ** (code - 3) for code in codes), 21e3, 20e-9, 7e-12, 170e-12)
    gains = {band: (287e6, 87e6) for band in range(0, 32, 4)}
    corners = [pumptable.Corner(name, gains, pumps) for name in ("tt", "ss", "ff")]
    table = pumptable.choose(corners)
    assert [(code_integral, code_proportional) for code_integral, code_proportional, _ in table] == [(3, 9)] * 8
    bandwidth = table[0][2][("tt", 0)].bandwidth_hz
    assert bandwidth == pytest.approx(3.73e6, rel=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_choice_holds_the_window_at_every_corner_and_band(rising):
    corners = [ideal_corner("tt", 1.0, rising), ideal_corner("ss", 1.15, rising), ideal_corner("ff", 0.88, rising)]
    table = pumptable.choose(corners)
    assert len(table) == 8
    for entry, (code_integral, code_proportional, result) in enumerate(table):
        assert code_integral >= pumptable.LEAST_INTEGRAL
        expected = {(name, band) for name in ("tt", "ss", "ff") for band in range(4 * entry, 4 * entry + 4)}
        assert set(result) == expected
        for value in result.values():
            assert 1.8e6 <= value.bandwidth_hz <= 4.2e6 / 1.05
            assert value.phase_margin_deg >= 55
        # the widest: one more proportional code breaks the window or the margin somewhere
        if code_proportional < 15:
            wider = pumptable.evaluate(corners, entry, code_integral, code_proportional + 1)
            assert not pumptable.allowed(wider)
        # the ss corner (the largest gains) sits nearest the ceiling
        highest = max(result.items(), key=lambda item: item[1].bandwidth_hz)
        assert highest[0][0] == "ss"


@pytest.mark.parametrize("order", [(3.0e6, 3.5e6), (3.5e6, 3.0e6)])
def test_rank_takes_the_narrower_typical_end(order):
    result = {("tt", 0): pumptable.Figures(order[0], 60.0), ("tt", 4): pumptable.Figures(order[1], 58.0),
              ("ss", 0): pumptable.Figures(3.9e6, 56.0)}
    assert pumptable.rank(result, "tt") == (3.0e6, 56.0)


@pytest.mark.parametrize("bad", [pumptable.Figures(4.1e6, 60.0), pumptable.Figures(1.7e6, 60.0),
                                 pumptable.Figures(3.0e6, 54.9)])
@pytest.mark.parametrize("where", [0, 1])
def test_one_end_outside_is_not_allowed(bad, where):
    good = pumptable.Figures(3.0e6, 60.0)
    values = [good, good]
    values[where] = bad
    assert not pumptable.allowed({("tt", 0): values[0], ("ss", 4): values[1]})
    assert pumptable.allowed({("tt", 0): good, ("ss", 4): good})


def test_a_spread_too_wide_for_the_window_fails():
    # a 2.5:1 spread of pump gain between corners leaves no code pair inside 1.8-4.0 MHz
    corners = [ideal_corner("tt", 1.0), ideal_corner("ss", 1.8), ideal_corner("ff", 0.7)]
    with pytest.raises(MeasureError):
        pumptable.choose(corners)


def test_no_typical_corner_fails():
    with pytest.raises(MeasureError):
        pumptable.choose([ideal_corner("ss", 1.0)])


def test_pump_log_read_back():
    pumps = pumptable.pumps_from_log(log_text(linear_pumps()))
    assert pumps.codes == MEASURED
    assert pumps.gp_a[3] == pytest.approx(88e-6)
    assert pumps.gi_a[4] == pytest.approx(54e-6)
    assert (pumps.rp_ohm, pumps.tau_p_s, pumps.ci_f, pumps.reset_s) == pytest.approx((21e3, 20e-9, 7e-12, 170e-12))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("gp_ua_c08 = ", "gp_ua_c8 = "),            # a code's figure missing
    lambda text: text.replace("rp_kohm = 21.0000", "rp_kohm = 2l.0000"),  # unreadable
    lambda text: text.replace("tau_p_ns = 20.000", "tau_p_ns = nan"),
    lambda text: text.replace("ci_pf = 7.0000", "ci_pf = -7.0000"),       # a sign
    lambda text: text.replace("gi_ua_c04 = 14.4000", "gi_ua_c04 = 1.4400"),  # falls between codes
    lambda text: text.replace("reset_ps = 170.00\n", ""),
    lambda text: text + "gp_ua_c15 = 150.0000\n",                         # given twice, unequal
    lambda text: text + "pump_charge: failed: gp_ua_c15 not measured\n",
    lambda text: "",
])
def test_garbled_pump_log_fails(garble):
    with pytest.raises(MeasureError):
        pumptable.pumps_from_log(garble(log_text(linear_pumps())))


def test_garbled_band_log_fails():
    text = "\n".join(f"ki_c{band:02d} = 287.0\nkp_c{band:02d} = 87.0" for band in range(0, 32, 4)) + "\n"
    assert pumptable.oscillator_from_log(text)[12] == (287e6, 87e6)
    for garbled in (text.replace("kp_c16 = 87.0\n", ""), text.replace("ki_c04 = 287.0", "ki_c04 = -287.0"),
                    text.replace("kp_c28 = 87.0", "kp_c28 = x")):
        with pytest.raises(MeasureError):
            pumptable.oscillator_from_log(garbled)


def test_sampled_loop_is_the_basis():
    # the table's figures are the sampled loop's own, not the continuous equations'
    corner = ideal_corner("tt", 1.0)
    result = pumptable.evaluate([corner], 3, 4, 11)
    gains = pumptable.loop_at(corner, 12, 4, 11)
    assert result[("tt", 12)].bandwidth_hz == pytest.approx(sampled_loop.bandwidth_hz(gains))
    assert result[("tt", 12)].phase_margin_deg == pytest.approx(sampled_loop.phase_margin_deg(gains))


def event(offset, qp, qi, up, dn, rp=24e3, ci=7.4e-12, tau=19e-9):
    from benches.blocks import pump_charge
    record = pump_charge.EventRecord(offset, offset, 0.0, qi, qp, 0.0, 0.0, 0.0, 0.0, qi / ci + 0.1e-3, 0.0, 0.0,
                                     0.6, 0.0, 0.0, {}, up, dn)
    record.vp_whole = qp * rp - 0.05e-9
    record.tau_own = tau
    return record


def test_filter_figures_from_events():
    # known R_P, C_I and reset with offsets in either sign, the short events left out of R_P and C_I
    from benches.blocks import pump_charge
    records = [event(sign * offset, sign * offset * 130e-6 - 1e-15, sign * offset * 50e-6, up, dn)
               for offset in (0.5e-9, 1e-9, 2e-9) for sign, up, dn in ((1, 0.2e-9 + offset, 0.24e-9),
                                                                       (-1, 0.16e-9, 0.24e-9 + offset))]
    records.append(event(20e-12, 9e-15, 1e-15, 0.18e-9, 0.26e-9, rp=90e3, ci=1e-12))
    rp, ci, tau, reset = pump_charge.filter_figures(records, "test")
    assert rp == pytest.approx(24e3)
    assert ci == pytest.approx(7.4e-12)
    assert tau == pytest.approx(19e-9)
    assert reset == pytest.approx((3 * 0.24e-9 + 3 * 0.16e-9 + 0.18e-9) / 7)


def test_filter_figures_with_a_swapped_sign_fail():
    from benches.blocks import pump_charge
    records = [event(sign * offset, sign * offset * 130e-6, sign * offset * 50e-6, 0.2e-9, 0.2e-9, rp=-24e3)
               for offset in (0.5e-9, 1e-9) for sign in (1, -1)]
    with pytest.raises(MeasureError):
        pump_charge.filter_figures(records, "test")


def test_pulse_width():
    import numpy
    from benches.blocks import pump_charge
    rises = numpy.array([10e-9, 26.8e-9])
    falls = numpy.array([10.9e-9, 27.0e-9])
    assert pump_charge.pulse_width(rises, falls, 9.95e-9, 0.7e-9, "up") == pytest.approx(0.9e-9)
    assert pump_charge.pulse_width(rises, falls, 26.7e-9, 0.0, "up") == pytest.approx(0.2e-9)
    with pytest.raises(MeasureError):
        pump_charge.pulse_width(rises, falls, 20e-9, 0.0, "up")            # no rise at the event
    with pytest.raises(MeasureError):
        pump_charge.pulse_width(rises, numpy.array([10.9e-9]), 26.7e-9, 0.0, "up")   # no fall after it


def test_gains_between_and_beyond_measured_bands():
    gains = {0: (400e6, 160e6), 4: (100e6, 40e6), 8: (50e6, 20e6)}
    assert pumptable.gains_at(gains, 4) == (100e6, 40e6)
    assert pumptable.gains_at(gains, 2) == pytest.approx((200e6, 80e6))        # geometric, not 250/100
    assert pumptable.gains_at(gains, 11) == pytest.approx((50e6 * 0.5 ** 0.75, 20e6 * 0.5 ** 0.75))
    with pytest.raises(MeasureError):
        pumptable.gains_at({4: (1e8, 4e7), 8: (5e7, 2e7)}, 2)                 # below the first


def test_only_bands_that_lock_are_held_to_the_window():
    # band b runs 1200 - 20 b MHz at vlo and 1300 - 20 b at vhi: bands 10 to 20 meet 900-1000 MHz
    ranges = {band: (1200e6 - 20e6 * band, 1300e6 - 20e6 * band) for band in range(32)}
    corner = pumptable.Corner("tt", ideal_corner("tt", 1.0).gains, linear_pumps(), ranges)
    assert [band for _, band in pumptable.checked([corner], 2)] == [10, 11]
    assert [band for _, band in pumptable.checked([corner], 3)] == [12, 13, 14, 15]
    # an entry that locks at no corner is held at its first and last band
    assert [band for _, band in pumptable.checked([corner], 6)] == [24, 27]
    assert [band for _, band in pumptable.checked([corner], 5)] == [20]
    assert pumptable.locks(corner, 20) and not pumptable.locks(corner, 21) and not pumptable.locks(corner, 9)
    with pytest.raises(MeasureError):
        pumptable.locks(pumptable.Corner("tt", corner.gains, linear_pumps(), {0: (1e9, 1.1e9)}), 5)


def test_rank_falls_back_where_the_typical_corner_does_not_lock():
    result = {("ss", 1): pumptable.Figures(3.2e6, 57.0), ("ss", 3): pumptable.Figures(2.9e6, 58.0)}
    assert pumptable.rank(result, "tt") == (2.9e6, 57.0)


def test_garbled_band_ranges_fail():
    text = "\n".join(f"f_lo_c{band:02d} = {1200 - 20 * band}\nf_hi_c{band:02d} = {1300 - 20 * band}"
                     for band in range(32)) + "\n"
    assert pumptable.ranges_from_log(text)[10] == (1000e6, 1100e6)
    for garbled in (text.replace("f_hi_c31 = 680\n", ""), text.replace("f_hi_c05 = 1200", "f_hi_c05 = 1000")):
        with pytest.raises(MeasureError):
            pumptable.ranges_from_log(garbled)


def strong_integral(factor):
    # the integral pump `factor` times linear_pumps' against the same proportional pump
    pumps = pumptable.Pumps(MEASURED, tuple(11e-6 * code for code in MEASURED),
                            tuple(3.6e-6 * factor * code for code in MEASURED), 21e3, 20e-9, 7e-12, 170e-12)
    return [pumptable.Corner("tt", {band: (287e6, 87e6) for band in range(0, 32, 4)}, pumps)]


def test_short_of_margin_keeps_the_best_margin_in_the_window():
    # 2.5 times the integral charge: no pair in 1.8-4.0 MHz reaches 55 degrees; 3/10 reaches 54.05
    # at 3.76 MHz, and 3/11 (wider) or 4/10 (more integral) less
    table = pumptable.choose(strong_integral(2.5))
    code_integral, code_proportional, result = table[0]
    assert (code_integral, code_proportional) == (3, 10)
    assert pumptable.short_of_margin(result)
    assert pumptable.least_margin(result) == pytest.approx(54.05, abs=0.05)
    for other in ((3, 11), (4, 10), (3, 9)):
        candidate = pumptable.evaluate(strong_integral(2.5), 0, *other)
        assert not pumptable.in_window(candidate) or pumptable.least_margin(candidate) < 54.0
    # 2 times: 3/11 meets every condition and is not marked
    assert not pumptable.short_of_margin(pumptable.choose(strong_integral(2.0))[0][2])


def test_under_the_specification_margin_fails():
    # 4 times the integral charge: nothing in the window reaches 50 degrees
    with pytest.raises(MeasureError):
        pumptable.choose(strong_integral(4.0))
