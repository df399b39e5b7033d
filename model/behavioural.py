"""Parameters of the behavioural blocks, derived from the block runs of one corner."""

import re
import sys
from pathlib import Path

import numpy as np

from model.figures import SIGN_OFF_REFERENCE
from model.loop import RATIO, ModelError
from model.params import BANDS, ICP_CODES, INJECT_CASES, TRIM_CODES, read_values
from model.ring import frequency

LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")
CORNER = re.compile(r"\b(vdd|res_scale|cap_scale|wire_scale|inject_wire_scale)\s*=\s*([0-9.eE+-]+)")

RATE = round(SIGN_OFF_REFERENCE / 1e6)
TARGET_GHZ = RATIO * SIGN_OFF_REFERENCE / 1e9
KV_SPAN = 0.010             # V either side of a point, as the ring bench takes K_v
TUNE_CLEARANCE = 0.015      # tuning points this close to vctrl_4g give way to the K_v points
SMALL_STEP_PS = 10.0        # inject cases below this size set the coupling the loop settles with
RING_GATE_FINS = 27         # 15 p and 12 n fins on every ring node
TAP_FINS = 8                # every ring node's tap or its dummy
WIRE_FF = 0.15              # fF of local wire on every ring node
SHAPER_GUESS = 1 / (8 * TARGET_GHZ * 1e9)    # one ring stage, the shaper's delay before the deck's fit
BAND_FIT_LIMIT = 0.05       # largest relative frequency error of the fitted band capacitors
INJECTION = "the injection mux (mux_share, mux_ref_lag, target_sc, target_neutral) from the inject bench"
CODES = "the codes and operating point of the controller on the fitted model"


