"""The figure a row takes from several: nearest a limit, least, most"""


from ferband_meas.checks import MeasureError, number


def _figures(figures):
    figures = dict(figures)
    if not figures:
        raise MeasureError("no figures")
    return {key: number(f"figure {key}", value) for key, value in figures.items()}


def nearest_limit(figures, low, high):
    """(key, value) of the figure nearest either limit, as the ratio to it: least of value/low and high/value."""
    low = number("low", low, positive=True)
    high = number("high", high, positive=True)
    values = _figures(figures)
    if any(value <= 0 for value in values.values()):
        raise MeasureError("figures must be above zero")
    key = min(values, key=lambda name: min(values[name] / low, high / values[name]))
    return key, values[key]


def least(figures):
    """(key, value) of the least figure."""
    values = _figures(figures)
    key = min(values, key=values.get)
    return key, values[key]


def most(figures):
    """(key, value) of the largest figure."""
    values = _figures(figures)
    key = max(values, key=values.get)
    return key, values[key]
