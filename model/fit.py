"""Model parameters from what the block runs print, one function a run."""

import math
import re

from model.loop import ModelError
from model.params import BANDS, ICP_CODES, INJECT_CASES, TRIM_CODES, TUNE_POINTS

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
VCTRL_RANGE = (0.15, 0.50)       # fine-control ends of the ring bench
TUNE_ENDS = 0.005                # V the tuning curve may stop short of either end
TUNE_AT_4G = 0.05                # largest relative miss of 4 GHz at vctrl_4g on the tuning curve
ON_TIME = (0.5, 1.5)             # pump step's on-time as a share of the window
NEUTRAL_MATCH = 0.01             # ps, rounding of the inject bench's printed figures


def shortened(names, count=4):
    return ", ".join(names[:count]) + (f" and {len(names) - count} more" if len(names) > count else "")


class Printed:
    """The 'name = value' lines of one run's output."""

    def __init__(self, text, run):
        self.run = run
        self.values = {}
        for name, value in FIGURE.findall(text):
            self.values.setdefault(name, []).append(value)

    def __contains__(self, name):
        return name in self.values

    def missing(self, names):
        return [name for name in names if name not in self.values]

    def require(self, names):
        missing = self.missing(names)
        if missing:
            raise ModelError(f"the {self.run} run printed no {shortened(missing)}")

    def number(self, name):
        if name not in self.values:
            raise ModelError(f"the {self.run} run printed no {name}")
        texts = set(self.values[name])
        if len(texts) > 1:
            raise ModelError(f"the {self.run} run printed {name} as {' and '.join(sorted(texts))}")
        text = texts.pop()
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"the {self.run} run printed {name} = {text!r}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"the {self.run} run printed {name} = {text}")
        return value

    def series(self, prefix, count, width=1, suffix=""):
        names = [f"{prefix}{index:0{width}d}{suffix}" for index in range(count)]
        self.require(names)
        return [self.number(name) for name in names]


def consecutive(printed, prefix):
    count = 0
    while f"{prefix}{count}" in printed:
        count += 1
    return count


# RING

def ring_basics(printed):
    """The ring's 4 GHz operating point and K_s, which the pump and offset runs need."""
    printed.require(["band_4g", "kv_ghz_per_v", "vctrl_4g", "ks"])
    band = printed.number("band_4g")
    if band != round(band) or not 0 <= band < BANDS:
        raise ModelError(f"band_4g = {band} is not a band code")
    kv = printed.number("kv_ghz_per_v")
    if kv <= 0:
        raise ModelError(f"kv_ghz_per_v = {kv}: the ring does not speed up with vctrl")
    vctrl = printed.number("vctrl_4g")
    if not VCTRL_RANGE[0] - 0.05 <= vctrl <= VCTRL_RANGE[1] + 0.05:
        raise ModelError(f"vctrl_4g = {vctrl} V is outside the fine range")
    return {"ring_band_4g": int(band), "ring_kv_ghz_per_v": kv, "ring_vctrl_4g_v": vctrl,
            "ring_ks": printed.number("ks")}


def ring_tables(printed, basics):
    """Every band at both fine-control ends, and the tuning curve in the 4 GHz band."""
    names = [f"f_slow_ghz_{band:02d}" for band in range(BANDS)] + [f"f_fast_ghz_{band:02d}" for band in range(BANDS)]
    points = consecutive(printed, "tune_v_")
    missing = printed.missing(names)
    if missing or points < TUNE_POINTS:
        parts = [f"{len(missing)} of the 64 band figures (f_slow_ghz_b, f_fast_ghz_b) missing"] if missing else []
        if points < TUNE_POINTS:
            parts.append(f"{points} tuning points (tune_v_k, tune_ghz_k) where {TUNE_POINTS} are needed")
        raise ModelError(f"the ring run printed no band table: {', '.join(parts)}")
    slow = printed.series("f_slow_ghz_", BANDS, width=2)
    fast = printed.series("f_fast_ghz_", BANDS, width=2)
    voltages = printed.series("tune_v_", points)
    frequencies = printed.series("tune_ghz_", points)

    bad = [band for band in range(BANDS) if not 0 < slow[band] < fast[band]]
    if bad:
        raise ModelError(f"bands {bad} are not faster at vctrl 0.50 V than at 0.15 V")
    if any(b <= a for a, b in zip(voltages, voltages[1:])) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ModelError("the tuning curve does not rise with vctrl at every point")
    if voltages[0] > VCTRL_RANGE[0] + TUNE_ENDS or voltages[-1] < VCTRL_RANGE[1] - TUNE_ENDS:
        raise ModelError(f"the tuning curve spans {voltages[0]} to {voltages[-1]} V, not the fine range {VCTRL_RANGE}")
    at_4g = interpolate(basics["ring_vctrl_4g_v"], voltages, frequencies)
    if abs(at_4g / 4.0 - 1) > TUNE_AT_4G:
        raise ModelError(f"the tuning curve gives {at_4g:.4g} GHz at vctrl_4g, not 4 GHz")

    values = {}
    for band in range(BANDS):
        values[f"ring_f_slow_ghz_{band:02d}"] = slow[band]
        values[f"ring_f_fast_ghz_{band:02d}"] = fast[band]
    for point in range(points):
        values[f"ring_tune_v_{point}"] = voltages[point]
        values[f"ring_tune_ghz_{point}"] = frequencies[point]
    return values


