"""Injection filter S_c/(z - (1 - S_c)) per reference cycle, and the pump's tracking loop around it."""

import cmath
import math

import numpy as np

RATIO = 16


class ModelError(Exception):
    """A figure that the loop equations cannot give."""


def check_coupling(coupling):
    if not isinstance(coupling, (int, float)) or math.isnan(coupling) or not 0 < coupling < 1:
        raise ModelError(f"coupling strength {coupling!r} is not inside (0, 1)")
    return float(coupling)


def check_positive(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} {value!r} is not a positive number")
    return float(value)


def check_integral(integral):
    if not isinstance(integral, (int, float)) or not math.isfinite(integral) or integral < 0:
        raise ModelError(f"integral gain {integral!r} is not a number of at least 0")
    return float(integral)


def unit_circle(frequency, reference_period):
    """z = exp(j 2 pi f T_ref)."""
    return np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * reference_period)


# INJECTION FILTER

def injection_filter(z, coupling):
    """S_c/(z - (1 - S_c))."""
    return coupling / (z - (1 - check_coupling(coupling)))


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


# TRACKING LOOP

def integral_gain(output_period, kv, pump_current, capacitance):
    """K_i = T16*K_v*I_cp*T_ref/C, the phase the pump moves the ring per reference cycle per unit of error.

    A PFD pulse as long as the error e moves vctrl by I_cp*e/C, every one of the next sixteen
    periods by T16^2*K_v*I_cp*e/C, and the ring's phase by 16 times that.
    """
    output_period = check_positive(output_period, "output period")
    reference_period = RATIO * output_period
    return (output_period * check_positive(kv, "K_v") * check_positive(pump_current, "pump current")
            * reference_period / check_positive(capacitance, "capacitance"))


def characteristic(z, coupling, integral):
    """(z - 1)^2 + S_c (z - 1) + K_i z, the denominator of every transfer of the loop."""
    return (z - 1) ** 2 + check_coupling(coupling) * (z - 1) + check_integral(integral) * z


def tracking_transfer(z, coupling, integral):
    """The pump's frequency trim against the reference's frequency, K_i z / ((z - 1)^2 + S_c (z - 1) + K_i z).

    The ring's phase follows p[k+1] = p[k] - S_c e[k] + d[k], and the pump's drift follows
    d[k] = d[k-1] - K_i e[k], with e = p - r.
    """
    return integral * z / characteristic(z, coupling, integral)


def tracking_bandwidth(coupling, integral, reference_period, points=4000, steps=80):
    """Exact 3 dB frequency of the tracking transfer in Hz, the highest at which |T| is 1/sqrt(2)."""
    coupling = check_coupling(coupling)
    integral = check_integral(integral)
    reference_period = check_positive(reference_period, "reference period")
    if integral == 0:
        raise ModelError("with no integral gain the pump does not track")

    def excess(angle):
        return abs(tracking_transfer(cmath.exp(1j * angle), coupling, integral)) ** 2 - 0.5

    angles = np.geomspace(1e-9, math.pi, points)
    above = np.flatnonzero([excess(angle) >= 0 for angle in angles])
    if above.size == 0:
        raise ModelError(f"K_i = {integral} with S_c = {coupling} is below 3 dB already at {angles[0]} rad")
    if above[-1] == points - 1:
        raise ModelError(f"K_i = {integral} with S_c = {coupling} does not fall 3 dB below the reference's Nyquist rate")

    # bisection between the last grid angle above and the next
    low, high = angles[above[-1]], angles[above[-1] + 1]
    for _ in range(steps):
        middle = (low + high) / 2
        if excess(middle) >= 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2 / (2 * math.pi * reference_period)


# SUPPLY

def supply_shift(ks, ripple, supply, output_period):
    """Per-cycle period shift K_s*(dv/V)*T_out."""
    if not isinstance(ks, (int, float)) or not math.isfinite(ks):
        raise ModelError(f"K_s {ks!r} is not a number")
    return abs(ks) * check_positive(ripple, "ripple") / check_positive(supply, "supply") * \
        check_positive(output_period, "output period")


def supply_jitter_settled(ks, coupling, ripple, supply, output_period):
    """16*K_s*(dv/V)*T_out/S_c, what the injected error settles to under a slow ripple of dv peak to peak."""
    return RATIO * supply_shift(ks, ripple, supply, output_period) / check_coupling(coupling)


def supply_transfer(z, coupling, integral):
    """Error before injection per unit of drift per cycle, (z - 1) / ((z - 1)^2 + S_c (z - 1) + K_i z).

    Without the pump it is 1/(z - (1 - S_c)), whose value at z = 1 gives the settled 1/S_c.
    """
    return (z - 1) / characteristic(z, coupling, integral)


def supply_jitter_tone(ks, coupling, integral, ripple, ripple_frequency, supply, output_period):
    """Peak-to-peak error before injection for a sinusoidal ripple, from the loop's transfer at its frequency."""
    z = cmath.exp(2j * math.pi * check_positive(ripple_frequency, "ripple frequency") * RATIO * output_period)
    return RATIO * supply_shift(ks, ripple, supply, output_period) * abs(supply_transfer(z, coupling, integral))


def ripple_edges(ks, coupling, integral, ripple, ripple_frequency, supply, output_period, cycles):
    """Time error of every ring edge, cycle by cycle, under a sinusoidal ripple of `ripple` peak to peak.

    Each output period is T16*(1 - K_s*v/V) with the supply read at the start of the period, plus
    the pump's trim. Every 16th edge is compared with the reference edge: the pump trims the
    period by K_i*e/16, and the injection pulls the next edges by S_c*e. The error is taken
    against the ideal grid, before the injection moves it.
    """
    coupling = check_coupling(coupling)
    integral = check_integral(integral)
    supply_shift(ks, ripple, supply, output_period)
    check_positive(ripple_frequency, "ripple frequency")
    reference_period = RATIO * output_period
    amplitude = ripple / 2

    errors = np.empty(cycles * RATIO)
    period = output_period
    start = 0.0
    for cycle in range(cycles):
        moment = start
        for edge in range(RATIO):
            voltage = amplitude * math.sin(2 * math.pi * ripple_frequency * moment)
            moment += period * (1 - ks * voltage / supply)
            errors[cycle * RATIO + edge] = moment - (cycle * RATIO + edge + 1) * output_period
        error = moment - (cycle + 1) * reference_period
        period -= integral * error / RATIO
        start = moment - coupling * error
    return errors


def supply_jitter_transient(ks, coupling, integral, ripple, ripple_frequency, supply, output_period,
                            cycles=1000, settled=1e-3):
    """Peak-to-peak edge error over the second half of a cycle-by-cycle run.

    The two quarters of that half must agree within `settled`, or the run was too short.
    """
    if cycles < 8:
        raise ModelError(f"{cycles} reference cycles are too few")
    errors = ripple_edges(ks, coupling, integral, ripple, ripple_frequency, supply, output_period, cycles)
    half = errors[errors.size // 2:]
    early, late = np.ptp(half[:half.size // 2]), np.ptp(half[half.size // 2:])
    if abs(early - late) > settled * max(early, late):
        raise ModelError(f"the ripple run has not settled in {cycles} reference cycles "
                         f"({early:.4g} against {late:.4g} s peak to peak)")
    return float(np.ptp(half))
