import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from model.loop import ModelError

CODE_RANGES = {"band": 32, "trim": 128, "icp": 8}
LOCK_FIGURES = ("lock_time_us", "band", "trim", "icp", "ki_per_cycle", "vote_wait")

CHECK = re.compile(r"^check (\S+) (pass|fail) ?(.*)$")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
HANDOVER = re.compile(r"^trace\s+\S+ us state 3 band (\d+) trim \d+ icp (\d+) ")   # TRACK to ALIGN
MODEL_FAULT = re.compile(r"^MODEL (ASSERTION|PARAMETERS)", re.M)
CODE_LINE = re.compile(r"^([a-z_]+)\s*=\s*(\S+)$")


@dataclass
class Lock:
    reference: float      # Hz
    tracked: dict         # band and icp that TRACK handed to ALIGN first, None if it never did
    locked: bool
    time_us: float = None
    band: int = None
    trim: int = None
    icp: int = None
    ki: float = None      # K_i per reference cycle at the locked point
    vote_wait: float = None
    state: int = None     # where an unlocked run ended
    other_failures: list = field(default_factory=list)   # (check, detail) that the logic bench judges

    @property
    def codes(self):
        if not self.locked:
            raise ModelError(f"no codes, since the controller did not lock at {self.reference / 1e6:g} MHz")
        return {"band": self.band, "trim": self.trim, "icp": self.icp}


# ONE LOCK RUN

def code(name, value):
    if value != round(value) or not 0 <= value < CODE_RANGES[name]:
        raise ModelError(f"{name} = {value:g} is no {name} code")
    return int(value)


def read_lock(text, reference):
    """What one traced lock case printed.

    A run that did not reach its end, whose block models broke an assertion or missed a
    parameter, or that printed garbage, fails. A run that ended without lock is a result.
    """
    rate = f"{reference / 1e6:g} MHz"
    checks = {}
    figures = {}
    tracked = None
    for line in text.splitlines():
        check = CHECK.match(line)
        if check:
            checks[check.group(1)] = (check.group(2) == "pass", check.group(3))
            continue
        handover = HANDOVER.match(line)
        if handover and tracked is None:
            tracked = {"band": code("band", int(handover.group(1))), "icp": code("icp", int(handover.group(2)))}
            continue
        figure = FIGURE.match(line)
        if figure:
            try:
                value = float(figure.group(2))
            except ValueError:
                raise ModelError(f"the lock run at {rate} printed {line!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"the lock run at {rate} printed {line!r}")
            figures[figure.group(1)] = value

    if "run_failures" not in figures:
        raise ModelError(f"the lock run at {rate} did not reach its end")
    fault = MODEL_FAULT.search(text)
    if fault:
        raise ModelError(f"the lock run at {rate} printed {fault.group(0)} lines")
    if "lock" not in checks:
        raise ModelError(f"the lock run at {rate} printed no lock check")
    others = [(name, detail) for name, (passed, detail) in checks.items()
              if not passed and name not in ("lock", "lock_time")]
    if not checks["lock"][0]:
        state = int(figures["state"]) if "state" in figures else None
        return Lock(reference, tracked, False, state=state, other_failures=others)

    missing = [name for name in LOCK_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"the lock run at {rate} printed no {', '.join(missing)}")
    if "lock_model" not in checks:
        raise ModelError(f"the lock run at {rate} printed no lock_model check")
    if not checks["lock_model"][0]:
        raise ModelError(f"the lock run at {rate} failed its lock_model check ({checks['lock_model'][1]})")
    if not figures["lock_time_us"] > 0 or not figures["ki_per_cycle"] > 0:
        raise ModelError(f"the lock run at {rate} gave lock_time_us = {figures['lock_time_us']:g} "
                         f"and ki_per_cycle = {figures['ki_per_cycle']:g}")
    return Lock(reference, tracked, True, figures["lock_time_us"], code("band", figures["band"]),
                code("trim", figures["trim"]), code("icp", figures["icp"]), figures["ki_per_cycle"],
                figures["vote_wait"], other_failures=others)


def run_lock(binary, parameters_file, reference, log=None):
    """The logic bench's lock case on one parameter set, with its state trace. Its own watchdog bounds it."""
    command = [str(binary), "+case=lock", f"+params={parameters_file}", f"+ref_mhz={reference / 1e6:g}", "+trace"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run {binary}: {error}") from None
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the lock run at {reference / 1e6:g} MHz exited with code {result.returncode}")
    return read_lock(result.stdout, reference)


def worst_lock(locks):
    """The slowest lock of the runs, which must all have locked."""
    if not locks:
        raise ModelError("no lock run to judge")
    unlocked = [lock for lock in locks if not lock.locked]
    if unlocked:
        raise ModelError(f"no worst lock time, since the controller did not lock at "
                         f"{', '.join(f'{lock.reference / 1e6:g}' for lock in unlocked)} MHz")
    return max(locks, key=lambda lock: lock.time_us)


# CODES FILE

def write_codes(path, codes, comments):
    if not comments:
        raise ModelError("the codes file must begin with a comment naming its generator")
    lines = [f"# {line}" for line in comments]
    lines += [f"{name} = {code(name, codes[name])}" for name in CODE_RANGES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path):
    """band, trim and icp from a codes file, each exactly once. Anything else but comments fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    codes = {}
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = CODE_LINE.match(line)
        if not match or match.group(1) not in CODE_RANGES:
            raise ModelError(f"{path}:{number}: not band, trim or icp = code: {line!r}")
        name, text = match.groups()
        if name in codes:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            codes[name] = code(name, float(text))
        except ValueError:
            raise ModelError(f"{path}:{number}: {text!r} is not a number") from None
    missing = [name for name in CODE_RANGES if name not in codes]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return codes


# MAKE CODES

def main():
    parser = argparse.ArgumentParser(description="codes that the controller's RTL picks on a fitted parameter set")
    parser.add_argument("binary")
    parser.add_argument("parameters")
    parser.add_argument("codes")
    parser.add_argument("--ref-mhz", type=float, default=250.0)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()

    lock = run_lock(options.binary, options.parameters, options.ref_mhz * 1e6)
    for name, detail in lock.other_failures:
        print(f"note: the lock run failed its {name} check ({detail})", file=sys.stderr)
    if not lock.locked:
        raise ModelError(f"the controller did not lock (state {lock.state}), so there are no codes to write")
    write_codes(options.codes, lock.codes, [
        f"generated by make codes from the controller's RTL on the model fitted at {options.corner} "
        f"({options.parameters}), lock case at {options.ref_mhz:g} MHz in, do not edit"])
    for name, value in lock.codes.items():
        print(f"{name} = {value}")
    print(f"lock_time_us = {lock.time_us:.6g}")
    print(f"ki_per_cycle = {lock.ki:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as failure:
        print(f"codes: {failure}", file=sys.stderr)
        sys.exit(1)
