"""Settling run of the loop: transistor pump, bias, mux and reference path around a fitted ring and divider."""

import importlib.util
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gibrax.bench import ABORT, ROOT, BenchError, Corner, child_cpu, spiceinit
from gibrax.cosim import build_controller
from gibrax.lock import CYCLES, RATIO, lock_verdict
from gibrax.waveform import MeasurementError, crossings, differential_crossings, read_wrdata
from model.behavioural import derive, read_corner, render
from model.figures import SIGN_OFF_REFERENCE, pump_current
from model.loop import ModelError
from model.params import read_parameters
from model.ring import model_vctrl

T_REF = 1 / SIGN_OFF_REFERENCE
T_OUT = T_REF / RATIO
START_ERROR = 20e-12           # ring late at the first injected edge
SETTLE_CYCLES = 20             # reference cycles from the first window on
MAX_STEP = 1e-12
STOP_OFFSET = 0.37             # output periods added to every stop, which must not fall on a ring edge

# RING-ALONE RUNS
FIT_RUNS = 5
FREQUENCY_TOLERANCE = 5e-5
FB_TOLERANCE = 0.1e-12
FB_REACH = 60e-12              # an fb edge belongs to the ring edge this close before it
FIT_START = 0.1e-9             # release of the start hold
FIT_RELEASE = FIT_START + 12 * T_OUT    # align, so that the first window comes once the ring has settled
FIT_STOP = FIT_START + 36.37 * T_OUT    # past the first window's fb edge for a ring 20% slow
FIT_EDGES = 10                 # least number of ring edges read before the first window

# TIMELINE OF THE SETTLING DECK
REF_EDGE = 30e-12
SETUP_PERIOD = 1e-9            # reference while the registers are written and the ring stands still
REF_DELAY = 9e-9               # first edge of the 250 MHz reference
RESET_RISE = 1.25e-9           # after the first falling edge, so every flop has seen reset
CTRL_DELAY = 40e-12            # ref_clk to the controller's outputs, a flop and a buffer of the standard cells
CTRL_EDGE = 20e-12
# The ring starts just after the first 250 MHz edge. Started among the 1 GHz edges, which pull
# its phase, a start moved by 7.5 ps moved the first window's error by 3.1 ps.
RING_START = REF_DELAY + 0.2e-9
PLACE_AFTER = 0.75e-9          # stop of a placement run after the reference edge before the first window
PUMP_QUIET = T_REF / 2         # vctrl is read this long before each reference edge, with the pump idle

# PLACEMENT
PLACE_RUNS = 5
PLACE_TOLERANCE = 1e-12
BALANCE_TOLERANCE = 0.3e-12
# The reference's edges kick the bias lines through the shapers, and the ring's mean period before
# the first window moves by up to 2e-4 with the ring's phase against those edges.
START_TOLERANCE = 3e-4
FREE_AFTER = 2.2e-9            # after REF_DELAY, the ring's period is read from here to the first window
FREE_EDGES = 20                # least number of ring edges read
COUNT_MARGIN = 5e-12           # least time between align falling and an n3 edge
PULL_RANGE = (0.3, 1.5)        # error moved per ps of start, as two placement runs may read it
BALANCE_RANGE = (0.5, 1.5)     # balance moved back per ps of fb gate, as two placement runs may read it
# The placement aims at 4 GHz well inside START_TOLERANCE. Injection alone holds the error about
# 0.01 ps a ppm away from the balance, and the pump takes the offset out only over S_c/K_i.
FREQUENCY_AIM = 1e-4

INJECT_STATE = 4
RATE = round(SIGN_OFF_REFERENCE / 1e6)
BLOCK_RUNS = ROOT / "behavioural" / "block_runs.py"
LATENCY_RUN = Path("offset_latency") / "offset.txt"

FIT_COLUMNS = ["v(p3)", "v(n3)", "v(fb)", "v(win)"]
SETTLE_COLUMNS = ["v(p3)", "v(n3)", "v(ref_inj)", "v(ref_injb)", "v(clk_out)", "v(vctrl)", "v(win)", "v(align)",
                  "v(up)", "v(dn)",
                  "v(lor)", "v(cal_fail)", "v(state0)", "v(state1)", "v(state2)", "v(b0)", "v(b1)", "v(b2)",
                  "v(b3)", "v(b4)", "v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(t5)", "v(t6)", "v(icp0)",
                  "v(icp1)", "v(icp2)"]


def block_runs():
    spec = importlib.util.spec_from_file_location("block_runs", BLOCK_RUNS)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# NGSPICE

def ngspice(folder, name, text):
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    problem = ABORT.search(log)
    if run.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit code {run.returncode}"
        raise BenchError(f"the {name} run failed ({reason}); see {folder / (name + '.log')}")
    if not re.search(r"^reached\s*=", log, re.M):
        raise BenchError(f"the {name} run stopped before its end; see {folder / (name + '.log')}")
    return log


