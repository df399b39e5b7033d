"""The whole transistor deck (circuits/gibrax.sp) with the controller's outputs held, and its set-up runs."""

import re
import subprocess

from gibrax.bench import ROOT, BenchError, spiceinit
from gibrax.waveform import crossings, differential_crossings, mean_period, read_wrdata

F_OUT = 4.0e9
RATIO = 16
T_OUT = 1 / F_OUT
T_REF = RATIO * T_OUT
# A 2 ps limit moved no cycle's error by more than 0.08 ps against 1 ps over 28 cycles, at 59% of the CPU time.
MAX_STEP = 2e-12
SEARCH_RUNS = 8
SEARCH_TOLERANCE = 3e-5     # relative frequency error that ends the vctrl search
SEARCH_STOP = 3.0e-9
SEARCH_FROM = 1.0e-9
SEARCH_GUESSES = (0.20, 0.25)
VCTRL_RANGE = (0.15, 0.50)
REF_EDGE = 30e-12
ALIGN_FIRST = 1.0e-9        # earliest release of div16's clear


class OperatingPointError(BenchError):
    pass


def ngspice(folder, name, text):
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if re.search(r"operating point could not be simulated", log):
        raise OperatingPointError(f"ngspice found no operating point for {name}; see {folder / (name + '.log')}")
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise BenchError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    if not re.search(r"^reached\s*=", log, re.M):
        raise BenchError(f"{name} stopped before its end; see {folder / (name + '.log')}")
    return log


def differential_edges(wave, plus, minus):
    # The mux injects ref_inj into its p leg and ref_injb into its n leg, so the phase
    # of each pair is the crossing of its difference, not of one rail.
    return differential_crossings(wave.time, wave[plus], wave[minus])


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# DECK

def pulse_reference(vdd, ref_delay):
    return f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.5e} {REF_EDGE} {REF_EDGE} {T_REF / 2 - REF_EDGE:.5e} {T_REF:.5e})"


def deck(env, codes, vctrl, stop, ref_delay, align_release, inject_at, probes, reference=None, options=()):
    vdd = env.vdd
    levels = {**bits("b", codes["band"], 5), **bits("t", codes["trim"], 7), **bits("icp", codes["icp"], 3),
              "en": 1, "preset": 0, "fup": 0, "fdn": 0}
    statics = "\n".join(f"v{name} {name}_src 0 {level * vdd}\nr{name} {name}_src {name} 1k"
                        for name, level in levels.items())

    def step(name, time, rising):
        start, end = (0, vdd) if rising else (vdd, 0)
        if time is None:
            return f"v{name} {name}_src 0 {start}\nr{name} {name}_src {name} 1k"
        return (f"v{name} {name}_src 0 pwl(0 {start} {time:.4e} {start} {time + 20e-12:.4e} {end})\n"
                f"r{name} {name}_src {name} 1k")

    controls = "\n".join([statics,
                          step("align", align_release, rising=False),
                          step("inj_en", inject_at, rising=True),
                          step("pen", inject_at, rising=True)])
    ports = ("ref_in clk_out b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 t6 icp0 icp1 icp2 align inj_en pen fup fdn "
             "preset en early valid div q0 q1 q2 q3 q4 q5 q6 q7 ref_clk vctrl vdd 0")
    source = reference or pulse_reference(vdd, ref_delay)
    settings = "".join(f"{line}\n" for line in options)
    return f"""Gibrax whole loop on transistors
.include {env.header}
.include {env.netlist}
.include {ROOT}/circuits/ring.sp
.include {ROOT}/circuits/div16.sp
.include {ROOT}/circuits/ref_shaper.sp
.include {ROOT}/circuits/gibrax.sp
{settings}
vdd vdd 0 {vdd}

* REFERENCE
{source}
rref ref_src ref_in 50

* CONTROLLER OUTPUTS, HELD
{controls}

xg {ports} gibrax

* CONVERTER SAMPLING SWITCH
Nsample sample clk_out sample 0 nmos_lvt l=20n nfin=64 asej={{64*0.9e-15}} adej={{64*0.9e-15}} psej={{64*66n}} pdej={{64*66n}}
rsample sample sample_bias 50
vsample sample_bias 0 0.35

* Every ring node starts at a rail, with the edge in stage 1 and p3 high so that
* the counter's clock is low. With only p1 and n1 set, the operating point failed
* at some vctrl.
.ic v(vctrl)={vctrl:.6f} v(xg.xring.p0)=0 v(xg.xring.n0)={vdd} v(xg.p1)={vdd} v(xg.n1)=0
+ v(xg.p2)=0 v(xg.n2)={vdd} v(xg.p3)={vdd} v(xg.n3)=0

.control
set wr_singlescale
set wr_vecnames
tran {MAX_STEP:.3g} {stop:.5e} 0 {MAX_STEP:.3g}
wrdata waves.txt {' '.join(probes)}
meas tran reached find v(vctrl) at={stop - 2e-12:.5e}
.endc
.end
"""