def interpolate(x, xs, ys):
    for index in range(len(xs) - 1):
        if xs[index] <= x <= xs[index + 1]:
            return ys[index] + (ys[index + 1] - ys[index]) * (x - xs[index]) / (xs[index + 1] - xs[index])
    raise ModelError(f"{x} is outside {xs[0]} to {xs[-1]}")


# INJECTION

def inject_parameters(printed):
    """S_c against the step from the neutral point, the cases in rising order of step as the mux model reads them.

    The inject bench prints each case's raw error (ring minus reference) beside its step, and
    the two must differ by the neutral point, or the steps are not taken from it.
    """
    steps = printed.series("step_ps_", INJECT_CASES)
    errors = printed.series("error_ps_", INJECT_CASES)
    couplings = printed.series("sc_", INJECT_CASES)
    neutral = printed.number("neutral_ps")
    bad = [value for value in couplings if not 0 < value < 1]
    if bad:
        raise ModelError(f"the inject run gave S_c of {bad}, outside (0, 1)")
    if not (any(step > 0 for step in steps) and any(step < 0 for step in steps)):
        raise ModelError(f"the inject run's steps {steps} are not of both signs")
    if len(set(steps)) < INJECT_CASES:
        raise ModelError(f"the inject run's steps {steps} repeat")
    apart = [case for case in range(INJECT_CASES) if abs(errors[case] - steps[case] - neutral) > NEUTRAL_MATCH]
    if apart:
        case = apart[0]
        raise ModelError(f"case {case} of the inject run has step {steps[case]} ps and error {errors[case]} ps, "
                         f"which are not {neutral} ps apart (the neutral point)")

    values = {"inj_neutral_ps": neutral}
    for index, case in enumerate(sorted(range(INJECT_CASES), key=lambda case: steps[case])):
        values[f"inj_step_ps_{index}"] = steps[case]
        values[f"inj_sc_{index}"] = couplings[case]
    return values


# TRIM

def trim_parameters(printed):
    delays = printed.series("delay_ps_", TRIM_CODES, width=3)
    if abs(delays[0]) > 1e-6:
        raise ModelError(f"delay_ps_000 = {delays[0]}, where every delay is taken from code 0")
    return {f"trim_delay_ps_{code:03d}": delay for code, delay in enumerate(delays)}


# PUMP

def pump_parameters(printed, window, supply):
    """Pump currents, steps, capacitance and preset level. The window is the step's width in s."""
    printed.require(["reached"])
    up = printed.series("up_ua_", ICP_CODES)
    down = printed.series("dn_ua_", ICP_CODES)
    step_up = printed.series("step_up_mv_", ICP_CODES)
    step_down = printed.series("step_dn_mv_", ICP_CODES)
    capacitance = printed.number("cap_pf")
    preset = printed.number("preset_v")

    if min(up + down) <= 0:
        raise ModelError(f"pump currents up {up} and down {down} µA are not all positive")
    if min(step_up) <= 0 or max(step_down) >= 0:
        raise ModelError(f"fup steps {step_up} mV must rise and fdn steps {step_down} mV fall")
    if capacitance <= 0:
        raise ModelError(f"cap_pf = {capacitance}")
    if not 0 < preset < supply:
        raise ModelError(f"preset_v = {preset} V is outside the supply")

    # on-time that each step implies, against the window
    for code in range(ICP_CODES):
        for step, current in ((step_up[code], up[code]), (-step_down[code], down[code])):
            on_time = capacitance * 1e-12 * step * 1e-3 / (current * 1e-6)
            if not ON_TIME[0] <= on_time / window <= ON_TIME[1]:
                raise ModelError(f"icp {code}: a {step:.4g} mV step at {current:.4g} µA into {capacitance:.4g} pF "
                                 f"means {on_time * 1e12:.1f} ps on, against a {window * 1e12:.1f} ps window")

    values = {"cp_cap_pf": capacitance, "vctrl_preset_v": preset}
    for code in range(ICP_CODES):
        values[f"cp_up_ua_{code}"] = up[code]
        values[f"cp_dn_ua_{code}"] = down[code]
        values[f"pump_step_mv_{code}"] = (step_up[code] - step_down[code]) / 2
    return values
