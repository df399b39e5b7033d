
import numpy as np
import pytest

from gibrax.waveform import Waveform
from model.fit import Printed
from model.loop import ModelError
from model.params import write_parameters

PS = 1e-12


@pytest.fixture
def runs(script_module):
    return script_module("behavioural/block_runs.py")


# FB GATE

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


# LATENCIES

def latency_wave(clock, injection, detector):
    """ref_in rising at 200 ps, the ref_inj pair crossing injection later, ref_pfd_s detector later."""
    time = np.arange(0, 1000 * PS, 0.25 * PS)
    columns = {"time": time, "v(ref_in)": clock(time, [200 * PS], [])}
    columns["v(ref_inj)"] = clock(time, [200 * PS + injection], [])
    columns["v(ref_injb)"] = 0.7 - columns["v(ref_inj)"]
    columns["v(ref_pfd_s)"] = clock(time, [200 * PS + detector], [])
    columns["v(p3)"] = clock(time, [310 * PS + 2 * PS, 560 * PS + 2 * PS], [435 * PS, 685 * PS])
    columns["v(n3)"] = 0.7 - clock(time, [310 * PS - 2 * PS, 560 * PS - 2 * PS], [435 * PS, 685 * PS])
    late = clock(time, [560 * PS + 2 * PS + 20 * PS], [685 * PS + 20 * PS])
    columns["v(fb)"] = np.where(time > 500 * PS, late, 0.0)
    return Waveform(columns)


@pytest.mark.parametrize("injection, detector", [(120 * PS, 126 * PS), (126 * PS, 120 * PS)])
def test_latencies_from_ref_in(runs, clock, injection, detector):
    figures = runs.latency_figures(latency_wave(clock, injection, detector), 0.7)
    assert figures["latency_inject_ps"] == pytest.approx(injection / PS, abs=0.01)
    assert figures["latency_detector_ps"] == pytest.approx(detector / PS, abs=0.01)
    assert figures["fb_gate_ps"] == pytest.approx(20.0, abs=0.05)


def test_latency_run_without_a_reference_edge_fails(runs, clock):
    wave = latency_wave(clock, 120 * PS, 126 * PS)
    flat = Waveform({name: (np.zeros_like(wave.time) if name == "v(ref_in)" else wave[name]) for name in wave.names})
    with pytest.raises(ModelError, match="ref_in never rises"):
        runs.latency_figures(flat, 0.7)


# CONTROLLER'S CODES

def printed(**changes):
    figures = {"offset_band": 13, "offset_icp": 6, "offset_vctrl_v": 0.3569, "locked_at_250": 1,
               "band_at_250": 13, "trim_at_250": 63, "icp_at_250": 6, **changes}
    return Printed("\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None), "model")


def test_loop_codes(runs):
    codes = runs.loop_codes(printed())
    assert codes == {"offset_band": 13, "offset_icp": 6, "offset_vctrl_v": 0.3569, "band_at_250": 13,
                     "trim_at_250": 63, "icp_at_250": 6}


@pytest.mark.parametrize("changes, match", [
    ({"band_at_250": 12}, "band 12.*at 13"), ({"offset_icp": 5}, "icp 6.*at 5"),
    ({"locked_at_250": 0}, "did not lock"), ({"trim_at_250": None}, "printed no trim_at_250")])
def test_codes_that_disagree_or_are_missing_fail(runs, changes, match):
    with pytest.raises(ModelError, match=match):
        runs.loop_codes(printed(**changes))


# MODEL BENCH

def fake_bench(tmp_path, text):
    script = tmp_path / "fake_model.py"
    script.write_text("import os, pathlib, sys\nfolder = pathlib.Path(os.environ['SIGNOFF_DIR'])\n" + text)
    return script


def place(runs, tmp_path):
    return runs.Corner("tt", tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path / "run", 0.7)


def test_model_bench_gives_its_set_and_output(runs, tmp_path, monkeypatch, parameters):
    write_parameters(tmp_path / "made.txt", parameters, ["made up for the test"])
    script = fake_bench(tmp_path, f"(folder / 'params.txt').write_text(open({str(tmp_path / 'made.txt')!r}).read())\n"
                                  "print('offset_band = 13')\n")
    monkeypatch.setattr(runs, "MODEL_BENCH", script)
    values, output = runs.model_bench(place(runs, tmp_path))
    assert values["ring_band_4g"] == parameters["ring_band_4g"]
    assert "offset_band = 13" in output


def test_failed_model_bench_fails(runs, tmp_path, monkeypatch):
    script = fake_bench(tmp_path, "print('model: the ring run failed', file=sys.stderr)\nsys.exit(1)\n")
    monkeypatch.setattr(runs, "MODEL_BENCH", script)
    with pytest.raises(runs.BenchError, match="the ring run failed"):
        runs.model_bench(place(runs, tmp_path))


def test_model_bench_with_an_incomplete_set_fails(runs, tmp_path, monkeypatch):
    script = fake_bench(tmp_path, "(folder / 'params.txt').write_text('# made up\\nvdd_v = 0.7\\n')\n")
    monkeypatch.setattr(runs, "MODEL_BENCH", script)
    with pytest.raises(ModelError, match="tuning points"):
        runs.model_bench(place(runs, tmp_path))


# HEADER

def test_header_supply(runs, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".include x.pm\n.temp 25\n.param vdd=0.665 res_scale=1.2\n")
    assert runs.header_supply(header) == 0.665
    header.write_text(".include x.pm\n.param res_scale=1.2\n")
    with pytest.raises(runs.BenchError, match="sets no vdd"):
        runs.header_supply(header)
