import os
import re
import subprocess
import sys

import pytest

from gibrax.bench import BenchError, Corner, corner, in_parallel, run_bench, run_decks, spiceinit

CORNER = {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": "/x/header.spice", "SIGNOFF_NETLIST": "/x/cells.spice",
          "SIGNOFF_DIR": "/x/run", "SIGNOFF_VDD": "0.665"}


def test_corner_reads_signoff_environment(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    place = corner()
    assert place.name == "ss"
    assert str(place.header) == "/x/header.spice"
    assert str(place.netlist) == "/x/cells.spice"
    assert str(place.folder) == "/x/run"
    assert place.vdd == pytest.approx(0.665)


@pytest.mark.parametrize("missing", sorted(CORNER))
def test_corner_without_a_variable_fails(monkeypatch, missing):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(BenchError, match=missing):
        corner()


def test_corner_with_a_garbled_supply_fails(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7V")
    with pytest.raises(BenchError):
        corner()


def test_spiceinit_writes_one_thread_and_the_model(monkeypatch, tmp_path):
    kit = tmp_path / "kit"
    osdi = kit / "asap7/models/osdi/bsimcmg.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    spiceinit(tmp_path / "run", ["set numdgt=10"])
    lines = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert f"osdi {osdi}" in lines
    assert lines[-1] == "set numdgt=10"


def test_spiceinit_without_the_model_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="BSIM-CMG"):
        spiceinit(tmp_path / "run")


def test_run_bench_gives_the_child_its_corner(tmp_path):
    child = tmp_path / "child.py"
    child.write_text("import os\nprint('dir = ' + os.environ['SIGNOFF_DIR'])\nprint('vdd = ' + os.environ['SIGNOFF_VDD'])\n")
    place = Corner("ff", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.735)
    printed = run_bench(child, place, tmp_path / "child")
    assert f"dir = {tmp_path / 'child'}" in printed
    assert "vdd = 0.735" in printed
    assert (tmp_path / "child" / "command.log").read_text() == printed


def test_run_bench_that_fails_fails(tmp_path):
    child = tmp_path / "child.py"
    child.write_text("import sys\nprint('x = 1')\nprint('child: no operating point', file=sys.stderr)\nsys.exit(1)\n")
    place = Corner("ff", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 0.735)
    with pytest.raises(BenchError, match="child bench failed .child: no operating point"):
        run_bench(child, place, tmp_path / "child")


# TASKS IN PARALLEL

def _spin(seconds):
    subprocess.run([sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
                    "while time.process_time() < end: pass"], check=True)


def test_in_parallel_gives_each_value_and_its_own_cpu(capsys):
    def first():
        print("first ran")
        _spin(0.6)
        return {"band": 9}

    def second():
        print("second ran")
        _spin(0.2)
        return "trim 58"

    outcomes = in_parallel({"first": first, "second": second})
    assert outcomes["first"].value == {"band": 9}
    assert outcomes["second"].value == "trim 58"
    assert outcomes["first"].failure is None and outcomes["second"].failure is None
    assert 0.5 < outcomes["first"].cpu < 1.2
    assert 0.15 < outcomes["second"].cpu < 0.5
    assert capsys.readouterr().out == "first ran\nsecond ran\n"


def test_in_parallel_keeps_a_failure_and_the_other_result():
    def failing():
        raise BenchError("the trim run failed")

    outcomes = in_parallel({"failing": failing, "fine": lambda: 1.5})
    assert isinstance(outcomes["failing"].failure, BenchError)
    assert "trim run failed" in str(outcomes["failing"].failure)
    assert outcomes["fine"].value == 1.5


def test_in_parallel_reports_a_task_that_dies():
    outcomes = in_parallel({"dies": lambda: os._exit(3)})
    assert isinstance(outcomes["dies"].failure, BenchError)
    assert "exit code 3" in str(outcomes["dies"].failure)

# NGSPICE RUNS

FAKE_NGSPICE = """#!/bin/sh
case "$(cat run.sp)" in
  *garbled*) echo "Error: unknown subckt"; exit 0 ;;
  *aborted*) echo "doAnalyses: TRAN:  Timestep too small"; exit 0 ;;
  *short*) echo "tran running"; exit 0 ;;
  *crash*) exit 3 ;;
esac
echo "reached = 0.5"
echo "value = $(head -1 run.sp)"
"""


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    kit = tmp_path / "kit"
    osdi = kit / "asap7/models/osdi/bsimcmg.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return tmp_path


def test_run_decks_returns_each_log_in_order(fake_ngspice):
    jobs = [(fake_ngspice / f"run{index}", f"{index * 7}\n.end\n") for index in range(3)]
    logs = run_decks(jobs)
    assert [log.splitlines()[-1] for log in logs] == ["value = 0", "value = 7", "value = 14"]
    assert (fake_ngspice / "run2" / ".spiceinit").is_file()


@pytest.mark.parametrize("deck, reason", [("garbled", "Error"), ("aborted", "Timestep too small"),
                                          ("crash", "exit code 3"), ("short", "stopped before its end")])
def test_run_decks_with_a_failed_run_fails(fake_ngspice, deck, reason):
    jobs = [(fake_ngspice / "good", "1\n"), (fake_ngspice / "bad", f"{deck}\n")]
    with pytest.raises(BenchError, match=reason):
        run_decks(jobs)
    assert "reached" in (fake_ngspice / "good" / "run.log").read_text()


def test_run_decks_on_ngspice_reads_a_known_deck(monkeypatch, tmp_path):
    deck = """RC charge
v1 a 0 pulse(0 1 0.1n 1p 1p 10n 20n)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 3n
meas tran tau when v(b)=0.6321 rise=1
meas tran reached find v(b) at=2.9n
.endc
.end
"""
    (log,) = run_decks([(tmp_path / "rc", deck)])
    assert float(re.search(r"^tau\s*=\s*(\S+)", log, re.M).group(1)) - 0.1e-9 == pytest.approx(1e-9, rel=0.02)
