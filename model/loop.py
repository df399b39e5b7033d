"""Injection filter S_c/(z - (1 - S_c)) per reference cycle."""

import math


class ModelError(Exception):
    """A figure that the loop equations cannot give."""


def check_coupling(coupling):
    if not isinstance(coupling, (int, float)) or math.isnan(coupling) or not 0 < coupling < 1:
        raise ModelError(f"coupling strength {coupling!r} is not inside (0, 1)")
    return float(coupling)


# INJECTION FILTER

def bandwidth_ratio(coupling):
    """Exact 3 dB frequency of S_c/(z - (1 - S_c)) as a fraction of the reference rate.

    |H|^2 = S^2 / (1 - 2a cos w + a^2) with a = 1 - S falls to one half where
    cos w = (1 + a^2 - 2 S^2) / (2 a).
    """
    coupling = check_coupling(coupling)
    held = 1 - coupling
    cosine = (1 + held ** 2 - 2 * coupling ** 2) / (2 * held)
    if cosine < -1:
        raise ModelError(f"S_c = {coupling} never falls 3 dB below the reference's Nyquist rate")
    return math.acos(min(cosine, 1.0)) / (2 * math.pi)


def time_constant(coupling, reference_period):
    """tau = -T_ref / ln(1 - S_c)."""
    coupling = check_coupling(coupling)
    if not reference_period > 0:
        raise ModelError(f"reference period {reference_period!r} is not positive")
    return -reference_period / math.log(1 - coupling)
