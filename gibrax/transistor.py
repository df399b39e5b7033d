"""The transistor part of the loop bench: the whole deck started in lock, 0.1% fast, with a phase step."""

import resource

import numpy as np

from gibrax.bench import BenchError
from gibrax.deck import (ALIGN_FIRST, F_OUT, RATIO, REF_EDGE, T_OUT, T_REF, OperatingPointError, deck,
                         differential_edges, find_vctrl, first_window, ngspice, quiet_point, reference_delay)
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

# whole-deck probes under the names that the offset readings use
WINDOW_PROBES = {"v(xg.win)": "v(win)", "v(xg.p3)": "v(p3)", "v(xg.n3)": "v(n3)", "v(xg.ref_inj)": "v(ref_inj)",
                 "v(xg.ref_injb)": "v(ref_injb)", "v(vctrl)": "v(vctrl)", "v(xg.upb)": "v(upb)", "v(xg.dn)": "v(dn)",
                 "v(xg.xpfd.open)": "v(xpfd.open)", "v(xg.xpfd.up_setb)": "v(xpfd.up_setb)",
                 "v(xg.xpfd.dn_setb)": "v(xpfd.dn_setb)", "v(xg.xsign_det.ring_req)": "v(xdet.ring_req)",
                 "v(xg.xsign_det.ref_req)": "v(xdet.ref_req)", "v(early)": "v(early)", "v(valid)": "v(valid)"}
RUN_PROBES = ["v(xg.ref_inj)", "v(xg.ref_injb)", "v(xg.p3)", "v(xg.n3)", "v(clk_out)", "v(vctrl)", "v(vdd)",
              "i(vdd)"]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reference_source(vdd, ref_delay, stop, moved_from=None, step=0.0):
    """The reference as the deck's pulse would draw it, with every edge from moved_from on later by step."""
    points = ["0 0"]
    edge = 0
    while True:
        rise = ref_delay + edge * T_REF + (step if moved_from is not None and edge >= moved_from else 0.0)
        if rise > stop:
            break
        fall = rise + T_REF / 2
        points += [f"{rise:.6e} 0", f"{rise + REF_EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + REF_EDGE:.6e} 0"]
        edge += 1
    return "vref ref_src 0 pwl(" + " ".join(points) + ")"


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

    def deck(self, error, stop, probes, step_cycle=None, step=0.0):
        """A deck whose first injected reference edge reaches the mux about `error` before the ring's.

        With a step_cycle, that injected edge and every later one come later by step.
        """
        first_reference = self.selected - error
        ref_delay = reference_delay(first_reference, self.latency)
        moved_from = None
        if step_cycle is not None:
            moved_from = round((first_reference - self.latency - REF_EDGE / 2 - ref_delay) / T_REF) + step_cycle
        source = reference_source(self.place.vdd, ref_delay, stop, moved_from, step)
        return deck(self.place, self.codes, self.vctrl, stop, ref_delay, self.align_release, self.inject_at,
                    probes, source, self.options)


# ONE WINDOW

def window_reading(start, error, folder, name):
    """The first injected window with the reference asked `error` ahead of the ring edge."""
    after = start.selected + T_OUT / 4 + SETTLE
    ngspice(folder, name, start.deck(error, after + 10e-12, list(WINDOW_PROBES)))
    wave = read_wrdata(folder / "waves.txt", list(WINDOW_PROBES))
    renamed = Waveform({"time": wave.time, **{short: wave[long] for long, short in WINDOW_PROBES.items()}},
                       folder / "waves.txt")
    return read_window(renamed, start.selected, start.selected - T_OUT / 2, after, start.place.vdd)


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
    options = ()
    try:
        vctrl, frequency, edges, points = find_vctrl(place, codes, folder / "search", (model_start,), model_kv)
    except OperatingPointError:
        options = SHUNT
        vctrl, frequency, edges, points = find_vctrl(place, codes, folder / "search", (model_start,), model_kv,
                                                     options)
    spread = np.ptp([point[0] for point in points])
    if len(points) < 2 or spread == 0:
        raise BenchError(f"the vctrl search ran at one vctrl only ({points}), so it gives no K_v")
    kv = float(np.polyfit([point[0] for point in points], [point[1] for point in points], 1)[0])
    start_vctrl = vctrl + OFFSET * F_OUT / kv
    figures.update({"vctrl_4g_v": vctrl, "vctrl_start_v": start_vctrl, "kv_ghz_per_v": kv / 1e9,
                    "kv_model_ghz_per_v": model_kv / 1e9, "search_runs": len(points),
                    "node_shunt": int(bool(options))})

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
    figures.update({"early_ghz": frequency / 1e9, "late_ghz": late / 1e9, "vctrl_start_v": start_vctrl})
    start = Start(place, codes, start_vctrl, align_release, window_open - T_OUT, selected, latency, options)

    # TRIM ON THE DECK
    # Two first windows either side of the guessed balance give the pump's balance and the
    # detector's flip on this deck at the starting code, and the trim table moves the balance.
    first_code = codes["trim"]
    guess = balance_guess - (trim_delay(parameters, first_code) - trim_delay(parameters, TRIM_MIDDLE))
    readings = [window_reading(start, guess + shift, folder / "trim", f"trim{index}")
                for index, shift in enumerate((-TRIM_SPREAD, TRIM_SPREAD), start=1)]
    offsets = loop_offsets(readings, slope)
    balance, deck_slope = zero_crossing([reading.error for reading in readings],
                                        [reading.step for reading in readings], slope, "PFD balance")
    flip = offsets["sd_flip_ps"] * 1e-12
    trim, rest = rest_trim(parameters, first_code, balance, flip)
    start.codes["trim"] = trim
    figures.update({"deck_balance_ps": balance * 1e12, "deck_flip_ps": flip * 1e12, "trim_first": first_code,
                    "trim": trim, "rest_predicted_ps": rest * 1e12,
                    "deck_pump_slope_ratio": offsets["pump_slope_ratio"]})

    # PLACEMENT
    # Short runs at the trim found, each the run itself cut after its first window, move the
    # reference until the ring starts at the rest error that the window's own pump step gives.
    # The pump's gain is steeper about its balance than the trim runs' slope, by up to two times
    # at ff with the select path's wires doubled, so from the second run on the reference moves
    # by the line through the last two windows.
    target = rest
    asked = rest
    readings = []
    for run in range(1, PLACE_RUNS + 1):
        reading = window_reading(start, asked, folder / "place", f"place{run}")
        readings.append(reading)
        target = reading.error - reading.step / deck_slope
        if abs(reading.error - target) < PLACE_TOLERANCE:
            break
        asked += local_rest(readings, target) - reading.error
    else:
        raise BenchError(f"the start error is {reading.error * 1e12:.2f} ps against a rest of "
                         f"{target * 1e12:.2f} ps after {PLACE_RUNS} placement runs")
    figures.update({"rest_ps": target * 1e12, "start_error_ps": reading.error * 1e12, "placement_runs": run})

    # RUN
    first_reference = start.selected - asked
    stop = first_reference + CYCLES * T_REF + T_OUT
    ngspice(folder / "run", "run", start.deck(asked, stop, RUN_PROBES, STEP_CYCLE, STEP))
    wave = read_wrdata(folder / "run" / "waves.txt", RUN_PROBES)
    figures.update(judge_run(wave, place.vdd, first_reference, parameters, codes, slope, target,
                             start_vctrl - vctrl))
    figures["cpu_min"] = (child_cpu() - before) / 60
    return figures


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
