import stat

import pytest

from gibrax.bench import Corner
from model.controller import Lock
from model.loop import ModelError


@pytest.fixture
def bench(script_module):
    return script_module("benches/model.py")


def test_outside_signoff_fails(bench, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "0.7")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.corner()


def test_missing_deck_fails_before_any_run(bench, tmp_path, monkeypatch):
    monkeypatch.setitem(bench.DECKS, "trim", tmp_path / "trim.sp")
    place = Corner("tt", tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, 0.7)
    with pytest.raises(bench.BenchError, match="trim run was not made"):
        bench.run_deck(place, "trim")
    assert not (tmp_path / "trim").exists()


# INJECT BENCH AS A CHILD

def script(path, text):
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_inject_bench_runs_in_its_own_folder(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "INJECT_BENCH", script(tmp_path / "inject.py", (
        "import os\nprint('sc_0 = 0.4')\nprint('folder', os.environ['SIGNOFF_DIR'])\n")))
    place = Corner("tt", tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, 0.7)
    printed = bench.inject_run(place)
    assert "sc_0 = 0.4" in printed
    assert f"folder {tmp_path / 'inject'}" in printed
    assert "sc_0 = 0.4" in (tmp_path / "inject" / "command.log").read_text()


def test_failed_inject_bench_fails(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "INJECT_BENCH", script(tmp_path / "inject.py", (
        "import sys\nprint('sc_0 = 0.4')\nprint('inject: no vctrl', file=sys.stderr)\nsys.exit(1)\n")))
    place = Corner("tt", tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, 0.7)
    with pytest.raises(bench.BenchError, match="inject bench failed .inject: no vctrl"):
        bench.inject_run(place)


# CONTROLLER

def test_no_verilator_fails(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    place = Corner("tt", tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, 0.7)
    with pytest.raises(bench.BenchError, match="Verilator"):
        bench.build_logic(place)


def test_failed_build_fails(bench, tmp_path, monkeypatch):
    script(tmp_path / "verilator", "#!/bin/sh\necho '%Error: rtl/gibrax_track.sv:12: syntax error'\nexit 1\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    place = Corner("tt", tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, 0.7)
    with pytest.raises(bench.BenchError, match="did not build"):
        bench.build_logic(place)
    assert "syntax error" in (tmp_path / "logic" / "verilator.log").read_text()


@pytest.fixture
def sign_off():
    return Lock(250e6, {"band": 11, "icp": 4}, True, 5.0, 11, 66, 4, 0.012, 96)


def test_codes_current(bench, sign_off, tmp_path, monkeypatch):
    codes = tmp_path / "codes_tt.txt"
    monkeypatch.setattr(bench, "CODES", codes)
    codes.write_text("# made up\nband = 11\ntrim = 66\nicp = 4\n")
    assert bench.codes_current(sign_off) == 1
    for stale in ("band = 12\ntrim = 66\nicp = 4\n", "band = 11\ntrim = 65\nicp = 4\n",
                  "band = 11\ntrim = 66\nicp = 3\n"):
        codes.write_text("# made up\n" + stale)
        assert bench.codes_current(sign_off) == 0


def test_codes_missing_or_garbled_fail(bench, sign_off, tmp_path, monkeypatch):
    codes = tmp_path / "codes_tt.txt"
    monkeypatch.setattr(bench, "CODES", codes)
    unlocked = Lock(250e6, {"band": 11, "icp": 4}, False, state=7)
    for lock in (sign_off, unlocked):
        with pytest.raises(ModelError):
            bench.codes_current(lock)
    codes.write_text("# made up\nband = 11\ntrim = 66\n")
    with pytest.raises(ModelError):
        bench.codes_current(sign_off)


def test_no_codes_current_without_lock(bench, tmp_path, monkeypatch):
    codes = tmp_path / "codes_tt.txt"
    monkeypatch.setattr(bench, "CODES", codes)
    codes.write_text("# made up\nband = 11\ntrim = 66\nicp = 4\n")
    assert bench.codes_current(Lock(250e6, {"band": 11, "icp": 4}, False, state=7)) is None


# LOOP

INJECT_PRINT = """sc_min = 0.37
sc_max = 0.44
sel_open_margin_4g8_ps = 14.2
sel_close_margin_4g8_ps = 7.4
bandwidth_ratio = 0.081
bandwidth_ratio = 0.096
bandwidth_ratio = 0.074
"""


def test_select_figures_take_both_ends(bench):
    from model.fit import Printed
    figures = bench.select_figures(Printed(INJECT_PRINT, "inject"))
    assert figures["inject_bw_ratio_min"] == pytest.approx(0.074)
    assert figures["inject_bw_ratio_max"] == pytest.approx(0.096)
    reordered = INJECT_PRINT.replace("0.096", "0.070").replace("0.074", "0.099")
    figures = bench.select_figures(Printed(reordered, "inject"))
    assert (figures["inject_bw_ratio_min"], figures["inject_bw_ratio_max"]) == (pytest.approx(0.070),
                                                                                 pytest.approx(0.099))
    assert figures["inject_sc_min"] == pytest.approx(0.37)
    assert figures["sel_close_margin_4g8_ps"] == pytest.approx(7.4)


@pytest.mark.parametrize("text", [
    INJECT_PRINT.replace("bandwidth_ratio = 0.081", "bandwidth_ratio = fast"),
    "\n".join(line for line in INJECT_PRINT.splitlines() if not line.startswith("bandwidth")),
    INJECT_PRINT.replace("sc_max = 0.44\n", ""),
    INJECT_PRINT.replace("0.081", "-0.081"),
])
def test_select_figures_missing_or_garbled_fail(bench, text):
    from model.fit import Printed
    with pytest.raises(ModelError):
        bench.select_figures(Printed(text, "inject"))


def test_locked_needs_both_runs(bench):
    assert bench.loop_locked({"locked_transistor": 1}, {"settle_locked": 1}) == 1
    assert bench.loop_locked({"locked_transistor": 1}, {"settle_locked": 0}) == 0
    assert bench.loop_locked({"locked_transistor": 0}, {"settle_locked": 1}) == 0
    assert bench.loop_locked({"locked_transistor": 1}, {}) is None
    assert bench.loop_locked({}, {"settle_locked": 1}) is None


def test_loop_codes_from_the_lock_or_the_handover(bench, sign_off):
    assert bench.loop_codes(sign_off, {"band": 11, "icp": 4}) == {"band": 11, "trim": 66, "icp": 4}
    unlocked = Lock(250e6, {"band": 12, "icp": 5}, False, state=7)
    assert bench.loop_codes(unlocked, unlocked.tracked) == {"band": 12, "icp": 5, "trim": 64}
