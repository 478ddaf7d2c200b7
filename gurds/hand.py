"""Hand calculation of the ota"""

import math

from scipy.optimize import brentq

from gurds.spice import MIM_FF_PER_UM2, WIRING_FF, integrator_load

STEP_V = 0.25
WINDOW_NS = 10.0


def miller_cap_ff(data):
    return data["ota"]["cc_w_um"] * data["ota"]["cc_l_um"] * MIM_FF_PER_UM2


def stage_gains(op):
    cascoded = op["m1a_gds"] * op["m2a_gds"] / op["m2a_gm"]
    first = op["m1a_gm"] / (op["m3a_gds"] + op["m4a_gds"] + cascoded)
    second = op["m6a_gm"] / (op["m6a_gds"] + op["m7a_gds"])
    return first, second


def loop(op, data, beta, load_ff):
    """Crossing and phase margin of beta times the two-pole, one-zero Miller model."""
    cc = miller_cap_ff(data) * 1e-15
    c1 = (op["m6a_cgg"] + 2 * op["m3a_cgg"]) + 10e-15
    cl = load_ff * 1e-15
    rz = 1.0 / (op["mza_gds"] + op["mzc_gds"])
    gbw = op["m1a_gm"] / (2 * math.pi * cc)
    p2 = op["m6a_gm"] / (2 * math.pi * (cl + c1 + cl * c1 / cc))
    p3 = 1.0 / (2 * math.pi * rz * c1)
    # A positive z is a left half-plane zero, a negative one lies in the right half plane
    excess = rz - 1.0 / op["m6a_gm"]
    z = math.inf if excess == 0 else 1.0 / (2 * math.pi * cc * excess)

    def magnitude(f):
        return (beta * gbw / f * math.hypot(1, f / z)
                / (math.hypot(1, f / p2) * math.hypot(1, f / p3)))

    crossing = brentq(lambda f: magnitude(f) - 1.0, 1e6, 1e11)
    margin = (90 - math.degrees(math.atan(crossing / p2)) - math.degrees(math.atan(crossing / p3))
              + math.degrees(math.atan(crossing / z)))
    return crossing, margin, gbw, p2


def slew_rate(op, data, load_ff):
    """Slew rate in V/us, the slower of the first stage and the output sinks."""
    cc = miller_cap_ff(data) * 1e-15
    return min(op["m0_ids"] / cc, op["m7a_ids"] / (load_ff * 1e-15 + cc)) / 1e6


def figures(op, data, simulated):
    """Hand figures for one corner from its operating point."""
    load = integrator_load(data)
    cin = simulated["cin_ff"]
    ci, cs = load["ci_ff"], load["cs_ff"]
    first, second = stage_gains(op)

    phase2_load = ci * (cs + cin) / (ci + cs + cin) + WIRING_FF
    phase1_load = cs + WIRING_FF + ci * cin / (ci + cin)
    crossing2, margin2, gbw, _ = loop(op, data, simulated["beta_phase2"], phase2_load)
    crossing1, margin1, _, _ = loop(op, data, simulated["beta_phase1"], phase1_load)

    slew = slew_rate(op, data, phase2_load)
    slewing_ns = STEP_V / slew * 1e3
    settling = 100 * math.exp(-2 * math.pi * crossing2 * (WINDOW_NS - slewing_ns) * 1e-9)

    ota = data["ota"]
    return {
        "corner": simulated["corner"],
        "supply_current_ua": ota["ibias_ua"] + ota["tail_ua"] + 2 * ota["stage2_ua"],
        "dc_gain_db": 20 * math.log10(first * second),
        "first_stage_db": 20 * math.log10(first),
        "second_stage_db": 20 * math.log10(second),
        "gbw_mhz": gbw / 1e6,
        "crossing_phase2_mhz": crossing2 / 1e6,
        "pm_phase2_deg": margin2,
        "crossing_phase1_mhz": crossing1 / 1e6,
        "pm_phase1_deg": margin1,
        "slew_v_per_us": slew,
        "settling_error_pct": settling,
        "swing_high_v": op["m6a_vds"] - op["m6a_vdss"],
        "swing_low_v": op["m7a_vds"] - op["m7a_vdss"],
    }
