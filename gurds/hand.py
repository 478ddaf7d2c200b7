"""Hand calculation of the ota"""

import cmath
import math

from scipy.optimize import brentq

from gurds.spice import MIM_FF_PER_UM2, WIRING_FF, integrator_load

STEP_V = 0.25
WINDOW_NS = 10.0
O1_WIRING_F = 10e-15
# First stage of the previous design, with its cross-coupled loads
CROSS_COUPLED_G0_S = 11e-6
CROSS_COUPLED_GM3_S = 146e-6


class HandError(ValueError):
    pass


def value(table, key):
    """One entry of an operating point or a result, which must be a finite number."""
    if key not in table:
        raise HandError(f"the operating point has no {key}")
    number = table[key]
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise HandError(f"{key} is {number!r}, not a number")
    return float(number)


def compensation_cap_ff(data):
    return data["ota"]["cc_w_um"] * data["ota"]["cc_l_um"] * MIM_FF_PER_UM2


def first_stage_conductance(op):
    """Half-circuit conductance at o1: the load beside the cascoded side seen into m5's drain."""
    folded = value(op, "m1a_gds") + value(op, "m4a_gds")
    return value(op, "m3a_gds") + value(op, "m5a_gds") * folded / value(op, "m5a_gm")


def first_stage_cm_gain(op):
    """DC gain of the first-stage common-mode loop: both sense devices, the 1:1
    PMOS mirror into the diode mng, and the loads that it drives, into the load
    conductance. The cascoded side is left out, because its source is held for
    the common mode by the tail."""
    sensed = 2 * value(op, "msa_gm") / value(op, "mng_gm")
    return sensed * value(op, "m3a_gm") / value(op, "m3a_gds")


def stage_gains(op):
    first = value(op, "m1a_gm") / first_stage_conductance(op)
    second = value(op, "m6a_gm") / (value(op, "m6a_gds") + value(op, "m7a_gds"))
    return first, second


def poles(op, data, load_ff):
    """GBW, the output pole p2 and the folding-node pole pf in Hz."""
    cc = compensation_cap_ff(data) * 1e-15
    cl = load_ff * 1e-15
    c1 = value(op, "m6a_cgg") + value(op, "msa_cgg") + O1_WIRING_F
    # The probes give no junction capacitances, so cgg of the three devices on
    # fa stands in for the capacitance of the folding node
    cf = value(op, "m1a_cgg") + value(op, "m4a_cgg") + value(op, "m5a_cgg")
    gbw = value(op, "m1a_gm") / (2 * math.pi * cc)
    p2 = value(op, "m6a_gm") * cc / (2 * math.pi * c1 * (cl + cc))
    pf = value(op, "m5a_gm") / (2 * math.pi * cf)
    return gbw, p2, pf


def loop(op, data, beta, load_ff):
    """Crossing and phase margin of beta times the integrator with poles p2 and pf."""
    # No zero at gm5/Cc: the input current enters fa together with the feedback
    # current, and the nodal solution puts its zeros in a +- pair near
    # sqrt(gm5 gm6 / (Cc C1)), far above the crossing, where their phases cancel
    gbw, p2, pf = poles(op, data, load_ff)

    def magnitude(f):
        return beta * gbw / f / (math.hypot(1, f / p2) * math.hypot(1, f / pf))

    crossing = brentq(lambda f: magnitude(f) - 1.0, 1e6, 1e11)
    margin = 90 - math.degrees(math.atan(crossing / p2)) - math.degrees(math.atan(crossing / pf))
    return crossing, margin, gbw, p2


def slew_rate(op, data, load_ff):
    """Slew rate in V/us, the slower of the folded branch into Cc and the output loads into CL + Cc."""
    cc = compensation_cap_ff(data) * 1e-15
    load = value(op, "m3a_ids")
    spare = value(op, "m4a_ids") - load
    if spare <= 0:
        raise HandError(f"m4a carries {value(op, 'm4a_ids'):.3g} A, no more than the load m3a")
    first = min(load, spare) / cc
    output = value(op, "m7a_ids") / (load_ff * 1e-15 + cc)
    return min(first, output) / 1e6


def step_error(crossing, pole, seconds):
    """Error left by the closed loop of crossing / (s (1 + s / pole)), angular, after a unit step."""
    natural = math.sqrt(crossing * pole)
    damping = 0.5 * math.sqrt(pole / crossing)
    if damping == 1.0:
        return (1 + natural * seconds) * math.exp(-natural * seconds)
    root = cmath.sqrt(damping ** 2 - 1)
    fast, slow = natural * (-damping - root), natural * (-damping + root)
    return ((fast * cmath.exp(slow * seconds) - slow * cmath.exp(fast * seconds)) / (fast - slow)).real


