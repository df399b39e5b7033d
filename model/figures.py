"""The model's rows from a parameter set: supply jitter and the tracking loop's bandwidth."""

from model.loop import (RATIO, ModelError, check_positive, supply_jitter_settled, supply_jitter_tone,
                        supply_jitter_transient, tracking_bandwidth)
from model.params import INJECT_CASES

SIGN_OFF_REFERENCE = 250e6
REFERENCES = (200e6, 250e6, 300e6)
STEP_WINDOW = 1 / (RATIO * SIGN_OFF_REFERENCE) / 2   # width of the pump-step run's window
RIPPLE = 1e-3                                        # V peak to peak
RIPPLE_FREQUENCY = 25e6
AGREEMENT = 0.20


def coupling(parameters):
    """The least S_c of the inject bench's cases, the worst for jitter and for the tracking bandwidth."""
    return min(parameters[f"inj_sc_{case}"] for case in range(INJECT_CASES))


def pump_current(parameters, code):
    """Mean of the up and down currents at an icp code, in A."""
    return (parameters[f"cp_up_ua_{code}"] + parameters[f"cp_dn_ua_{code}"]) / 2 * 1e-6


def balance_gain(parameters):
    """The pump's vctrl change per second of error about its balance, as a share of I_cp/C."""
    return check_positive(parameters.get("pump_gain_balance"), "pump_gain_balance")


def balance_integral(parameters, integral):
    """K_i about the balance, from a K_i of I_cp/C such as the controller's.

    In lock the errors stay within a few ps of the pump's balance, where the offset runs find the
    pump about 1.2 times as steep as I_cp/C. At T/8 from balance, and for the window-long steps
    with which the controller measures its gain, the pump gives close to I_cp/C.
    """
    return balance_gain(parameters) * integral


def locked_bandwidth(parameters, lock):
    """Tracking bandwidth in Hz at the K_i about balance that the controller's icp gives at its locked point."""
    return tracking_bandwidth(coupling(parameters), balance_integral(parameters, lock.ki), 1 / lock.reference)


def worst_bandwidth(parameters, locks):
    """The largest tracking bandwidth over the lock runs, and the run that gave it."""
    if not locks:
        raise ModelError("no reference rate to judge")
    unlocked = [lock for lock in locks if not lock.locked]
    if unlocked:
        raise ModelError(f"the controller did not lock at {unlocked[0].reference / 1e6:g} MHz, so it picked no K_i")
    bandwidths = [locked_bandwidth(parameters, lock) for lock in locks]
    worst = max(range(len(locks)), key=lambda index: bandwidths[index])
    return bandwidths[worst], locks[worst]


# SUPPLY JITTER

def check_agreement(first, second, bound=AGREEMENT):
    """Relative difference of two positive figures, which must be within the bound."""
    if not first > 0 or not second > 0:
        raise ModelError(f"cannot compare {first} with {second}")
    difference = abs(first - second) / min(first, second)
    if difference > bound:
        raise ModelError(f"{first:.4g} and {second:.4g} differ by {difference:.0%}, more than {bound:.0%}")
    return difference


def supply_jitter(parameters, gain):
    """Peak-to-peak jitter at 4 GHz for 1 mV of ripple at 25 MHz, in s, three ways.

    gain is the controller's K_i at its locked point, of I_cp/C, and the loop runs at the K_i
    about balance that it gives.

    settled: 16*K_s*(dv/V)*T16/S_c, what the error settles to for a slow ripple.
    tone: the loop's transfer at 25 MHz. At a tenth of the reference rate the injection
    filter passes about 0.56 of the settled gain (1.65 against 2.94 at S_c = 0.34), so the
    settled form is the conservative one and is not what the transient should match.
    transient: cycle by cycle. It must agree with the tone within 20%. Both are the same
    loop, and they differ only by the sampling of the ripple inside a reference cycle (about
    2% at 25 MHz), so a wider gap is a fault in one of them (a factor of 2, a lost injection
    or a sign); 20% is the bound the specification sets for the model against transistors.
    """
    arguments = dict(ks=parameters["ring_ks"], coupling=coupling(parameters), ripple=RIPPLE,
                     supply=parameters["vdd_v"], output_period=1 / (RATIO * SIGN_OFF_REFERENCE))
    integral = balance_integral(parameters, gain)
    settled = supply_jitter_settled(**arguments)
    tone = supply_jitter_tone(integral=integral, ripple_frequency=RIPPLE_FREQUENCY, **arguments)
    transient = supply_jitter_transient(integral=integral, ripple_frequency=RIPPLE_FREQUENCY, **arguments)
    check_agreement(transient, tone)
    return {"settled": settled, "tone": tone, "transient": transient, "worst": max(settled, transient)}