def read_corner(path):
    """Supply and scale factors from the .param lines of a corner header."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    corner = {}
    for line in text.splitlines():
        if line.strip().lower().startswith(".param"):
            corner.update({name: float(value) for name, value in CORNER.findall(line)})
    missing = [name for name in ("vdd", "res_scale", "cap_scale", "wire_scale", "inject_wire_scale")
               if name not in corner]
    if missing:
        raise ModelError(f"{path} sets no {', '.join(missing)}")
    return corner


class Figures:
    """Figures by name, failing with the parameter that needed a missing one."""

    def __init__(self, values):
        self.values = values
        self.missing = {}

    def need(self, names, purpose):
        absent = [name for name in names if name not in self.values]
        if absent:
            self.missing.setdefault(purpose, []).extend(absent)
            return None
        return [self.values[name] for name in names]

    def one(self, name, purpose):
        found = self.need([name], purpose)
        return None if found is None else found[0]

    def check(self):
        if self.missing:
            parts = [f"{purpose} needs {shorten(names)}" for purpose, names in self.missing.items()]
            raise ModelError("no behavioural parameters: " + "; ".join(parts))


def shorten(names, count=3):
    return ", ".join(names[:count]) + (f" and {len(names) - count} more" if len(names) > count else "")


def bits(code, width=5):
    return [(code >> bit) & 1 for bit in range(width)]


# BAND CAPACITORS

def band_shape(slow, fast, band_4g):
    """Every band's node capacitance as a share of the 4 GHz band's, fixed part and binary bits.

    A starved stage's delay is its node capacitance over its current, so every band's period
    against the 4 GHz band's is C(b)/C(band_4g) at either end of vctrl, with
    C(b) = fixed + sum of the bits that b switches in. The table fixes only these ratios, so
    the shares are returned with C(band_4g) = 1: (fixed, [b0..b4], worst relative frequency error).
    """
    slow = np.asarray(slow, dtype=float)
    fast = np.asarray(fast, dtype=float)
    if slow.shape != (BANDS,) or fast.shape != (BANDS,):
        raise ModelError(f"the band table needs {BANDS} bands at each end of vctrl")
    if np.any(slow <= 0) or np.any(fast <= slow):
        raise ModelError("every band must run faster at vctrl 0.50 V than at 0.15 V")
    rows, right = [], []
    for table in (slow, fast):
        for band in range(BANDS):
            rows.append([1.0] + bits(band))
            right.append(table[band_4g] / table[band])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    scale = solution[0] + sum(bit * value for bit, value in zip(bits(band_4g), solution[1:]))
    fixed, switched = float(solution[0] / scale), [float(value / scale) for value in solution[1:]]
    if fixed <= 0 or min(switched) <= 0:
        raise ModelError(f"the band table gives shares {fixed:.3g} and {[round(value, 4) for value in switched]}, "
                         "not a fixed part and five positive bits")

    def share(band):
        return fixed + sum(bit * value for bit, value in zip(bits(band), switched))

    worst = 0.0
    for table in (slow, fast):
        for band in range(BANDS):
            worst = max(worst, abs(table[band_4g] / share(band) / table[band] - 1))
    if worst > BAND_FIT_LIMIT:
        raise ModelError(f"binary band capacitors miss the band table by {worst:.1%}, over {BAND_FIT_LIMIT:.0%}")
    return fixed, switched, worst


# TUNING

def tuning_points(voltages, frequencies, vctrl_4g, kv):
    """(vctrl, GHz) through the tuning curve, with 4 GHz at vctrl_4g and the slope K_v about it."""
    points = [(v, f) for v, f in zip(voltages, frequencies) if abs(v - vctrl_4g) > TUNE_CLEARANCE]
    points += [(vctrl_4g - KV_SPAN, TARGET_GHZ - kv * KV_SPAN), (vctrl_4g, TARGET_GHZ),
               (vctrl_4g + KV_SPAN, TARGET_GHZ + kv * KV_SPAN)]
    points.sort()
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise ModelError(f"the tuning curve with 4 GHz at {vctrl_4g:.4g} V and K_v {kv:.3g} GHz/V "
                         "does not rise at every point")
    return points


def bias_lines(sweep_v, vbn, vbp):
    """Checked bias sweep: vbn rising and vbp falling with vctrl."""
    sweep_v, vbn, vbp = (np.asarray(column, dtype=float) for column in (sweep_v, vbn, vbp))
    if sweep_v.size < 2 or np.any(np.diff(sweep_v) <= 0):
        raise ModelError("the bias sweep's vctrl does not rise")
    if np.any(np.diff(vbn) <= 0) or np.any(np.diff(vbp) >= 0):
        raise ModelError("vbn must rise and vbp fall with vctrl over the whole bias sweep")
    return sweep_v, vbn, vbp


def share_tables(points, sweep_v, vbn, vbp, supply):
    """Stage current against vbn and against vbp, as a share of its value at 4 GHz.

    Each tuning point is carried to the bias line's level at its vctrl. Below the first point the
    tuning leg is off, so the share holds down to the sweep's lowest vctrl, and it falls to zero at
    the rail where en leaves the line.
    """
    voltages = np.array([point[0] for point in points])
    shares = np.array([point[1] for point in points]) / TARGET_GHZ
    if voltages[0] < sweep_v[0] or voltages[-1] > sweep_v[-1]:
        raise ModelError(f"the bias sweep ({sweep_v[0]} to {sweep_v[-1]} V) does not cover the tuning curve "
                         f"({voltages[0]} to {voltages[-1]} V)")
    down = [(0.0, 0.0), (float(vbn[0]), shares[0])]
    down += [(float(np.interp(v, sweep_v, vbn)), share) for v, share in zip(voltages, shares)]
    up = [(float(np.interp(v, sweep_v, vbp)), share) for v, share in zip(voltages, shares)]
    up = sorted(up) + [(float(vbp[0]), shares[0]), (supply, 0.0)]
    for table, what in ((down, "vbn"), (up, "vbp")):
        if any(b[0] <= a[0] for a, b in zip(table, table[1:])):
            raise ModelError(f"the tuning points fall on {what} levels that do not increase")
    return down, up


# TRIM

def trim_table(figures):
    delays = [figures[f"trim_delay_ps_{code:03d}"] for code in range(TRIM_CODES)]
    if delays[0] != 0:
        raise ModelError(f"trim_delay_ps_000 is {delays[0]}, where every delay is taken from code 0")
    return delays


def trim_code(delays, balance_ps, flip_ps):
    """The code that TRIM would settle on: the PFD's balance moved onto the detector's flip point.

    A later ref_inj by d moves the balance, read as ring minus ref_inj, by -d.
    """
    wanted = balance_ps - flip_ps
    return min(range(TRIM_CODES), key=lambda code: abs(delays[code] - delays[64] - wanted))


# INJECTION

def small_coupling(figures):
    steps = [figures[f"inj_step_ps_{case}"] for case in range(INJECT_CASES)]
    couplings = [figures[f"inj_sc_{case}"] for case in range(INJECT_CASES)]
    small = [coupling for step, coupling in zip(steps, couplings) if abs(step) < SMALL_STEP_PS]
    if not small:
        raise ModelError(f"no inject case under {SMALL_STEP_PS} ps among {steps}")
    return float(np.mean(small))


# OUTPUT

def pwl_function(name, table, argument="x"):
    """A .func that interpolates linearly and holds its end values."""
    xs = [point[0] for point in table]
    ys = [point[1] for point in table]
    expression = f"{ys[-1]:.9g}"
    for index in range(len(xs) - 2, -1, -1):
        x0, x1, y0, y1 = xs[index], xs[index + 1], ys[index], ys[index + 1]
        segment = f"{y0:.9g} + ({y1 - y0:.9g})*({argument} - {x0:.9g})/{x1 - x0:.9g}"
        expression = f"{argument} < {x1:.9g} ? {segment} : {expression}"
    expression = f"{argument} < {xs[0]:.9g} ? {ys[0]:.9g} : {expression}"
    return f".func {name}({argument}) {{{expression}}}"


def step_function(name, values, argument="c"):
    """A .func of an integer code, 0 to len(values) - 1."""
    expression = f"{values[-1]:.9g}"
    for code in range(len(values) - 2, -1, -1):
        expression = f"{argument} < {code + 0.5} ? {values[code]:.9g} : {expression}"
    return f".func {name}({argument}) {{{expression}}}"


def derive(values, corner):
    """Every behavioural parameter, as (section, name, value, source) rows and .func lines."""
    figures = Figures(values)
    rows = []
    functions = []

    def add(section, name, value, source):
        rows.append((section, name, value, source))

    # CORNER
    supply = corner["vdd"]
    vdd_run = figures.one("vdd_v", "the supply check")
    if vdd_run is not None and abs(vdd_run - supply) > 1e-9:
        raise ModelError(f"the block runs were made at {vdd_run} V, the header sets {supply} V")
    for name in ("vdd", "res_scale", "cap_scale", "wire_scale", "inject_wire_scale"):
        add("CORNER", name, corner[name], "corner header")

    # LOADS
    fin = figures.one("fin_charge_ff", "the gate load per fin")
    if fin is not None:
        add("LOADS", "fin_cap", fin * 1e-15, "bias sweep deck, charge of a 4+4 fin inverter input per fin")

    # RING
    slow = figures.need([f"ring_f_slow_ghz_{band:02d}" for band in range(BANDS)], "the band capacitors")
    fast = figures.need([f"ring_f_fast_ghz_{band:02d}" for band in range(BANDS)], "the band capacitors")
    basics = figures.need(["ring_band_4g", "ring_vctrl_4g_v", "ring_kv_ghz_per_v"], "the ring's 4 GHz point")
    tune = []
    point = 0
    while f"ring_tune_v_{point}" in values and f"ring_tune_ghz_{point}" in values:
        tune.append((values[f"ring_tune_v_{point}"], values[f"ring_tune_ghz_{point}"]))
        point += 1
    if point < 2:
        figures.missing.setdefault("the stage current table", []).append("ring_tune_v_k, ring_tune_ghz_k")
    sweep = []
    point = 0
    columns = ("bias_vctrl_v", "bias_vbn_v", "bias_vbp_v", "stage_dn_ua", "stage_up_ua")
    while all(f"{name}_{point}" in values for name in columns):
        sweep.append([values[f"{name}_{point}"] for name in columns])
        point += 1
    if point < 2:
        figures.missing.setdefault("the bias lines and stage currents", []).append(
            "bias_vctrl_v_k, bias_vbn_v_k, bias_vbp_v_k, stage_dn_ua_k, stage_up_ua_k")
    codes = figures.need([f"band_at_{RATE}", f"trim_at_{RATE}", f"icp_at_{RATE}", "offset_vctrl_v"], CODES)

    band_share = None
    if slow and fast and basics:
        band_4g = int(basics[0])
        fixed, switched, worst = band_shape(slow, fast, band_4g)
        if codes:
            band_share = fixed + sum(bit * value for bit, value in zip(bits(int(codes[0])), switched))
        add("BAND BANK", "band_fixed_share", fixed, f"band table, fixed share of the node (worst band {worst:.2%} off)")
        add("BAND BANK", "ring_known_cap", f"{{{RING_GATE_FINS + TAP_FINS}*fin_cap + {WIRE_FF}f*wire_scale}}",
            "every ring node's gates, tap and wire, which the other blocks place")
        add("BAND BANK", "band_cap_off", "{ring_node_cap*band_fixed_share - ring_known_cap}",
            "the fixed share less what the other blocks place")
        for bit, value in enumerate(switched):
            add("BAND BANK", f"band_cap_b{bit}", f"{{ring_node_cap*{value:.9g}}}", "band table, binary step")

    if basics and len(tune) >= 2 and len(sweep) >= 2:
        sweep_v, vbn, vbp = bias_lines(*zip(*[row[:3] for row in sweep]))
        points = tuning_points([p[0] for p in tune], [p[1] for p in tune], basics[1], basics[2])
        down, up = share_tables(points, sweep_v, vbn, vbp, supply)
        functions.append(("RING", pwl_function("ring_dn_share", down),
                          "stage pull-down current against vbn, share of its 4 GHz value"))
        functions.append(("RING", pwl_function("ring_up_share", up),
                          "stage pull-up current against vbp, share of its 4 GHz value"))
        functions.append(("BIAS", pwl_function("bias_vbn", list(zip(sweep_v, vbn))), "bias sweep, vbn against vctrl"))
        functions.append(("BIAS", pwl_function("bias_vbp", list(zip(sweep_v, vbp))), "bias sweep, vbp against vctrl"))
        current = np.interp(basics[1], sweep_v, [(row[3] + row[4]) / 2 for row in sweep]) * 1e-6
        add("RING", "ring_current", float(current), "bias sweep deck, mean of a stage's pull-up and pull-down "
            "current at mid-supply, at vctrl_4g")
        if codes and band_share is not None:
            running = np.interp(codes[3], [p[0] for p in points], [p[1] for p in points]) / TARGET_GHZ
            add("RING", "ring_node_cap", float(current * running / (4 * supply * TARGET_GHZ * 1e9) / band_share),
                "node capacitance in band_4g, starting value; the deck fits it so that the ring runs at "
                "4.000 GHz in band_start at vctrl_start")

    preset = figures.need(["vctrl_preset_v", "preset_res_kohm"], "the preset")
    if preset:
        add("BIAS", "preset_level", preset[0], "pump-step run, vctrl held by preset")
        add("BIAS", "preset_res", preset[1] * 1e3, "bias sweep deck, slope of the preset current")

    # PUMP
    up = figures.need([f"cp_up_ua_{code}" for code in range(ICP_CODES)], "the pump currents")
    down_currents = figures.need([f"cp_dn_ua_{code}" for code in range(ICP_CODES)], "the pump currents")
    if up and down_currents:
        functions.append(("PUMP", step_function("pump_up", [value * 1e-6 for value in up]),
                          "pump-step run, up current at each icp code"))
        functions.append(("PUMP", step_function("pump_dn", [value * 1e-6 for value in down_currents]),
                          "pump-step run, down current at each icp code"))
    capacitance = figures.one("cp_cap_pf", "the integrating capacitor")
    if capacitance is not None:
        add("PUMP", "pump_cap", capacitance * 1e-12, "pump-step run, vctrl node capacitance")
    reset = figures.one("pfd_reset_ps", "the pfd reset")
    if reset is not None:
        add("PFD", "pfd_reset_delay", reset * 1e-12, "offset runs, shorter pulse at the window")
    fb_gate = figures.one("fb_gate_ps", "the fb gate")
    if fb_gate is not None:
        add("DIV16", "div_fb_gate", fb_gate * 1e-12, "offset latency run, p3 to fb")
        add("PFD", "pfd_ref_gate", fb_gate * 1e-12,
            "starting value, the fb gate's copy; the deck fits it to the balance")

    # REFERENCE PATH
    buffer = figures.need(["ref_buf_delay_ps", "ref_buf_edge_ps"], "the reference buffer")
    if buffer:
        add("REFERENCE PATH", "refbuf_delay", buffer[0] * 1e-12, "ref_buf bench, delay_ps")
        add("REFERENCE PATH", "refbuf_edge", buffer[1] * 1e-12, "ref_buf bench, edge_ps")
        add("REFERENCE PATH", "trim_edge", buffer[1] * 1e-12,
            "the buffer's edge, since the shaper sets the edge at the mux")
    if figures.need([f"trim_delay_ps_{code:03d}" for code in range(TRIM_CODES)], "the trim table"):
        delays = trim_table(values)
        functions.append(("REFERENCE PATH", step_function("trim_table", [delay * 1e-12 for delay in delays]),
                          "trim bench, delay of each code from code 0"))
        latency = figures.one("latency_inject_ps", "the trim's base delay")
        if latency is not None and buffer:
            base = latency * 1e-12 - buffer[0] * 1e-12 - delays[64] * 1e-12 - SHAPER_GUESS
            add("REFERENCE PATH", "trim_delay", base, "starting value from the offset latency run; "
                "the deck fits it to ref_in to ref_inj")
            add("TARGETS", "target_latency", latency * 1e-12, "offset latency run, ref_in to the ref_inj pair")

    # SIGN DETECTOR
    flip = figures.one("sd_flip_ps", "the sign detector")
    if flip is not None:
        add("SIGN DETECTOR", "sign_ring_gate", 1e-12 + max(-flip, 0.0) * 1e-12, "offset runs, flip point")
        add("SIGN DETECTOR", "sign_ref_gate", 1e-12 + max(flip, 0.0) * 1e-12, "offset runs, flip point")
    balance = figures.one("loop_balance_ps", "the PFD balance")
    if balance is not None:
        add("TARGETS", "target_balance", balance * 1e-12, "offset runs, loop_balance_ps")

    # OUTPUT BUFFER
    output = figures.need(["outbuf_delay_ps", "outbuf_edge_ps"], "the output buffer")
    if output:
        add("OUTPUT BUFFER", "outbuf_delay", output[0] * 1e-12, "outbuf bench, delay_ps")
        add("OUTPUT BUFFER", "outbuf_edge", output[1] * 1e-12, "outbuf bench, edge_ps")

    # INJECTION MUX
    cases = figures.need([f"inj_{kind}_{case}" for case in range(INJECT_CASES) for kind in ("step_ps", "sc")],
                         INJECTION)
    neutral = figures.one("inj_neutral_ps", INJECTION)
    if cases and neutral is not None:
        coupling = small_coupling(values)
        add("INJECTION MUX", "mux_share", coupling, "starting value; the deck fits it to target_sc")
        add("INJECTION MUX", "mux_ref_lag", f"{{max(mux_ring_lag{neutral * 1e-12:+.9g}, 1p)}}",
            "starting value; the deck fits it to target_neutral")
        add("TARGETS", "target_sc", coupling, f"inject bench, mean S_c of the steps under {SMALL_STEP_PS:.0f} ps")
        add("TARGETS", "target_neutral", neutral * 1e-12, "inject bench, neutral_ps")

    # CODES AND START
    # The controller's codes on the model fitted from the same block runs, and the vctrl at
    # which the block models run at 4 GHz in its band, where the offset runs were made.
    if codes:
        band, trim, icp, vctrl = codes
        add("CODES", "band_start", int(band), f"band the controller locked with on the fitted model, {RATE} MHz")
        add("CODES", "trim_start", int(trim), f"trim the controller locked with on the fitted model, {RATE} MHz")
        add("CODES", "icp_start", int(icp), f"icp the controller locked with on the fitted model, {RATE} MHz")
        add("TARGETS", "vctrl_start", vctrl, "offset runs' vctrl, 4 GHz on the block models in band_start")
        if slow and fast and len(tune) >= 2:
            kv = (frequency(values, int(band), vctrl + KV_SPAN) - frequency(values, int(band), vctrl - KV_SPAN)) / (
                2 * KV_SPAN)
            add("TARGETS", "target_kv", kv * 1e9, "K_v of the block models in band_start at vctrl_start")

    figures.check()
    return rows, functions


SECTIONS = ["CORNER", "LOADS", "RING", "BAND BANK", "BIAS", "PUMP", "PFD", "DIV16", "REFERENCE PATH",
            "SIGN DETECTOR", "OUTPUT BUFFER", "INJECTION MUX", "CODES", "TARGETS"]


def render(rows, functions, figures_path, corner_name):
    lines = [f"* generated by model/behavioural.py from {figures_path} at corner {corner_name}, do not edit"]
    for section in SECTIONS:
        entries = [row for row in rows if row[0] == section]
        tables = [entry for entry in functions if entry[0] == section]
        if not entries and not tables:
            continue
        lines += ["", f"* {section}"]
        for _, name, value, source in entries:
            text = value if isinstance(value, str) else f"{value:d}" if isinstance(value, int) else f"{value:.9g}"
            lines.append(f".param {name}={text} ; {source}")
        for _, line, source in tables:
            lines += [f"* {source}", line]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 4:
        raise ModelError("usage: python3 -m model.behavioural FIGURES HEADER CORNER OUT")
    figures_path, header, corner_name, out = arguments
    values = read_values(figures_path)
    rows, functions = derive(values, read_corner(header))
    Path(out).write_text(render(rows, functions, figures_path, corner_name))
    for _, name, value, _ in rows:
        if name in ("band_start", "trim_start", "icp_start", "vctrl_start"):
            print(f"{name} = {value}")
    print(f"trim_from_offsets = {trim_code(trim_table(values), values['loop_balance_ps'], values['sd_flip_ps'])}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as failure:
        print(f"model.behavioural: {failure}", file=sys.stderr)
        sys.exit(1)
