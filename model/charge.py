"""Charge that one clock moves into the RX and dummy lines, and the lines' capacitance."""

FEMTO = 1e-15


def tx_charge(c_a, c_b, vdd, polarity, tx_en=True):
    """Read 1 (polarity 0) steps row A up and row B down by VDD; read 2 the reverse."""
    if not tx_en:
        return 0.0
    step = vdd if polarity == 0 else -vdd
    return step * (c_a - c_b)


def inject_charge(c_inject, v_inject, polarity, enabled, connected=True):
    """Injection plates step between the ladder's levels, following the polarity as the TX does."""
    if not (enabled and connected):
        return 0.0
    step = v_inject if polarity == 0 else -v_inject
    return c_inject * step


def line_capacitance(cp, c_a, c_b, c_inject, c_switch):
    """RX line: parasitic, both pixels, the injection capacitor and the core's own wiring."""
    return cp + c_a + c_b + c_inject + c_switch
