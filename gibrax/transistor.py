"""The transistor part of the loop bench: the whole deck started in lock, 0.1% fast, with a phase step."""

import ctypes
import dataclasses
import os
import pickle
import re
import resource
import sys

import numpy as np

from gibrax.bench import BenchError, child_cpu, spiceinit
from gibrax.deck import (ALIGN_FIRST, F_OUT, MAX_STEP, RATIO, REF_EDGE, SEARCH_RUNS, SEARCH_TOLERANCE, T_OUT, T_REF,
                         VCTRL_RANGE, OperatingPointError, bits, deck, differential_edges, first_window, free_frequency,
                         quiet_point, reference_delay)
from gibrax.spur import measure_spur
from gibrax.step import correction, pump_line, samples, step_size, transistor_verdict
from gibrax.waveform import MeasurementError, Waveform, average_power, count_edges, crossings, read_wrdata
from gibrax.lock import phase_errors
from model.figures import balance_gain, balance_integral, pump_current
from model.loop import integral_gain
from model.offset import loop_offsets, read_window, zero_crossing
from model.ring import model_vctrl
from model.step import coupling_at, pump_pull, ring_gain, step_disagreement, step_errors

CYCLES = 11              # reference cycles from the first injected edge
STEP_CYCLE = 6           # first reference edge moved
STEP = 10e-12            # the reference comes this much later from STEP_CYCLE on
OFFSET = 1e-3            # ring frequency at the start above 4 GHz, relative
SPUR_CYCLES = (2, STEP_CYCLE - 2)   # first and last cycle read for the spur
TRIM_SPREAD = 3e-12      # the two trim runs sit this far either side of the guessed balance
SETTLE = 200e-12         # after a quarter period past the ring edge, before vctrl, early and valid are read
PLACE_RUNS = 4
PLACE_TOLERANCE = 1e-12
LOCAL_SPREAD = 0.2e-12   # least spread of two windows' errors for a line through them
LATE_PERIODS = 8         # ring periods at the window run's end, between two reference edges
TRIM_MIDDLE = 64         # code of the PFD's replica trim, where the offset runs read the balance
SHUNT = (".option rshunt=1e10",)
KLU = (".option klu",)     # same waves as Sparse 1.3 within 1e-4 ps, 7% less CPU
FORK_LEAD = 0.5e-9       # the runs part this long before the first injected edge leaves the reference source
PAUSE_AHEAD = 10e-12     # the shared start pauses this long before the fork's breakpoint
STOP_MARGIN = T_OUT      # the shared transient is set to end this far past the run's own end
LIBRARY = "libngspice.so.0"
EXTRAPOLATE = 0.02       # relative frequency error of the last search run within which its secant step is not run

# whole-deck probes under the names that the offset readings use
WINDOW_PROBES = {"v(xg.win)": "v(win)", "v(xg.p3)": "v(p3)", "v(xg.n3)": "v(n3)", "v(xg.ref_inj)": "v(ref_inj)",
                 "v(xg.ref_injb)": "v(ref_injb)", "v(vctrl)": "v(vctrl)", "v(xg.upb)": "v(upb)", "v(xg.dn)": "v(dn)",
                 "v(xg.xpfd.open)": "v(xpfd.open)", "v(xg.xpfd.up_setb)": "v(xpfd.up_setb)",
                 "v(xg.xpfd.dn_setb)": "v(xpfd.dn_setb)", "v(xg.xsign_det.ring_req)": "v(xdet.ring_req)",
                 "v(xg.xsign_det.ref_req)": "v(xdet.ref_req)", "v(early)": "v(early)", "v(valid)": "v(valid)"}
RUN_PROBES = ["v(xg.ref_inj)", "v(xg.ref_injb)", "v(xg.p3)", "v(xg.n3)", "v(clk_out)", "v(vctrl)", "v(vdd)",
              "i(vdd)"]


def reference_rises(ref_delay, stop, moved_from=None, step=0.0):
    """Rise times of the reference source up to stop, every edge from moved_from on later by step."""
    rises = []
    edge = 0
    while True:
        rise = ref_delay + edge * T_REF + (step if moved_from is not None and edge >= moved_from else 0.0)
        if rise > stop:
            return rises
        rises.append(rise)
        edge += 1