class Session:
    """An ngspice run in pipe mode, which pauses at chosen moments and goes on only when told.

    A pause waits for the first time point past its moment on a clock node. A pause on time
    itself would put a time point on the moment, as a breakpoint does, and that one point moved
    the settled error by up to 0.17 ps.
    """

    MARK = "gibrax_session_ready"

    def __init__(self, folder, name, text, max_step, stop):
        spiceinit(folder)
        self.folder = folder
        self.name = name
        body, end, _ = text.rstrip().rpartition("\n.end")
        if not end:
            raise BenchError(f"the {name} deck does not end with .end")
        clock = "* SESSION CLOCK\nBsession_clock session_clock 0 v = time*1e9\n"
        (folder / f"{name}.sp").write_text(f"{body}\n\n{clock}.end\n")
        self.tran = f"tran {max_step:.4g} {stop:.6e} 0 {max_step:.4g}"
        self.started = False
        self.log = []
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("set wr_singlescale", "set wr_vecnames")

    def command(self, *lines):
        self.process.stdin.write("\n".join(lines + (f"echo {self.MARK}",)) + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            if line.strip() == self.MARK:
                break
            self.log.append(line)
        else:
            self.close()
            raise BenchError(f"ngspice ended during the {self.name} run; see {self.folder / (self.name + '.log')}")
        self.check()

    def check(self):
        log = "".join(self.log)
        (self.folder / f"{self.name}.log").write_text(log)
        problem = ABORT.search(log)
        if problem:
            self.close()
            raise BenchError(f"the {self.name} run failed ({problem.group(0).strip()}); "
                             f"see {self.folder / (self.name + '.log')}")

    def run_to(self, moment, columns, quiet=2e-12):
        """Runs on to the first time point after moment, writes waves.txt from the start and checks the end."""
        self.log.append(f"* run to {moment:.6e}\n")
        mark = len(self.log)
        self.command(f"stop when v(session_clock) > {moment * 1e9:.9g}", "resume" if self.started else self.tran,
                     "delete all", f"wrdata waves.txt {' '.join(columns)}",
                     f"meas tran reached find v(p3) at={moment - quiet:.6e}")
        self.started = True
        if not any(re.match(r"\s*reached\s*=", line) for line in self.log[mark:]):
            self.close()
            raise BenchError(f"the {self.name} run stopped before {moment * 1e9:.3f} ns; "
                             f"see {self.folder / (self.name + '.log')}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.extend(self.process.stdout.readlines())
            self.process.wait()
        self.process.stdout.close()
        (self.folder / f"{self.name}.log").write_text("".join(self.log))


def read_run(path, columns):
    """A run's waveform, with a row that repeats the time before it dropped.

    ngspice with XSPICE events writes the last time point twice now and then. Any other
    fault of the file still fails in read_wrdata.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    kept = lines[:2]
    for line in lines[2:]:
        if line.split()[:1] != kept[-1].split()[:1]:
            kept.append(line)
        else:
            kept[-1] = line
    cleaned = path.with_name(path.stem + "_read" + path.suffix)
    cleaned.write_text("\n".join(kept) + "\n")
    return read_wrdata(cleaned, columns)


# BEHAVIOURAL FIT

def fit_values(place, parameters, codes, folder):
    """Figures for the behavioural fit: the model bench's set and latency run, and the buffer and bias runs made here."""
    runs = block_runs()
    here = Corner(place.name, place.header, place.netlist, folder, place.vdd)
    values = dict(parameters)
    values.update({f"{code}_at_{RATE}": codes[code] for code in ("band", "trim", "icp")})
    values["offset_vctrl_v"] = model_vctrl(parameters, codes["band"], RATIO * SIGN_OFF_REFERENCE / 1e9)
    latency = place.folder / LATENCY_RUN
    values.update(runs.latency_figures(read_wrdata(latency, runs.LATENCY_WAVES), place.vdd))
    values.update(runs.printed_pair(here, "ref_buf", ("delay_ps", "edge_ps")))
    values.update(runs.printed_pair(here, "outbuf", ("delay_ps", "edge_ps")))
    values.update(runs.bias_figures(here))
    return values


class Fit:
    """The behavioural parameters of one corner, written out with a chosen node capacitance."""

    def __init__(self, values, header, corner_name, folder):
        self.rows, self.functions = derive(values, read_corner(header))
        self.corner_name = corner_name
        self.folder = folder
        self.node_cap = self.value("ring_node_cap")
        self.fb_gate = self.value("div_fb_gate")
        self.vctrl = self.value("vctrl_start")
        # the behavioural ring's p3 crosses mid-supply at the pair's crossing, the circuit's a skew later
        self.fb_lag = (values["fb_gate_ps"] + values["ring_skew_ps"]) * 1e-12
        # the offset runs' PFD balance, moved from trim code 64 to the held code
        self.balance = (values["loop_balance_ps"] + values["trim_delay_ps_064"]
                        - values[f"trim_delay_ps_{values[f'trim_at_{RATE}']:03d}"]) * 1e-12

    def value(self, name):
        for row in self.rows:
            if row[1] == name:
                return row[2]
        raise ModelError(f"the behavioural fit gives no {name}")

    def write(self, name, node_cap, fb_gate):
        chosen = {"ring_node_cap": node_cap, "div_fb_gate": fb_gate}
        rows = [(section, key, chosen.get(key, value), source) for section, key, value, source in self.rows]
        path = self.folder / f"{name}.inc"
        path.write_text(render(rows, self.functions, "the settling run's block runs", self.corner_name))
        return path


# DECK PARTS

def deck_head(title, place, fit_file, shaper):
    includes = [place.header, place.netlist]
    if shaper:
        includes.append(ROOT / "circuits" / "ref_shaper.sp")
    includes += [ROOT / "behavioural" / "model.inc", fit_file]
    includes += [ROOT / "behavioural" / f"{block}.sp" for block in ("ring_stage", "band_bank", "div16", "sign_det")]
    lines = [title] + [f".include {path}" for path in includes]
    # Trap, as the header sets it. Gear at a 2 ps step gave the ring periods 0.3 ps apart from
    # one period to the next and 480 ppm slow, and stalled at a 1 ps step.
    lines += ["", "Vdd vdd 0 {vdd}"]
    return "\n".join(lines) + "\n"


def held(levels, vdd):
    return "\n".join(f"V{name} {name}_source 0 {level * vdd:.6g}\nR{name} {name}_source {name} 1k"
                     for name, level in levels.items())


def ring_part(vdd, start):
    """Ring, its taps and the bias, the same in the fit runs and the settling run."""
    return f"""
* RING
Xmux p3 n3 ref_inj ref_injb sel selb p0 n0 vbn vbp vdd 0 inj_mux
Xstage1 n0 p0 p1 n1 vbn vbp vdd 0 ring_stage_model
Xstage2 p1 n1 p2 n2 vbn vbp vdd 0 ring_stage_model
Xstage3 p2 n2 p3 n3 vbn vbp vdd 0 ring_stage_model
Xband_p0 p0 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_n0 n0 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_p1 p1 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_n1 n1 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_p2 p2 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_n2 n2 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_p3 p3 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Xband_n3 n3 b0 b1 b2 b3 b4 vdd 0 band_bank_model
Cdummy_p0 p0 0 {{8*fin_cap+0.3f*wire_scale}} ; tap dummies, as on the other nodes
Cdummy_n0 n0 0 {{8*fin_cap+0.3f*wire_scale}}
Nload_vbn 0 vbn 0 0 nmos_lvt l=40n nfin=144 asej={{144*0.9e-15}} adej={{144*0.9e-15}} psej={{144*66n}} pdej={{144*66n}} ; starving gates of the three behavioural stages
Nload_vbp vdd vbp vdd vdd pmos_lvt l=40n nfin=180 asej={{180*0.9e-15}} adej={{180*0.9e-15}} psej={{180*66n}} pdej={{180*66n}} ; as Nload_vbn
Xbias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd 0 bias

* TAPS
Xdiv16 p3 n3 p1 n1 align inj_en sel selb win winb fb_model div q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 div16_model
* fb leaves the behavioural divider through 100 ohm, because its ideal source straight onto the
* PFD's gates stopped the run at a 1 ps step (timestep too small on its branch current).
Rfb fb_model fb 100
Xsign_det p3 n3 ref_inj ref_injb win early valid vdd 0 sign_det_model
Xoutbuf p2 n2 clk_out vdd 0 outbuf
Nsample sample clk_out sample 0 nmos_lvt l=20n nfin=64 asej={{64*0.9e-15}} adej={{64*0.9e-15}} psej={{64*66n}} pdej={{64*66n}} ; the converter's sampling switch
Rsample sample sample_bias 50
Vsample sample_bias 0 0.35

* START HOLD
* p0 and n0 are held at their starting levels until the ring's start, so that the ring
* stands still with its bias, the pump and the reference path at their operating point.
* The hold is released over 20 ps and takes no part after that.
Bhold hold 0 v = time < {start:.6e} ? 1 : max(1 - (time - {start:.6e})/20p, 0)
Bhold_p0 p0 0 i = v(hold)*(v(p0) - {vdd:.6g})/10
Bhold_n0 n0 0 i = v(hold)*v(n0)/10
.ic v(p0)={vdd:.6g} v(n0)=0 v(p1)={vdd:.6g} v(n1)=0 v(p2)=0 v(n2)={vdd:.6g} v(p3)={vdd:.6g} v(n3)=0
"""


def control(columns, stop, max_step, quiet):
    return f"""
.control
set wr_singlescale
set wr_vecnames
tran {max_step:.3g} {stop:.6e} 0 {max_step:.3g}
wrdata waves.txt {' '.join(columns)}
meas tran reached find v(p3) at={stop - quiet:.6e}
.endc
.end
"""


def fit_deck(place, fit_file, codes, vctrl, max_step):
    levels = {**bits("b", codes["band"], 5), **bits("icp", codes["icp"], 3), "en": 1, "preset": 0,
              "inj_en": 0, "ref_inj": 0, "ref_injb": 1}
    vdd = place.vdd
    return (deck_head(f"Gibrax settling run, ring fit at {place.name}", place, fit_file, shaper=False)
            + f"Vctrl vctrl_source 0 {vctrl:.6f}\nRctrl vctrl_source vctrl 1k\n"
            + f"Valign align_source 0 pwl(0 {vdd} {FIT_RELEASE:.6e} {vdd} {FIT_RELEASE + 20e-12:.6e} 0)\n"
            + "Ralign align_source align 1k\n"
            + held(levels, place.vdd) + "\n" + ring_part(place.vdd, FIT_START)
            + control(FIT_COLUMNS, FIT_STOP, max_step, 2e-12))


def clock_expression(first, period, edge=REF_EDGE):
    """A clock of linear edges as an expression of time, 0 to 1, rising at first and every period after."""
    phase = f"(time - {first:.6e} - {period:.6e}*floor((time - {first:.6e})/{period:.6e}))"
    return (f"(time < {first:.6e} ? 0 : ({phase} < {period / 2:.6e} ? min({phase}/{edge:.3e}, 1)"
            f" : max(1 - ({phase} - {period / 2:.6e})/{edge:.3e}, 0)))")


def settle_deck(place, fit_file, codes, vctrl, library, start):
    vdd = place.vdd
    code_sources = "\n".join(f"V{name}_start {name}_start 0 {level * vdd:.6g}" for name, level in
                             {**bits("band", codes["band"], 5), **bits("trim", codes["trim"], 7),
                              **bits("icp", codes["icp"], 3)}.items())
    return (deck_head(f"Gibrax settling run at {place.name}", place, fit_file, shaper=True) + f"""
* REFERENCE
* {1e-9 / SETUP_PERIOD:g} GHz while the controller leaves reset and takes its register writes, 250 MHz from {REF_DELAY * 1e9:g} ns.
* The clock is an expression of time, not a pulse source, because a source breakpoint meeting a
* ring edge stopped the run at a 1 ps step (timestep too small at 9.0, 11.5 and 13.0 ns).
Bref ref_source 0 v = {vdd}*(time < {REF_DELAY - SETUP_PERIOD / 2:.6e} ? {clock_expression(SETUP_PERIOD / 2, SETUP_PERIOD)} : {clock_expression(REF_DELAY, T_REF)})
Rref ref_source ref_in 50

* BENCH LEVELS
{held({"en": 1, "manual": 1}, vdd)}
Vrst rst_source 0 pwl(0 0 {RESET_RISE:.6e} 0 {RESET_RISE + 20e-12:.6e} {vdd})
Rrst rst_source rst_n 1k
{code_sources}

* VCTRL AT ITS START VALUE
* While the controller holds preset the bench holds vctrl through 0.1 ohm, over the preset
* level, so the loop starts from the fitted vctrl.
Bvctrl_hold vctrl 0 i = (v(preset) > {vdd / 2:.6g} ? 1 : 0)*(v(vctrl) - {vctrl:.6f})/0.1
.ic v(vctrl)={vctrl:.6f}

* CONTROLLER
* Band, trim and icp are written into its registers and it restarts in INJECT.
Actrl_in [ref_clk div rst_n early valid q7 q6 q5 q4 q3 q2 q1 q0 manual
+ band4_start band3_start band2_start band1_start band0_start
+ trim6_start trim5_start trim4_start trim3_start trim2_start trim1_start trim0_start
+ icp2_start icp1_start icp0_start]
+ [clk_d div_d rst_d early_d valid_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d manual_d
+ band4_d band3_d band2_d band1_d band0_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ icp2_d icp1_d icp0_d] to_controller
Actrl [clk_d div_d rst_d early_d valid_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d manual_d
+ band4_d band3_d band2_d band1_d band0_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ icp2_d icp1_d icp0_d]
+ [b4_d b3_d b2_d b1_d b0_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d icp2_out icp1_out icp0_out
+ align_d inj_en_d pen_d fup_d fdn_d preset_d lock_d lor_d cal_fail_d state2_d state1_d state0_d] controller
Actrl_out [b4_d b3_d b2_d b1_d b0_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d icp2_out icp1_out icp0_out
+ align_d inj_en_d pen_d fup_d fdn_d preset_d lock_d lor_d cal_fail_d state2_d state1_d state0_d]
+ [b4 b3 b2 b1 b0 t6 t5 t4 t3 t2 t1 t0 icp2 icp1 icp0
+ align inj_en pen fup fdn preset lock lor cal_fail state2 state1 state0] from_controller
.model to_controller adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1p fall_delay=1p)
.model controller d_cosim simulation="{library}" delay={CTRL_DELAY:.3g}
.model from_controller dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.6g} t_rise={CTRL_EDGE:.3g} t_fall={CTRL_EDGE:.3g})

* REFERENCE PATH
Xref_buf ref_in ref_pfd ref_trim ref_clk vdd 0 ref_buf
Xtrim ref_trim t0 t1 t2 t3 t4 t5 t6 ref_t ref_tb vdd 0 trim
Xshape ref_t ref_tb ref_inj ref_injb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper
Xtrim_pfd ref_pfd 0 0 0 0 0 0 vdd ref_pfd_t ref_pfd_tb vdd 0 trim
Xshape_pfd ref_pfd_t ref_pfd_tb ref_pfd_s ref_pfd_sb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper
Nd_pfd_p vdd ref_pfd_s vdd vdd pmos_lvt l=20n nfin=8 asej={{8*0.9e-15}} adej={{8*0.9e-15}} psej={{8*66n}} pdej={{8*66n}} ; as in the top
Nd_pfd_n 0 ref_pfd_s 0 0 nmos_lvt l=20n nfin=6 asej={{6*0.9e-15}} adej={{6*0.9e-15}} psej={{6*66n}} pdej={{6*66n}}
Nd_pfdb_p vdd ref_pfd_sb vdd vdd pmos_lvt l=20n nfin=10 asej={{10*0.9e-15}} adej={{10*0.9e-15}} psej={{10*66n}} pdej={{10*66n}}
Nd_pfdb_n 0 ref_pfd_sb 0 0 nmos_lvt l=20n nfin=8 asej={{8*0.9e-15}} adej={{8*0.9e-15}} psej={{8*66n}} pdej={{8*66n}}

* PUMP
Xpfd ref_pfd_s fb winb pen fup fdn up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vbn_cp vbp_cp vctrl vdd 0 cp
""" + ring_part(vdd, start) + ".end\n")


# MEASUREMENTS

def ring_edges(wave):
    return differential_crossings(wave.time, wave["v(p3)"], wave["v(n3)"])


def reference_edges(wave):
    return differential_crossings(wave.time, wave["v(ref_inj)"], wave["v(ref_injb)"])


def free_period(edges, after, before, least=FREE_EDGES):
    """Mean period of the rising edges between two moments."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > after) & (edges < before)]
    if inside.size < least:
        raise MeasurementError(f"{inside.size} ring edges from {after * 1e9:.3f} to {before * 1e9:.3f} ns, "
                               f"{least} are needed")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def fb_lag(ring, gated):
    """Mean delay from each fb edge's ring edge (the last one before it, within FB_REACH) to the fb edge."""
    ring = np.asarray(ring, dtype=float)
    lags = []
    for moment in np.asarray(gated, dtype=float):
        earlier = ring[(ring < moment) & (ring > moment - FB_REACH)]
        if earlier.size:
            lags.append(moment - earlier[-1])
    if not lags:
        raise MeasurementError(f"no fb edge within {FB_REACH * 1e12:g} ps of a ring edge")
    return float(np.mean(lags))


def first_window(time, window, level, after):
    """Opening of the first window after a moment."""
    opens = crossings(time, window, "rise", level)
    opens = opens[opens > after]
    if opens.size == 0:
        raise MeasurementError(f"no window opens after {after * 1e9:.3f} ns")
    return float(opens[0])


def window_error(ring, reference, opened):
    """The first rising ring edge after the window opens, less the nearest reference edge."""
    ring = np.asarray(ring, dtype=float)
    reference = np.asarray(reference, dtype=float)
    selected = ring[ring > opened]
    if selected.size == 0 or reference.size == 0:
        raise MeasurementError("no ring edge in the first window, or no reference edge at all")
    edge = selected[0]
    nearest = reference[np.argmin(np.abs(reference - edge))]
    if abs(edge - nearest) > T_REF / 2:
        raise MeasurementError(f"no reference edge within half a reference period of the window's ring edge "
                               f"at {edge * 1e9:.4f} ns")
    return float(edge - nearest), float(nearest)


def falling_moment(time, signal, level, what):
    falls = crossings(time, signal, "fall", level)
    if falls.size == 0:
        raise MeasurementError(f"{what} never falls")
    return float(falls[0])


def sampled_levels(time, signal, moments):
    moments = np.asarray(moments, dtype=float)
    if moments.size and (moments[0] < time[0] or moments[-1] > time[-1]):
        raise MeasurementError("a sampling moment falls outside the record")
    return np.interp(moments, time, signal)


def code_at_end(wave, prefix, width, level):
    return sum(int(wave[f"v({prefix}{bit})"][-1] > level) << bit for bit in range(width))


@dataclass
class Pump:
    charge: float        # C, net over the run
    excursion: float     # V, the largest departure of vctrl from its start, with its sign
    shift: float         # V, at the end against the start
    current: float       # A, charge a cycle against that cycle's error
    balance: float       # s, error at which a cycle's charge is zero


def pump_figures(levels, errors, capacitance):
    """The pump's share, from vctrl read once a cycle with the pump idle and the error of each cycle.

    levels[k] is vctrl before the window of cycle k and levels[k + 1] after it, so the charge
    that cycle k's window gave is C*(levels[k + 1] - levels[k]).
    """
    levels = np.asarray(levels, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if levels.size != errors.size + 1:
        raise MeasurementError(f"{levels.size} vctrl readings for {errors.size} cycles, one more is needed")
    if errors.size < 3 or not (np.all(np.isfinite(levels)) and np.all(np.isfinite(errors))):
        raise MeasurementError("the pump's share needs three cycles or more, each with an error and vctrl")
    if capacitance <= 0:
        raise MeasurementError(f"vctrl capacitance {capacitance} F")
    charges = capacitance * np.diff(levels)
    if np.ptp(errors) == 0:
        raise MeasurementError("every cycle has the same error, so the pump's gain cannot be read")
    slope, intercept = np.polyfit(errors, charges, 1)
    departure = levels - levels[0]
    worst = int(np.argmax(np.abs(departure)))
    return Pump(charge=float(capacitance * (levels[-1] - levels[0])), excursion=float(departure[worst]),
                shift=float(departure[-1]), current=float(slope),
                balance=float(-intercept / slope) if slope != 0 else float("nan"))


# RUNS

def fit_ring(place, fit, codes, folder, max_step):
    """Node capacitance for 4.000 GHz and the fb gate's delay, by short runs of the ring alone at the start vctrl.

    The capacitance takes secant steps on the period, and the fb gate moves one for one with its lag behind
    the ring pair's crossing, which must equal the circuit's (the offset latency run's p3 to fb, and p3's
    skew after the pair's crossing).
    """
    points = []
    node_cap, fb_gate = fit.node_cap, fit.fb_gate
    for run in range(FIT_RUNS):
        include = fit.write(f"fit{run}", node_cap, fb_gate)
        ngspice(folder, f"fit{run}", fit_deck(place, include, codes, fit.vctrl, max_step))
        wave = read_run(folder / "waves.txt", FIT_COLUMNS)
        edges = ring_edges(wave)
        opened = first_window(wave.time, wave["v(win)"], place.vdd / 2, FIT_START)
        period = free_period(edges, FIT_RELEASE, opened, FIT_EDGES)
        lag = fb_lag(edges, crossings(wave.time, wave["v(fb)"], "rise", place.vdd / 2))
        points.append((node_cap, period))
        if len(points) > 1 and abs(T_OUT / period - 1) < FREQUENCY_TOLERANCE and abs(lag - fit.fb_lag) < FB_TOLERANCE:
            slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
            return node_cap, fb_gate, period, lag, slope, run + 1
        fb_gate += fit.fb_lag - lag
        if len(points) == 1:
            node_cap = node_cap * T_OUT / period
        else:
            # the slope of the first two runs, which lie far apart, since close points read mostly noise
            (c1, p1), (c2, p2) = points[:2]
            if p1 == p2:
                raise BenchError("the ring's period does not move with its node capacitance")
            node_cap += (T_OUT - period) * (c2 - c1) / (p2 - p1)
    raise BenchError(f"no fit within {FREQUENCY_TOLERANCE:.0e} of 4 GHz and {FB_TOLERANCE * 1e12:g} ps of the fb lag "
                     f"after {FIT_RUNS} runs: " + ", ".join(f"{c * 1e15:.4f} fF {1e-9 / p:.5f} GHz" for c, p in points)
                     + f", fb lag {lag * 1e12:.2f} ps against {fit.fb_lag * 1e12:.2f} ps")


def placement(wave, vdd):
    """Release of align, the first window's opening and error, the ring's period from its start to the window,
    and the first counter clock (n3 rising) after the release, from the release.

    The period spans the reference's edges at the mux before the window, whose kicks on the bias lines move
    single periods by up to 0.5 ps.
    """
    half = vdd / 2
    released = falling_moment(wave.time, wave["v(align)"], half, "align")
    opened = first_window(wave.time, wave["v(win)"], half, released)
    ring = ring_edges(wave)
    error, reference = window_error(ring, reference_edges(wave), opened)
    clocks = crossings(wave.time, wave["v(n3)"], "rise", half)
    clocks = clocks[clocks > released]
    if clocks.size == 0:
        raise MeasurementError("n3 never rises after align falls")
    period = free_period(ring, REF_DELAY + FREE_AFTER, opened)
    balance = pump_balance(wave.time, wave["v(up)"], wave["v(dn)"], half, opened, error + reference, reference)
    return Placement(released, opened, error, period, float(clocks[0] - released), balance)


@dataclass
class Placement:
    released: float      # s, align falling
    opened: float        # s, the first window
    error: float         # s, ring late at the first window
    period: float        # s, the ring's before it
    clock_lag: float     # s, from the release to the counter's first clock
    balance: float | None = None    # s, error at which the first window's up and dn pulses would match


def pump_balance(time, up, down, level, opened, ring, reference):
    """The error at which the PFD's up and dn pulses would start together, from one window.

    up rises a fixed delay after the reference edge and dn a fixed delay after the ring edge, so
    the pulses match where the ring lags the reference by the difference. None when either pulse
    does not rise in the window, as when the window closes before the later edge comes.
    """
    rises = []
    for signal in (up, down):
        edges = crossings(time, signal, "rise", level)
        edges = edges[(edges > opened) & (edges < opened + T_OUT)]
        if edges.size == 0:
            return None
        rises.append(edges[0])
    return float((rises[0] - reference) - (rises[1] - ring))


def start_shift(place, start, target, period, slope=1.0, margin=COUNT_MARGIN):
    """How much later the ring must start, at a new period, for the target error at the first window.

    A ring edge moves by slope times the shift (the reference's edges pull the ring's phase a little,
    so slope is under 1) and by the period change once for each period from the start. The counter
    starts on the first n3 edge after align falls, so a change that carried an n3 edge across the
    release would move the window by a whole ring period instead.
    """
    change = period - place.period
    selected = place.opened + place.error      # about the window's ring edge
    shift = (target - place.error - change * (selected - start) / place.period) / slope
    lag = place.clock_lag + slope * shift + change * (place.released - start) / place.period
    if not margin < lag < period - margin:
        raise MeasurementError(f"a start {shift * 1e12:+.1f} ps later would put the counter's first clock "
                               f"{lag * 1e12:.1f} ps after align falls, within {margin * 1e12:g} ps of an edge "
                               f"of a period of {period * 1e12:.1f} ps, so the window would move")
    return shift


def gate_step(fb_gate, balance, goal, gated=None):
    """Change of the fb gate that moves the balance to its goal.

    A later fb gate moves the balance back by about as much. Once an earlier run with another
    gate has read a balance (gated, as gate and balance), the step uses the gain of the two.
    """
    gain = 1.0
    if gated is not None and gated[0] != fb_gate:
        gain = min(max((gated[1] - balance) / (fb_gate - gated[0]), BALANCE_RANGE[0]), BALANCE_RANGE[1])
    return (balance - goal) / gain


def settle_verdict(wave, vdd, codes, capacitance, opened):
    """Figures of a settling run, from the first window on."""
    half = vdd / 2
    reference = reference_edges(wave)
    reference = reference[reference > opened - T_OUT / 2]
    ring = ring_edges(wave)
    output = crossings(wave.time, wave["v(clk_out)"], "rise", half)
    result = lock_verdict(reference, output, ring)
    levels = sampled_levels(wave.time, wave["v(vctrl)"], reference - PUMP_QUIET)
    pump = pump_figures(levels, result.errors, capacitance)
    held = {"band": code_at_end(wave, "b", 5, half), "trim": code_at_end(wave, "t", 7, half),
            "icp": code_at_end(wave, "icp", 3, half)}
    state = code_at_end(wave, "state", 3, half)
    lor = bool(np.max(wave["v(lor)"]) > half)
    cal_fail = bool(np.max(wave["v(cal_fail)"]) > half)
    return result, pump, held, state, lor, cal_fail


def settling_run(place, parameters_file, codes, folder, max_step=MAX_STEP):
    """Settling run at one corner, from the model bench's runs in place.folder, in folder. Returns settle_* figures."""
    cpu_before = child_cpu()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes = {name: int(codes[name]) for name in ("band", "trim", "icp")}
    try:
        parameters = read_parameters(parameters_file)
        fit = Fit(fit_values(place, parameters, codes, folder / "blocks"), place.header, place.name, folder)
    except ModelError as failure:
        raise BenchError(f"no behavioural fit: {failure}") from None
    figures = {}

    # RING FIT
    try:
        node_cap, fb_gate, period, lag, slope, runs = fit_ring(place, fit, codes, folder / "fit", max_step)
    except MeasurementError as failure:
        raise BenchError(f"ring fit: {failure}") from None
    figures["settle_fit_node_cap_ff"] = node_cap * 1e15
    figures["settle_fit_ghz"] = 1e-9 / period
    figures["settle_fit_fb_lag_ps"] = lag * 1e12
    figures["settle_fit_runs"] = runs
    figures["settle_cpu_fit_min"] = (child_cpu() - cpu_before) / 60
    library = build_controller(folder / "controller")

    # PLACEMENT
    # Runs paused after the first window give the ring's period in this deck and the error there.
    # The node capacitance moves by the ring-alone runs' slope until the period is within
    # FREQUENCY_AIM, the start until the error is within PLACE_TOLERANCE of its target, and the
    # fb gate until the balance is within BALANCE_TOLERANCE. The run that meets all three is
    # carried on as the settling run.
    start = RING_START
    pause = REF_DELAY + 2 * T_REF + PLACE_AFTER + STOP_OFFSET * T_OUT
    limit = REF_DELAY + (SETTLE_CYCLES + 4) * T_REF
    previous = None
    gated = None
    for run in range(1, PLACE_RUNS + 1):
        include = fit.write(f"place{run}", node_cap, fb_gate)
        run_folder = folder / f"place{run}"
        session = Session(run_folder, "place", settle_deck(place, include, codes, fit.vctrl, library, start),
                          max_step, limit)
        session.run_to(pause, SETTLE_COLUMNS)
        try:
            first = placement(read_run(run_folder / "waves.txt", SETTLE_COLUMNS), place.vdd)
            offset = T_OUT / first.period - 1
            balanced = first.balance is not None and abs(first.balance - fit.balance) < BALANCE_TOLERANCE
            aimed = abs(offset) < FREQUENCY_AIM
            if aimed and abs(first.error - START_ERROR) < PLACE_TOLERANCE and balanced:
                break
            wanted = first.period if aimed else T_OUT
            pull = 1.0
            if previous and previous[2] == node_cap and start != previous[0]:
                pull = min(max((first.error - previous[1]) / (start - previous[0]), PULL_RANGE[0]), PULL_RANGE[1])
            shift = start_shift(first, start, START_ERROR, wanted, pull)
        except MeasurementError as failure:
            session.close()
            raise BenchError(f"placement run {run}: {failure}") from None
        session.close()
        previous = (start, first.error, node_cap)
        node_cap += (wanted - first.period) / slope
        start += shift
        if first.balance is not None:
            step = gate_step(fb_gate, first.balance, fit.balance, gated)
            gated = (fb_gate, first.balance)
            fb_gate += step
    else:
        balance = "no" if first.balance is None else f"{first.balance * 1e12:.2f} ps"
        raise BenchError(f"the placement runs ended {offset * 1e6:+.0f} ppm off 4 GHz, {first.error * 1e12:.2f} ps "
                         f"late at the first window and with {balance} pump balance against "
                         f"{fit.balance * 1e12:.2f} ps, after {PLACE_RUNS} runs")
    figures["settle_node_cap_ff"] = node_cap * 1e15
    figures["settle_fb_gate_ps"] = fb_gate * 1e12
    figures["settle_balance_ps"] = first.balance * 1e12
    figures["settle_balance_goal_ps"] = fit.balance * 1e12
    figures["settle_place_runs"] = run
    figures["settle_cpu_place_min"] = (child_cpu() - cpu_before) / 60 - figures["settle_cpu_fit_min"]

    # SETTLING
    cpu_run = child_cpu()
    stop = first.opened + (SETTLE_CYCLES + 0.5) * T_REF + STOP_OFFSET * T_OUT
    if stop > limit:
        session.close()
        raise BenchError(f"the first window opened at {first.opened * 1e9:.3f} ns, too late for {SETTLE_CYCLES} "
                         f"cycles before {limit * 1e9:.1f} ns")
    session.run_to(stop, SETTLE_COLUMNS)
    session.close()
    try:
        wave = read_run(run_folder / "waves.txt", SETTLE_COLUMNS)
        first = placement(wave, place.vdd)
        verdict = settle_verdict(wave, place.vdd, codes, parameters["cp_cap_pf"] * 1e-12, first.opened)
    except MeasurementError as failure:
        raise BenchError(f"settling run: {failure}") from None
    if abs(first.error - START_ERROR) > PLACE_TOLERANCE:
        raise BenchError(f"the settling run started {first.error * 1e12:.2f} ps late, where its placement "
                         f"read within {PLACE_TOLERANCE * 1e12:g} ps of {START_ERROR * 1e12:g} ps")
    result, pump, held, state, lor, cal_fail = verdict

    # RING AT THE START
    offset = T_OUT / first.period - 1
    figures["settle_start_offset_ppm"] = offset * 1e6
    if abs(offset) > START_TOLERANCE:
        raise BenchError(f"the ring ran {offset * 1e6:+.1f} ppm off 4 GHz before the first window, "
                         f"outside {START_TOLERANCE * 1e6:.0f} ppm")

    # VERDICT
    problems = []
    if held != codes:
        problems.append(f"the controller held {held}, not {codes}")
    if state != INJECT_STATE:
        problems.append(f"the controller ended in state {state}, not INJECT")
    if lor:
        problems.append("lor rose")
    if cal_fail:
        problems.append("cal_fail rose")
    for problem in problems:
        print(f"note: settling run at {place.name}: {problem}")
    settled = result.settle_time is not None
    figures["settle_locked"] = int(result.locked and settled and not problems)
    figures["settle_start_error_ps"] = result.errors[0] * 1e12
    figures["settle_final_error_ps"] = result.final_error * 1e12
    figures["settle_worst_error_ps"] = result.worst_error * 1e12
    if settled:
        figures["settle_time_ns"] = (result.settle_time - result.reference_edges[0]) * 1e9
    figures["settle_cycles"] = result.errors.size
    figures["settle_counts_min"] = int(np.min(result.counts[-CYCLES:]))
    figures["settle_counts_max"] = int(np.max(result.counts[-CYCLES:]))
    figures["settle_vctrl_start_v"] = fit.vctrl
    figures["settle_vctrl_excursion_mv"] = pump.excursion * 1e3
    figures["settle_vctrl_shift_mv"] = pump.shift * 1e3
    figures["settle_pump_charge_fc"] = pump.charge * 1e15
    figures["settle_pump_ua"] = pump.current * 1e6
    figures["settle_pump_gain_ratio"] = pump.current / pump_current(parameters, codes["icp"])
    figures["settle_pump_balance_ps"] = pump.balance * 1e12
    figures["settle_cpu_run_min"] = (child_cpu() - cpu_run) / 60
    figures["settle_cpu_min"] = (child_cpu() - cpu_before) / 60
    print("settle_error_by_cycle_ps: " + " ".join(f"{value * 1e12:.2f}" for value in result.errors))
    print("settle_outputs_by_judged_cycle: " + " ".join(str(count) for count in result.counts[-CYCLES:]))
    return figures
