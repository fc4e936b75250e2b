"""Phase noise that a control node's noise gives the oscillator."""

import math

from ferband_meas.checks import MeasureError, number

LINE_AT_1MHZ_DBC = -110.0        # the core's white floor at 1 MHz less 10 dB
LINE_SLOPE_DB_PER_DECADE = -20.0


def single_sideband_dbc(density_v, gain_hz_per_v, offset_hz):
    """L(f) in dBc/Hz from a node's noise density (V/sqrt(Hz), one-sided) through a gain (Hz/V).

    The node moves the frequency by gain * density, a frequency noise S_df = (gain * density)^2
    in Hz^2/Hz, and L(f) = S_df / (2 f^2) at the offset f.
    """
    density_v = number("density_v", density_v, positive=True)
    gain_hz_per_v = number("gain_hz_per_v", gain_hz_per_v)
    offset_hz = number("offset_hz", offset_hz, positive=True)
    if gain_hz_per_v == 0:
        raise MeasureError("gain_hz_per_v: zero gain (the node does not move the frequency)")
    frequency_noise = (gain_hz_per_v * density_v) ** 2
    return 10 * math.log10(frequency_noise / (2 * offset_hz ** 2))


def line_dbc(offset_hz, at_1mhz_dbc=LINE_AT_1MHZ_DBC, slope_db_per_decade=LINE_SLOPE_DB_PER_DECADE):
    """A straight line in dBc/Hz on a log offset axis, through at_1mhz_dbc at 1 MHz."""
    offset_hz = number("offset_hz", offset_hz, positive=True)
    return number("at_1mhz_dbc", at_1mhz_dbc) + number("slope_db_per_decade", slope_db_per_decade) \
        * math.log10(offset_hz / 1e6)


def shares(densities, gain_hz_per_v):
    """L(f) at each offset of {offset_hz: density_v}, as {offset_hz: dBc/Hz}."""
    if not densities:
        raise MeasureError("densities: no offsets")
    return {number("offset_hz", offset, positive=True): single_sideband_dbc(density, gain_hz_per_v, offset)
            for offset, density in densities.items()}


def least_margin(levels_dbc, from_hz, at_1mhz_dbc=LINE_AT_1MHZ_DBC,
                 slope_db_per_decade=LINE_SLOPE_DB_PER_DECADE):
    """The least margin under the line (line less L, positive when under) from from_hz up.

    Returns (margin_db, offset_hz) at the offset where it is least. Offsets below from_hz are
    left out; none at or above it is an error.
    """
    from_hz = number("from_hz", from_hz, positive=True)
    margins = []
    for offset, level in levels_dbc.items():
        offset = number("offset_hz", offset, positive=True)
        level = number(f"level at {offset:g} Hz", level)
        if offset >= from_hz:
            margins.append((line_dbc(offset, at_1mhz_dbc, slope_db_per_decade) - level, offset))
    if not margins:
        raise MeasureError(f"no offset at or above {from_hz:g} Hz")
    return min(margins)
