"""Comparators against the ladder's thresholds, and the double read's decision table."""

RIDGE = 0b10
VALLEY = 0b01
EQUAL = 0b00
BOTH = 0b11


def comparators(vd, threshold, offset_high=0.0, offset_low=0.0):
    """(qh, ql): H fires above +threshold, L below -threshold, each past its own offset."""
    return int(vd > threshold + offset_high), int(-vd > threshold + offset_low)


def raw_code(qh, ql):
    return (qh << 1) | ql


def decide(code1, code2):
    """(code, err) of a double read: read 1 and read 2 must agree in opposite phases."""
    for code in (code1, code2):
        if code not in (EQUAL, VALLEY, RIDGE, BOTH):
            raise ValueError(f"raw code {code!r} is not 2 bits")
    err = int(code1 == BOTH or code2 == BOTH)
    if (code1, code2) == (RIDGE, VALLEY):
        return RIDGE, err
    if (code1, code2) == (VALLEY, RIDGE):
        return VALLEY, err
    return EQUAL, err
