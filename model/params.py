"""The model's parameter file: one 'name = value' a line, numbers only, '#' starting a comment line."""

import math
import re
from pathlib import Path

from model.loop import ModelError

BANDS = 32
TRIM_CODES = 128
ICP_CODES = 8
INJECT_CASES = 6
TUNE_POINTS = 6        # least number of points on the tuning curve

LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")


def parameter_names(tune_points):
    """Every name of a complete file, in the order it is written."""
    if tune_points < TUNE_POINTS:
        raise ModelError(f"{tune_points} tuning points, {TUNE_POINTS} at least are needed")
    names = ["vdd_v"]

    # ring
    names += [f"ring_f_slow_ghz_{band:02d}" for band in range(BANDS)]
    names += [f"ring_f_fast_ghz_{band:02d}" for band in range(BANDS)]
    for point in range(tune_points):
        names += [f"ring_tune_v_{point}", f"ring_tune_ghz_{point}"]
    names += ["ring_band_4g", "ring_kv_ghz_per_v", "ring_vctrl_4g_v", "ring_ks"]

    # injection
    for case in range(INJECT_CASES):
        names += [f"inj_step_ps_{case}", f"inj_sc_{case}"]
    names += ["inj_neutral_ps"]

    # trim
    names += [f"trim_delay_ps_{code:03d}" for code in range(TRIM_CODES)]

    # pump and detectors
    for code in range(ICP_CODES):
        names += [f"cp_up_ua_{code}", f"cp_dn_ua_{code}"]
    names += ["cp_cap_pf", "pfd_reset_ps"]
    names += [f"pump_step_mv_{code}" for code in range(ICP_CODES)]
    names += ["vctrl_preset_v", "loop_balance_ps", "sd_flip_ps", "pump_gain_balance"]
    return names


def tune_points(names):
    """Number of consecutive tuning points from 0 among the names."""
    count = 0
    while f"ring_tune_v_{count}" in names and f"ring_tune_ghz_{count}" in names:
        count += 1
    return count


def check_complete(values, source):
    expected = parameter_names(tune_points(values))
    missing = [name for name in expected if name not in values]
    extra = [name for name in values if name not in expected]
    if missing:
        raise ModelError(f"{source}: {len(missing)} parameters missing ({', '.join(missing[:6])}"
                         f"{', ...' if len(missing) > 6 else ''})")
    if extra:
        raise ModelError(f"{source}: unknown parameters {', '.join(extra[:6])}{', ...' if len(extra) > 6 else ''}")
    bad = [name for name in expected if not math.isfinite(values[name])]
    if bad:
        raise ModelError(f"{source}: {', '.join(bad)} not finite")
    return expected


def write_parameters(path, values, comments):
    """Write a complete set, after the comment lines (the first names the generator)."""
    if not comments:
        raise ModelError("the parameter file must begin with a comment naming its generator")
    names = check_complete(values, path)
    lines = [f"# {line}" for line in comments]
    lines += [f"{name} = {values[name]:.9g}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def read_values(path):
    """'name = number' lines after a first comment line, as a dict of floats, complete or not.

    Any line that is not a comment, blank or 'name = number' fails, as does a value that is not finite.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    if not lines or not lines[0].startswith("#"):
        raise ModelError(f"{path}: the first line must be a comment naming the generator")

    values = {}
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ModelError(f"{path}:{number}: not 'name = number': {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is {text}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        values[name] = value
    return values


def read_parameters(path):
    """A complete set. A missing name fails as a garbled line does."""
    values = read_values(path)
    check_complete(values, path)
    return values