# VCTRL SEARCH

def free_frequency(env, codes, vctrl, folder, index, options=()):
    text = deck(env, codes, vctrl, SEARCH_STOP, 2e-9, None, None, ["v(xg.p3)"], options=options)
    ngspice(folder, f"search{index}", text)
    wave = read_wrdata(folder / "waves.txt", ["v(xg.p3)"])
    edges = crossings(wave.time, wave["v(xg.p3)"], "rise", env.vdd / 2)
    return 1 / mean_period(edges, SEARCH_FROM, SEARCH_STOP), edges


def find_vctrl(env, codes, folder, guesses=SEARCH_GUESSES, slope=None, options=()):
    """vctrl for F_OUT with injection and pump off, by secant steps, and the (vctrl, frequency) points run.

    With a slope (Hz/V) the second guess is a Newton step from the first run, not guesses[1].
    """
    low, high = VCTRL_RANGE
    points = []
    for index in range(SEARCH_RUNS):
        if index == 0:
            vctrl = guesses[0]
        elif index == 1 and slope is not None:
            vctrl = min(max(points[0][0] + (F_OUT - points[0][1]) / slope, low), high)
        elif index == 1:
            vctrl = guesses[1]
        else:
            (v1, f1), (v2, f2) = points[-2], points[-1]
            if f1 == f2:
                raise BenchError("the ring frequency does not move with vctrl")
            vctrl = min(max(v2 + (F_OUT - f2) * (v2 - v1) / (f2 - f1), low), high)
        frequency, edges = free_frequency(env, codes, vctrl, folder, index, options)
        points.append((vctrl, frequency))
        if abs(frequency / F_OUT - 1) < SEARCH_TOLERANCE:
            return vctrl, frequency, edges, points
    raise BenchError(f"no vctrl in {VCTRL_RANGE} V gives 4 GHz within {SEARCH_TOLERANCE:.0e} "
                     f"after {SEARCH_RUNS} runs: {points}")


# START OF A RUN IN LOCK

def quiet_point(edges, after):
    """A quarter period after a p3 rising edge, away from the counter's clock on p3's falling edge."""
    later = edges[edges > after]
    if later.size == 0:
        raise BenchError("no ring edge to place the clear's release after")
    return later[0] + T_OUT / 4


def first_window(env, codes, vctrl, align_release, folder, options=()):
    """Injection off: the first selected ring edge after the clear, and the reference's latency to the mux."""
    stop = align_release + 24 * T_OUT
    ref_delay = 0.5e-9
    probes = ["v(xg.p3)", "v(xg.n3)", "v(xg.win)", "v(xg.ref_inj)", "v(xg.ref_injb)"]
    ngspice(folder, "window", deck(env, codes, vctrl, stop, ref_delay, align_release, None, probes, options=options))
    wave = read_wrdata(folder / "waves.txt", probes)
    level = env.vdd / 2
    opens = crossings(wave.time, wave["v(xg.win)"], "rise", level)
    closes = crossings(wave.time, wave["v(xg.win)"], "fall", level)
    ring = differential_edges(wave, "v(xg.p3)", "v(xg.n3)")
    reference = differential_edges(wave, "v(xg.ref_inj)", "v(xg.ref_injb)")
    opens = opens[opens > align_release]
    if opens.size == 0 or reference.size < 2:
        raise BenchError("no window, or fewer than two reference edges at the mux, in the window run")
    closes = closes[closes > opens[0]]
    selected = ring[(ring > opens[0]) & (ring < (closes[0] if closes.size else stop))]
    if selected.size != 1:
        raise BenchError(f"{selected.size} rising ring crossings inside the first window")
    latency = reference[1] - (ref_delay + T_REF + REF_EDGE / 2)
    return opens[0], selected[0], latency


def reference_delay(first_reference, latency):
    """Delay of the reference source whose edge reaches the mux at first_reference, after a whole cycle at least."""
    ref_delay = first_reference - latency - REF_EDGE / 2
    while ref_delay > T_REF:
        ref_delay -= T_REF
    if ref_delay < 0 or first_reference - latency - ref_delay < T_REF / 2:
        raise BenchError("the first injected reference edge would be the run's first edge")
    return ref_delay
