"""Switched-capacitor integrator with finite gain at the summing nodes and an input common-mode loop.

Each phi2 the RX and dummy lines join the summing nodes, and each phi1 they are reset to VCM, so
every clock the lines carry away the summing nodes' voltages. With d the summing nodes'
difference and m their mean, clock k conserves the differential charge

    Cfb (vd[k] - vd[k-1]) = q_rx - q_rxd - (C_L - C_D) m[k] - (C_L + C_D) / 2 d_end[k]
                            - (Cfb + C_s) (d[k] - d[k-1])

where d = vd / A (settled), d_end is d when phi2 ends (the step not yet settled), and
m = R Q_cm, with R the input common-mode loop's residual against the common-mode charge Q_cm
that it holds. The loops' own offsets are left to the measured offset.
"""


def clock(vd_before, q_difference, mean, c_line, c_dummy, params):
    """Differential output after one integrating clock, before saturation."""
    c_node = params.c_feedback + params.c_summing
    half_lines = (c_line + c_dummy) / 2
    unsettled = 1 / params.gain_phi2 - 1 / params.gain_settled
    kept = params.c_feedback + half_lines * unsettled + c_node / params.gain_settled
    total = params.c_feedback + half_lines / params.gain_phi2 + c_node / params.gain_settled
    return (vd_before * kept + q_difference - (c_line - c_dummy) * mean) / total


def saturate(vd, params):
    return min(max(vd, params.swing_low), params.swing_high)


def integrate(q_rx, q_rxd, c_line, c_dummy, params, integrations, limit=True):
    """Output after N clocks that each move q_rx into the RX line and q_rxd into the dummy."""
    if integrations < 1:
        raise ValueError("at least one integration")
    vd = 0.0
    common = 0.0
    mean = 0.0
    for _ in range(integrations):
        common += (q_rx + q_rxd) / 2 - (c_line + c_dummy) / 2 * mean
        mean = params.icm_residual * common
        vd = clock(vd, q_rx - q_rxd, mean, c_line, c_dummy, params)
        if limit:
            vd = saturate(vd, params)
    return vd


def ideal_output(delta_c, vdd, c_int, integrations):
    """The charge-transfer equation N VDD dC / Cint: infinite gain, no wiring."""
    return integrations * vdd * delta_c / c_int
