import importlib.util

import pytest


@pytest.fixture
def bench(root):
    spec = importlib.util.spec_from_file_location("model_bench", root / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_outside_signoff_fails(bench, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "0.7")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.corner()


def test_missing_deck_fails_before_any_run(bench, tmp_path, monkeypatch):
    monkeypatch.setitem(bench.DECKS, "inject", tmp_path / "inject.sp")
    place = bench.Corner("tt", tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, 0.7)
    with pytest.raises(bench.BenchError, match="inject run was not made"):
        bench.run_deck(place, "inject")
    assert not (tmp_path / "inject").exists()


def test_no_lock_time_of_its_own(bench, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.lock_time(tmp_path / "params.txt", 250e6)


@pytest.mark.parametrize("value, expected", [(10, {"b0": 0, "b1": 1, "b2": 0, "b3": 1, "b4": 0}),
                                             (21, {"b0": 1, "b1": 0, "b2": 1, "b3": 0, "b4": 1})])
def test_code_bits(bench, value, expected):
    assert bench.bits("b", value, 5) == expected