def pwl_points(vdd, rises, low_at=None):
    """PWL points of the reference, with one more corner at low_at, where it must be low, if given."""
    points = ["0 0"]
    for rise in rises:
        if low_at is not None and low_at < rise:
            points.append(f"{low_at:.6e} 0")
            low_at = None
        fall = rise + T_REF / 2
        points += [f"{rise:.6e} 0", f"{rise + REF_EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + REF_EDGE:.6e} 0"]
    if low_at is not None:
        points.append(f"{low_at:.6e} 0")
    return " ".join(points)


def reference_source(vdd, ref_delay, stop, moved_from=None, step=0.0):
    """The reference as the deck's pulse would draw it, with every edge from moved_from on later by step."""
    return f"vref ref_src 0 pwl({pwl_points(vdd, reference_rises(ref_delay, stop, moved_from, step))})"


class Start:
    """Codes, vctrl and timing shared by every run from the first window on."""

    def __init__(self, place, codes, vctrl, align_release, inject_at, selected, latency, options):
        self.place = place
        self.options = options
        self.codes = dict(codes)
        self.vctrl = vctrl
        self.align_release = align_release
        self.inject_at = inject_at
        self.selected = selected
        self.latency = latency

    def rises(self, error, stop, step_cycle=None, step=0.0):
        """Rise times of the reference source whose first injected edge reaches the mux about `error` before the ring's.

        With a step_cycle, that injected edge and every later one come later by step.
        """
        first_reference = self.selected - error
        ref_delay = reference_delay(first_reference, self.latency)
        moved_from = None
        if step_cycle is not None:
            moved_from = round((first_reference - self.latency - REF_EDGE / 2 - ref_delay) / T_REF) + step_cycle
        return reference_rises(ref_delay, stop, moved_from, step)

    def deck(self, stop, rises, low_at=None):
        """The deck with the reference rising at `rises` and no control block, for a shared start."""
        source = f"vref ref_src 0 pwl({pwl_points(self.place.vdd, rises, low_at)})"
        text = deck(self.place, self.codes, self.vctrl, stop, 0.0, self.align_release, self.inject_at, [],
                    source, self.options)
        return text[:text.index(".control")] + ".end\n"


# VCTRL SEARCH

def search_vctrl(place, codes, folder, first, slope, options):
    """vctrl for F_OUT with injection and pump off, the (vctrl, frequency) points run, and the last run's edges.

    The first run is at `first` and the second a Newton step on `slope` (Hz/V), the later ones secant
    steps. Once a run is within EXTRAPOLATE of F_OUT, its secant step is taken without a run of its own,
    since the window run reads the ring's frequency at the start again and corrects the start by it.
    """
    low, high = VCTRL_RANGE
    points = []
    vctrl = first
    for index in range(SEARCH_RUNS):
        frequency, edges = free_frequency(place, codes, vctrl, folder, index, options)
        points.append((vctrl, frequency))
        if abs(frequency / F_OUT - 1) < SEARCH_TOLERANCE:
            return vctrl, points, edges
        if index == 0:
            step = (F_OUT - frequency) / slope
        else:
            (v1, f1), (v2, f2) = points[-2], points[-1]
            if f1 == f2:
                raise BenchError("the ring frequency does not move with vctrl")
            step = (F_OUT - f2) * (v2 - v1) / (f2 - f1)
        following = min(max(vctrl + step, low), high)
        if index > 0 and abs(frequency / F_OUT - 1) < EXTRAPOLATE and following == vctrl + step:
            return following, points, edges
        vctrl = following
    raise BenchError(f"no vctrl in {VCTRL_RANGE} V gives 4 GHz within {SEARCH_TOLERANCE:.0e} "
                     f"after {SEARCH_RUNS} runs: {points}")


# SHARED START

