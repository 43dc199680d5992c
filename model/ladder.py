"""Ratiometric ladder: taps 150 +- N of 300 units from VDD, so thp - thn = 2 N VDD / 300."""

UNITS = 300


def ideal_threshold(tap, vdd):
    return 2 * tap * vdd / UNITS


def threshold(thresholds, tap):
    if not 1 <= tap <= len(thresholds):
        raise ValueError(f"tap {tap} outside 1..{len(thresholds)}")
    return thresholds[tap - 1]


def tap_error(thresholds, tap, vdd):
    """Relative error of a tap's threshold against 2 N VDD / 300."""
    return threshold(thresholds, tap) / ideal_threshold(tap, vdd) - 1
