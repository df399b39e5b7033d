"""The controller's choice of pump current code, from its own pump step in TRACK."""

import math

from model.loop import RATIO, ModelError

TARGET_GAIN = 0.012   # K_i per reference cycle that icp aims at
SPREAD = 1.5          # K_i held within this factor of the target
CODES = 8             # icp code i gives i + 1 eighths of the full pump current


def gain_from_step(step_ratio, code):
    """K_i at a code, estimated from the relative frequency change of one window-long step at code 0.

    A window is half an output period T16, so a step moves vctrl by I_cp*T16/(2C) and
    K_i = T16*K_v*I_cp*T_ref/C is 2*16 times the step's relative frequency change.
    """
    if not isinstance(step_ratio, (int, float)) or not math.isfinite(step_ratio) or step_ratio <= 0:
        raise ModelError(f"pump step of {step_ratio!r} of the frequency gives no gain")
    if code not in range(CODES):
        raise ModelError(f"icp code {code!r} is not 0 to {CODES - 1}")
    return 2 * RATIO * step_ratio * (code + 1)


def icp_rule(step_ratio):
    """The icp code whose estimated K_i is nearest the target on a ratio scale.

    TRACK runs at code 0, where the controller measures the ring's frequency change for one
    window-long step. It scales that by the code's weight, since it knows no other current.
    """
    return min(range(CODES), key=lambda code: abs(math.log(gain_from_step(step_ratio, code) / TARGET_GAIN)))