class Session:
    """ngspice's shared library in this process, so that a paused transient can be carried on by forked children."""

    def __init__(self, folder):
        # The library reads .spiceinit from the working folder, as a batch run does.
        spiceinit(folder)
        os.chdir(folder)
        self.folder = folder
        self.output = []
        self.marks = 0
        self.started = False
        library = ctypes.CDLL(LIBRARY)
        printed = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        left = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # The library calls these back as long as it is loaded, so they are kept here.
        self.callbacks = (printed(self.printed), left(self.left), running(lambda *_: 0))
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Init(self.callbacks[0], self.callbacks[0], self.callbacks[1], None, None, self.callbacks[2],
                             None)
        self.library = library

    def printed(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def left(self, status, unload, leave, ident, user):
        self.output.append(f"Error: ngspice asked to quit with status {status}")
        return 0

    def command(self, line):
        self.library.ngSpice_Command(line.encode())

    def load(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        for line in ("set wr_singlescale", "set wr_vecnames", f"source {path}"):
            self.command(line)
        self.check(name)

    def advance(self, until, end, name):
        """Carry the transient, which ends at `end`, on to just past `until`, and fail unless it got there."""
        self.command("delete all")
        self.command(f"stop when time > {until:.6e}")
        self.command("resume" if self.started else f"tran {MAX_STEP:.3g} {end:.5e} 0 {MAX_STEP:.3g}")
        self.started = True
        self.marks += 1
        self.command(f"meas tran reached{self.marks} find v(vctrl) at={until - 2e-12:.5e}")
        self.check(name, f"reached{self.marks}")

    def check(self, name, reached=None):
        log = "\n".join(self.output)
        path = self.folder / f"{name}.log"
        path.write_text(log + "\n")
        if re.search(r"operating point could not be simulated", log):
            raise OperatingPointError(f"ngspice found no operating point for {name}; see {path}")
        if re.search(r"^\s*Error", log, re.M):
            raise BenchError(f"ngspice failed on {name}; see {path}")
        if reached is not None and not re.search(rf"^{reached}\s*=", log, re.M):
            raise BenchError(f"{name} stopped before its end; see {path}")

    def write(self, path, probes):
        self.command(f"wrdata {path} {' '.join(probes)}")
        return read_wrdata(path, probes)


def spliced_rises(shared, own, fork):
    """The shared rises before the fork, then a run's own from there.

    A run whose own edges fall on the other side of the fork than the shared ones would change
    the reference before the fork, so it fails.
    """
    early = [rise for rise in shared if rise < fork]
    sides = [rise < fork for rise in own[:len(early) + 1]]
    if sides != [True] * len(early) + [False] * (len(sides) - len(early)) or len(own) <= len(early):
        raise BenchError(f"a reference edge of the run crosses the fork at {fork * 1e9:.4f} ns")
    if early and early[-1] + T_REF / 2 + REF_EDGE >= fork:
        raise BenchError(f"the shared reference is high at the fork at {fork * 1e9:.4f} ns")
    return early + list(own[len(early):])


def forked(action):
    """action() in a child process, whose result or exception comes back through a pipe.

    The child's CPU time reaches this process's RUSAGE_CHILDREN when it is waited for.
    """
    sys.stdout.flush()
    sys.stderr.flush()
    reader, writer = os.pipe()
    child = os.fork()
    if child == 0:
        os.close(reader)
        try:
            outcome = (True, action())
        except BaseException as failure:
            outcome = (False, failure)
        try:
            data = pickle.dumps(outcome)
        except Exception:
            data = pickle.dumps((False, BenchError(repr(outcome[1]))))
        with os.fdopen(writer, "wb") as pipe:
            pipe.write(data)
        sys.stdout.flush()
        sys.stderr.flush()
        os._exit(0)
    os.close(writer)
    with os.fdopen(reader, "rb") as pipe:
        data = pipe.read()
    _, status = os.waitpid(child, 0)
    if not data:
        raise BenchError(f"a forked run ended with status {status} and gave no result")
    done, value = pickle.loads(data)
    if not done:
        raise value
    return value


class Shared:
    """The deck run once to FORK_LEAD before its first injected reference edge leaves the source.

    Each window run is a child carried on from that pause with its own reference edges from there,
    and its own trim, so that only its last nanosecond or so is simulated. A placement window that
    lands where it should goes on to the run's end.
    """

    def __init__(self, start, error, folder):
        self.start = start
        self.folder = folder
        self.trim = start.codes["trim"]
        self.after = start.selected + T_OUT / 4 + SETTLE
        self.end = start.selected - error + CYCLES * T_REF + T_OUT + STOP_MARGIN
        self.fork = float(f"{start.selected - error - start.latency - REF_EDGE / 2 - FORK_LEAD:.6e}")
        self.rises = [rise for rise in start.rises(error, self.end) if rise < self.fork]
        self.session = Session(folder)
        self.session.load("start", start.deck(self.end, self.rises, self.fork))

        # ngspice sets a PWL source's next breakpoint only when a time point lands on one of its
        # corners, so a source altered between corners would have its edges stepped over. Both the
        # shared source and every run's own have a corner at the fork, and the pause comes just
        # before it, so that the run's own points are in place when the step lands there.
        self.session.advance(self.fork - PAUSE_AHEAD, self.end, "start")

    def source(self, error):
        """The reference points of a run asked `error`, with the shared edges before the fork."""
        own = self.start.rises(error, self.end, STEP_CYCLE, STEP)
        return pwl_points(self.start.place.vdd, spliced_rises(self.rises, own, self.fork), self.fork)

    def window(self, error, trim, name, lands=None):
        """The first window of a run asked `error`, and the run's waves where lands(reading) holds."""
        def carry_on():
            session = self.session
            session.output = []
            session.command(f"alter @vref[pwl] = [ {self.source(error)} ]")
            if trim != self.trim:
                for line, level in bits("t", trim, 7).items():
                    session.command(f"alter v{line} = {level * self.start.place.vdd}")
            session.advance(self.after + 10e-12, self.end, name)
            wave = session.write(self.folder / f"{name}.txt", list(WINDOW_PROBES))
            renamed = Waveform({"time": wave.time, **{short: wave[long] for long, short in WINDOW_PROBES.items()}},
                               wave.source)
            reading = read_window(renamed, self.start.selected, self.start.selected - T_OUT / 2, self.after,
                                  self.start.place.vdd)
            if lands is None or not lands(reading):
                return reading, None, 0.0
            windowed = own_cpu()
            stop = self.start.selected - error + CYCLES * T_REF + T_OUT
            if stop > self.end:
                raise BenchError(f"the run asked {error * 1e12:.2f} ps ahead ends after the shared transient")
            session.advance(stop, self.end, f"{name}_run")
            session.write(self.folder / "run.txt", RUN_PROBES)
            return reading, self.folder / "run.txt", own_cpu() - windowed
        return forked(carry_on)


def trim_delay(parameters, code):
    return parameters[f"trim_delay_ps_{code:03d}"] * 1e-12


def rest_trim(parameters, code, balance, flip):
    """Trim code that puts the pump's balance nearest the detector's flip, and the balance there.

    The trim delays ref_inj only, so a code whose delay is longer by D moves the balance, as ring
    minus reference at the mux, by -D and leaves the flip where it is.
    """
    codes = range(128)
    rests = [balance - (trim_delay(parameters, other) - trim_delay(parameters, code)) for other in codes]
    best = min(codes, key=lambda other: abs(rests[other] - flip))
    return best, rests[best]


def local_rest(readings, fallback):
    """Error where the line through the last two windows' pump steps crosses zero, or the fallback.

    The fallback stands where there are fewer than two windows, or where they lie too close or
    do not rise together.
    """
    if len(readings) < 2:
        return fallback
    first, last = readings[-2], readings[-1]
    spread = last.error - first.error
    if abs(spread) < LOCAL_SPREAD or (last.step - first.step) / spread <= 0:
        return fallback
    return last.error - last.step * spread / (last.step - first.step)


# MAIN RUN

def transistor_run(place, parameters, codes, balance_guess, folder):
    """Figures of the transistor run, with band and icp of the codes and the trim found on the deck.

    balance_guess is the offset runs' PFD balance at the replica's middle code, which places the
    two trim runs.
    """
    before = child_cpu()
    figures = {}
    slope = pump_current(parameters, codes["icp"]) / (parameters["cp_cap_pf"] * 1e-12)

    # VCTRL FOR 4 GHZ
    # The block models' vctrl and K_v at the band give the first guess and the second step.
    model_start = model_vctrl(parameters, codes["band"], F_OUT / 1e9)
    model_kv = ring_gain(parameters, codes["band"], model_start)
    # At ff (-40 C) the whole deck finds no operating point, as the offset deck did, for stack nodes
    # with no DC path. Where the first search run fails so, every run of the corner carries the
    # offset deck's 10 Gohm shunt on each node.
    options = KLU
    try:
        vctrl, points, edges = search_vctrl(place, codes, folder / "search", model_start, model_kv, options)
    except OperatingPointError:
        options = KLU + SHUNT
        vctrl, points, edges = search_vctrl(place, codes, folder / "search", model_start, model_kv, options)
    searched = child_cpu()
    spread = np.ptp([point[0] for point in points])
    if len(points) < 2 or spread == 0:
        raise BenchError(f"the vctrl search ran at one vctrl only ({points}), so it gives no K_v")
    kv = float(np.polyfit([point[0] for point in points], [point[1] for point in points], 1)[0])
    start_vctrl = vctrl + OFFSET * F_OUT / kv
    figures.update({"vctrl_4g_v": vctrl, "vctrl_start_v": start_vctrl, "kv_ghz_per_v": kv / 1e9,
                    "kv_model_ghz_per_v": model_kv / 1e9, "search_runs": len(points),
                    "node_shunt": int(SHUNT[0] in options)})

    # FIRST WINDOW
    align_release = quiet_point(edges, ALIGN_FIRST)
    window_open, selected, latency = first_window(place, codes, start_vctrl, align_release, folder / "window",
                                                  options)

    # The starved nodes start full and the ring slows for some ns after the start, so the search's
    # frequency, read from 1 to 3 ns, is high. The last eight periods of the window run, which hold
    # one reference edge, correct the start so that the ring is 0.1% fast when the run reaches its window.
    wave = read_wrdata(folder / "window" / "waves.txt", ["v(xg.p3)", "v(xg.n3)"])
    ring = differential_edges(wave, "v(xg.p3)", "v(xg.n3)")
    if ring.size < LATE_PERIODS + 1:
        raise BenchError(f"{ring.size} ring edges in the window run")
    late = LATE_PERIODS / (ring[-1] - ring[-1 - LATE_PERIODS])
    start_vctrl += ((1 + OFFSET) * F_OUT - late) / kv
    figures.update({"early_ghz": points[-1][1] / 1e9, "late_ghz": late / 1e9, "vctrl_start_v": start_vctrl})
    start = Start(place, codes, start_vctrl, align_release, window_open - T_OUT, selected, latency, options)
    cpu = {"search": searched - before, "window": child_cpu() - searched}

    # TRIM, PLACEMENT AND RUN
    # In a child of their own, so that the CPU time of the shared transient is counted as the
    # other runs' is.
    guess = balance_guess - (trim_delay(parameters, codes["trim"]) - trim_delay(parameters, TRIM_MIDDLE))
    placed, run_waves, asked, target, parts = forked(
        lambda: windows(start, parameters, guess, slope, (folder / "windows").resolve()))
    figures.update(placed)
    cpu.update(parts)

    wave = read_wrdata(run_waves, RUN_PROBES)
    figures.update(judge_run(wave, place.vdd, start.selected - asked, parameters, codes, slope, target,
                             start_vctrl - vctrl))
    print("transistor_cpu_s: " + " ".join(f"{part} {seconds:.0f}" for part, seconds in cpu.items()))
    figures["cpu_min"] = (child_cpu() - before) / 60
    return figures


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def windows(start, parameters, guess, slope, folder):
    """Trim and placement on one shared start, and the run carried on from the placement window that lands.

    It returns the figures, the run's waves, the error asked and the rest, and the CPU seconds of the
    shared start, the trim windows and the placement windows.
    """
    first_code = start.codes["trim"]
    # The session works in its own folder, so the kit's files are named in full.
    start.place = dataclasses.replace(start.place, header=start.place.header.resolve(),
                                      netlist=start.place.netlist.resolve())
    shared = Shared(start, guess, folder)
    parts = {"start": own_cpu()}

    # TRIM ON THE DECK
    # Two first windows either side of the guessed balance give the pump's balance and the
    # detector's flip on this deck at the starting code, and the trim table moves the balance.
    readings = [shared.window(guess + shift, first_code, f"trim{index}")[0]
                for index, shift in enumerate((-TRIM_SPREAD, TRIM_SPREAD), start=1)]
    parts["trim"] = child_cpu()
    offsets = loop_offsets(readings, slope)
    balance, deck_slope = zero_crossing([reading.error for reading in readings],
                                        [reading.step for reading in readings], slope, "PFD balance")
    flip = offsets["sd_flip_ps"] * 1e-12
    trim, rest = rest_trim(parameters, first_code, balance, flip)
    figures = {"deck_balance_ps": balance * 1e12, "deck_flip_ps": flip * 1e12, "trim_first": first_code,
               "trim": trim, "rest_predicted_ps": rest * 1e12, "deck_pump_slope_ratio": offsets["pump_slope_ratio"]}

    # PLACEMENT
    # Windows at the trim found move the reference until the ring starts at the rest error that
    # the window's own pump step gives, and the window that lands goes on as the run.
    # The pump's gain is steeper about its balance than the trim runs' slope, by up to two times
    # at ff with the select path's wires doubled, so from the second window on the reference moves
    # by the line through the last two windows.
    def rest_of(reading):
        return reading.error - reading.step / deck_slope

    def lands(reading):
        return abs(reading.error - rest_of(reading)) < PLACE_TOLERANCE

    asked = rest
    readings = []
    for run in range(1, PLACE_RUNS + 1):
        reading, run_waves, run_cpu = shared.window(asked, trim, f"place{run}", lands)
        readings.append(reading)
        target = rest_of(reading)
        if run_waves is not None:
            break
        asked += local_rest(readings, target) - reading.error
    else:
        raise BenchError(f"the start error is {reading.error * 1e12:.2f} ps against a rest of "
                         f"{target * 1e12:.2f} ps after {PLACE_RUNS} placement windows")
    figures.update({"rest_ps": target * 1e12, "start_error_ps": reading.error * 1e12, "placement_runs": run})
    parts["place"] = child_cpu() - parts["trim"] - run_cpu
    parts["run"] = run_cpu
    return figures, run_waves, asked, target, parts


def judge_run(wave, vdd, first_reference, parameters, codes, slope, balance, offset):
    level = vdd / 2
    reference = differential_edges(wave, "v(xg.ref_inj)", "v(xg.ref_injb)")
    reference = reference[reference > first_reference - T_OUT / 2][:CYCLES + 1]
    if reference.size != CYCLES + 1:
        raise MeasurementError(f"{reference.size} reference edges at the mux, {CYCLES + 1} expected")
    ring = differential_edges(wave, "v(xg.p3)", "v(xg.n3)")
    rising = crossings(wave.time, wave["v(clk_out)"], "rise", level)
    falling = crossings(wave.time, wave["v(clk_out)"], "fall", level)
    counts = count_edges(reference, rising)
    errors = phase_errors(reference[:-1], ring)
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("a reference cycle has no ring edge within half a period")

    # STEP AND CORRECTION
    step = step_size(reference, STEP_CYCLE)
    taken_back = correction(errors, STEP_CYCLE, step)

    # PULL ON VCTRL
    # vctrl is read half a cycle either side of each injected edge, away from the pump's pulses.
    # The rate is taken before the step, and the line through every cycle shows the pump's gain.
    moments = np.concatenate(([reference[0] - T_REF / 2], reference[:-1] + T_REF / 2))
    vctrl = samples(wave.time, wave["v(vctrl)"], moments)
    rate = (vctrl[STEP_CYCLE] - vctrl[0]) / STEP_CYCLE
    model_rate = pump_pull(errors[:STEP_CYCLE], balance, slope * balance_gain(parameters))
    gain, cycle_balance = pump_line(errors, np.diff(vctrl))

    # MODEL AGAINST THE RUN
    coupling = coupling_at(parameters, -step * 1e12)
    kv = ring_gain(parameters, codes["band"], model_vctrl(parameters, codes["band"], 4.0))
    integral = balance_integral(parameters, integral_gain(T_OUT, kv, pump_current(parameters, codes["icp"]),
                                                          parameters["cp_cap_pf"] * 1e-12))
    after = errors[STEP_CYCLE:]
    model = step_errors(errors[STEP_CYCLE - 2], errors[STEP_CYCLE - 1], -step, after.size, coupling, integral, balance)
    disagreement = step_disagreement(model, after, step)

    # SPUR AND POWER BEFORE THE STEP
    first, last = SPUR_CYCLES
    spur = measure_spur(reference[first:last + 2], rising, falling)
    power = average_power(wave.time, wave["v(vdd)"], wave["i(vdd)"], reference[1], reference[STEP_CYCLE - 1])

    checks = transistor_verdict(counts, RATIO, taken_back, rate, model_rate, offset)
    print("error_by_cycle_ps: " + " ".join(f"{error * 1e12:.2f}" for error in errors))
    print("model_by_cycle_ps: " + " ".join(f"{error * 1e12:.2f}" for error in model))
    print("outputs_by_cycle: " + " ".join(str(count) for count in counts))
    print("vctrl_by_cycle_mv: " + " ".join(f"{value * 1e3:.4f}" for value in vctrl))
    for name, held in checks.items():
        print(f"check {name} {'pass' if held else 'fail'}")
    spur_value, multiple, _ = spur.largest
    return {"locked_transistor": int(all(checks.values())), "step_ps": step * 1e12, "correction": taken_back,
            "vctrl_rate_mv": rate * 1e3, "vctrl_rate_model_mv": model_rate * 1e3, "vctrl_rate_ratio": rate / model_rate,
            "pump_gain_ratio": gain / slope, "pump_balance_ps": cycle_balance * 1e12,
            "model_error_pct": disagreement * 100, "model_sc": coupling, "model_ki": integral,
            "spur_dbc": spur_value, "spur_multiple": multiple, "power_mw": power * 1e3}
