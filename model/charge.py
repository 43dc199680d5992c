"""Charge that one clock moves into the RX and dummy lines, and the lines' capacitance."""

FEMTO = 1e-15

TX_FAULTS = (None, "stuck", "inverted")


def row_step(row, vdd, polarity, tx_en=True, fault=None):
    """Step of TX row "a" or "b" at phi2: read 1 (polarity 0) steps row A up by VDD and row B
    down, read 2 the reverse. A stuck output stays at rest, an inverted one steps the other way."""
    if row not in ("a", "b"):
        raise ValueError("row is 'a' or 'b'")
    if polarity not in (0, 1):
        raise ValueError("polarity is 0 or 1")
    if fault not in TX_FAULTS:
        raise ValueError(f"TX fault must be one of {TX_FAULTS}")
    if not tx_en or fault == "stuck":
        return 0.0
    step = vdd if (row == "a") == (polarity == 0) else -vdd
    return -step if fault == "inverted" else step


def tx_charge(c_a, c_b, step_a, step_b):
    """Charge that the two rows' steps couple through their pixels into the RX line."""
    return step_a * c_a + step_b * c_b


def inject_charge(c_inject, v_inject, row_step, vdd, enabled, connected=True):
    """An injection plate moves between the ladder's levels as its TX output moves between the
    rails: plate A follows tx_a, and plate B follows tx_b inverted, so the caller hands it -step_b."""
    if not (enabled and connected):
        return 0.0
    return c_inject * v_inject * row_step / vdd


def line_capacitance(cp, c_a, c_b, c_inject, c_switch):
    """RX line: parasitic, both pixels, the injection capacitor and the core's own wiring."""
    return cp + c_a + c_b + c_inject + c_switch
