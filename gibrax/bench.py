"""Corner and ngspice set-up shared by the command benches."""

import io
import multiprocessing
import os
import re
import resource
import subprocess
import sys
from contextlib import redirect_stdout
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BenchError(Exception):
    pass


@dataclass
class Outcome:
    value: object
    cpu: float
    failure: Exception | None


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float


def corner():
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                      float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff")
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")


def spiceinit(folder, extra=()):
    """One thread a run and the kit's BSIM-CMG, with any extra lines after them."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"no BSIM-CMG model at {osdi}")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {osdi}", *extra]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_bench(script, place, folder):
    """Another command bench run as signoff would run it, at this corner in the given folder.

    Its output goes to command.log there. It returns what the bench printed, and fails when the
    bench does.
    """
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_CORNER=place.name, SIGNOFF_HEADER=str(place.header),
                       SIGNOFF_NETLIST=str(place.netlist), SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{place.vdd:.9g}")
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or [f"exit code {result.returncode}"])[-1]
        raise BenchError(f"the {Path(script).stem} bench failed ({last}); see {folder / 'command.log'}")
    return result.stdout


def child_cpu():
    """CPU seconds of every child process that has ended and been waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _task(action, connection):
    printed = io.StringIO()
    value = failure = None
    try:
        with redirect_stdout(printed):
            value = action()
    except Exception as error:
        failure = error
    try:
        connection.send((value, printed.getvalue(), child_cpu(), failure))
    except Exception as error:
        connection.send((None, printed.getvalue(), child_cpu(), BenchError(f"its result could not be sent: {error}")))
    connection.close()


def in_parallel(tasks):
    """Runs each named callable in a forked process of its own, all at once.

    It returns {name: Outcome}, with each task's CPU that of the processes the task ran and its
    exception, if it raised one, as failure. What a task printed is printed afterwards, in the
    order of the tasks. A task that dies gives a BenchError as its failure.
    """
    context = multiprocessing.get_context("fork")
    sys.stdout.flush()
    running = {}
    for name, action in tasks.items():
        receiver, sender = context.Pipe(duplex=False)
        process = context.Process(target=_task, args=(action, sender), name=str(name))
        process.start()
        sender.close()
        running[name] = (process, receiver)

    outcomes = {}
    for name, (process, receiver) in running.items():
        try:
            value, printed, cpu, failure = receiver.recv()
        except EOFError:
            process.join()
            value, printed, cpu = None, "", 0.0
            failure = BenchError(f"the {name} task died (exit code {process.exitcode})")
        process.join()
        sys.stdout.write(printed)
        outcomes[name] = Outcome(value, cpu, failure)
    sys.stdout.flush()
    return outcomes


# NGSPICE RUNS

ABORT = re.compile(r"^\s*Error|timestep too small|simulation\(s\) aborted", re.I | re.M)
REACHED = re.compile(r"^reached\s*=", re.M)


def _checked(folder, log, process):
    process.wait()
    log.close()
    text = (folder / "run.log").read_text()
    problem = ABORT.search(text)
    if process.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit code {process.returncode}"
        raise BenchError(f"ngspice failed ({reason}); see {folder / 'run.log'}")
    if not REACHED.search(text):
        raise BenchError(f"the run stopped before its end; see {folder / 'run.log'}")
    return text


def run_decks(jobs, at_once=2):
    """Runs (folder, deck text) jobs in batches of at_once and returns their logs in order.

    Each deck must print a line starting "reached =" at its end, because the kit aborts with
    exit code 0. A failed run fails the batch after the others in it have finished.
    """
    logs = []
    for start in range(0, len(jobs), at_once):
        running = []
        for folder, text in jobs[start:start + at_once]:
            spiceinit(folder)
            (folder / "run.sp").write_text(text)
            log = open(folder / "run.log", "w")
            running.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                                          stderr=subprocess.STDOUT)))
        failure = None
        for folder, log, process in running:
            try:
                logs.append(_checked(folder, log, process))
            except BenchError as problem:
                failure = failure or problem
        if failure:
            raise failure
    return logs
