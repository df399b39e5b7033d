import importlib.util

import numpy as np
import pytest

from gibrax.waveform import Waveform
from model.loop import ModelError


@pytest.fixture
def runs(root):
    spec = importlib.util.spec_from_file_location("block_runs", root / "behavioural" / "block_runs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def window_wave(clock, delay, opening=250e-12, closing=650e-12):
    """p3 at 4 GHz and fb = p3 inside the window, fb's edges delay later than p3's."""
    time = np.arange(0, 900e-12, 0.5e-12)
    p3 = clock(time, [100e-12 + 250e-12 * k for k in range(4)], [225e-12 + 250e-12 * k for k in range(4)])
    late = clock(time, [100e-12 + delay + 250e-12 * k for k in range(4)],
                 [225e-12 + delay + 250e-12 * k for k in range(4)])
    inside = (time > opening) & (time < closing)
    return Waveform({"time": time, "v(p3)": p3, "v(fb)": np.where(inside, late, 0.0)})


@pytest.mark.parametrize("delay", [12e-12, 25e-12])
def test_fb_gate_delay(runs, clock, delay):
    # p3 is high when the window opens at 440 ps, so fb's first edge follows the window, not p3
    wave = window_wave(clock, delay, opening=440e-12, closing=890e-12)
    assert runs.fb_gate_delay(wave, 0.7) == pytest.approx(delay, abs=0.05e-12)


def test_fb_gate_that_never_follows_p3_fails(runs, clock):
    wave = window_wave(clock, 20e-12, opening=700e-12, closing=800e-12)
    with pytest.raises(ModelError, match="fb followed no p3 edge"):
        runs.fb_gate_delay(wave, 0.7)


def test_header_supply(runs, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".include x.pm\n.temp 25\n.param vdd=0.665 res_scale=1.2\n")
    assert runs.header_supply(header) == 0.665
    header.write_text(".include x.pm\n.param res_scale=1.2\n")
    with pytest.raises(runs.bench.BenchError, match="sets no vdd"):
        runs.header_supply(header)
