import subprocess

import pytest

from model.behavioural import (band_shape, bias_lines, derive, pwl_function, read_corner, render,
                               share_tables, small_coupling, step_function, trim_code, tuning_points)
from model.loop import ModelError
from model.params import read_values

CORNER = {"vdd": 0.7, "res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0, "inject_wire_scale": 1.0}
SWITCHED = [0.25, 0.5, 1.0, 2.0, 4.0]


def bits(band):
    return [(band >> bit) & 1 for bit in range(5)]


def band_table(fixed, switched, band_4g=10, at_4g=(3.6, 4.5)):
    """Both ends of every band for a ring whose period follows its node capacitance."""
    def capacitance(band):
        return fixed + sum(bit * value for bit, value in zip(bits(band), switched))
    return [[end * capacitance(band_4g) / capacitance(band) for band in range(32)] for end in at_4g]


# BAND CAPACITORS

def test_band_shape_recovered():
    slow, fast = band_table(6.0, SWITCHED)
    fixed, switched, worst = band_shape(slow, fast, 10)
    node = 6.0 + 0.5 + 2.0
    assert fixed == pytest.approx(6.0 / node, rel=1e-9)
    assert switched == pytest.approx([value / node for value in SWITCHED], rel=1e-9)
    assert worst < 1e-9


def test_band_shape_of_a_doubled_bit():
    slow, fast = band_table(6.0, [0.25, 1.0, 1.0, 2.0, 4.0])
    _, switched, _ = band_shape(slow, fast, 10)
    assert switched[1] / switched[0] == pytest.approx(4.0, rel=1e-9)


def test_band_shape_takes_the_4_ghz_band_as_one():
    for band_4g in (3, 21):
        slow, fast = band_table(6.0, SWITCHED, band_4g)
        fixed, switched, _ = band_shape(slow, fast, band_4g)
        assert fixed + sum(bit * value for bit, value in zip(bits(band_4g), switched)) == pytest.approx(1.0)


def test_band_table_upside_down_fails():
    slow, fast = band_table(6.0, SWITCHED)
    with pytest.raises(ModelError):
        band_shape(slow[::-1], fast[::-1], 10)


def test_band_ends_swapped_fail():
    slow, fast = band_table(6.0, SWITCHED)
    with pytest.raises(ModelError, match="faster at vctrl 0.50 V"):
        band_shape(fast, slow, 10)


def test_band_table_that_binary_capacitors_cannot_follow_fails():
    slow, fast = band_table(6.0, SWITCHED)
    slow[7] *= 1.3
    fast[7] *= 1.3
    with pytest.raises(ModelError, match="miss the band table"):
        band_shape(slow, fast, 10)


def test_short_band_table_fails():
    slow, fast = band_table(6.0, SWITCHED)
    with pytest.raises(ModelError):
        band_shape(slow[:31], fast[:31], 10)


# TUNING

def test_tuning_points_put_4_ghz_at_vctrl_4g_with_the_slope():
    points = tuning_points([0.15, 0.22, 0.29, 0.36, 0.43, 0.50], [3.4, 3.78, 4.27, 4.44, 4.52, 4.56], 0.25, 8.0)
    assert (0.25, 4.0) in points
    assert (0.24, pytest.approx(3.92)) in [(round(v, 6), f) for v, f in points]
    assert all(abs(v - 0.25) > 0.015 or v in (0.24, 0.25, 0.26) for v, _ in points)


def test_tuning_points_with_a_falling_slope_fail():
    with pytest.raises(ModelError, match="does not rise"):
        tuning_points([0.15, 0.50], [3.4, 4.56], 0.25, -8.0)


def test_bias_lines_the_wrong_way_round_fail():
    with pytest.raises(ModelError):
        bias_lines([0.1, 0.2, 0.3], [0.30, 0.29, 0.28], [0.43, 0.44, 0.45])


def test_share_tables_follow_the_tuning_points():
    sweep_v, vbn, vbp = bias_lines([0.05, 0.15, 0.30, 0.55], [0.43, 0.435, 0.45, 0.46], [0.32, 0.317, 0.30, 0.28])
    points = [(0.15, 3.0), (0.30, 4.0), (0.50, 4.6)]
    down, up = share_tables(points, sweep_v, vbn, vbp, 0.7)
    assert down[0] == (0.0, 0.0)
    assert (0.45, 1.0) in down
    assert up[-1] == (0.7, 0.0)
    assert (pytest.approx(0.30), 1.0) in [(x, y) for x, y in up]
    assert [x for x, _ in up] == sorted(x for x, _ in up)


def test_share_tables_outside_the_sweep_fail():
    sweep_v, vbn, vbp = bias_lines([0.2, 0.3], [0.44, 0.45], [0.31, 0.30])
    with pytest.raises(ModelError, match="does not cover"):
        share_tables([(0.15, 3.0), (0.25, 4.0)], sweep_v, vbn, vbp, 0.7)


# TRIM AND INJECTION

@pytest.mark.parametrize("balance, flip, code", [(1.6, 0.6, 66), (0.6, 1.6, 62), (0.6, 0.6, 64), (-20.0, 0.0, 24)])
def test_trim_code_moves_the_balance_onto_the_flip(balance, flip, code):
    delays = [0.5 * code for code in range(128)]
    assert trim_code(delays, balance, flip) == code


def test_small_coupling_averages_the_small_steps():
    figures = {f"inj_step_ps_{case}": step for case, step in enumerate([2, -2, 5, -5, 20, -20])}
    figures.update({f"inj_sc_{case}": sc for case, sc in enumerate([0.40, 0.42, 0.41, 0.43, 0.30, 0.31])})
    assert small_coupling(figures) == pytest.approx(0.415)


def test_small_coupling_without_small_steps_fails():
    figures = {f"inj_step_ps_{case}": 20.0 for case in range(6)}
    figures.update({f"inj_sc_{case}": 0.4 for case in range(6)})
    with pytest.raises(ModelError, match="no inject case"):
        small_coupling(figures)


# FUNCTIONS IN NGSPICE

def ngspice_values(tmp_path, lines, names):
    deck = tmp_path / "functions.sp"
    deck.write_text("functions\n" + "\n".join(lines) + "\n"
                    + "".join(f".csparam {name}={{{expression}}}\n" for name, expression in names.items())
                    + "V1 a 0 0\n.control\n" + "".join(f"print {name}\n" for name in names) + ".endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    values = {}
    for line in run.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            values[parts[0].strip()] = float(parts[1])
    assert set(values) == set(names), run.stdout + run.stderr
    return values


def test_pwl_function_interpolates_and_holds(tmp_path):
    line = pwl_function("table", [(0.0, 0.0), (0.4, 2.0), (0.5, 3.0)])
    values = ngspice_values(tmp_path, [line], {"below": "table(-1)", "inside": "table(0.45)", "knee": "table(0.4)",
                                                "first": "table(0.1)", "above": "table(2)"})
    assert values == pytest.approx({"below": 0.0, "inside": 2.5, "knee": 2.0, "first": 0.5, "above": 3.0})


def test_step_function_picks_each_code(tmp_path):
    line = step_function("code", [10.0, 11.0, 13.0, 17.0])
    values = ngspice_values(tmp_path, [line], {"zero": "code(0)", "two": "code(2)", "three": "code(3)"})
    assert values == pytest.approx({"zero": 10.0, "two": 13.0, "three": 17.0})


# FILES

def test_read_values(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("# made here\nx = 1.5\n\n# note\ny = -2e-3\n")
    assert read_values(path) == {"x": 1.5, "y": -2e-3}


@pytest.mark.parametrize("text", ["x = 1\n", "# head\nx = abc\n", "# head\nx = 1\nx = 2\n", "# head\nx 1\n",
                                  "# head\nx = nan\n"])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_values(path)


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_values(tmp_path / "none.txt")


def test_corner_header(tmp_path):
    path = tmp_path / "header.sp"
    path.write_text(".include x.pm\n.temp 25\n.param vdd=0.665 res_scale=1.2 cap_scale=1.2 wire_scale=1.0 "
                    "inject_wire_scale=2\n")
    assert read_corner(path) == {"vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2, "wire_scale": 1.0,
                                 "inject_wire_scale": 2.0}
    path.write_text(".param vdd=0.7\n")
    with pytest.raises(ModelError, match="res_scale"):
        read_corner(path)


# WHOLE DERIVATION

@pytest.fixture
def figures(cases):
    return read_values(cases / "behavioural_figures.txt")


def test_derive_gives_every_parameter(figures):
    rows, functions = derive(figures, CORNER)
    names = {row[1] for row in rows}
    for name in ("fin_cap", "band_cap_off", "band_cap_b4", "band_fixed_share", "ring_current", "ring_node_cap",
                 "preset_level", "preset_res", "pump_cap",
                 "pfd_reset_delay", "div_fb_gate", "pfd_ref_gate", "refbuf_delay", "trim_delay", "trim_start",
                 "sign_ring_gate", "sign_ref_gate", "outbuf_delay", "mux_share", "mux_ref_lag", "band_start",
                 "icp_start", "target_sc", "target_neutral", "target_balance", "target_latency", "vctrl_start"):
        assert name in names
    tables = " ".join(entry[1] for entry in functions)
    for name in ("ring_dn_share", "ring_up_share", "bias_vbn", "bias_vbp", "pump_up", "pump_dn", "trim_table"):
        assert f".func {name}(" in tables
    text = render(rows, functions, "figures.txt", "tt")
    assert text.startswith("* generated by model/behavioural.py")


def test_derive_stops_without_the_inject_figures(figures):
    for name in [name for name in figures if name.startswith("inj_")]:
        del figures[name]
    with pytest.raises(ModelError, match="injection mux .*inj_step_ps_0"):
        derive(figures, CORNER)


def test_derive_stops_without_the_band_table(figures):
    del figures["ring_f_slow_ghz_07"]
    with pytest.raises(ModelError, match="band capacitors needs ring_f_slow_ghz_07"):
        derive(figures, CORNER)


def test_derive_refuses_another_supply(figures):
    with pytest.raises(ModelError, match="0.665"):
        derive(figures, {**CORNER, "vdd": 0.665})


def test_sign_detector_gates_differ_by_the_flip(figures):
    for flip in (0.6, -0.6):
        rows, _ = derive({**figures, "sd_flip_ps": flip}, CORNER)
        gates = {row[1]: row[2] for row in rows}
        assert gates["sign_ref_gate"] - gates["sign_ring_gate"] == pytest.approx(flip * 1e-12)
        assert min(gates["sign_ref_gate"], gates["sign_ring_gate"]) == pytest.approx(1e-12)


def test_ring_current_is_the_stage_current_at_vctrl_4g(figures):
    rows, _ = derive(figures, CORNER)
    values = {row[1]: row[2] for row in rows}
    point = 0
    while figures[f"bias_vctrl_v_{point + 1}"] < figures["ring_vctrl_4g_v"]:
        point += 1
    low = (figures[f"stage_dn_ua_{point}"] + figures[f"stage_up_ua_{point}"]) / 2
    high = (figures[f"stage_dn_ua_{point + 1}"] + figures[f"stage_up_ua_{point + 1}"]) / 2
    assert min(low, high) * 1e-6 <= values["ring_current"] <= max(low, high) * 1e-6


def parameters_of(figures):
    rows, _ = derive(figures, CORNER)
    return {row[1]: row[2] for row in rows}


def test_codes_are_the_controllers(figures):
    values = parameters_of({**figures, "band_at_250": 12, "trim_at_250": 70, "icp_at_250": 3,
                            "offset_vctrl_v": 0.31})
    assert (values["band_start"], values["trim_start"], values["icp_start"]) == (12, 70, 3)
    assert values["vctrl_start"] == 0.31


def test_derive_stops_without_the_controllers_codes(figures):
    del figures["trim_at_250"]
    with pytest.raises(ModelError, match="codes .* needs trim_at_250"):
        derive(figures, CORNER)


def test_node_capacitance_starts_at_the_loops_band(figures):
    # the same ring at 4 GHz in a band with more capacitance switched in needs less per node in band_4g
    band = int(figures["ring_band_4g"])
    slower = parameters_of({**figures, "band_at_250": band + 2})["ring_node_cap"]
    own = parameters_of({**figures, "band_at_250": band, "offset_vctrl_v": figures["ring_vctrl_4g_v"]})
    assert slower < own["ring_node_cap"]
    current = own["ring_current"]
    assert own["ring_node_cap"] == pytest.approx(current / (4 * 0.7 * 4e9), rel=1e-6)


def test_kv_follows_the_span_of_the_loops_band(figures):
    spans = []
    gains = []
    for band in (12, 15):
        spans.append(figures[f"ring_f_fast_ghz_{band:02d}"] - figures[f"ring_f_slow_ghz_{band:02d}"])
        gains.append(parameters_of({**figures, "band_at_250": band, "offset_vctrl_v": 0.33})["target_kv"])
    assert gains[0] > 0 and gains[1] > 0
    assert gains[0] / gains[1] == pytest.approx(spans[0] / spans[1], rel=1e-6)
