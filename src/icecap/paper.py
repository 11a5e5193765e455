"""Expressions 1 to 8 of the paper, as printed, and the ramp form of expression 1"""

import math

# Each function keeps the printed form of one expression of section 3 of "Internally compensated LDO regulator
# based on the Cascoded FVF". Values are in ohm, S, F and rad/s. R_B1, R_B2 and R_B3 are the output resistances
# of the bias sources IBIAS1, IBIAS2 and IBIAS3.


def parallel(*resistances):
    """Resistances in parallel; an infinite one drops out."""
    conductance = sum(1 / value for value in resistances if not math.isinf(value))
    return math.inf if conductance == 0 else 1 / conductance


def expression_1(r, dt, dv_gate, dv_in):
    """C = -(R / dt) ln[1 - dVgate dt / dVin], as printed.

    The argument of the logarithm has units of time, so the result is no capacitance. In SI units the argument
    stays within a part in 10^7 of 1 for microsecond steps, which puts the printed C near R dVgate / dVin in farads.
    """
    argument = 1 - dv_gate * dt / dv_in
    if argument <= 0:
        return math.inf
    return -(r / dt) * math.log(argument)


def ramp_swing(dv_in, dt, r, c, ratio=0.0, fixed=0.0):
    """Swing of the gate at the end of a ramp of dv_in in dt, through C onto a node that R holds at DC.

    The node also carries ratio times C to another quiet node (C2 or C4 to VOUT) and a fixed capacitance (the
    gate), which share the charge, so the RC high-pass answers a ramp of slope dv_in/dt with
    (dv_in/dt) R C (1 - exp(-t/tau)), tau = R (C (1 + ratio) + fixed).
    """
    tau = r * (c * (1 + ratio) + fixed)
    return dv_in / dt * r * c * -math.expm1(-dt / tau)


def ramp_capacitance(dv_gate, dv_in, dt, r, ratio=0.0, fixed=0.0):
    """C that gives a gate swing of dv_gate at the end of the ramp, the ramp form of expression 1 solved for C.

    The swing rises with C toward dv_in / (1 + ratio), the share of the ramp that C and the capacitance ratio times
    C divide it to, so a swing of that or more has no C.
    """
    ceiling = dv_in / (1 + ratio)
    if not 0 < dv_gate < ceiling:
        raise ValueError(f"a gate swing of {dv_gate * 1e3:.4g} mV is not below the {ceiling * 1e3:.4g} mV that the "
                         "coupling capacitors pass of the ramp, so no C reaches it")
    low = high = dv_gate * dt / (dv_in * r)
    while ramp_swing(dv_in, dt, r, high, ratio, fixed) < dv_gate:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_swing(dv_in, dt, r, middle, ratio, fixed) < dv_gate else (low, middle)
    return high


def expression_2(gm_pass_min_load):
    """Rc = 1 / gm of the pass device at the minimum load."""
    return 1 / gm_pass_min_load


def expression_3(gbw, p2, z2):
    """Phase margin in degrees, 90 - atan(GBW/p2) + atan(GBW/z2), with GBW, p2 and z2 in the same unit."""
    return 90 - math.degrees(math.atan(gbw / p2)) + math.degrees(math.atan(gbw / z2))


def expression_4(s, a0, z1, z2, p2):
    """Open-loop response A0 (1 + s/z1)(1 + s/z2) / (1 + s/p2).

    As printed, the denominator has no dominant pole p1, so the magnitude never falls to 1, and z1 enters as a
    left-half-plane zero, although the feedforward through Cgd1 gives a right-half-plane one.
    """
    return a0 * (1 + s / z1) * (1 + s / z2) / (1 + s / p2)


def expression_5(gm1, cgd1):
    """z1 = gm1 / Cgd1."""
    return gm1 / cgd1


def expression_6(rc, cc):
    """z2 = 1 / (Rc Cc).

    The printed form leaves out the 1/gm1 that the output node adds to Rc in series with Cc, so it holds only
    for Rc much larger than 1/gm1. With Rc = 1/gm1 at the minimum load (expression 2), that is exactly where it
    fails.
    """
    return 1 / (rc * cc)


def expression_7(rb1, rb2, rb3, ro1, ro2, ro3, gm1, gm2, gm3, cgs1, cgb1, cgd1, cdb3, cgd3, cc):
    """p1 as printed, a negative root.

    Dimensionally inconsistent as printed. In ro3 + (1 + gm3 ro3) a pure number is added to a resistance, where the
    cascode's output resistance needs (1 + gm3 ro3) times the resistance at its source, and the same factor is
    missing in ro2 + (1 + gm2 ro2). The two bracketed resistances are then multiplied, which gives ohm squared, so
    the time constant is not a time. R_B2 is placed at node A, although IBIAS2 loads node B.
    """
    node_b = parallel(rb3, ro3 + (1 + gm3 * ro3))
    node_a = parallel(rb2, rb1, ro2 + (1 + gm2 * ro2)) * ro1
    capacitance = cgs1 + cgb1 + (1 + gm1 * ro1) * cgd1 + cdb3 + cgd3 + cc
    return -1 / (node_b * node_a * capacitance)


def expression_8(ro1, rload, ro2, rb1, rb2, ro3, rb3, gm2, gm3, cload, cgs1, cgb1, cgd1, cdb1):
    """p2 as printed.

    The resistance is that of the output node with the loop open: ro1, the load, and the source of M2 looking
    through M3 into node B. Cc is left out, so the pole splitting of the Miller loop, which ties the output to
    gm1 through Cc, does not appear. Cgs1 and Cgb1 are counted at the output, although they hang on the gate.
    """
    into_m2 = (ro2 + parallel(rb1, rb2, (ro3 + rb3) / (1 + gm3 * ro3))) / (1 + gm2 * ro2)
    resistance = parallel(ro1, rload, into_m2)
    return 1 / (resistance * (cload + cgs1 + cgb1 + cgd1 + cdb1))
