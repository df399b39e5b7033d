import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def script_module():
    """A script of the project loaded as a module, by its path from the root."""
    def load(path):
        spec = importlib.util.spec_from_file_location(f"script_{Path(path).stem}", ROOT / path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load


# SIGNALS

def trapezoid(time, rising, falling, edge=20e-12, vdd=0.7):
    """Clock with linear edges whose mid points sit at the given times, low before the first edge."""
    events = sorted([(t, vdd) for t in rising] + [(t, 0.0) for t in falling])
    corners_time = [time[0] - 1.0]
    corners_value = [0.0]
    for moment, value in events:
        corners_time += [moment - edge / 2, moment + edge / 2]
        corners_value += [corners_value[-1], value]
    return np.interp(time, corners_time, corners_value)


def loop_edges(errors, counts=None, reference_period=4e-9, ratio=16, delay=30e-12, start=1e-9):
    """Reference, output and ring edges of a loop with the given phase error in each cycle."""
    errors = np.asarray(errors, dtype=float)
    cycles = errors.size
    counts = np.full(cycles, ratio) if counts is None else np.asarray(counts)
    reference = start + reference_period * np.arange(cycles + 1)
    step = reference_period / ratio

    ring = [reference[k] + errors[k] + step * np.arange(ratio) for k in range(cycles)]
    ring.append(reference[-1] + errors[-1] + step * np.arange(ratio))
    output = [reference[k] + delay + reference_period / counts[k] * np.arange(counts[k]) for k in range(cycles)]
    return reference, np.concatenate(output), np.concatenate(ring)


@pytest.fixture
def clock():
    return trapezoid


@pytest.fixture
def loop():
    return loop_edges


# FILES

@pytest.fixture
def write_wrdata(tmp_path):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    def write(columns, name="wave.txt"):
        path = tmp_path / name
        names = list(columns)
        data = np.column_stack([columns[column] for column in names])
        header = " ".join(f"{column:<15}" for column in names)
        np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=" " + header, comments="")
        return path
    return write


# MODEL PARAMETERS

def tune_shape(vctrl):
    """Made-up tuning shape, 0 at 0.15 V and 1 at 0.50 V, quadratic so that a cubic fits it exactly."""
    share = (vctrl - 0.15) / 0.35
    return 1.2 * share - 0.2 * share ** 2


def band_ends(band):
    centre = 6.0 * 0.97 ** band
    return 0.9 * centre, 1.1 * centre


def made_up_parameters():
    """A complete, plausible parameter set with made-up figures, and band 13 centring 4 GHz."""
    values = {"vdd_v": 0.7}
    for band in range(32):
        slow, fast = band_ends(band)
        values[f"ring_f_slow_ghz_{band:02d}"] = slow
        values[f"ring_f_fast_ghz_{band:02d}"] = fast
    slow, fast = band_ends(13)
    for point, vctrl in enumerate(np.linspace(0.15, 0.50, 7)):
        values[f"ring_tune_v_{point}"] = vctrl
        values[f"ring_tune_ghz_{point}"] = slow + (fast - slow) * tune_shape(vctrl)
    share = (4.0 - slow) / (fast - slow)
    unit = (1.2 - np.sqrt(1.44 - 0.8 * share)) / 0.4
    values.update({"ring_band_4g": 13, "ring_vctrl_4g_v": 0.15 + 0.35 * unit,
                   "ring_kv_ghz_per_v": (fast - slow) * (1.2 - 0.4 * unit) / 0.35, "ring_ks": 0.1})
    for case, (step, coupling) in enumerate(zip([2, -2, 5, -5, 20, -20], [0.40, 0.41, 0.39, 0.40, 0.38, 0.37])):
        values[f"inj_step_ps_{case}"] = step
        values[f"inj_sc_{case}"] = coupling
    values["inj_neutral_ps"] = 0.5
    for code in range(128):
        values[f"trim_delay_ps_{code:03d}"] = 0.49 * code
    for code in range(8):
        values[f"cp_up_ua_{code}"] = 3.75 * (code + 1)
        values[f"cp_dn_ua_{code}"] = 3.75 * (code + 1) * 1.004
        values[f"pump_step_mv_{code}"] = 3.75e-6 * (code + 1) * 120e-12 / 4e-12 * 1e3
    values.update({"cp_cap_pf": 4.0, "pfd_reset_ps": 35.0, "vctrl_preset_v": 0.33, "loop_balance_ps": 1.6,
                   "sd_flip_ps": 0.6, "pump_gain_balance": 1.25})
    return values


@pytest.fixture
def parameters():
    return made_up_parameters()
