import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from model.loop import ModelError

CODE_RANGES = {"band": 32, "trim": 128, "icp": 8}
LOCK_FIGURES = ("lock_time_us", "band", "trim", "icp", "ki_per_cycle", "vote_wait")
REQUIRED_CHECKS = ("lock", "lock_model")   # the rest are the logic bench's to judge

CHECK = re.compile(r"^check (\S+) (pass|fail) ?(.*)$")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
CODE_LINE = re.compile(r"^([a-z_]+)\s*=\s*(\S+)$")


@dataclass
class Lock:
    reference: float      # Hz
    time_us: float
    band: int
    trim: int
    icp: int
    ki: float             # K_i per reference cycle at the locked point
    vote_wait: float      # reference cycles
    other_failures: list  # (check, detail) that the logic bench judges

    @property
    def codes(self):
        return {"band": self.band, "trim": self.trim, "icp": self.icp}


# ONE LOCK RUN

def code(name, value):
    if value != round(value) or not 0 <= value < CODE_RANGES[name]:
        raise ModelError(f"{name} = {value:g} is not a {name} code")
    return int(value)


def read_lock(text, reference):
    """What one lock case printed. A run that did not finish, lock, or keep its model clean fails."""
    checks = {}
    figures = {}
    for line in text.splitlines():
        check = CHECK.match(line)
        if check:
            checks[check.group(1)] = (check.group(2) == "pass", check.group(3))
            continue
        figure = FIGURE.match(line)
        if figure:
            try:
                value = float(figure.group(2))
            except ValueError:
                raise ModelError(f"the lock run printed {line!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"the lock run printed {line!r}")
            figures[figure.group(1)] = value

    rate = f"{reference / 1e6:g} MHz"
    if "run_failures" not in figures:
        raise ModelError(f"the lock run at {rate} did not reach its end")
    for name in REQUIRED_CHECKS:
        if name not in checks:
            raise ModelError(f"the lock run at {rate} printed no {name} check")
        passed, detail = checks[name]
        if not passed:
            raise ModelError(f"the lock run at {rate} failed its {name} check ({detail})")
    missing = [name for name in LOCK_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"the lock run at {rate} printed no {', '.join(missing)}")
    if not figures["lock_time_us"] > 0 or not figures["ki_per_cycle"] > 0:
        raise ModelError(f"the lock run at {rate} gave lock_time_us = {figures['lock_time_us']:g} "
                         f"and ki_per_cycle = {figures['ki_per_cycle']:g}")

    others = [(name, detail) for name, (passed, detail) in checks.items() if not passed]
    return Lock(reference, figures["lock_time_us"], code("band", figures["band"]), code("trim", figures["trim"]),
                code("icp", figures["icp"]), figures["ki_per_cycle"], figures["vote_wait"], others)


def run_lock(binary, parameters_file, reference, log=None):
    """The logic bench's lock case on one parameter set. Its own watchdog bounds the run."""
    command = [str(binary), "+case=lock", f"+params={parameters_file}", f"+ref_mhz={reference / 1e6:g}"]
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
    """The slowest lock of the runs."""
    if not locks:
        raise ModelError("no lock run to judge")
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
