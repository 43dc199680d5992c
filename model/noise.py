"""Input-referred noise of one read: kT/C of the lines and the OTA's sampled noise.

Each phi1 leaves kT/C on each line and each phi2 the summing node's noise, so every clock adds
charge of variance kT (C_L + C_D) + (C_L^2 + C_D^2) v_int^2. The reset's sample acts once: the
step that it leaves on Cint, and the voltage that it leaves on Caz, which the lines carry in every
clock. The input common-mode loop's sample counts through the lines' difference. The OTA's sampled
voltages come from the .noise bench (params.noise, in uV).
"""

import math

BOLTZMANN = 1.380649e-23


def line_charge_variance(c_line, c_dummy, temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) * (c_line + c_dummy)


def input_noise_ff(params, c_line, c_dummy, integrations):
    """Rms noise of one read referred to the input in fF, or kT/C alone if no .noise run was made."""
    per_clock = line_charge_variance(c_line, c_dummy, params.temperature)
    once = 0.0
    if params.noise:
        v_int = params.noise["int_rx_uv"] * 1e-6
        v_loop = params.noise["reset_icm_uv"] * 1e-6
        per_clock += (c_line ** 2 + c_dummy ** 2) * v_int ** 2
        # The bench's step and Caz samples are correlated, so they add in full, a bound at any N
        if "reset_caz_uv" in params.noise:
            v_step = params.noise["reset_step_uv"] * 1e-6
            v_caz = params.noise["reset_caz_uv"] * 1e-6
            once += (params.c_feedback * v_step + integrations * (c_line + c_dummy) / 2 * v_caz) ** 2
        else:
            v_reset = params.noise["reset_out_uv"] * 1e-6
            once += ((params.c_feedback + integrations * (c_line + c_dummy) / 2) * v_reset) ** 2
        once += (integrations * (c_line - c_dummy) * v_loop) ** 2
    charge = math.sqrt(integrations * per_clock + once)
    return charge / (integrations * params.vdd) * 1e15
