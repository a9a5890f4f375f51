# ==============================================================================
# tcfc.py   Pole-zero equations and phase-margin estimate of a TCFC amplifier
# ==============================================================================
# Equation numbers are those of X. Peng and W. Sansen, "Transconductance With
# Capacitances Feedback Compensation for Multistage Amplifiers", IEEE Journal
# of Solid-State Circuits, 2005, section IV. All frequencies in rad/s.

import math


def kt(gm2, gmt):
    """Transconductance ratio of the second stage to the feedback stage, below (23)."""
    return gm2 / gmt


def omega0(gm1, cm1):
    """Gain-bandwidth product, 2 pi GBW = gm1/Cm1 (25)."""
    return gm1 / cm1


def omega1(gm2, gmt, cm2):
    """First frequency factor of the denominator (18)."""
    return gm2 / ((1 + kt(gm2, gmt)) * cm2)


def omega2(gm2, gmt, cm2, c2, gm3, cl):
    """Second frequency factor of the denominator (19)."""
    return (1 + kt(gm2, gmt)) * cm2 / c2 * gm3 / cl


def omega3(gm2, gmt, cm2):
    """Third frequency factor of the denominator (20)."""
    return gm2 / (kt(gm2, gmt) * cm2)


def omega4(gm2, gmt, cm2):
    """First frequency factor of the numerator, the left-half-plane zero (21)."""
    return gm2 / (kt(gm2, gmt) * cm2)


def omega5(gm2, gmt, cm2, c2, gm3, gm1, cm1):
    """Second frequency factor of the numerator (22), negative."""
    return -kt(gm2, gmt) * cm2 / c2 * gm3 / gm1 * omega0(gm1, cm1)


def stable(gm1, cm1, cm2, c2, gm3, cl):
    """Routh condition (28): 2 pi GBW < (Cm2/C2)(gm3/CL)."""
    return omega0(gm1, cm1) < cm2 / c2 * gm3 / cl


def nondominant_pole(gm2, gmt, cm2):
    """|p_nd1| = gm2 / ((1 + kt) Cm2) (30)."""
    return omega1(gm2, gmt, cm2)


def lhp_zero(gm2, gmt, cm2):
    """|z_LHP1| = gm2 / (kt Cm2) (32)."""
    return omega4(gm2, gmt, cm2)


def phase_margin(gm1, cm1, gm2, gmt, cm2):
    """PM = 90 - atan(2 pi GBW / |p_nd1|) + atan(2 pi GBW / |z_LHP1|) in degrees (33)."""
    bandwidth = omega0(gm1, cm1)
    return (90 - math.degrees(math.atan(bandwidth / nondominant_pole(gm2, gmt, cm2)))
            + math.degrees(math.atan(bandwidth / lhp_zero(gm2, gmt, cm2))))
