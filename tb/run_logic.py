#!/usr/bin/env python3
"""Logic bench: the controller's cases around the block models, then the reset test."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
BENCH = BUILD / "logic_bench"
RESET_TEST = BUILD / "reset_test"
CORNERS = ("tt", "ss", "ff")
FITTED = ROOT / "models" / "params"

TRIM_OFFSETS_PS = (-20.0, -13.7, -7.3, -2.1, 0.0, 3.9, 10.6, 16.2, 20.0)
ILLEGAL_STATES = (0x55, 0xA5, 0x24)
KI_SPREAD_LIMIT = 1.5


class Run:
    """One simulation: its plusargs, and what it printed."""

    def __init__(self, corner, name, ref_mhz, **knobs):
        self.corner = corner
        self.name = name
        self.ref_mhz = ref_mhz
        self.knobs = knobs
        self.checks = []
        self.figures = {}
        self.finished = False
        self.problem = ""

    def label(self):
        extra = " ".join(f"{key}={value}" for key, value in self.knobs.items() if key != "params")
        return f"{self.corner} {self.name} {self.ref_mhz:g} MHz {extra}".strip()

    def command(self):
        args = [str(BENCH), f"+case={self.name}", f"+ref_mhz={self.ref_mhz}"]
        args += [f"+{key}={value}" for key, value in self.knobs.items()]
        return args


def parse(run, text):
    """Reads the check and figure lines of a run, and whether it reached its end."""
    for line in text.splitlines():
        check = re.match(r"^check (\S+) (pass|fail) ?(.*)$", line)
        if check:
            run.checks.append((check.group(1), check.group(2) == "pass", check.group(3)))
            continue
        figure = re.match(r"^([a-z_]+) = (\S+)$", line)
        if figure:
            try:
                value = float(figure.group(2))
            except ValueError:
                run.problem = f"unreadable figure line '{line}'"
                continue
            if math.isnan(value):
                run.problem = f"figure {figure.group(1)} is not a number"
                continue
            run.figures[figure.group(1)] = value
    run.finished = "run_failures" in run.figures and not run.problem
    if not run.checks:
        run.finished = False
        run.problem = run.problem or "no checks printed"


def simulate(run):
    try:
        result = subprocess.run(run.command(), capture_output=True, text=True, timeout=600, cwd=ROOT)
    except subprocess.TimeoutExpired:
        run.problem = "timed out after 600 s"
        return run
    parse(run, result.stdout)
    if result.returncode != 0:
        run.finished = False
        run.problem = f"exit code {result.returncode}: {result.stderr.strip()[-200:]}"
    return run


def parameter_sets(folder):
    """The sets that exist, and the corners whose set is missing, which count as failures."""
    folder = pathlib.Path(folder) if folder else FITTED
    paths = {corner: folder / f"{corner}.txt" for corner in CORNERS}
    sets = {corner: path for corner, path in paths.items() if path.is_file()}
    missing = [corner for corner in CORNERS if corner not in sets]
    if not sets:
        raise SystemExit(f"logic bench: no parameter set in {folder} (make params writes the fitted sets)")
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    return sets, missing, f"parameter sets {shown}/{{{','.join(sets)}}}.txt"


def first_runs(sets):
    runs = []
    for corner, path in sets.items():
        params = str(path)
        for ref in (200.0, 250.0, 300.0):
            runs.append(Run(corner, "lock", ref, params=params))
        runs.append(Run(corner, "registers", 250.0, params=params))
        for ref in (80.0, 600.0):
            runs.append(Run(corner, "unreachable", ref, params=params))
        for state in ILLEGAL_STATES:
            runs.append(Run(corner, "illegal", 250.0, params=params, div_start=state))
        for ref in (200.0, 250.0, 300.0):
            for sign in (1, -1):
                for phase in range(8):
                    runs.append(Run(corner, "align", ref, params=params, phase=phase, residual_sign=sign))
        for offset in TRIM_OFFSETS_PS:
            runs.append(Run(corner, "trim", 300.0, params=params, offset_ps=offset))
        for ref in (200.0, 250.0, 300.0):
            runs.append(Run(corner, "lor", ref, params=params))
        for ref in (200.0, 250.0, 300.0):
            runs.append(Run(corner, "inject_start", ref, params=params))
    return runs


def retry_runs(sets, done):
    """TRACK retry: the band that the 250 MHz lock run chose is made unable to reach."""
    runs = []
    for corner, path in sets.items():
        locks = [run for run in done if run.corner == corner and run.name == "lock"
                 and run.ref_mhz == 250.0 and "band" in run.figures]
        if not locks:
            continue
        band = int(locks[0].figures["band"])
        runs.append(Run(corner, "retry", 250.0, params=str(path), short_band=band, short_ghz=4.0))
    return runs


def ki_spread(done):
    """K_i of every lock run, and the largest over the smallest."""
    values = {(run.corner, run.ref_mhz): run.figures["ki_per_cycle"]
              for run in done if run.name == "lock" and "ki_per_cycle" in run.figures}
    if len(values) < 2 or min(values.values()) <= 0:
        return values, None
    return values, max(values.values()) / min(values.values())


def reset_test():
    try:
        result = subprocess.run(["vvp", "-n", str(RESET_TEST)], capture_output=True, text=True,
                                timeout=120, cwd=ROOT)
    except (OSError, subprocess.TimeoutExpired) as error:
        return None, str(error)
    found = re.search(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not found:
        return None, f"exit code {result.returncode}, no reset_unknowns line"
    return int(found.group(1)), result.stdout


def lint_and_synthesis():
    """The RTL through Verilator's lint and Yosys, each as a check."""
    checks = []
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "gibrax_ctrl"] + sources,
                          capture_output=True, text=True, cwd=ROOT)
    warnings = [line for line in lint.stderr.splitlines() if line.startswith("%")]
    checks.append(("rtl_lint", lint.returncode == 0 and not warnings,
                   f"{len(warnings)} Verilator warnings" + (f": {warnings[0]}" if warnings else "")))
    script = (f"read_slang {' '.join(sources)} --top gibrax_ctrl; synth -top gibrax_ctrl; "
              "check -assert; select -assert-none t:$_DLATCH_* t:$_DLATCHSR_* t:$dlatch t:$sr")
    environment = dict(os.environ, TMPDIR="/tmp")
    synthesis = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                               cwd=ROOT, env=environment)
    checks.append(("rtl_synthesis", synthesis.returncode == 0,
                   "Yosys synth, no latch" if synthesis.returncode == 0
                   else synthesis.stderr.strip()[-300:] or synthesis.stdout.strip()[-300:]))
    return checks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="folder with tt.txt, ss.txt and ff.txt")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOGIC_JOBS", "2")),
                        help="simulations at once (default 2, or LOGIC_JOBS)")
    options = parser.parse_args()

    build = subprocess.run(["make", "-s", "logic"], cwd=ROOT)
    if build.returncode != 0 or not BENCH.is_file() or not RESET_TEST.is_file():
        print("logic bench: the build failed", file=sys.stderr)
        return 1

    sets, missing, note = parameter_sets(options.params)
    print(f"note: {note}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        done = list(pool.map(simulate, first_runs(sets)))
        done += list(pool.map(simulate, retry_runs(sets, done)))

    failures = []
    unfinished = [run for run in done if not run.finished]
    for run in done:
        for name, passed, detail in run.checks:
            if not passed:
                failures.append(f"{run.label()}: {name}: {detail}")
    for run in unfinished:
        failures.append(f"{run.label()}: did not finish: {run.problem}")
    for corner in missing:
        failures.append(f"{corner}: no parameter set, so none of its cases ran (make params writes it)")
    for corner in sets:
        if not any(run.corner == corner and run.name == "retry" for run in done):
            failures.append(f"{corner} retry: not run, as the lock run at 250 MHz chose no band")

    values, spread = ki_spread(done)
    if spread is None:
        failures.append("ki_spread: fewer than two lock runs gave K_i")
    elif spread > KI_SPREAD_LIMIT:
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        failures.append(f"ki_spread: {spread:.2f} over corners and references, against {KI_SPREAD_LIMIT} "
                        f"({low[0]} {low[1]:g} MHz {values[low]:.4f}, {high[0]} {high[1]:g} MHz {values[high]:.4f})")

    for name, passed, detail in lint_and_synthesis():
        if not passed:
            failures.append(f"{name}: {detail}")

    # SUMMARY
    print("\nLock from reset (model, lock case)")
    print(f"{'set':4} {'MHz':>5} {'lock us':>8} {'band':>5} {'trim':>5} {'icp':>4} {'K_i':>8} {'vote wait':>10}")
    for run in done:
        if run.name == "lock" and "lock_time_us" in run.figures:
            figures = run.figures
            print(f"{run.corner:4} {run.ref_mhz:5g} {figures['lock_time_us']:8.2f} "
                  f"{figures.get('band', -1):5.0f} {figures.get('trim', -1):5.0f} {figures.get('icp', -1):4.0f} "
                  f"{figures.get('ki_per_cycle', 0):8.4f} {figures.get('vote_wait', 0):10.0f}")
    if spread is not None:
        print(f"K_i spread over corners and references: {spread:.2f} (at most {KI_SPREAD_LIMIT})")
    passed = sum(1 for run in done for _, ok, _ in run.checks if ok)
    print(f"\n{len(done)} runs, {passed} checks passed, {len(failures)} failed")
    for failure in failures:
        print(f"FAIL {failure}")

    unknowns, log = reset_test()
    if unknowns is None:
        print(f"reset test did not run: {log}", file=sys.stderr)
        return 1

    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")
    return 1 if unfinished else 0


if __name__ == "__main__":
    sys.exit(main())