def settling_error_pct(slew, gbw, p2, beta, step_v=STEP_V, window_ns=WINDOW_NS):
    """Error at the end of the window in percent, after slewing and then the two-pole linear response."""
    # Slew until the remaining step is slew / crossing, where the linear
    # response would fall as fast as the slew, then settle in closed form on
    # beta times the integrator and p2. The pole pf is left out, because its cgg
    # estimate is too rough to set the damping.
    crossing = 2 * math.pi * beta * gbw
    linear_v = min(step_v, slew * 1e6 / crossing)
    slewing_s = (step_v - linear_v) / (slew * 1e6)
    linear_s = window_ns * 1e-9 - slewing_s
    if linear_s <= 0:
        return 100.0
    return 100 * linear_v / step_v * abs(step_error(crossing, 2 * math.pi * p2, linear_s))


def load_mismatch_db_per_pct(op):
    """DC gain shift in dB for a 1 % change of gds of one load m3a."""
    share = value(op, "m3a_gds") / first_stage_conductance(op)
    return 20 / math.log(10) * 0.01 * share


def cross_coupled_mismatch_db_per_pct(g0=CROSS_COUPLED_G0_S, gm3=CROSS_COUPLED_GM3_S):
    """The same for cross-coupled loads, where 1 % of gm3 lands on the residue G0 of G0 + gm3 - gm4."""
    return 20 / math.log(10) * 0.01 * gm3 / g0


def phase_loads(data, cin_ff):
    """Output load in fF of phase 2 (Ci into Cs and Cin) and of phase 1 (integrator 2 sampling)."""
    load = integrator_load(data)
    ci, cs = load["ci_ff"], load["cs_ff"]
    phase2 = ci * (cs + cin_ff) / (ci + cs + cin_ff) + WIRING_FF
    phase1 = cs + WIRING_FF + ci * cin_ff / (ci + cin_ff)
    return phase2, phase1


def supply_current_ua(op, data):
    """Design currents of the signal branches, bias and sense branches from the operating point."""
    ota = data["ota"]
    # The tail is fed through the sources m4a and m4b, so it adds nothing
    signal = ota["ibias_ua"] + 2 * ota["source_ua"] + 2 * ota["stage2_ua"]
    bias = value(op, "mb2_ids") + value(op, "mb3_ids")
    sense = 2 * value(op, "msa_ids") + value(op, "mpm_ids")
    return signal + 1e6 * (bias + sense)


def figures(op, data, simulated):
    """Hand figures for one corner from its operating point."""
    cin = value(simulated, "cin_ff")
    beta2, beta1 = value(simulated, "beta_phase2"), value(simulated, "beta_phase1")
    first, second = stage_gains(op)

    # Loop at each phase with its own load and feedback factor
    phase2_load, phase1_load = phase_loads(data, cin)
    crossing2, margin2, gbw, p2 = loop(op, data, beta2, phase2_load)
    crossing1, margin1, _, _ = loop(op, data, beta1, phase1_load)

    slew = slew_rate(op, data, phase2_load)
    return {
        "corner": simulated.get("corner"),
        "supply_current_ua": supply_current_ua(op, data),
        "dc_gain_db": 20 * math.log10(first * second),
        "first_stage_db": 20 * math.log10(first),
        "second_stage_db": 20 * math.log10(second),
        "gbw_mhz": gbw / 1e6,
        "crossing_phase2_mhz": crossing2 / 1e6,
        "pm_phase2_deg": margin2,
        "crossing_phase1_mhz": crossing1 / 1e6,
        "pm_phase1_deg": margin1,
        "slew_v_per_us": slew,
        "settling_error_pct": settling_error_pct(slew, gbw, p2, beta2),
        "load_mismatch_db_per_pct": load_mismatch_db_per_pct(op),
        "cross_coupled_mismatch_db_per_pct": cross_coupled_mismatch_db_per_pct(),
        "swing_high_v": value(op, "m7a_vds") - value(op, "m7a_vdss"),
        "swing_low_v": value(op, "m6a_vds") - value(op, "m6a_vdss"),
        "cm1_dc_gain_db": 20 * math.log10(first_stage_cm_gain(op)),
    }
