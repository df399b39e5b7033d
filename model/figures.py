"""The model's rows from a parameter set: supply jitter and the tracking loop's bandwidth."""

from dataclasses import dataclass

from model.controller import CODES, TARGET_GAIN, icp_rule
from model.loop import (RATIO, ModelError, integral_gain, supply_jitter_settled, supply_jitter_tone,
                        supply_jitter_transient, tracking_bandwidth)
from model.params import INJECT_CASES
from model.ring import RingLaw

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


@dataclass
class Tracking:
    reference: float
    band: int
    vctrl: float
    kv: float             # Hz/V
    step_ratio: float     # relative frequency change of one window-long step at code 0
    pick: int
    gains: list           # K_i at every code
    bandwidths: list      # Hz at every code

    @property
    def gain(self):
        return self.gains[self.pick]

    @property
    def bandwidth(self):
        return self.bandwidths[self.pick]


def operating_point(parameters, reference, law=None):
    """Band, vctrl and K_v (GHz/V) at 16 times the reference.

    At the sign-off reference the ring bench's own 4 GHz figures stand, elsewhere the band law.
    """
    if reference == SIGN_OFF_REFERENCE:
        return (int(parameters["ring_band_4g"]), parameters["ring_vctrl_4g_v"], parameters["ring_kv_ghz_per_v"])
    if law is None:
        law = RingLaw(parameters)
    return law.operating_point(RATIO * reference / 1e9)


def step_ratio(parameters, reference, kv):
    """Relative frequency change of one window-long pump step at code 0, as TRACK measures it.

    The window is half an output period, so the step grows with the period from the one the
    pump-step run measured at 4 GHz. kv is in GHz/V.
    """
    output_period = 1 / (RATIO * reference)
    step = parameters["pump_step_mv_0"] * 1e-3 * (output_period / 2) / STEP_WINDOW
    return kv * 1e9 * step * output_period


def tracking(parameters, reference, law=None):
    """The controller's icp and the tracking bandwidth at every code, at one reference rate.

    The pump currents are those measured at the 4 GHz vctrl, at every reference.
    """
    band, vctrl, kv = operating_point(parameters, reference, law)
    output_period = 1 / (RATIO * reference)
    ratio = step_ratio(parameters, reference, kv)
    capacitance = parameters["cp_cap_pf"] * 1e-12
    gains = [integral_gain(output_period, kv * 1e9, pump_current(parameters, code), capacitance)
             for code in range(CODES)]
    bandwidths = [tracking_bandwidth(coupling(parameters), gain, RATIO * output_period) for gain in gains]
    return Tracking(reference, band, vctrl, kv * 1e9, ratio, icp_rule(ratio), gains, bandwidths)


def tracking_figures(parameters, references=REFERENCES):
    law = RingLaw(parameters)
    return [tracking(parameters, reference, law) for reference in references]


def worst_bandwidth(results):
    """The largest bandwidth at the controller's pick over the references, and the result that gave it."""
    if not results:
        raise ModelError("no reference rate to judge")
    worst = max(results, key=lambda result: result.bandwidth)
    return worst.bandwidth, worst


def gain_spread(results):
    """Largest ratio of the picked K_i to the target, either way."""
    return max(max(result.gain / TARGET_GAIN, TARGET_GAIN / result.gain) for result in results)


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
    settled = supply_jitter_settled(**arguments)
    tone = supply_jitter_tone(integral=gain, ripple_frequency=RIPPLE_FREQUENCY, **arguments)
    transient = supply_jitter_transient(integral=gain, ripple_frequency=RIPPLE_FREQUENCY, **arguments)
    check_agreement(transient, tone)
    return {"settled": settled, "tone": tone, "transient": transient, "worst": max(settled, transient)}
